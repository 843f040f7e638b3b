konquad design
==============

Overview
--------

konquad is the receive clock of a four-lane serial-link PHY at 8 Gb/s a lane, on IHP SG13G2 at 1.2 V.
An integer-N bang-bang digital PLL locks an LC oscillator at 4.000 GHz to a 125 MHz reference.
A source-coupled-logic divide-by-2, run injection-locked, gives four phases at 2.000 GHz to the quarter-rate lane samplers, and a TSPC divide-by-16 closes the loop (N = 32).
Release 0.1 is the analog top, konquad_analog, with every block on transistors, and the loop filter in SystemVerilog (kq_loop_filter), which closes the loop in ngspice through d_cosim.
Every analog block is an xschem leaf cell, and the two levels above them (dco and konquad_analog) are hand-written SPICE.
In this release the testbench sets bias_en, osc_en, the band and the divider trim, because the sequencer, the calibrations, lock detection and the register block come with the logic in release 0.2.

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
     - NMOS and PMOS cross-coupled pairs with an NMOS tail mirrored from vbn. osc_en passes vbn to the tail gate.
     - NMOS pair 80/0.13 x 32, wide for tail headroom and start-up gm. PMOS pair twice as wide for mobility. Tail of 84 units (4.2 mA). A 1 pF cmim on the tail shorts the second harmonic.
     - 9 MOS, 1 cmim
   * - dco_coarse
     - 4-bit binary-weighted switched cmim bank (c0..c3), differential, and the fixed tank capacitance.
     - 73 fF cmim unit a side, 1, 2, 4 and 8 units. NMOS switch 20/0.13 x 8 a unit, on-state Q near 35. The switch nodes are biased through 20 kΩ rppd from the control so that the off state has low loss. Fixed 0.81 pF cmim across the tank.
     - 12 MOS, 8 rppd, 9 cmim
   * - dco_varunit
     - One fine-tuning unit: a varactor pair and its own inverter, which presents a static load to the control line.
     - Varactor sg13_lv_nmos 0.15/0.255 with rfmode=0. The length sets the 0.22 fF swing. Inverter 0.3 and 0.15.
     - 4 MOS
   * - dco_fine
     - Thermometer-coded varactor bank. 31 units of 16 LSB (f0..f30) and 15 units of 1 LSB (f31..f45), 511 steps.
     - A 16-LSB unit is dco_varunit with m = 16.
     - 46 dco_varunit
   * - dco_prop
     - The proportional path of the tracking gear, one 1-LSB varactor pair driven by bb_prop. It acts in every gear.
     - The same pair as dco_varunit, with no inverter.
     - 2 MOS
   * - coil
     - Pi model of the coil, in the dco level, outside the drawn cells.
     - 1.0 nH in series with 2.51 Ω (Q 10 at 4 GHz), 40 fF to substrate at each end. The tank wiring adds 20 fF a side.
     - L, R, 2 C
   * - div2_scl
     - Two SCL latches with PMOS loads and NMOS clocked tails. The tank drives the tails through cmim with an rppd bias, so the clock common mode is the same with the oscillator running or stopped. trim0..trim4 set the free-running frequency.
     - Clocked tail 3/0.13, twice the tail bias diode. Evaluate pair 2/0.13 for gm at 2 GHz, regenerative pair 1.5/0.13. Loads 2.3 times the load diode. Coupling cmim of 18 fF, which passes 0.6 of the tank swing, and 20 kΩ gate bias. Trim current from 0.5/6.5 units of vbn, long for a small LSB. A floor of 40 units and switched segments of 1, 2, 4, 8 and 16.
     - 30 MOS, 2 rppd, 2 cmim
   * - cml2cmos
     - Differential pair and AC-coupled inverters. Four copies (ip/in, qp/qn, in/ip, qn/qp). Each also drives a clock inverter (tclk) with a TSPC clock load.
     - Tail of 6 units (300 µA). 2.2 kΩ rppd loads give a 0.66 V swing. A 38 fF cmim couples into an inverter self-biased at its trip point through a 0.15/2 feedback gate pair. Narrow NMOS in the second inverter centres the duty cycle. Output inverter 4.5 and 3, clock inverter 4.5 and 3 with 2 fingers.
     - 13 MOS, 2 rppd, 1 cmim
   * - phase_buf
     - Tapered inverter chain to one lane sampler and its wire. Four copies.
     - Inverters 2.25 and 1.5 at fanout 3, then 7 and 4 with 2 fingers for equal edges at the sampler.
     - 4 MOS
   * - tspc_dff
     - Positive-edge TSPC flop with a static output inverter.
     - Wide series input pair for setup time. Fast discharge of the middle node, with a weaker output stage, limits the glitch. Output inverter 1.2 and 0.6 drives the wire.
     - 11 MOS
   * - tspc_div16
     - Self-correcting Johnson counter of 8 tspc_dff clocked at 2 GHz by tclk0. Each bit is a 125 MHz square wave, and count7 is fb_clk.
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
     - StrongARM latch clocked by ref_buf, an SR latch, a retime flop on the falling ref_buf edge, and an inverter that drives bb_prop.
     - Tail 6/0.13 for a fast start. Input pair 1/0.13 for small kickback on fb. Regenerative pairs NMOS 1.5 and PMOS 1. Precharge while ref_buf is low clears the internal nodes. Retime flop sg13g2_dfrbp_1 with its reset held off. bb_prop inverter 0.6 and 0.3.
     - 24 MOS, 1 kit flop

