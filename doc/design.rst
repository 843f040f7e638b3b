konquad design
==============

Overview
--------

konquad is the receive clock of a four-lane serial-link PHY at 8 Gb/s a lane, on IHP SG13G2 at 1.2 V.
An integer-N bang-bang digital PLL locks an LC oscillator at 4.000 GHz to a 125 MHz reference.
A source-coupled-logic divide-by-2, run injection-locked, gives four phases at 2.000 GHz to the quarter-rate lane samplers, and a TSPC divide-by-16 closes the loop (N = 32).
The IP is the analog top, konquad_analog, with every block on transistors, and the logic, konquad_logic, in SystemVerilog, which biases, trims, calibrates, acquires, declares lock, watches the reference and relocks.
Every analog block is an xschem leaf cell, and the two levels above them (dco and konquad_analog) are hand-written SPICE.
A phase-domain model in NumPy and SciPy, fitted at each corner to block simulations, drives the logic through cocotb to predict lock time, relock time, jitter and bandwidth.
Release 0.3 draws the divider (div2_scl) and the phase buffer (phase_buf) in Magic, and every bench simulates their extracted netlists. The other blocks are simulated from their schematics.

::

   ref_in -> refbuf -> bbpd: StrongARM, SR latch, retime flop (falling ref edge)
                        ^                  |
                        | count7 (fb_clk)  +-> bb_early -> kq_loop_filter -> f0..f45 ---+
                        |                  +-> bb_prop -------------------------------+  |
                        |                                                             v  v
                        |   bias_en -> bias_cgm -> vbn, vbp     osc_en, c0..c3 -> dco: coil_pi, dco_core,
                        |                                                      dco_coarse, dco_fine, dco_prop
                        |                                                             |
                        |                       tankp, tankn at 4.0 GHz, AC-coupled   |
                        |                                                             v
                        |                  div2_scl (trim0..trim4): ip, in, qp, qn at 2.0 GHz
                        |                                                             |
                        |   ck0 ck90 ck180 ck270 <- phase_buf x4 <- cml2cmos x4 <-----+
                        |                                               |
                        |                  tclk0                        |  tclk90, tclk180, tclk270
                        +--- tspc_div16 <-------------------------------+--> tspc_clkload x3
                               |
                               +-> count0..count7

Blocks
------

