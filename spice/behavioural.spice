* behavioural oscillator, dividers and detector for the settle bench and for loop bring-up

.func on(volts) {min(max(volts/vdd, 0), 1)}

.subckt dco_behav vdd vss vbn en c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 bb_prop outp outn ph
+ f_base=3.7e9 k_band=38e6 k_fine=140e3 k_prop=140e3 vcm=0.6 amplitude=0.4
* phase in oscillator cycles on a 1 nF node; the deck sets its start with .ic
bfreq vss ph i=1e-9*on(v(en))*(f_base + k_band*(on(v(c0)) + 2*on(v(c1)) + 4*on(v(c2)) + 8*on(v(c3)))
+ + k_fine*(16*on(v(f0)) + 16*on(v(f1)) + 16*on(v(f2)) + 16*on(v(f3)) + 16*on(v(f4)) + 16*on(v(f5)) + 16*on(v(f6)) + 16*on(v(f7)) + 16*on(v(f8)) + 16*on(v(f9)) + 16*on(v(f10)) + 16*on(v(f11)) + 16*on(v(f12)) + 16*on(v(f13)) + 16*on(v(f14)) + 16*on(v(f15)) + 16*on(v(f16)) + 16*on(v(f17)) + 16*on(v(f18)) + 16*on(v(f19)) + 16*on(v(f20)) + 16*on(v(f21)) + 16*on(v(f22)) + 16*on(v(f23)) + 16*on(v(f24)) + 16*on(v(f25)) + 16*on(v(f26)) + 16*on(v(f27)) + 16*on(v(f28)) + 16*on(v(f29)) + 16*on(v(f30)) + on(v(f31)) + on(v(f32)) + on(v(f33)) + on(v(f34)) + on(v(f35)) + on(v(f36)) + on(v(f37)) + on(v(f38)) + on(v(f39)) + on(v(f40)) + on(v(f41)) + on(v(f42)) + on(v(f43)) + on(v(f44)) + on(v(f45))) - k_prop*on(v(bb_prop)))
cphase ph vss 1n
bp tp vss v=vcm + amplitude*on(v(en))*cos(2*pi*v(ph))
bn tn vss v=vcm - amplitude*on(v(en))*cos(2*pi*v(ph))
rp tp outp 100
rn tn outn 100
.ends dco_behav

* I and Q at half the oscillator phase, and a CMOS copy of I for a transistor divide-by-16
.subckt div2_behav vdd vss ph ip in qp qn tclk vcm=0.9 swing=0.4 sharp=20
bip ip vss v=vcm + swing/2*tanh(sharp*sin(pi*v(ph)))
bin in vss v=vcm - swing/2*tanh(sharp*sin(pi*v(ph)))
bqp qp vss v=vcm + swing/2*tanh(sharp*sin(pi*v(ph) - pi/2))
bqn qn vss v=vcm - swing/2*tanh(sharp*sin(pi*v(ph) - pi/2))
btclk tsrc vss v=vdd/2*(1 + tanh(sharp*sin(pi*v(ph))))
rtclk tsrc tclk 200
.ends div2_behav

* Johnson state of the divide-by-32 from the oscillator phase: bit j lags bit 0 by j divider clocks
.subckt tspc_behav vdd vss ph count0 count1 count2 count3 count4 count5 count6 count7 sharp=80 offset=0
bc0 s0 vss v=vdd/2*(1 + tanh(sharp*sin(2*pi*(v(ph) - 2*0 - offset)/32)))
rc0 s0 count0 100
bc1 s1 vss v=vdd/2*(1 + tanh(sharp*sin(2*pi*(v(ph) - 2*1 - offset)/32)))
rc1 s1 count1 100
bc2 s2 vss v=vdd/2*(1 + tanh(sharp*sin(2*pi*(v(ph) - 2*2 - offset)/32)))
rc2 s2 count2 100
bc3 s3 vss v=vdd/2*(1 + tanh(sharp*sin(2*pi*(v(ph) - 2*3 - offset)/32)))
rc3 s3 count3 100
bc4 s4 vss v=vdd/2*(1 + tanh(sharp*sin(2*pi*(v(ph) - 2*4 - offset)/32)))
rc4 s4 count4 100
bc5 s5 vss v=vdd/2*(1 + tanh(sharp*sin(2*pi*(v(ph) - 2*5 - offset)/32)))
rc5 s5 count5 100
bc6 s6 vss v=vdd/2*(1 + tanh(sharp*sin(2*pi*(v(ph) - 2*6 - offset)/32)))
rc6 s6 count6 100
bc7 s7 vss v=vdd/2*(1 + tanh(sharp*sin(2*pi*(v(ph) - 2*7 - offset)/32)))
rc7 s7 count7 100
.ends tspc_behav

* sample fb at the rising reference edge, retime on the falling edge
.subckt bbpd_behav vdd vss ref fb bb_early bb_prop
aref [ref fb] [refd fbd] to_logic
ainv refd refbd not_gate
asample fbd refd zero zero decision decision_b flop
aretime decision refbd zero zero retimed retimed_b flop
azero zero low_source
aout [retimed] [bb_early] to_analog
aprop [retimed] [bb_prop] to_analog
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model not_gate d_inverter(rise_delay=20p fall_delay=20p)
.model flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1e-12 fall_delay=1e-12)
.model low_source d_pulldown
.ends bbpd_behav