The detector compares fb with its own complement, made by a local inverter whose trip point sits near vdd/2, rather than with a reference level from an rppd divider.
In the detector's aperture run at tt (schematic), the decision threshold lies about 28 ps after the reference edge.
This is a static phase offset, and the loop takes it up.

div2_scl has a vbp port, which is not used inside the cell.
Its loads are biased from its own trim current.

dco_coarse also holds the fixed 0.81 pF differential cmim, to keep every tank device in a drawn cell.

The 1-LSB varactor is an rfmode=0 sg13_lv_nmos, because the smallest rfmode=1 device has far more gate capacitance than one LSB needs.
Its gate is driven by the unit's inverter, and its source and drain are tied to the tank node.
A 16-LSB unit is 16 copies of the 1-LSB unit (m = 16), never a multi-finger device, because the kit's rf model adds capacitance for each finger.

The Johnson counter corrects itself through its fifth stage, which takes the majority of count4, count0 and count5 instead of count4.
The majority equals count4 in every legal state.
Enumeration of the counter's next-state logic over its 240 illegal states gives a worst recovery of 13 clocks.

The SCL divider and its injection locking follow Floyd, "A CMOS Wireless Interconnect System for Multigigahertz Clock Distribution", sections 4.2 and 4.3.

Frequency plan and sign conventions
-----------------------------------

The tank is about 1.0 nH and 1.6 pF.
It is sized to tune 3.70 to 4.32 GHz at tt, so that the range of 3.90 to 4.10 GHz is covered at every corner, where the tank capacitance moves by about 6%.
The sixteen bands step by about 38 MHz at tt.
The fine LSB must lie between 120 and 160 kHz at 4.0 GHz at every corner.
The lower bound keeps the fine span of 511 LSB at least 1/0.7 of a band step, for an overlap of 30% between adjacent bands. The upper bound keeps the tracking limit cycle's sideband below -40 dBc.
One LSB moves the phase by 0.28 ps a reference cycle.
The trim sets the divider's free-running frequency near 2.0 GHz, and the floor of its trim current keeps trim code 0 above the lower limit that the count needs (see Logic).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Control
     - Convention
   * - c3..c0 (coarse code)
     - A higher code gives a higher frequency. A bit that is high turns its switch off, which takes its capacitor out of the tank. c0 switches one unit and c3 eight.
   * - Fine code 0..511
     - A higher code gives a higher frequency. A control line that is high drives the varactor gate low and lowers the capacitance.
   * - f0..f45
     - Thermometer lines, filled from the lowest line up. code[8:4] sets how many of f0..f30 are high, and code[3:0] how many of f31..f45. The code is 16 times the first count plus the second.
   * - bb_early
     - 1 means that the feedback edge came before the reference edge. It steps the integrator down.
   * - bb_prop
     - Follows bb_early. A 1 drives the dco_prop gates high and lowers the frequency by one LSB.
   * - trim4..trim0
     - A higher trim code adds tail and load current and raises the divider's free-running frequency.

Loop
----

The StrongARM latch decides early or late at each rising edge of ref_buf.
The retime flop takes the decision on the falling edge and drives bb_early and bb_prop, so the proportional step of dco_prop reaches the tank half a cycle after the decision.
kq_loop_filter registers bb_early at the next rising edge, and fine_t follows the code register through the thermometer decoder alone.
A code step therefore reaches the tank one cycle after the decision.