Sizes are W/L in µm, and a device with fingers is written W/L x fingers. An inverter is given as its PMOS and NMOS widths at 0.13 µm length.
The coil and the tank wiring are the only parts of the loop outside the drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 12 28 44 16

   * - Block
     - Function
     - Main sizes and reasons
     - Devices
   * - bias_cgm
     - Constant-gm reference on rppd with a start-up path and an enable (bias_en). Gives vbn and vbp for every mirror.
     - Unit diodes of 50 µA, NMOS 2/0.5 and PMOS 5/0.5. Four NMOS units with a 0.5/4.8 rppd set the gm. A weak 0.3/6 pull-up (about 3 µA) kicks vbp at start and is cleared once vbn is up. When disabled, vbn is pulled to vss and vbp to vdd.
     - 12 MOS, 1 rppd
   * - dco_core
     - NMOS and PMOS cross-coupled pairs with an NMOS tail mirrored from a diode of its own, fed from vbp. osc_en low pulls the tail gate to vss.
     - NMOS pair 80/0.13 x 32, wide for tail headroom and start-up gm. PMOS pair twice as wide for mobility. Tail of 84 units (4.2 mA) on a diode of two bias NMOS units fed by two copies of the bias PMOS unit (100 µA). A 1 pF cmim on the tail shorts the second harmonic.
     - 10 MOS, 1 cmim
   * - dco_coarse
     - 4-bit binary-weighted switched cmim bank (c0..c3), differential, and the fixed tank capacitance.
     - 66 fF cmim unit a side, 1, 2, 4 and 8 units, small enough that the fine span overlaps adjacent bands by at least 30 % at every corner and crossing. NMOS switch 20/0.13 x 8 a unit, on-state Q near 35. The switch nodes are biased through 20 kΩ rppd from the control so that the off state has low loss. Fixed 843 fF cmim across the tank, which keeps band 0 below 3.90 GHz with slow transistors and best-case passives.
     - 12 MOS, 8 rppd, 9 cmim
   * - dco_varunit
     - One fine-tuning unit: a varactor pair with its gates on the tank, and its own buffer of two inverters on the oscillator supply, which drives the pair's sources and drains and presents a static load to the control line.
     - Varactor sg13_lv_nmos 0.15/0.225 with rfmode=0. The length sets the LSB. Inverters 0.3 and 0.15.
     - 6 MOS
   * - dco_fine
     - Thermometer-coded varactor bank. 31 units of 16 LSB (f0..f30) and 15 units of 1 LSB (f31..f45), 511 steps.
     - A 16-LSB unit is dco_varunit with m = 16.
     - 46 dco_varunit
   * - dco_prop
     - The proportional path of the tracking gear, one 1-LSB varactor pair driven by bb_prop. It acts in every gear.
     - The same pair as dco_varunit, driven through one inverter.
     - 4 MOS
   * - coil
     - Pi model of the coil, in the dco level, outside the drawn cells.
     - 1.0 nH in series with 2.51 Ω (Q 10 at 4 GHz), 40 fF to substrate at each end. The tank wiring adds 20 fF a side.
     - L, R, 2 C
   * - div2_scl
     - Two SCL latches with PMOS loads and NMOS clocked tails. The tank drives the tails through cmim with an rppd bias, so the clock common mode is the same with the oscillator running or stopped. trim0..trim4 set the free-running frequency.
     - Clocked tail 24/0.16, 24 times the tail bias diode, sized and lengthened against its share of the quadrature error. Evaluate pair 10/0.13, regenerative pair 6.6/0.13. Loads 18/0.25 at twelve times a 1.5/0.25 load diode, the longest that keeps the trim's top above 2.0 GHz at ss_hot. Coupling cmim of 152 fF (10 x 10 um), 0.57 of the tank swing at the tail gates, with 2.2 kΩ gate bias. Trim current from 0.5/6.5 units on a local 2/0.5 diode fed with 50 µA from vbp, a floor of 20 units and switched segments of 8, 16, 32, 64 and 128, so that code 0 runs below 2.0 GHz at every corner and crossing (1.741 GHz at its fastest, ff, 1.26 V, 125 °C) and code 1, where the search starts, above 1.15 GHz (1.410 GHz at its slowest, ss, 1.26 V, -40 °C), from free-running runs of the extracted layout on commit fc0da33 (*Design notes*, the trim floor at fast, hot corners).
     - 32 MOS, 2 rppd, 2 cmim
   * - cml2cmos
     - Differential pair and AC-coupled inverters. The inputs reach the pair through cmim onto a bias of 0.7 of vdd, because the divider's outputs cross near 0.3 V, where the pair's tail would leave saturation. Four copies (ip/in, qp/qn, in/ip, qn/qp). Each also drives a clock inverter (tclk) with a TSPC clock load. The tail mirrors a 2/0.5 diode of the cell's own, fed by one 50 µA bias PMOS unit on vbp, so the tails' gate area stays off vbn.
     - Input cmim of 75 fF with 5 kΩ gate bias (0.43 GHz corner, so the gates recover from the start in about 1 ns) from an rppd divider drawing about 90 µA. Tail of 12 units (600 µA). 1.1 kΩ rppd loads keep a 0.66 V swing with twice the edge rate. A 75 fF cmim couples into an inverter of 4.5 and 3 at 0.18 µm, self-biased at its trip point through a 0.15/0.5 feedback gate pair. Second inverter 8 and 4, output inverter 9 and 6 with 2 fingers, all wide for threshold matching. Clock inverter 4.5 and 3 with 2 fingers.
     - 15 MOS, 6 rppd, 3 cmim
   * - phase_buf
     - Tapered inverter chain to one lane sampler and its wire. Four copies.
     - MN1 20/0.13 and MP2 32/0.2 make the sampler's rising edge and are sized for its matching, MP2 long because the PMOS length spread moves its threshold at 0.13 µm. MP1 16/0.13 and MN2 16/0.13 make the falling edge about as fast, for 52 to 54 % duty at every corner and crossing.
     - 4 MOS
   * - tspc_dff
     - Positive-edge TSPC flop with a static output inverter.
     - Wide series input pair for setup time. Fast discharge of the middle node, with a weaker output stage, limits the glitch. Output inverter 1.2 and 0.6 drives the wire.
     - 11 MOS
   * - tspc_div16
     - Self-correcting Johnson counter of 8 tspc_dff clocked at 2 GHz by tclk0. Each bit is a 125 MHz square wave, and count7 is fb_clk. The bits leave the flops' output inverters unbuffered, and count0, count4 and count5 also feed the majority gate, so their load is on the counter's one-clock path (see Ports).
     - Mirror majority gate (NMOS 0.6, PMOS 1.6), fast enough at 3 GHz. 8 fF for 60 µm of clock spine.
     - 8 tspc_dff, 16 MOS, wire
   * - tspc_clkload
     - Copy of the chain's clock load on tclk90, tclk180 and tclk270, so that the four phases see equal loads and equal Miller charge.
     - Eight PMOS 1.15/0.13 and eight NMOS 0.92/0.13 (the clocked devices of eight flops, trimmed to equal delay) and the same 8 fF of wire.
     - 2 MOS, wire
   * - refbuf
     - Two inverters on the reference input.
     - Inverters 2 and 1 as a light load on the pin, then 6 and 3 for a fast edge into the StrongARM tail.
     - 4 MOS
   * - bbpd
     - StrongARM latch clocked by ref_buf, an inverter pair on each output, an SR latch, a retime flop on the falling ref_buf edge, and an inverter that drives bb_prop.
     - Tail 6/0.13 for a fast start. Input pair 1/0.13 for small kickback on fb. Regenerative pairs NMOS 1.5 and PMOS 1. Precharge while ref_buf is low clears the internal nodes. First buffer inverters NMOS 0.3 and PMOS 1 (trip point 0.62 to 0.68 V), second ones 0.5 and 1. Retime flop sg13g2_dfrbp_1 with its reset held off. bb_prop inverter 0.6 and 0.3.
     - 32 MOS, 1 kit flop

