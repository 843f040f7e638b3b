v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=bias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {bias pmos unit on vbp, 50 ua} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MD l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=bias}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {own tail diode, keeps 60 um2 of tail gate off vbn} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MT l=0.5u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {12 units, 600 ua} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=drain_p}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {input pair, kept at 2 um because the divider's edge slows with its gate load} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=drain_n}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {input pair, kept at 2 um because the divider's edge slows with its gate load} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=R1 w=1u l=4.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 260 230 0 1 {name=l22 lab=drain_p}
T {1.1 kohm, 0.66 v swing near vdd, so the second pair has headroom} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R2 w=1u l=4.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 520 230 0 1 {name=l24 lab=drain_n}
T {1.1 kohm, 0.66 v swing near vdd, so the second pair has headroom} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MT2 l=0.5u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=tail2}
C {lab_pin.sym} 760 200 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 800 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l28 lab=vss}
T {16 units, 800 ua for a fast edge at amp} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=mirror}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=drain_n}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=tail2}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
T {second pair, 3x the input pair for matching} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l33 lab=amp}
C {lab_pin.sym} 240 400 0 0 {name=l34 lab=drain_p}
C {lab_pin.sym} 280 430 0 1 {name=l35 lab=tail2}
C {lab_pin.sym} 280 400 0 1 {name=l36 lab=vss}
T {second pair, 3x the input pair for matching} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MP1 l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 540 430 0 1 {name=l39 lab=mirror}
C {lab_pin.sym} 540 400 0 1 {name=l40 lab=vdd}
T {mirror, wide because a smaller pair doubled its share} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MP2 l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 760 400 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 800 430 0 1 {name=l43 lab=amp}
C {lab_pin.sym} 800 400 0 1 {name=l44 lab=vdd}
T {mirror, wide because a smaller pair doubled its share} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=amp}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=stage1}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vdd}
T {trips high, sets the duty near 50 %} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l49 lab=stage1}
C {lab_pin.sym} 240 600 0 0 {name=l50 lab=amp}
C {lab_pin.sym} 280 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l52 lab=vss}
T {trips high, sets the duty near 50 %} 300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MP4 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l54 lab=stage1}
C {lab_pin.sym} 540 630 0 1 {name=l55 lab=out}
C {lab_pin.sym} 540 600 0 1 {name=l56 lab=vdd}
T {drives phase_buf and the clock inverter} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MN4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l57 lab=out}
C {lab_pin.sym} 760 600 0 0 {name=l58 lab=stage1}
C {lab_pin.sym} 800 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l60 lab=vss}
T {drives phase_buf and the clock inverter} 820 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP5 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=out}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=tclk}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=vdd}
T {clock inverter, tspc clock load} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MN5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l65 lab=tclk}
C {lab_pin.sym} 240 800 0 0 {name=l66 lab=out}
C {lab_pin.sym} 280 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l68 lab=vss}
T {clock inverter, tspc clock load} 300 840 0 0 0.2 0.2 {}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=inn}
C {opin.sym} -300 -80 0 0 {name=p6 lab=out}
C {opin.sym} -300 -60 0 0 {name=p7 lab=tclk}