The integrator holds 9 integer and 5 fraction bits (1/32 LSB), resets to mid-scale (256) and saturates at 0 and 511.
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

The window is 64 cycles by default.
The closed-loop bench sets window_log2 to 3 (8 cycles) so that the shift to tracking falls inside its run.
It runs the relock path: the code is preset from the bench's own open-loop run, so that it already holds the frequency, and the intermediate gear runs with no integral gain.
The first reference edge is placed 24 ps from the detector's threshold, and the run fails unless the start error is at least 20 ps and the filter is in tracking for the last 16 of its 40 cycles.
The load inputs (load_code, load_gear) set the integrator, the code and the gear at once, and the sequencer will use them in release 0.2.

Logic
-----

The logic is planned for release 0.2 and is not built yet.
It is SystemVerilog clocked at 125 MHz by ref_clk through a clock gate, so it stops and holds every code when the reference stops.

A watchdog in the fb_clk domain watches a 2-bit Gray counter clocked by ref_clk, through a synchroniser, and asserts LOR after 4 fb_clk cycles without a change.
The watchdog flop resets to asserted and drives the lor pin directly, and lock is gated by it.
The clock gate closes on LOR and opens after the watchdog has seen 8 good reference cycles.
The ref_clk domain keeps a sticky copy of LOR for the sequencer and the registers.
fb_clk can run from 72 to 175 MHz over trim codes and corners, and is constrained at 175 MHz.

After reset the sequencer runs these steps:

#. bias settle (1 µs)
#. divider trim with osc_en low, a binary search of 5 steps of 40 cycles
#. oscillator start (0.3 µs)
#. coarse-band search with the fine code at mid-scale, a binary search of 4 steps of 72 cycles, then the nearer neighbour
#. band check
#. acquisition, intermediate and tracking gears, then lock

Both calibrations sample count[7:0] at each reference edge through two-flop synchronisers.
The increment mod 16 against the target of 16 a cycle gives the frequency error in 2 GHz cycles, which is unambiguous within ±1 GHz.
A 64-cycle window resolves 3.9 MHz at the oscillator.
The band check accepts a band only if the count moves by at least half the expected amount between fine codes 64 and 448, which shows that the divider follows the oscillator.
A search that ends at either end of its range without reaching the target sets cal_fail and leaves the loop open.

Lock is declared after two 64-cycle windows in tracking with 20 to 44 early decisions and the integrator within ±8 LSB.
Loss of lock is armed only once lock has been declared.
It is 56 equal decisions in a window or the fine code at either rail, and it restarts the coarse search.
LOR drops lock.
Before the first lock, LOR restarts the sequencer at bias settle once the reference has been back for 64 cycles.
After a lock, LOR holds the codes, and when the reference returns the loop relocks from them through the acquisition and intermediate gears with the integral gain at zero, because the held integrator already holds the frequency, and then tracking.

The logic must keep these rules:

* lor comes straight from the fb_clk watchdog flop and is asserted at reset.
* A count window that saw LOR is discarded.
* A toggle flop on fb_clk, synchronised into ref_clk, must change at least once every two reference cycles in each window. Otherwise the window is void and sets cal_fail, because a stopped chain reads exactly on target.
* The divider must run above 1.15 GHz at every trim code that the search can visit at ss_hot, on extracted layout, so that the count never aliases.
* The count[7:0] frequency measurement runs in every gear. A gear exit and lock both require a window count error within ±1, and loss of lock is declared when consecutive windows exceed it.
* When a window after the phase slew of a relock fails the exit test, the acquisition integral gain is restored. The coarse search restarts after a timeout.
* LOR clears both enable flops of the clock gate asynchronously, and only the opening of the gate is synchronised.
* bias_en resets high, with a reset trim code at which the divider oscillates. The model's fb_clk runs only while bias_en is high.
* Held codes are reused after a loss of reference only if they come from a completed lock, which a valid flag marks and loss of lock clears. Otherwise calibration restarts when the reference returns.

The reasons for the last five rules are given in *Design review*, section *Cases from a second review*.

Ports
-----

The ports below are those of konquad_analog.
The IP's own pins (ref_clk, rst_n, the register port and the status outputs lock, lol, cal_done, cal_fail and lor) come with the logic in release 0.2.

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
     - Johnson state of tspc_div16, sampled by the logic. count7 is fb_clk.
   * - ck0, ck90, ck180, ck270
     - output
     - 2.000 GHz CMOS phases, one lane sampler each
