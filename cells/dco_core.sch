v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wide for tail headroom and start-up gm} 60 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=0.13u w=160u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
T {twice nmos width, mobility} 60 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M4 l=0.13u w=160u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 280 -300 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 320 -330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=M5 l=0.5u w=2u ng=1 m=84 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 130 300 0 1 {name=l18 lab=vbt}
C {lab_pin.sym} 170 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 170 300 0 1 {name=l20 lab=vss}
T {84 units, 4.2 mA, 42 times the diode} 210 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M10 l=0.5u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l39 lab=vbt}
C {lab_pin.sym} 580 -300 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 620 -330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l42 lab=vdd}
T {two bias pmos units on vbp, 100 uA} 660 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=vbt}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=vbt}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vss}
T {own diode, two bias nmos units. The tank's start moves
the tail gate's charge, which vbn took 14 to 22 ns to
restore inside the bias loop; here it settles in about 2 ns.} 660 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 lab=vbt}
C {lab_pin.sym} 580 300 0 1 {name=l26 lab=enb}
C {lab_pin.sym} 620 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=vss}
T {tail off while disabled, sinks the 100 uA} 660 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 150 600 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 150 570 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 150 630 0 1 {name=l30 lab=vss}
T {1 pF, shorts 2f at the tail} 210 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l31 lab=enb}
C {lab_pin.sym} 880 -300 0 1 {name=l32 lab=en}
C {lab_pin.sym} 920 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l34 lab=vdd}
T {enable inverter} 960 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l35 lab=enb}
C {lab_pin.sym} 880 0 0 1 {name=l36 lab=en}
C {lab_pin.sym} 920 30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l38 lab=vss}
