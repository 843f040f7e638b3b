v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=d}
C {opin.sym} -300 -320 0 0 {name=p5 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {series pair, wide for setup time} -60 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=a}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {clock low passes d, wide for setup} 240 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {input pull-down} 540 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {precharge y while clock low} 840 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=b}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {fast y discharge limits glitch} 1140 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=b}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {fast y discharge limits glitch} 1440 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=y}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {output stage pull-up} 1740 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=c}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {weaker than y path, glitch} 2040 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=c}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {weaker than y path, glitch} -60 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=q}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vdd}
T {static output, drives wire} 240 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=q}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
T {static output, drives wire} 540 350 0 0 0.25 0.25 {}