The detector compares fb with its own complement, made by a local inverter whose trip point sits near vdd/2, rather than with a reference level from an rppd divider.
In the detector's aperture run at tt (schematic), the decision threshold lies about 30.5 ps after the reference edge.
This is a static phase offset, and the loop takes it up.

The SR latch is driven through an inverter pair on each StrongARM output, because a NAND latch driven straight from them loads the side that lost the last decision with more gate capacitance, and the comparator then repeats its decisions.
Both outputs are precharged high at every rising edge, so each first inverter is in the same state at every decision whatever the latch holds.
The threshold after a late decision less the one after an early decision (detector_memory_ps, from the bbpd block bench's aperture runs) is -0.09, -0.22 and +0.49 ps at tt, ss_hot and ff_cold (schematic), against -5.16, -6.16 and -2.92 ps with the latch driven directly.
The first inverters trip high because near the threshold the StrongARM does not regenerate cleanly.
The side that leads at the edge pulls its output to about 0.5 V, then fb crosses and that side's input device turns off, so its output stalls there while the other output falls slowly.
The decision can then reverse within the cycle, up to the falling edge for fb within about 0.1 ps of the threshold at ss_hot, and the retime flop takes whichever decision the latch holds at that edge.

div2_scl biases its trim mirror from a diode of its own, fed from vbp by a copy of the bias cell's PMOS unit, so the
mirror's 8 pF of unit gates stay off vbn. Its vbn port is not used inside the cell. Its loads are biased from its own
trim current.

dco_core takes its tail gate from a diode of its own in the same way. The tail's drain swings into triode at twice the
oscillator frequency, so the gate charge of its 84 units changes as the tank starts. On vbn, inside the bias cell's
loop, that charge took 14 ns at tt and about 20 ns at ss_hot to restore, and the frequency followed at about 0.6 MHz a
mV for tens of ns. On its own diode of two units it settles in about 2 ns.

dco_coarse also holds the fixed 843 fF differential cmim, to keep every tank device in a drawn cell.

The 1-LSB varactor is an rfmode=0 sg13_lv_nmos, because the smallest rfmode=1 device has far more gate capacitance than one LSB needs.
Its gate is the tank node, and its source and drain are driven to vss or vdd by the unit's buffer.
Driven to vss, the channel is inverted by the tank's own common mode (0.57 of vdd) with no body effect. Driven to vdd, it stays off over the whole swing.
A pair with its source and drain on the tank and its gate driven to vdd inverts only while vdd less the tank's voltage exceeds a threshold raised by the body effect, and at ss, 1.14 V, -40 °C its LSB at 4.0 GHz fell to 101.7 kHz against 138.3 kHz at tt (*Design notes*, the fine LSB at slow, cold crossings).
A 16-LSB unit is 16 copies of the 1-LSB unit (m = 16), never a multi-finger device, because the kit's rf model adds capacitance for each finger.

The Johnson counter corrects itself through its fifth stage, which takes the majority of count4, count0 and count5 instead of count4.
The majority equals count4 in every legal state.
Enumeration of the counter's next-state logic over its 240 illegal states gives a worst recovery of 13 clocks.

The SCL divider and its injection locking follow Floyd, "A CMOS Wireless Interconnect System for Multigigahertz Clock Distribution", sections 4.2 and 4.3.

Layout
------

div2_scl and phase_buf are drawn in Magic by one script each (layout/div2_scl.tcl, layout/phase_buf.tcl), which place
the kit's generated devices and draw the wiring at fixed coordinates. ``make layout`` runs them in batch Magic, writes
build/layout/CELL.gds, adds the EXTBlock layer that Magic leaves off the rppd resistors, and extracts each cell
through ``signoff extract`` (capacitance only). The extracted netlist has one device for each finger, 327 in the divider,
so the build joins parallel fingers into one device with m (36 devices in the divider) and keeps every wiring capacitor
(build/layout/CELL.spice). Both signoff/konquad.toml and signoff/divider.toml name that netlist, and signoff checks
that it matches the schematic and holds Magic's capacitance. Outside signoff, konquad/spice.py takes the same files.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 48

   * - Cell
     - Size
     - Area
     - Floor plan
   * - div2_scl
     - 79.1 x 75.0 µm
     - 5931 µm²
     - The latch core in a column at the left, latch A (I) mirrored into latch B (Q) about the column's centre line, with the coupling capacitors, the bias resistors and the bias devices below it. The trim mirror fills the right: 56 rows of up to five 0.5/6.5 units, each segment's rows interleaved about the middle of the array, with a Metal4 lane for each segment and the switches at the right end. The mirror's own diode and its PMOS feed sit between the core and the array.
   * - phase_buf
     - 5.8 x 12.0 µm
     - 69.6 µm²
     - Two inverters, NMOS row below and PMOS row above in one well, substrate and well taps under the vss and vdd rails.

The clock enters both latches symmetrically: each coupling capacitor feeds its clock track at the track's middle, 1.7
µm from each of its two tails. ip, in, qp and qn leave the core on Metal4 to pins on the top edge, about 30 µm each,
the route to the converters, and each line is as long as its mirror partner. In the extracted netlist of ``make layout`` (build/layout/div2_scl.spice) the wiring on each output is
8.2 to 8.8 fF (to ground and neighbours), the two lines of a mirror pair within 1.6 to 3.4 %, and the clock nodes carry
3.5 and 3.6 fF. Coupling between the quadrature outputs is 0.10 to 0.56 fF. Of the divider's 600 fF of wiring, the mirror's
gate net takes 361 fF.

The route estimates that the drawing now covers are gone from the decks: the 8 fF on each divider output in
konquad_analog, the div, quad and jitter benches. The lane sampler's 10 fF of clock wire stays, because the sampler
and its route belong to the PHY.

Frequency plan and sign conventions
-----------------------------------

The tank is about 1.0 nH and 1.6 pF.
It tunes 3.70 to 4.28 GHz at tt, 3.60 to 4.20 GHz at ss_hot and 3.79 to 4.35 GHz at ff_cold (osc bench runs of ``python3 scripts/plots.py --tuning`` on commit f05a166, schematic), so that the range of 3.90 to 4.10 GHz is covered at every corner.
The sixteen bands step by 33.2 MHz on average at tt, and by at most 38.8 MHz.
The fine LSB at 4.0 GHz lies between 125 kHz (ss, 1.14 V, -40 °C) and 176 kHz (ff, 1.26 V, -40 °C, worst-case passives) over the three corners and the six crossings, and is 147.6 kHz at tt (the fine bench's method on commit f05a166, schematic oscillator with the extracted divider as its load, *Design notes*, the fine LSB at slow, cold crossings).
The lower end keeps the fine span of 511 LSB above 1/0.7 of a band step, for an overlap of 30 % between adjacent bands. A larger LSB raises the tracking limit cycle's sideband, which the spur bench judges at the three corners.
One LSB moves the phase by 0.30 ps a reference cycle at tt.
The trim sets the divider's free-running frequency near 2.0 GHz. The floor of its trim current keeps code 0 below the target at the fastest corner, and code 1 above the lower limit that the count needs at the slowest (see Logic).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Control
     - Convention
   * - c3..c0 (coarse code)
     - A higher code gives a higher frequency. A bit that is high turns its switch off, which takes its capacitor out of the tank. c0 switches one unit and c3 eight.
   * - Fine code 0..511
     - A higher code gives a higher frequency. A control line that is high drives its varactors' sources and drains high, which holds their channels off and lowers the capacitance.
   * - f0..f45
     - Thermometer lines, filled from the lowest line up. code[8:4] sets how many of f0..f30 are high, and code[3:0] how many of f31..f45. The code is 16 times the first count plus the second.
   * - bb_early
     - 1 means that the feedback edge came before the reference edge. It steps the integrator down.
   * - bb_prop
     - Follows bb_early. A 1 drives the sources and drains of the dco_prop pair low through its inverter and lowers the frequency by one LSB.
   * - trim4..trim0
     - Setting a trim bit adds its segment's tail and load current and raises the divider's free-running frequency. A carry can lower it, because each segment's switch drop degenerates its units: at tt (extracted) codes 8, 16 and 24 run below 7, 15 and 23 (*Design notes*, the trim code's sense).

Loop
----

The StrongARM latch decides early or late at each rising edge of ref_buf.
The retime flop takes the decision on the falling edge and drives bb_early and bb_prop, so the proportional step of dco_prop reaches the tank half a cycle after the decision.
kq_loop_filter registers bb_early at the next rising edge, and fine_t follows the code register through the thermometer decoder alone.
A code step therefore reaches the tank one cycle after the decision.

The integrator holds 9 integer and 5 fraction bits (1/32 LSB), resets to mid-scale (256) and saturates at 0 and 511.
It stops integrating toward a rail once its own level is at that rail, which prevents wrap and windup without blocking a code that a relock near a rail needs.
The code is the integrator's integer part plus or minus the proportional gain of the gear, clipped to 0..511.
The gains are register inputs, given below in their register units.

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 36

   * - Gear
     - Proportional
     - Integral
     - Leaves when
   * - acquisition
     - 64 LSB on the code (kp_acquisition 64), and dco_prop
     - 4 LSB (ki_acquisition 128)
     - a window passes the gear-shift test
   * - intermediate
     - 16 LSB on the code (kp_intermediate 16), and dco_prop
     - 1/4 LSB (ki_intermediate 8)
     - a later window passes the same test
   * - tracking
     - 1 LSB on dco_prop alone
     - 1/32 LSB (ki_tracking 1)
     - never

Windows of 2^window_log2 cycles follow one another from reset or from a load, and window_log2 must lie between 3 and 8.
At the last cycle of a window the gear shifts if two conditions hold:

* between 3/8 and 5/8 of the decisions in the window were early (24 to 40 of 64)
* the integrator's integer part spanned at most 24 LSB over the window

At a shift the integrator is loaded with its own mean over the window, with the fraction kept, and the code with that mean's integer part.
The mean of the applied code would carry the proportional steps, and these cancel only in an exactly balanced window.
A window at the 3/8 or 5/8 limit would then bias the reload by up to a quarter of the proportional step, which is 4 LSB in the intermediate gear.
The tracking integrator, at 1/32 LSB a cycle, would need over a hundred cycles to remove it.

Handoff to tracking
~~~~~~~~~~~~~~~~~~~

The tracking integral removes one LSB in 32 cycles while dco_prop covers only ±0.5 LSB, so a code error left at the shift walks the phase by several ps before the integral catches it.
A phase error left at the shift is worse.
With a step of kp LSB on the code and an integral gain of ki LSB a cycle, a bang-bang loop pulls a phase error in without overshoot only while the error stays under about 0.27 kp²/ki ps (0.27 ps a cycle for one LSB), which is about 2 ps for dco_prop and 1/32 LSB, while the intermediate gear leaves up to about ±10 ps.
kq_handoff therefore starts the tracking gear with a step of 4 LSB on the code besides dco_prop and an integral gain of 1/2 LSB, and halves both every 16 cycles until the step is gone and the gain is 1/32 LSB (registers kp_handoff, ki_handoff and the stretch, 64 cycles in all).
Each stage hands the next a phase error within its limit cycle and a code error within its own integral's reach.
Lock is declared only once this schedule has ended.
A noiseless phase-domain sketch (``python3 scripts/handoff_sketch.py``, one or two cycles of latency, starts at the shift of up to ±15 ps and ±3 LSB) ends this schedule within 1.8 ps with at most 2.4 ps of drift over the last 16 cycles, where the earlier integral ramp alone (1/8 LSB halving to 1/32 every 32 cycles, no step on the code) left up to 32 ps and 8.9 ps.
The settle bench at tt (schematic detector and reference buffer, behavioural oscillator and dividers fitted to schematic runs, in the CI run of this release) holds 1.83 ps with 1.07 ps of drift after this handoff, against 12.64 and 3.57 ps with the integral ramp alone in the CI run of the first landing.
In the model's cold-start and relock sweeps the largest phase error after lock is below 1 ps at every corner (model bench, held_error_ps).

Closed-loop bench on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window is 64 cycles by default.
The closed-loop bench (benches/loop.py) runs the whole transistor deck at tt for 72 reference cycles and sets bench values of registers that the product leaves at their defaults: 8-cycle windows, an intermediate gear of 8 LSB with no integral gain (the relock path from codes that already hold the frequency), and a handoff stretch of 8 cycles (32 cycles in all).
The code is preset from the bench's own open-loop run, which reads the oscillator from 8 ns to just after the first feedback edge past 8 ns (11.8 ns at tt), when it is within about half an LSB of its final frequency. The reference is placed by scaling that run's feedback edge to the corrected frequency, so one open run serves.
The first reference edge is placed 24 ps from the detector's threshold, and the run fails unless the start error is at least 20 ps and the filter is in tracking for the last 16 of its cycles.
The bench prints the largest phase error over the last 16 cycles (hold_error_ps) and the net change over them (settled_drift_ps).

Every corner is held by two shorter runs.
The settle bench closes the loop around the behavioural oscillator and dividers of spice/behavioural.spice, fitted to the corner's block runs, with the transistor refbuf and bbpd and the RTL filter, started in the intermediate gear with its integral on, at least 40 ps of phase error and several LSB of frequency error, and runs through the handoff.
The tencycle bench runs ten reference cycles of the whole transistor deck started in lock with about 10 ps of phase error, and the model from the same start, and compares count, correction signs and phase.
The transistors start 16 ns after the oscillator, when it is within about 70 kHz of its final frequency, and the detector's latch and retime flop start late by initial condition, which is the model's own start.
With the reference held low the operating point leaves the latch at its midpoint, and the retime flop would resolve it by corner.
One open run sets the code, and the reference is placed by scaling its edges to the corrected frequency.
The tencycle bench makes the bbpd block bench's two aperture runs and prints their difference (detector_memory_ps, at most 1 ps either way).
The model's detector carries the same memory as a hysteresis, clamped at zero because a memory below the search's bracket can fit either sign, and both records are measured against one threshold taken from the transistors' decisions after late ones, moved up by half the hysteresis.

Logic
-----

The logic (rtl/, top konquad_logic) is synthesisable SystemVerilog clocked at 125 MHz by ref_clk through a clock gate, so it stops and holds every code when the reference stops.
The stock OpenROAD flow of the kit's ihp-sg13g2 platform (flow/) maps it to 6,515 cells of 86,200 µm² on a core of 170,700 µm² (flow bench of the CI run of commit 4da9908), timed at its slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) corners with a 5 % derate (see *Design notes*, the logic through the flow). Every register that bb_early steers takes it through one 2:1 choice (kq_choice), the last logic before its D input, between next states formed with the decision fixed, because bb_early settled up to 2.33 ns after the falling reference edge with fb placed down to about 1e-22 s from the threshold at tt, ss_hot and ff_cold, and settles later the closer fb lies to it.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Function
   * - kq_watchdog
     - A 2-bit Gray counter on ref_clk, synchronised into the fb_clk domain. LOR is asserted after 4 fb_clk cycles without a change and released after 8 good reference cycles. The flop resets to asserted and drives the lor pin directly.
   * - kq_clock_gate
     - Two enable flops on the ungated ref_clk, cleared asynchronously by lor, so the gate closes at once and only its opening is synchronised.
   * - kq_count_window
     - count[7:0] through two-flop synchronisers, the increment mod 16 against 16 a cycle, summed over a window, and a toggle flop on the falling edge of fb_clk that must change at least once every two reference cycles, otherwise the window is void. The sampled position (0 to 15, fb_clk high from 8) and whether the sample is a Johnson state go to the sequencer for the end of a relock slew.
   * - kq_loop_filter
     - The integrator, the three gears and the gear-shift test (see Loop).
   * - kq_handoff
     - The gain schedule that starts with a step on the code and a larger integral gain and halves both every stretch down to the gear's own gains. One instance serves the handoff to tracking and both ramps of a relock, which have no step on the code. The gear chooses its inputs, and it restarts when the gear changes.
   * - kq_sequencer
     - Start-up, both calibrations, the band check, the gears, lock, loss of lock and relock.
   * - kq_registers
     - The register block on the gated clock, with the sticky LOR copy set asynchronously by lor.
   * - kq_sync, kq_thermometer
     - Two-flop synchroniser, and the fine code to fine_t decoder.

Sequence
~~~~~~~~

After reset the sequencer waits until the reference has been present for 64 cycles and then runs these steps:

#. bias settle (1 µs), with bias_en high from reset
#. divider trim with osc_en low, in 40-cycle steps (8 settling cycles, then a 32-cycle count window)
#. oscillator start (0.3 µs)
#. coarse-band search with the fine code at mid-scale, a binary search of 4 steps of 72 cycles (8 settling cycles and a 64-cycle window), then the nearer neighbour
#. band check at fine codes 64 and 448
#. acquisition, intermediate and tracking gears, then lock

The trim search climbs through codes 1, 2, 4, 8 and 16 while the divider runs below 2.0 GHz, bisects between the last two codes, and takes the nearer of the two codes around the target.
Code 0 is measured only when code 1 is already above the target. At the slow, cold crossings code 0 runs under the count's 1.15 GHz (1.007 GHz at ss, 1.14 V, -40 °C, extracted layout, commit fc0da33), where the search never measures it.
The search therefore never tries a code above the target's upper neighbour, which keeps fb_clk inside the 72 to 175 MHz for which the count and the watchdog are built, although at ff_cold the divider's upper trim codes run above 2.8 GHz.
It takes up to 9 steps. In the model bench's cold starts it takes 2 steps at tt and ff_cold and 4 at ss_hot, where the oscillator starts 2.92 µs after reset (model driving the RTL, CI run of commit 0cd7c99).
trim resets to 1, which runs the divider between 1.41 and 2.25 GHz over the corners and crossings (extracted layout, commit fc0da33).

Both calibrations count by sampling count[7:0] at each reference edge.
The increment mod 16 against the target of 16 a cycle gives the frequency error in 2 GHz cycles, which is unambiguous within ±1 GHz.
A 64-cycle window resolves 3.9 MHz at the oscillator.
A search fails (cal_fail, loop left open) when it ends at code 0 with the frequency still above the target, or at its top code still below it, where reached means within one count, or when a window is void.
The band check accepts a band only if the count moves by at least check_min counts (7) between fine codes 64 and 448, which shows that the divider follows the oscillator.
A count window that saw LOR is discarded.

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

The count window keeps running in every gear, and a gear shift and lock both need its count error within ±1, because the detector alone is blind to a divider that free-runs beside the oscillator.
Lock is declared after two 64-cycle windows in tracking with 20 to 44 early decisions, the integrator within ±8 LSB, the count error within ±1 and the handoff to tracking at its end.
Loss of lock is armed only once lock has been declared.
The fine code at either rail, or two consecutive windows with a count error beyond ±1, clear the held-codes valid flag and restart the coarse search.
56 or more equal decisions in a window drop lock and relock from the held codes, so a small frequency step does not cost a calibration.
lol is set by each of these and cleared at the next lock.

LOR drops lock.
The lock flop and the sticky LOR copy are cleared and set asynchronously by lor, so the lock pin cannot pulse high between lor falling and the first gated edge.
Before the first lock, LOR restarts the sequencer at bias settle once the reference has been back for 64 cycles.
After a lock, LOR holds the codes, and on return the loop relocks from them if their valid flag is set, otherwise the calibration restarts.
A coarse search clears the valid flag when it starts.

Relock from held codes
~~~~~~~~~~~~~~~~~~~~~~

The relock path was changed from the architecture's plan, which missed 4 µs with oscillator drift in the outage (see *Design notes*).

#. Slew: the acquisition gear with no integral gain and a step of kp_slew (255 LSB). It ends at a sign change of bb_early at the lock point, where fb_clk's rising edge meets the reference edge. The sign also changes at the half-period point, where fb_clk's falling edge meets the reference edge, and drift in the first cycles of a slew, or a slew that loses against it, can carry the phase over that point first (R13). The sequencer therefore reads the Johnson position of count[7:0], sampled at the same edges, and ends the slew only on a sign change within 4 counts (2 ns) of position 8, where fb_clk rises. A sign change elsewhere, or with a sample that is no Johnson state, is passed, and the slew follows the new sign toward the nearer lock point. A slew whose code is still clipped at a rail after 8 cycles, with the integrator within 192 LSB of that rail, turns: fine_t is driven to the far rail, and the slew passes the half-period point and ends at the lock point a reference cycle slipped. Clipped at a near rail the slew moves the phase at the level's distance from the rail less the drift, as little as about 20 LSB (5 ps a cycle) over up to half a period, while the far rail gives at least 255 LSB over up to a whole period. A turned slew leaves the far rail one count (0.5 ns) before the lock point, at count position 7 from below with the integrator in the lower half, where the far rail is the fast one, and at 8 from above otherwise, and finishes at half the slew step (127 LSB, at least 63 LSB beside the drift), so that it passes the lock point by less before acquisition takes over. Near a rail an early phase comes back only as fast as the needed code's distance from the rail allows.
#. Acquisition: half the acquisition step (32 LSB), limited near a rail to the integrator's distance from it, with an integral gain that starts at 8 LSB for 32 cycles and then drops to 4 LSB, after which the window restarts. Within the intermediate step (16 LSB) of a rail, the proportional steps of acquisition and of the intermediate gear halve until they fit beside the rail, down to 1 LSB, and their integral gains halve with them, so that no step over 1 LSB is clipped at the rail, where it would pull the integrator's mean away from the needed code and hold it at the rail. This holds in a cold start too. The halving count and the halved gains are registers, a cycle behind the integrator, so that the gain ramp reads registers.
#. Intermediate: an integral ramp from 1/2 LSB for 16 cycles down to 1/4 LSB, after which the window restarts.
#. Tracking with the handoff, and lock on two 32-cycle windows with 10 to 22 early decisions.

A relock that has not reached tracking within 8 µs (1000 cycles) restarts the coarse search.

Registers
~~~~~~~~~

The register port (reg_addr, reg_wdata, reg_we, reg_rdata) is in the gated ref_clk domain, so writes made while lor is asserted are lost.
The sixteen registers, their fields and their reset values are listed once, in the datasheet (*konquad datasheet*, Registers).

Phase-domain model
------------------

The model (model/) steps once a reference edge.
Between edges it integrates the oscillator phase from the band, the fine code and bb_prop in the form 1/f² = a - b·band - c·code + d·prop, which follows the switched capacitance.
The divider runs at half the oscillator while the detuning from its free-running frequency lies within its lock half-range, and free-runs at the free-running frequency of its trim code otherwise, so a divider out of lock shows in the count.
The divide-by-16 gives count[7:0] and fb_clk from the divider phase, and the detector decides on fb_clk's level at the reference edge less its threshold, with its aperture as decision noise and its hysteresis (hysteresis_s, 0 unless a bench sets it) moving the threshold by half its width toward the last decision.
bb_early is retimed at the falling reference edge, bb_prop follows it, and a code change reaches the tank one cycle after the decision, as built.
Wherever the logic acts, the model drives the RTL itself through cocotb on Icarus (model/closed_loop.py with konquad_logic, model/filter_loop.py with kq_loop_filter alone).

Every parameter is fitted by the bench that uses it, at its own corner, from block runs through the corner's models and netlists. The bench runs the blocks (benches/model_runs.py for the model bench) and hands their figures to model/fit.py, which imports no bench: the band and fine ends and the proportional step from the osc bench's runs, the divider's free-running table from its trim search and its lock range from driven runs, and the detector's threshold, latency and sign from the bbpd bench's runs.
In the static regime the divider holds lock at both bounds of the driven search, so the fitted half-range is only a lower bound (fit_lock_bounds_held in the bench's output).

Jitter and reference spur
-------------------------

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.
The jitter bench takes the oscillator's impulse sensitivity from one transient with 20 kicks of 10 fC at spread phases against an unkicked twin, and its device noise from .noise at 12 bias points along a cycle with the tank and tail nodes held.
The divider, converters, phase buffers, TSPC chain and detector inputs add their edge noise from .noise at their own crossings.
The reference is taken as a -150 dBc/Hz floor at 125 MHz, an assumption.
A noisy tracking run of the model (49,152 cycles, seed 1) through the RTL filter carries the oscillator's white FM, the reference and the detector-input noise, and the oscillator's flicker is added through the linearised loop.
The integral from 10 kHz to 40 MHz at ck0 gives rj_ps, and the -3 dB point of the linearised jitter transfer gives bandwidth_mhz.
doc/phase_noise_tt.png shows the phase noise by source at tt (``python3 scripts/phase_noise_plot.py``).

The spur bench finds the integrator fraction with the largest tracking limit cycle in a noiseless model run, and drives the transistor oscillator (with div2_scl as its load, bias_cgm, and refbuf and bbpd on the same supply) with that sequence of fine codes through the thermometer lines, while bb_prop comes from the transistor bbpd.
The largest sideband of the tank phase over 15 reference cycles (Hann window) is ref_spur_dbc.

Ports
-----

The IP's own pins are those of konquad_logic and konquad_analog together.
konquad_logic has ref_clk, rst_n, the register port (reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0]) and the status outputs lock, lol, cal_done, cal_fail and lor, all in the ref_clk domain except lor, which comes straight from the fb_clk watchdog and is asserted at reset.
It drives coarse[3:0], fine_t[45:0], trim[4:0], osc_en and bias_en, and reads bb_early, count[7:0] and fb_clk (count7).
The ports below are those of konquad_analog.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V ±5%
   * - ref_in
     - input
     - 125 MHz CMOS reference
   * - bias_en
     - input
     - Enables bias_cgm. Low pulls vbn and vbp to their rails.
   * - osc_en
     - input
     - Enables the oscillator tail
   * - trim0..trim4
     - input
     - Divider trim, trim0 is the LSB
   * - c0..c3
     - input
     - Coarse band, c0 is the LSB
   * - f0..f45
     - input
     - Fine thermometer lines, f0..f30 of 16 LSB and f31..f45 of 1 LSB
   * - bb_early
     - output
     - Retimed decision, changes on the falling ref_in edge and is stable around the rising edge
   * - count0..count7
     - output
     - Johnson state of tspc_div16, sampled by the logic. count7 is fb_clk. The TSPC block bench (tt) loads count0..count6 with one sg13g2_inv_1 input and 5 fF each and count7 with an sg13g2_inv_2 and 10 fF, route and logic input together, and in this cell count7 also drives the detector and 15 fF. A heavier load can make the chain miscount at the slow corners.
   * - ck0, ck90, ck180, ck270
     - output
     - 2.000 GHz CMOS phases, one lane sampler each
