v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=fb}
C {opin.sym} -300 -320 0 0 {name=p5 lab=bb_early}
C {opin.sym} -300 -300 0 0 {name=p6 lab=bb_prop}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=fb_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {complement of fb, trip near vdd/2} -60 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNI1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=fb_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {complement of fb, trip near vdd/2} 240 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=ref_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {retime clock, falling ref edge} 540 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNC l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ref_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {retime clock, falling ref edge} 840 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {tail, fast start on ref edge} 1140 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=sf}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {input pair, small kickback on fb} 1440 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=sr}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=fb_n}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {input pair, small kickback on fb} 1740 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNF l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=early_n}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=late_n}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=sf}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {regenerative pair} 2040 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=late_n}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=early_n}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=sr}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {regenerative pair} -60 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=early_n}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=late_n}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vdd}
T {regenerative pair} 240 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=late_n}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=early_n}
C {lab_pin.sym} 620 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
T {regenerative pair} 540 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MCF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l45 lab=early_n}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 920 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vdd}
T {precharge while ref low} 840 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MCR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l49 lab=late_n}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=ref}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vdd}
T {precharge while ref low} 1140 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MSF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=sf}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=ref}
C {lab_pin.sym} 1520 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vdd}
T {precharge clears internal memory} 1440 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MSR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l57 lab=sr}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=ref}
C {lab_pin.sym} 1820 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vdd}
T {precharge clears internal memory} 1740 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l61 lab=early}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=set_early_n}
C {lab_pin.sym} 2120 270 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vdd}
T {sr latch, mirrored halves} 2040 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=early}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=late}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
T {sr latch, mirrored halves} -60 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=early}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=set_early_n}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=s1}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vss}
T {sr latch, mirrored halves} 240 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=late}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vss}
T {sr latch, mirrored halves} 540 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l77 lab=late}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=set_late_n}
C {lab_pin.sym} 920 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=vdd}
T {sr latch, mirrored halves} 840 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l81 lab=late}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=early}
C {lab_pin.sym} 1220 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
T {sr latch, mirrored halves} 1140 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=late}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=set_late_n}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=r1}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vss}
T {sr latch, mirrored halves} 1440 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=r1}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=early}
C {lab_pin.sym} 1820 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=vss}
T {sr latch, mirrored halves} 1740 650 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 600 0 0 {name=xretime VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 580 0 0 {name=l93 lab=ref_n}
C {lab_pin.sym} 2010 600 0 0 {name=l94 lab=early}
C {lab_pin.sym} 2010 620 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2190 580 0 0 {name=l96 lab=bb_early}
C {lab_pin.sym} 2190 600 0 0 {name=l97 lab=bb_early_n}
T {kit flop, reset held off} 2040 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l98 lab=bb_prop}
C {lab_pin.sym} -20 900 0 0 {name=l99 lab=bb_early_n}
C {lab_pin.sym} 20 870 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l101 lab=vdd}
T {drives one varactor pair} -60 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l102 lab=bb_prop}
C {lab_pin.sym} 280 900 0 0 {name=l103 lab=bb_early_n}
C {lab_pin.sym} 320 930 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l105 lab=vss}
T {drives one varactor pair} 240 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MPBF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l107 lab=early_n}
C {lab_pin.sym} 620 930 0 0 {name=l108 lab=early_pulse}
C {lab_pin.sym} 620 900 0 0 {name=l109 lab=vdd}
T {latch buffer, light and equal load, trips at 0.62 to 0.68 V} 540 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MNBF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l110 lab=early_pulse}
C {lab_pin.sym} 880 900 0 0 {name=l111 lab=early_n}
C {lab_pin.sym} 920 930 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l113 lab=vss}
T {latch buffer, light and equal load, trips at 0.62 to 0.68 V} 840 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPBR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l115 lab=late_n}
C {lab_pin.sym} 1220 930 0 0 {name=l116 lab=late_pulse}
C {lab_pin.sym} 1220 900 0 0 {name=l117 lab=vdd}
T {latch buffer, light and equal load, trips at 0.62 to 0.68 V} 1140 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNBR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l118 lab=late_pulse}
C {lab_pin.sym} 1480 900 0 0 {name=l119 lab=late_n}
C {lab_pin.sym} 1520 930 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l121 lab=vss}
T {latch buffer, light and equal load, trips at 0.62 to 0.68 V} 1440 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPBF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l123 lab=early_pulse}
C {lab_pin.sym} 1820 930 0 0 {name=l124 lab=set_early_n}
C {lab_pin.sym} 1820 900 0 0 {name=l125 lab=vdd}
T {latch buffer, drives one latch input} 1740 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MNBF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l126 lab=set_early_n}
C {lab_pin.sym} 2080 900 0 0 {name=l127 lab=early_pulse}
C {lab_pin.sym} 2120 930 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 2120 900 0 0 {name=l129 lab=vss}
T {latch buffer, drives one latch input} 2040 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPBR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l131 lab=late_pulse}
C {lab_pin.sym} 20 1230 0 0 {name=l132 lab=set_late_n}
C {lab_pin.sym} 20 1200 0 0 {name=l133 lab=vdd}
T {latch buffer, drives one latch input} -60 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNBR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l134 lab=set_late_n}
C {lab_pin.sym} 280 1200 0 0 {name=l135 lab=late_pulse}
C {lab_pin.sym} 320 1230 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l137 lab=vss}
T {latch buffer, drives one latch input} 240 1250 0 0 0.25 0.25 {}
