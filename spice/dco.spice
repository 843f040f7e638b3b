* konquad LC oscillator: core, capacitor banks, coil and tank wiring

* coil, pi model with Q 10 at 4 GHz
* The shunt capacitors go to the substrate, which is node 0 in every deck.
.subckt coil_pi p n
Lseries p mid 1.0n
Rseries mid n 2.51
Cshunt_p p 0 40f
Cshunt_n n 0 40f
.ends coil_pi

.subckt dco vdd vss vbp en c0 c1 c2 c3
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45
+ bb_prop outp outn
Xcore vdd vss vbp en outp outn dco_core
Xcoarse vdd vss outp outn c0 c1 c2 c3 dco_coarse
Xfine vdd vss outp outn
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45
+ dco_fine
Xprop vdd vss outp outn bb_prop dco_prop
Xcoil outp outn coil_pi

* tank wiring, about 150 um of top metal a side
Xwire_p outp vss cparasitic c=20f
Xwire_n outn vss cparasitic c=20f
.ends dco
