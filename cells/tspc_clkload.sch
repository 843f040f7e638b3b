v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL l=0.13u w=1.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {8 x (MP2 + MP3), trimmed to equal delay} -60 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNL l=0.13u w=0.92u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {8 x (MN3 + MN4), trimmed to equal delay} 240 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {60 um of metal2 clock spine} 540 50 0 0 0.25 0.25 {}
