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
C {ipin.sym} -400 -320 0 0 {name=p5 lab=c0}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=c1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=c2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=c3}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6.56u l=6.56u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=x0}
T {66 fF unit, about 58 fF step, small enough for 30 % band overlap at ss_hot} 60 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=6.56u l=6.56u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=y0}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l5 lab=x0}
C {lab_pin.sym} 130 200 0 1 {name=l6 lab=cb0}
C {lab_pin.sym} 170 230 0 1 {name=l7 lab=y0}
C {lab_pin.sym} 170 200 0 1 {name=l8 lab=vss}
T {on-state q near 35} 210 160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"}
C {lab_pin.sym} 0 370 0 1 {name=l9 lab=x0}
C {lab_pin.sym} 0 430 0 1 {name=l10 lab=c0}
T {20k off-state bias, low loss} 60 360 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"}
C {lab_pin.sym} 300 370 0 1 {name=l11 lab=y0}
C {lab_pin.sym} 300 430 0 1 {name=l12 lab=c0}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 600 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 630 0 1 {name=l13 lab=cb0}
C {lab_pin.sym} 130 600 0 1 {name=l14 lab=c0}
C {lab_pin.sym} 170 570 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 170 600 0 1 {name=l16 lab=vdd}
T {switch gate driver} 210 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 800 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 770 0 1 {name=l17 lab=cb0}
C {lab_pin.sym} 130 800 0 1 {name=l18 lab=c0}
C {lab_pin.sym} 170 830 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 170 800 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C3 model=cap_cmim w=6.56u l=6.56u m=2 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 700 30 0 1 {name=l22 lab=x1}
T {2x unit a side} 760 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C4 model=cap_cmim w=6.56u l=6.56u m=2 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 1000 30 0 1 {name=l24 lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 200 0 0 {name=M4 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 830 200 0 1 {name=l26 lab=cb1}
C {lab_pin.sym} 870 230 0 1 {name=l27 lab=y1}
C {lab_pin.sym} 870 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=R3 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"}
C {lab_pin.sym} 700 370 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 700 430 0 1 {name=l30 lab=c1}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R4 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"}
C {lab_pin.sym} 1000 370 0 1 {name=l31 lab=y1}
C {lab_pin.sym} 1000 430 0 1 {name=l32 lab=c1}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 600 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 630 0 1 {name=l33 lab=cb1}
C {lab_pin.sym} 830 600 0 1 {name=l34 lab=c1}
C {lab_pin.sym} 870 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 870 600 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 800 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 770 0 1 {name=l37 lab=cb1}
C {lab_pin.sym} 830 800 0 1 {name=l38 lab=c1}
C {lab_pin.sym} 870 830 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 870 800 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C5 model=cap_cmim w=6.56u l=6.56u m=4 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1400 30 0 1 {name=l42 lab=x2}
T {4x unit a side} 1460 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C6 model=cap_cmim w=6.56u l=6.56u m=4 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 1700 30 0 1 {name=l44 lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 200 0 0 {name=M7 l=0.13u w=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 170 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 1530 200 0 1 {name=l46 lab=cb2}
C {lab_pin.sym} 1570 230 0 1 {name=l47 lab=y2}
C {lab_pin.sym} 1570 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=R5 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"}
C {lab_pin.sym} 1400 370 0 1 {name=l49 lab=x2}
C {lab_pin.sym} 1400 430 0 1 {name=l50 lab=c2}
C {sg13g2_pr/rppd.sym} 1700 400 0 0 {name=R6 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"}
C {lab_pin.sym} 1700 370 0 1 {name=l51 lab=y2}
C {lab_pin.sym} 1700 430 0 1 {name=l52 lab=c2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 600 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 630 0 1 {name=l53 lab=cb2}
C {lab_pin.sym} 1530 600 0 1 {name=l54 lab=c2}
C {lab_pin.sym} 1570 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1570 600 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 800 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 770 0 1 {name=l57 lab=cb2}
C {lab_pin.sym} 1530 800 0 1 {name=l58 lab=c2}
C {lab_pin.sym} 1570 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1570 800 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C7 model=cap_cmim w=6.56u l=6.56u m=8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 2100 30 0 1 {name=l62 lab=x3}
T {8x unit a side} 2160 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C8 model=cap_cmim w=6.56u l=6.56u m=8 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 2400 30 0 1 {name=l64 lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 200 0 0 {name=M10 l=0.13u w=160u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 170 0 1 {name=l65 lab=x3}
C {lab_pin.sym} 2230 200 0 1 {name=l66 lab=cb3}
C {lab_pin.sym} 2270 230 0 1 {name=l67 lab=y3}
C {lab_pin.sym} 2270 200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=R7 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"}
C {lab_pin.sym} 2100 370 0 1 {name=l69 lab=x3}
C {lab_pin.sym} 2100 430 0 1 {name=l70 lab=c3}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=R8 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"}
C {lab_pin.sym} 2400 370 0 1 {name=l71 lab=y3}
C {lab_pin.sym} 2400 430 0 1 {name=l72 lab=c3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 630 0 1 {name=l73 lab=cb3}
C {lab_pin.sym} 2230 600 0 1 {name=l74 lab=c3}
C {lab_pin.sym} 2270 570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2270 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 800 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 770 0 1 {name=l77 lab=cb3}
C {lab_pin.sym} 2230 800 0 1 {name=l78 lab=c3}
C {lab_pin.sym} 2270 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2270 800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C9 model=cap_cmim w=23.65u l=23.65u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 3000 30 0 1 {name=l82 lab=outn}
T {fixed tank capacitance, 843 fF, centres the range between ss and ff with crossed passives} 3060 -40 0 0 0.25 0.25 {}
