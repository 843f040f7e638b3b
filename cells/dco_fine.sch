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
C {ipin.sym} -400 -320 0 0 {name=p5 lab=f0}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=f1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=f2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=f3}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=f4}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=f5}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=f6}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=f7}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=f8}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=f9}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=f10}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=f11}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=f12}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=f13}
C {ipin.sym} -400 -40 0 0 {name=p19 lab=f14}
C {ipin.sym} -400 -20 0 0 {name=p20 lab=f15}
C {ipin.sym} -400 0 0 0 {name=p21 lab=f16}
C {ipin.sym} -400 20 0 0 {name=p22 lab=f17}
C {ipin.sym} -400 40 0 0 {name=p23 lab=f18}
C {ipin.sym} -400 60 0 0 {name=p24 lab=f19}
C {ipin.sym} -400 80 0 0 {name=p25 lab=f20}
C {ipin.sym} -400 100 0 0 {name=p26 lab=f21}
C {ipin.sym} -400 120 0 0 {name=p27 lab=f22}
C {ipin.sym} -400 140 0 0 {name=p28 lab=f23}
C {ipin.sym} -400 160 0 0 {name=p29 lab=f24}
C {ipin.sym} -400 180 0 0 {name=p30 lab=f25}
C {ipin.sym} -400 200 0 0 {name=p31 lab=f26}
C {ipin.sym} -400 220 0 0 {name=p32 lab=f27}
C {ipin.sym} -400 240 0 0 {name=p33 lab=f28}
C {ipin.sym} -400 260 0 0 {name=p34 lab=f29}
C {ipin.sym} -400 280 0 0 {name=p35 lab=f30}
C {ipin.sym} -400 300 0 0 {name=p36 lab=f31}
C {ipin.sym} -400 320 0 0 {name=p37 lab=f32}
C {ipin.sym} -400 340 0 0 {name=p38 lab=f33}
C {ipin.sym} -400 360 0 0 {name=p39 lab=f34}
C {ipin.sym} -400 380 0 0 {name=p40 lab=f35}
C {ipin.sym} -400 400 0 0 {name=p41 lab=f36}
C {ipin.sym} -400 420 0 0 {name=p42 lab=f37}
C {ipin.sym} -400 440 0 0 {name=p43 lab=f38}
C {ipin.sym} -400 460 0 0 {name=p44 lab=f39}
C {ipin.sym} -400 480 0 0 {name=p45 lab=f40}
C {ipin.sym} -400 500 0 0 {name=p46 lab=f41}
C {ipin.sym} -400 520 0 0 {name=p47 lab=f42}
C {ipin.sym} -400 540 0 0 {name=p48 lab=f43}
C {ipin.sym} -400 560 0 0 {name=p49 lab=f44}
C {ipin.sym} -400 580 0 0 {name=p50 lab=f45}
C {dco_varunit.sym} 0 0 0 0 {name=x0 m=16}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=outp}
C {lab_pin.sym} -100 60 0 0 {name=l4 lab=outn}
C {lab_pin.sym} -100 80 0 0 {name=l5 lab=f0}
T {16 lsb, m copies of the unit} 60 -40 0 0 0.25 0.25 {}
C {dco_varunit.sym} 400 0 0 0 {name=x1 m=16}
C {lab_pin.sym} 300 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 300 20 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 300 40 0 1 {name=l8 lab=outp}
C {lab_pin.sym} 300 60 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 300 80 0 1 {name=l10 lab=f1}
C {dco_varunit.sym} 800 0 0 0 {name=x2 m=16}
C {lab_pin.sym} 700 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 20 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 700 40 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 700 60 0 1 {name=l14 lab=outn}
C {lab_pin.sym} 700 80 0 1 {name=l15 lab=f2}
C {dco_varunit.sym} 1200 0 0 0 {name=x3 m=16}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1100 20 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1100 40 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 1100 60 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 1100 80 0 1 {name=l20 lab=f3}
C {dco_varunit.sym} 1600 0 0 0 {name=x4 m=16}
C {lab_pin.sym} 1500 0 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1500 20 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1500 40 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1500 60 0 1 {name=l24 lab=outn}
C {lab_pin.sym} 1500 80 0 1 {name=l25 lab=f4}
C {dco_varunit.sym} 2000 0 0 0 {name=x5 m=16}
C {lab_pin.sym} 1900 0 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1900 20 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1900 40 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 1900 60 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1900 80 0 1 {name=l30 lab=f5}
C {dco_varunit.sym} 2400 0 0 0 {name=x6 m=16}
C {lab_pin.sym} 2300 0 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2300 20 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2300 40 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 2300 60 0 1 {name=l34 lab=outn}
C {lab_pin.sym} 2300 80 0 1 {name=l35 lab=f6}
C {dco_varunit.sym} 2800 0 0 0 {name=x7 m=16}
C {lab_pin.sym} 2700 0 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 2700 20 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2700 40 0 1 {name=l38 lab=outp}
C {lab_pin.sym} 2700 60 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 2700 80 0 1 {name=l40 lab=f7}
C {dco_varunit.sym} 0 300 0 0 {name=x8 m=16}
C {lab_pin.sym} -100 300 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -100 320 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -100 340 0 0 {name=l43 lab=outp}
C {lab_pin.sym} -100 360 0 0 {name=l44 lab=outn}
C {lab_pin.sym} -100 380 0 0 {name=l45 lab=f8}
C {dco_varunit.sym} 400 300 0 0 {name=x9 m=16}
C {lab_pin.sym} 300 300 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 300 320 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 300 340 0 1 {name=l48 lab=outp}
C {lab_pin.sym} 300 360 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 300 380 0 1 {name=l50 lab=f9}
C {dco_varunit.sym} 800 300 0 0 {name=x10 m=16}
C {lab_pin.sym} 700 300 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 700 320 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 700 340 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 700 360 0 1 {name=l54 lab=outn}
C {lab_pin.sym} 700 380 0 1 {name=l55 lab=f10}
C {dco_varunit.sym} 1200 300 0 0 {name=x11 m=16}
C {lab_pin.sym} 1100 300 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1100 320 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1100 340 0 1 {name=l58 lab=outp}
C {lab_pin.sym} 1100 360 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1100 380 0 1 {name=l60 lab=f11}
C {dco_varunit.sym} 1600 300 0 0 {name=x12 m=16}
C {lab_pin.sym} 1500 300 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1500 320 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1500 340 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 1500 360 0 1 {name=l64 lab=outn}
C {lab_pin.sym} 1500 380 0 1 {name=l65 lab=f12}
C {dco_varunit.sym} 2000 300 0 0 {name=x13 m=16}
C {lab_pin.sym} 1900 300 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1900 320 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1900 340 0 1 {name=l68 lab=outp}
C {lab_pin.sym} 1900 360 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 1900 380 0 1 {name=l70 lab=f13}
C {dco_varunit.sym} 2400 300 0 0 {name=x14 m=16}
C {lab_pin.sym} 2300 300 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2300 320 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2300 340 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 2300 360 0 1 {name=l74 lab=outn}
C {lab_pin.sym} 2300 380 0 1 {name=l75 lab=f14}
C {dco_varunit.sym} 2800 300 0 0 {name=x15 m=16}
C {lab_pin.sym} 2700 300 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2700 320 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2700 340 0 1 {name=l78 lab=outp}
C {lab_pin.sym} 2700 360 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 2700 380 0 1 {name=l80 lab=f15}
C {dco_varunit.sym} 0 600 0 0 {name=x16 m=16}
C {lab_pin.sym} -100 600 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -100 620 0 0 {name=l82 lab=vss}
C {lab_pin.sym} -100 640 0 0 {name=l83 lab=outp}
C {lab_pin.sym} -100 660 0 0 {name=l84 lab=outn}
C {lab_pin.sym} -100 680 0 0 {name=l85 lab=f16}
C {dco_varunit.sym} 400 600 0 0 {name=x17 m=16}
C {lab_pin.sym} 300 600 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 300 620 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 300 640 0 1 {name=l88 lab=outp}
C {lab_pin.sym} 300 660 0 1 {name=l89 lab=outn}
C {lab_pin.sym} 300 680 0 1 {name=l90 lab=f17}
C {dco_varunit.sym} 800 600 0 0 {name=x18 m=16}
C {lab_pin.sym} 700 600 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 700 620 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 700 640 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 700 660 0 1 {name=l94 lab=outn}
C {lab_pin.sym} 700 680 0 1 {name=l95 lab=f18}
C {dco_varunit.sym} 1200 600 0 0 {name=x19 m=16}
C {lab_pin.sym} 1100 600 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1100 620 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1100 640 0 1 {name=l98 lab=outp}
C {lab_pin.sym} 1100 660 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 1100 680 0 1 {name=l100 lab=f19}
C {dco_varunit.sym} 1600 600 0 0 {name=x20 m=16}
C {lab_pin.sym} 1500 600 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1500 620 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1500 640 0 1 {name=l103 lab=outp}
C {lab_pin.sym} 1500 660 0 1 {name=l104 lab=outn}
C {lab_pin.sym} 1500 680 0 1 {name=l105 lab=f20}
C {dco_varunit.sym} 2000 600 0 0 {name=x21 m=16}
C {lab_pin.sym} 1900 600 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1900 620 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1900 640 0 1 {name=l108 lab=outp}
C {lab_pin.sym} 1900 660 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 1900 680 0 1 {name=l110 lab=f21}
C {dco_varunit.sym} 2400 600 0 0 {name=x22 m=16}
C {lab_pin.sym} 2300 600 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2300 620 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2300 640 0 1 {name=l113 lab=outp}
C {lab_pin.sym} 2300 660 0 1 {name=l114 lab=outn}
C {lab_pin.sym} 2300 680 0 1 {name=l115 lab=f22}
C {dco_varunit.sym} 2800 600 0 0 {name=x23 m=16}
C {lab_pin.sym} 2700 600 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 2700 620 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2700 640 0 1 {name=l118 lab=outp}
C {lab_pin.sym} 2700 660 0 1 {name=l119 lab=outn}
C {lab_pin.sym} 2700 680 0 1 {name=l120 lab=f23}
C {dco_varunit.sym} 0 900 0 0 {name=x24 m=16}
C {lab_pin.sym} -100 900 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -100 920 0 0 {name=l122 lab=vss}
C {lab_pin.sym} -100 940 0 0 {name=l123 lab=outp}
C {lab_pin.sym} -100 960 0 0 {name=l124 lab=outn}
C {lab_pin.sym} -100 980 0 0 {name=l125 lab=f24}
C {dco_varunit.sym} 400 900 0 0 {name=x25 m=16}
C {lab_pin.sym} 300 900 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 300 920 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 300 940 0 1 {name=l128 lab=outp}
C {lab_pin.sym} 300 960 0 1 {name=l129 lab=outn}
C {lab_pin.sym} 300 980 0 1 {name=l130 lab=f25}
C {dco_varunit.sym} 800 900 0 0 {name=x26 m=16}
C {lab_pin.sym} 700 900 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 700 920 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 700 940 0 1 {name=l133 lab=outp}
C {lab_pin.sym} 700 960 0 1 {name=l134 lab=outn}
C {lab_pin.sym} 700 980 0 1 {name=l135 lab=f26}
C {dco_varunit.sym} 1200 900 0 0 {name=x27 m=16}
C {lab_pin.sym} 1100 900 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1100 920 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1100 940 0 1 {name=l138 lab=outp}
C {lab_pin.sym} 1100 960 0 1 {name=l139 lab=outn}
C {lab_pin.sym} 1100 980 0 1 {name=l140 lab=f27}
C {dco_varunit.sym} 1600 900 0 0 {name=x28 m=16}
C {lab_pin.sym} 1500 900 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1500 920 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1500 940 0 1 {name=l143 lab=outp}
C {lab_pin.sym} 1500 960 0 1 {name=l144 lab=outn}
C {lab_pin.sym} 1500 980 0 1 {name=l145 lab=f28}
C {dco_varunit.sym} 2000 900 0 0 {name=x29 m=16}
C {lab_pin.sym} 1900 900 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1900 920 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1900 940 0 1 {name=l148 lab=outp}
C {lab_pin.sym} 1900 960 0 1 {name=l149 lab=outn}
C {lab_pin.sym} 1900 980 0 1 {name=l150 lab=f29}
C {dco_varunit.sym} 2400 900 0 0 {name=x30 m=16}
C {lab_pin.sym} 2300 900 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2300 920 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 2300 940 0 1 {name=l153 lab=outp}
C {lab_pin.sym} 2300 960 0 1 {name=l154 lab=outn}
C {lab_pin.sym} 2300 980 0 1 {name=l155 lab=f30}
C {dco_varunit.sym} 2800 900 0 0 {name=x31 m=1}
C {lab_pin.sym} 2700 900 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 2700 920 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2700 940 0 1 {name=l158 lab=outp}
C {lab_pin.sym} 2700 960 0 1 {name=l159 lab=outn}
C {lab_pin.sym} 2700 980 0 1 {name=l160 lab=f31}
T {1 lsb} 2860 860 0 0 0.25 0.25 {}
C {dco_varunit.sym} 0 1200 0 0 {name=x32 m=1}
C {lab_pin.sym} -100 1200 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -100 1220 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -100 1240 0 0 {name=l163 lab=outp}
C {lab_pin.sym} -100 1260 0 0 {name=l164 lab=outn}
C {lab_pin.sym} -100 1280 0 0 {name=l165 lab=f32}
C {dco_varunit.sym} 400 1200 0 0 {name=x33 m=1}
C {lab_pin.sym} 300 1200 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 300 1220 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 300 1240 0 1 {name=l168 lab=outp}
C {lab_pin.sym} 300 1260 0 1 {name=l169 lab=outn}
C {lab_pin.sym} 300 1280 0 1 {name=l170 lab=f33}
C {dco_varunit.sym} 800 1200 0 0 {name=x34 m=1}
C {lab_pin.sym} 700 1200 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 700 1220 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 700 1240 0 1 {name=l173 lab=outp}
C {lab_pin.sym} 700 1260 0 1 {name=l174 lab=outn}
C {lab_pin.sym} 700 1280 0 1 {name=l175 lab=f34}
C {dco_varunit.sym} 1200 1200 0 0 {name=x35 m=1}
C {lab_pin.sym} 1100 1200 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 1100 1220 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1100 1240 0 1 {name=l178 lab=outp}
C {lab_pin.sym} 1100 1260 0 1 {name=l179 lab=outn}
C {lab_pin.sym} 1100 1280 0 1 {name=l180 lab=f35}
C {dco_varunit.sym} 1600 1200 0 0 {name=x36 m=1}
C {lab_pin.sym} 1500 1200 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1500 1220 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1500 1240 0 1 {name=l183 lab=outp}
C {lab_pin.sym} 1500 1260 0 1 {name=l184 lab=outn}
C {lab_pin.sym} 1500 1280 0 1 {name=l185 lab=f36}
C {dco_varunit.sym} 2000 1200 0 0 {name=x37 m=1}
C {lab_pin.sym} 1900 1200 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 1900 1220 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1900 1240 0 1 {name=l188 lab=outp}
C {lab_pin.sym} 1900 1260 0 1 {name=l189 lab=outn}
C {lab_pin.sym} 1900 1280 0 1 {name=l190 lab=f37}
C {dco_varunit.sym} 2400 1200 0 0 {name=x38 m=1}
C {lab_pin.sym} 2300 1200 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2300 1220 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 2300 1240 0 1 {name=l193 lab=outp}
C {lab_pin.sym} 2300 1260 0 1 {name=l194 lab=outn}
C {lab_pin.sym} 2300 1280 0 1 {name=l195 lab=f38}
C {dco_varunit.sym} 2800 1200 0 0 {name=x39 m=1}
C {lab_pin.sym} 2700 1200 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 2700 1220 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 2700 1240 0 1 {name=l198 lab=outp}
C {lab_pin.sym} 2700 1260 0 1 {name=l199 lab=outn}
C {lab_pin.sym} 2700 1280 0 1 {name=l200 lab=f39}
C {dco_varunit.sym} 0 1500 0 0 {name=x40 m=1}
C {lab_pin.sym} -100 1500 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} -100 1520 0 0 {name=l202 lab=vss}
C {lab_pin.sym} -100 1540 0 0 {name=l203 lab=outp}
C {lab_pin.sym} -100 1560 0 0 {name=l204 lab=outn}
C {lab_pin.sym} -100 1580 0 0 {name=l205 lab=f40}
C {dco_varunit.sym} 400 1500 0 0 {name=x41 m=1}
C {lab_pin.sym} 300 1500 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 300 1520 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 300 1540 0 1 {name=l208 lab=outp}
C {lab_pin.sym} 300 1560 0 1 {name=l209 lab=outn}
C {lab_pin.sym} 300 1580 0 1 {name=l210 lab=f41}
C {dco_varunit.sym} 800 1500 0 0 {name=x42 m=1}
C {lab_pin.sym} 700 1500 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 700 1520 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 700 1540 0 1 {name=l213 lab=outp}
C {lab_pin.sym} 700 1560 0 1 {name=l214 lab=outn}
C {lab_pin.sym} 700 1580 0 1 {name=l215 lab=f42}
C {dco_varunit.sym} 1200 1500 0 0 {name=x43 m=1}
C {lab_pin.sym} 1100 1500 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 1100 1520 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1100 1540 0 1 {name=l218 lab=outp}
C {lab_pin.sym} 1100 1560 0 1 {name=l219 lab=outn}
C {lab_pin.sym} 1100 1580 0 1 {name=l220 lab=f43}
C {dco_varunit.sym} 1600 1500 0 0 {name=x44 m=1}
C {lab_pin.sym} 1500 1500 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1500 1520 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1500 1540 0 1 {name=l223 lab=outp}
C {lab_pin.sym} 1500 1560 0 1 {name=l224 lab=outn}
C {lab_pin.sym} 1500 1580 0 1 {name=l225 lab=f44}
C {dco_varunit.sym} 2000 1500 0 0 {name=x45 m=1}
C {lab_pin.sym} 1900 1500 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 1900 1520 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1900 1540 0 1 {name=l228 lab=outp}
C {lab_pin.sym} 1900 1560 0 1 {name=l229 lab=outn}
C {lab_pin.sym} 1900 1580 0 1 {name=l230 lab=f45}
