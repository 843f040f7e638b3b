* konquad oscillator range, band 0 at fine 0 and band 15 at fine 511
.include $ROOT/spice/dco.spice

* every band and fine line follows one level, so both ends are one source apart
.param high=0

* supplies
Vdco vdd_dco 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vload vdd_load 0 {vdd}
Vcode code 0 {high*vdd}

* tail bias
Xbias vdd_bias 0 vdd_bias vbn vbp bias_cgm

* oscillator, bb_prop low
Xdco vdd_dco 0 vbp vdd_dco code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code
+ 0 outp outn dco

* divider as the tank load, trim at mid code, converter inputs on its outputs
Xdiv vdd_load 0 vbn vbp outp outn 0 0 0 0 vdd_load ip in qp qn div2_scl
Xload_ip ip 0 cparasitic c=5f
Xload_in in 0 cparasitic c=5f
Xload_qp qp 0 cparasitic c=5f
Xload_qn qn 0 cparasitic c=5f

* The kick is centred near the running common mode because a common-mode step settles through the coarse
* bank's 20 kOhm bias in about 13 ns. trtol=1000 holds every step at 5 ps.
.ic v(outp)={0.57*vdd+0.3} v(outn)={0.57*vdd-0.3}
.option method=trap trtol=1000

.control
save v(outp) v(outn)

* band 0, fine 0
tran 5p 8n 0 5p
meas tran low_first when v(outp)=v(outn) rise=1 td=4n
meas tran low_last when v(outp)=v(outn) rise=13 td=4n
let f_min_ghz = 12 / (low_last - low_first) / 1e9
print f_min_ghz

* band 15, fine 511
alterparam high=1
reset
tran 5p 8n 0 5p
meas tran high_first when v(outp)=v(outn) rise=1 td=4n
meas tran high_last when v(outp)=v(outn) rise=13 td=4n
let f_max_ghz = 12 / (high_last - high_first) / 1e9
print f_max_ghz
.endc

.end
