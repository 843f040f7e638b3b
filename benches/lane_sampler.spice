* lane sampler clock load for the clock path benches (bench only, not part of the IP)

.subckt lane_sampler vdd vss ck

* data input held 30 mV apart, so the latch resolves the same way every cycle as with live data
vdatap datap vss 0.90
vdatan datan vss 0.87

* clock devices
xtail common ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xprep outp ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpren outn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xprex xp ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xprey xn ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* input pair and latch
xinp xp datap common vss sg13_lv_nmos w=4u l=0.13u ng=2
xinn xn datan common vss sg13_lv_nmos w=4u l=0.13u ng=2
xlnp outn outp xp vss sg13_lv_nmos w=2u l=0.13u ng=1
xlnn outp outn xn vss sg13_lv_nmos w=2u l=0.13u ng=1
xlpp outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlpn outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* set-reset latch gates on the decision nodes
xloadp outp vss cparasitic c=3f
xloadn outn vss cparasitic c=3f

* 50 um of Metal3 from the phase buffer at about 0.2 fF/um, ground and neighbours together
xwire ck vss cparasitic c=10f
.ends
