v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=bb_prop}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.225u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=g}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=g}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {same pair as the 1-lsb unit} 60 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.225u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=g}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=outn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=g}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l9 lab=g}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=bb_prop}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=g}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=bb_prop}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {one inverter, so bb_prop high drives g low, inverts the pair and lowers the frequency} -300 200 0 0 0.25 0.25 {}
