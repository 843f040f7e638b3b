v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -340 0 0 {name=p4 lab=count0}
C {opin.sym} -300 -320 0 0 {name=p5 lab=count1}
C {opin.sym} -300 -300 0 0 {name=p6 lab=count2}
C {opin.sym} -300 -280 0 0 {name=p7 lab=count3}
C {opin.sym} -300 -260 0 0 {name=p8 lab=count4}
C {opin.sym} -300 -240 0 0 {name=p9 lab=count5}
C {opin.sym} -300 -220 0 0 {name=p10 lab=count6}
C {opin.sym} -300 -200 0 0 {name=p11 lab=count7}
C {tspc_dff.sym} 0 0 0 0 {name=xff0}
C {lab_pin.sym} 80 -20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -80 -10 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -80 10 0 0 {name=l4 lab=d0}
C {lab_pin.sym} 80 20 0 0 {name=l5 lab=count0}
T {johnson stage, takes inverted count7} -60 50 0 0 0.25 0.25 {}
C {tspc_dff.sym} 300 0 0 0 {name=xff1}
C {lab_pin.sym} 380 -20 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -10 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 220 10 0 0 {name=l9 lab=count0}
C {lab_pin.sym} 380 20 0 0 {name=l10 lab=count1}
T {johnson stage} 240 50 0 0 0.25 0.25 {}
C {tspc_dff.sym} 600 0 0 0 {name=xff2}
C {lab_pin.sym} 680 -20 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 520 -10 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 520 10 0 0 {name=l14 lab=count1}
C {lab_pin.sym} 680 20 0 0 {name=l15 lab=count2}
T {johnson stage} 540 50 0 0 0.25 0.25 {}
C {tspc_dff.sym} 900 0 0 0 {name=xff3}
C {lab_pin.sym} 980 -20 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 820 -10 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 820 10 0 0 {name=l19 lab=count2}
C {lab_pin.sym} 980 20 0 0 {name=l20 lab=count3}
T {johnson stage} 840 50 0 0 0.25 0.25 {}
C {tspc_dff.sym} 1200 0 0 0 {name=xff4}
C {lab_pin.sym} 1280 -20 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1120 -10 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 1120 10 0 0 {name=l24 lab=count3}
C {lab_pin.sym} 1280 20 0 0 {name=l25 lab=count4}
T {johnson stage} 1140 50 0 0 0.25 0.25 {}
C {tspc_dff.sym} 1500 0 0 0 {name=xff5}
C {lab_pin.sym} 1580 -20 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1420 -10 0 0 {name=l28 lab=clk}
C {lab_pin.sym} 1420 10 0 0 {name=l29 lab=d5}
C {lab_pin.sym} 1580 20 0 0 {name=l30 lab=count5}
T {johnson stage} 1440 50 0 0 0.25 0.25 {}
C {tspc_dff.sym} 1800 0 0 0 {name=xff6}
C {lab_pin.sym} 1880 -20 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1720 -10 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 1720 10 0 0 {name=l34 lab=count5}
C {lab_pin.sym} 1880 20 0 0 {name=l35 lab=count6}
T {johnson stage} 1740 50 0 0 0.25 0.25 {}
C {tspc_dff.sym} 2100 0 0 0 {name=xff7}
C {lab_pin.sym} 2180 -20 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2020 -10 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 2020 10 0 0 {name=l39 lab=count6}
C {lab_pin.sym} 2180 20 0 0 {name=l40 lab=count7}
T {johnson stage} 2040 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPF l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l41 lab=d0}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=count7}
C {lab_pin.sym} 20 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l44 lab=vdd}
T {johnson feedback inverter} -60 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l45 lab=d0}
C {lab_pin.sym} 280 300 0 0 {name=l46 lab=count7}
C {lab_pin.sym} 320 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l48 lab=vss}
T {johnson feedback inverter} 240 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNM1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l49 lab=majb}
C {lab_pin.sym} 580 300 0 0 {name=l50 lab=count4}
C {lab_pin.sym} 620 330 0 0 {name=l51 lab=m1}
C {lab_pin.sym} 620 300 0 0 {name=l52 lab=vss}
T {mirror majority, fast enough at 3 GHz} 540 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNM2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l53 lab=m1}
C {lab_pin.sym} 880 300 0 0 {name=l54 lab=count0}
C {lab_pin.sym} 920 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l56 lab=vss}
T {mirror majority, fast enough at 3 GHz} 840 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNM3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=majb}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=count5}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=m2}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=vss}
T {mirror majority, fast enough at 3 GHz} 1140 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNM4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l61 lab=m2}
C {lab_pin.sym} 1480 300 0 0 {name=l62 lab=count4}
C {lab_pin.sym} 1520 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l64 lab=vss}
T {mirror majority, fast enough at 3 GHz} 1440 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNM5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l65 lab=m2}
C {lab_pin.sym} 1780 300 0 0 {name=l66 lab=count0}
C {lab_pin.sym} 1820 330 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l68 lab=vss}
T {mirror majority, fast enough at 3 GHz} 1740 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPM1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l69 lab=majb}
C {lab_pin.sym} 2080 300 0 0 {name=l70 lab=count4}
C {lab_pin.sym} 2120 270 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 2120 300 0 0 {name=l72 lab=vdd}
T {mirror majority, fast enough at 3 GHz} 2040 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPM2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=p1}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=count0}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {mirror majority, fast enough at 3 GHz} -60 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPM3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l77 lab=majb}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=count5}
C {lab_pin.sym} 320 570 0 0 {name=l79 lab=p2}
C {lab_pin.sym} 320 600 0 0 {name=l80 lab=vdd}
T {mirror majority, fast enough at 3 GHz} 240 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPM4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l81 lab=p2}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=count4}
C {lab_pin.sym} 620 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l84 lab=vdd}
T {mirror majority, fast enough at 3 GHz} 540 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPM5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l85 lab=p2}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=count0}
C {lab_pin.sym} 920 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l88 lab=vdd}
T {mirror majority, fast enough at 3 GHz} 840 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPI l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l89 lab=d5}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=majb}
C {lab_pin.sym} 1220 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=vdd}
T {majority output inverter} 1140 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNI l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l93 lab=d5}
C {lab_pin.sym} 1480 600 0 0 {name=l94 lab=majb}
C {lab_pin.sym} 1520 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l96 lab=vss}
T {majority output inverter} 1440 650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=CW model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l97 lab=clk}
C {lab_pin.sym} 1800 630 0 0 {name=l98 lab=vss}
T {60 um of metal2 clock spine} 1740 650 0 0 0.25 0.25 {}
T {stage 5 takes majority(count4, count0, count5): equal to count4 in every legal state, it breaks up illegal patterns within 13 clocks} 0 -250 0 0 0.3 0.3 {}
