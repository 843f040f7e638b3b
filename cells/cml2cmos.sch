v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 -800 0 0 {name=CI1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 1 {name=lc1 lab=inp}
C {lab_pin.sym} 0 -770 0 1 {name=lc2 lab=gate_p}
T {75 ff, sets the pair's common mode apart from the divider's 0.6 v, where the tail starves at ss and -40 c} 40 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -800 0 0 {name=CI2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -830 0 1 {name=lc3 lab=inn}
C {lab_pin.sym} 260 -770 0 1 {name=lc4 lab=gate_n}
T {75 ff, as ci1} 300 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -800 0 0 {name=RG1 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -830 0 1 {name=lc5 lab=input_bias}
C {lab_pin.sym} 520 -770 0 1 {name=lc6 lab=gate_p}
T {5 kohm gate bias, corner 0.43 ghz, 2 % loss at 2 ghz. 20 kohm left the gates recovering from the start for about 3 ns} 560 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 -800 0 0 {name=RG2 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -830 0 1 {name=lc7 lab=input_bias}
C {lab_pin.sym} 780 -770 0 1 {name=lc8 lab=gate_n}
T {5 kohm gate bias, as rg1} 820 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RB1 w=0.5u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=lc9 lab=vdd}
C {lab_pin.sym} 0 -570 0 1 {name=lc10 lab=input_bias}
T {upper leg of the input bias, 0.7 of vdd. 2.8 kohm at input_bias, well under rg, so the kick at the start does not linger there} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -600 0 0 {name=RB2 w=0.5u l=17.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -630 0 1 {name=lc11 lab=input_bias}
C {lab_pin.sym} 260 -570 0 1 {name=lc12 lab=vss}
T {lower leg, about 90 ua. 17.8 um rather than 17.5 um makes up for the end resistance} 300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MB l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=lb1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=lb2 lab=vbp}
C {lab_pin.sym} 20 -370 0 1 {name=lb3 lab=bias}
C {lab_pin.sym} 20 -400 0 1 {name=lb4 lab=vdd}
T {bias pmos unit on vbp, 50 ua} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -400 0 0 {name=MD l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -430 0 1 {name=lb5 lab=bias}
C {lab_pin.sym} 240 -400 0 0 {name=lb6 lab=bias}
C {lab_pin.sym} 280 -370 0 1 {name=lb7 lab=vss}
C {lab_pin.sym} 280 -400 0 1 {name=lb8 lab=vss}
T {own tail diode, one tail unit, keeps the tail gates off vbn} 300 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.5u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {600 ua tail, 12 units of the own diode, for the halved load} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=drain_p}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {pair, steers the whole tail} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=drain_n}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {pair, steers the whole tail} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R1 w=1u l=4.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 780 30 0 1 {name=l14 lab=drain_p}
T {1.1 kohm, same 0.66 v swing with half the time constant} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=1u l=4.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=l16 lab=drain_n}
T {1.1 kohm, same 0.66 v swing with half the time constant} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l17 lab=drain_p}
C {lab_pin.sym} 260 230 0 1 {name=l18 lab=coupled}
T {75 ff, 5x the larger inverter gate} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MF1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l19 lab=coupled}
C {lab_pin.sym} 500 200 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 540 230 0 1 {name=l21 lab=stage1}
C {lab_pin.sym} 540 200 0 1 {name=l22 lab=vss}
T {feedback gate, shorter so the larger coupling settles in about 2 ns} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MF2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l23 lab=coupled}
C {lab_pin.sym} 760 200 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=stage1}
C {lab_pin.sym} 800 200 0 1 {name=l26 lab=vdd}
T {feedback gate, shorter so the larger coupling settles in about 2 ns} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1 l=0.18u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=stage1}
C {lab_pin.sym} -20 400 0 0 {name=l28 lab=coupled}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l30 lab=vdd}
T {self-biased at its trip point, 4x area because its offset meets the slowest edge} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MN1 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l31 lab=stage1}
C {lab_pin.sym} 240 400 0 0 {name=l32 lab=coupled}
C {lab_pin.sym} 280 430 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l34 lab=vss}
T {self-biased at its trip point, 4x area because its offset meets the slowest edge} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l35 lab=stage2}
C {lab_pin.sym} 500 400 0 0 {name=l36 lab=stage1}
C {lab_pin.sym} 540 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 540 400 0 1 {name=l38 lab=vdd}
T {wider for a fast falling edge, which times the sampler edge} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l39 lab=stage2}
C {lab_pin.sym} 760 400 0 0 {name=l40 lab=stage1}
C {lab_pin.sym} 800 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l42 lab=vss}
T {wider for a fast falling edge, which times the sampler edge} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=stage2}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l46 lab=vdd}
T {drives phase_buf and clock inverter at fanout 1, a slow edge here shows at the sampler} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MN3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l47 lab=out}
C {lab_pin.sym} 240 600 0 0 {name=l48 lab=stage2}
C {lab_pin.sym} 280 630 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l50 lab=vss}
T {drives phase_buf and clock inverter at fanout 1, a slow edge here shows at the sampler} 300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MP4 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l51 lab=tclk}
C {lab_pin.sym} 500 600 0 0 {name=l52 lab=out}
C {lab_pin.sym} 540 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l54 lab=vdd}
T {clock inverter, tspc clock load} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l55 lab=tclk}
C {lab_pin.sym} 760 600 0 0 {name=l56 lab=out}
C {lab_pin.sym} 800 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l58 lab=vss}
T {clock inverter, tspc clock load} 820 640 0 0 0.2 0.2 {}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=inn}
C {opin.sym} -300 -80 0 0 {name=p6 lab=out}
C {opin.sym} -300 -60 0 0 {name=p7 lab=tclk}
