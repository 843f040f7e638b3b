* konquad analog top: every block on transistors, coil outside the drawn cells

.subckt konquad_analog vdd vss ref_in bias_en osc_en trim0 trim1 trim2 trim3 trim4 c0 c1 c2 c3
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45
+ bb_early count0 count1 count2 count3 count4 count5 count6 count7 ck0 ck90 ck180 ck270

xbias vdd vss bias_en vbn vbp bias_cgm
xosc vdd vss vbp osc_en c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 bb_prop tankp tankn dco

* divider on the tank, I and Q to the converters
xdiv vdd vss vbn vbp tankp tankn trim0 trim1 trim2 trim3 trim4 ip in qp qn div2_scl
xck0 vdd vss vbp ip in cmos0 tclk0 cml2cmos
xck90 vdd vss vbp qp qn cmos90 tclk90 cml2cmos
xck180 vdd vss vbp in ip cmos180 tclk180 cml2cmos
xck270 vdd vss vbp qn qp cmos270 tclk270 cml2cmos

* lane clocks
xbuf0 vdd vss cmos0 ck0 phase_buf
xbuf90 vdd vss cmos90 ck90 phase_buf
xbuf180 vdd vss cmos180 ck180 phase_buf
xbuf270 vdd vss cmos270 ck270 phase_buf

* only ck0's clock inverter drives the chain; the others see a copy of its load
xtspc vdd vss tclk0 count0 count1 count2 count3 count4 count5 count6 count7 tspc_div16
xload90 vdd vss tclk90 tspc_clkload
xload180 vdd vss tclk180 tspc_clkload
xload270 vdd vss tclk270 tspc_clkload

* reference and detector
xref vdd vss ref_in ref_buf refbuf
xpd vdd vss ref_buf count7 bb_early bb_prop bbpd

* wire estimates between blocks
xwire_fb count7 vss cparasitic c=15f
xwire_ref ref_buf vss cparasitic c=10f
xwire_prop bb_prop vss cparasitic c=6f
.ends konquad_analog
