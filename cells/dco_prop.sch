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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.255u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bb_prop}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {same pair as the 1-lsb unit} 60 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.255u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=bb_prop}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {no inverter, so bb_prop high lowers the frequency} -300 200 0 0 0.25 0.25 {}
