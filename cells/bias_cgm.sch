v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nmos unit diode, 50 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=degen}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {4 units, sets gm with R1} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5u l=4.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=degen}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=vss}
T {degeneration, 1/gm of M1} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l14 lab=vdd}
T {pmos unit diode, 50 uA} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l18 lab=vdd}
T {pmos unit, feeds M1} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=en_n}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l22 lab=vdd}
T {enable inverter} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=en_n}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=vss}
T {enable inverter} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} 240 200 0 0 {name=l28 lab=en_n}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l30 lab=vss}
T {off: vbn to vss} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=en}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 540 200 0 1 {name=l34 lab=vdd}
T {off: vbp to vdd} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M9 l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l35 lab=start}
C {lab_pin.sym} 760 200 0 0 {name=l36 lab=en_n}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 800 200 0 1 {name=l38 lab=vdd}
T {weak start-up pull-up, ~3 uA} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l39 lab=start}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 1060 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l42 lab=vss}
T {clears start once vbn is up} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l43 lab=vbp}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=start}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l46 lab=vss}
T {start-up kick into M3} 1340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l47 lab=start}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=en_n}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=vss}
T {holds start low when off} 40 440 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=en}
C {opin.sym} -300 -340 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 -320 0 0 {name=p5 lab=vbp}
