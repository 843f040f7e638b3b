v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=0.16u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A_eval}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clock_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clocked tail, 24x the tail bias diode. 0.16 long against the dl spread, 66 ff a side at the clock input} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MA2 l=0.16u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=A_hold}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clock_n}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {clocked tail, 24x the tail bias diode. 0.16 long against the dl spread, 66 ff a side at the clock input} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MA3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=in}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=A_eval}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {evaluate pair, gm for 2 ghz into two 25 ff converter pins} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MA4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=ip}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=A_eval}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {evaluate pair, gm for 2 ghz into two 25 ff converter pins} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MA5 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=in}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ip}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=A_hold}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {regenerative pair, 0.66 of evaluate. a 0.2 long pair held so hard that code 0 stopped} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MA6 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=ip}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=A_hold}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {regenerative pair, 0.66 of evaluate. a 0.2 long pair held so hard that code 0 stopped} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MA7 l=0.25u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=ip}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=load}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {load, 12x the load diode. 0.25 long against the dl spread, wider or longer loads pull the top of the trim under 2 ghz at ss_hot} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MA8 l=0.25u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=in}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=load}
C {lab_pin.sym} 280 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vdd}
T {load, 12x the load diode. 0.25 long against the dl spread, wider or longer loads pull the top of the trim under 2 ghz at ss_hot} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MB1 l=0.16u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=B_eval}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=clock_n}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {clocked tail, 24x the tail bias diode. 0.16 long against the dl spread, 66 ff a side at the clock input} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MB2 l=0.16u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=B_hold}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=clock_p}
C {lab_pin.sym} 800 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vss}
T {clocked tail, 24x the tail bias diode. 0.16 long against the dl spread, 66 ff a side at the clock input} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MB3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=qn}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=ip}
C {lab_pin.sym} 1060 230 0 1 {name=l43 lab=B_eval}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
T {evaluate pair, gm for 2 ghz into two 25 ff converter pins} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MB4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=qp}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=in}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=B_eval}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {evaluate pair, gm for 2 ghz into two 25 ff converter pins} 1340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB5 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=qn}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=qp}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=B_hold}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {regenerative pair, 0.66 of evaluate. a 0.2 long pair held so hard that code 0 stopped} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MB6 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l53 lab=qp}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=qn}
C {lab_pin.sym} 280 430 0 1 {name=l55 lab=B_hold}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=vss}
T {regenerative pair, 0.66 of evaluate. a 0.2 long pair held so hard that code 0 stopped} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MB7 l=0.25u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l57 lab=qp}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=load}
C {lab_pin.sym} 540 370 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 540 400 0 1 {name=l60 lab=vdd}
T {load, 12x the load diode. 0.25 long against the dl spread, wider or longer loads pull the top of the trim under 2 ghz at ss_hot} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MB8 l=0.25u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l61 lab=qn}
C {lab_pin.sym} 760 400 0 0 {name=l62 lab=load}
C {lab_pin.sym} 800 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 800 400 0 1 {name=l64 lab=vdd}
T {load, 12x the load diode. 0.25 long against the dl spread, wider or longer loads pull the top of the trim under 2 ghz at ss_hot} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l65 lab=ckp}
C {lab_pin.sym} 1040 430 0 1 {name=l66 lab=clock_p}
T {152 ff, 0.57 of the tank swing at the tail gates} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l67 lab=ckn}
C {lab_pin.sym} 1300 430 0 1 {name=l68 lab=clock_n}
T {152 ff, 0.57 of the tank swing at the tail gates} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l69 lab=tail_bias}
C {lab_pin.sym} 0 630 0 1 {name=l70 lab=clock_p}
T {2.2k gate bias, corner near 0.3 ghz with the coupling cap so the tail bias settles in about 0.6 ns} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=R2 w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 1 {name=l71 lab=tail_bias}
C {lab_pin.sym} 260 630 0 1 {name=l72 lab=clock_n}
T {2.2k gate bias, corner near 0.3 ghz with the coupling cap so the tail bias settles in about 0.6 ns} 300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M1 l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l73 lab=load}
C {lab_pin.sym} 500 600 0 0 {name=l74 lab=load}
C {lab_pin.sym} 540 570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l76 lab=vdd}
T {load bias diode, trim current, same length as the loads} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=M2 l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l77 lab=tail_bias}
C {lab_pin.sym} 760 600 0 0 {name=l78 lab=load}
C {lab_pin.sym} 800 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 800 600 0 1 {name=l80 lab=vdd}
T {copies the trim current, same length as the loads} 820 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=M3 l=0.16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l81 lab=tail_bias}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=tail_bias}
C {lab_pin.sym} 1060 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l84 lab=vss}
T {tail bias diode, clock common mode, same length as the tails} 1080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=M4 l=6.5u w=0.5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l85 lab=load}
C {lab_pin.sym} 1280 600 0 0 {name=l86 lab=vbl}
C {lab_pin.sym} 1320 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l88 lab=vss}
T {20 unit floor, code 0 under 2.0 ghz at ff, 1.26 v, 125 c, and code 1 over 1.15 ghz at ss, 1.14 v, -40 c} 1340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M5 l=6.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l89 lab=load}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=vbl}
C {lab_pin.sym} 20 830 0 1 {name=l91 lab=segment0}
C {lab_pin.sym} 20 800 0 1 {name=l92 lab=vss}
T {8 units, long for a small unit} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l93 lab=segment0}
C {lab_pin.sym} 240 800 0 0 {name=l94 lab=trim0}
C {lab_pin.sym} 280 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l96 lab=vss}
T {segment switch, trim bit direct} 300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M7 l=6.5u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l97 lab=load}
C {lab_pin.sym} 500 800 0 0 {name=l98 lab=vbl}
C {lab_pin.sym} 540 830 0 1 {name=l99 lab=segment1}
C {lab_pin.sym} 540 800 0 1 {name=l100 lab=vss}
T {16 units, long for a small unit} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l101 lab=segment1}
C {lab_pin.sym} 760 800 0 0 {name=l102 lab=trim1}
C {lab_pin.sym} 800 830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 800 800 0 1 {name=l104 lab=vss}
T {segment switch, trim bit direct} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M9 l=6.5u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l105 lab=load}
C {lab_pin.sym} 1020 800 0 0 {name=l106 lab=vbl}
C {lab_pin.sym} 1060 830 0 1 {name=l107 lab=segment2}
C {lab_pin.sym} 1060 800 0 1 {name=l108 lab=vss}
T {32 units, long for a small unit} 1080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l109 lab=segment2}
C {lab_pin.sym} 1280 800 0 0 {name=l110 lab=trim2}
C {lab_pin.sym} 1320 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l112 lab=vss}
T {segment switch, trim bit direct} 1340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M11 l=6.5u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l113 lab=load}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=vbl}
C {lab_pin.sym} 20 1030 0 1 {name=l115 lab=segment3}
C {lab_pin.sym} 20 1000 0 1 {name=l116 lab=vss}
T {64 units, long for a small unit} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l117 lab=segment3}
C {lab_pin.sym} 240 1000 0 0 {name=l118 lab=trim3}
C {lab_pin.sym} 280 1030 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 280 1000 0 1 {name=l120 lab=vss}
T {segment switch, trim bit direct} 300 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=M13 l=6.5u w=0.5u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l121 lab=load}
C {lab_pin.sym} 500 1000 0 0 {name=l122 lab=vbl}
C {lab_pin.sym} 540 1030 0 1 {name=l123 lab=segment4}
C {lab_pin.sym} 540 1000 0 1 {name=l124 lab=vss}
T {128 units, long for a small unit} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l125 lab=segment4}
C {lab_pin.sym} 760 1000 0 0 {name=l126 lab=trim4}
C {lab_pin.sym} 800 1030 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 800 1000 0 1 {name=l128 lab=vss}
T {segment switch, trim bit direct} 820 1040 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=vbp}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=ckp}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=ckn}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=trim0}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=trim1}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=trim2}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=trim3}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=trim4}
C {opin.sym} -300 -180 0 0 {name=p12 lab=ip}
C {opin.sym} -300 -160 0 0 {name=p13 lab=in}
C {opin.sym} -300 -140 0 0 {name=p14 lab=qp}
C {opin.sym} -300 -120 0 0 {name=p15 lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=M15 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l200 lab=vbl}
C {lab_pin.sym} 1020 1000 0 0 {name=l201 lab=vbp}
C {lab_pin.sym} 1060 970 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 1060 1000 0 1 {name=l203 lab=vdd}
T {copies the bias cell's 50 ua pmos unit} 1080 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l204 lab=vbl}
C {lab_pin.sym} 1280 1000 0 0 {name=l205 lab=vbl}
C {lab_pin.sym} 1320 1030 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1320 1000 0 1 {name=l207 lab=vss}
T {local mirror diode as the bias cell's, keeps 8 pf of unit gates off vbn} 1340 1040 0 0 0.2 0.2 {}
