konquad datasheet
=================

konquad is the quadrature receive clock of a four-lane serial-link PHY at 8 Gb/s a lane, on IHP SG13G2 at 1.2 V.
An integer-N bang-bang digital PLL locks a 4.000 GHz LC oscillator to a 125 MHz reference (N = 32). A
source-coupled-logic divide-by-2, run injection-locked, gives four 2.000 GHz phases to the lanes' quarter-rate
samplers, and a TSPC divide-by-16 closes the loop. The logic starts the IP from reset without help: it biases the
blocks, trims the divider, finds the oscillator's band, acquires, declares lock, watches for loss of lock and of the
reference, and relocks from held codes.

This is release 1.0. Every analog block is on transistors, the divider (div2_scl) and the phase buffers
(phase_buf) are drawn and simulated from their extracted layouts, and the logic is taken through the stock OpenROAD
flow of the kit. The design is described in *konquad design*, and its failures and fixes in *Design notes*.

::

                 +--------------- konquad_logic (ref_clk through a clock gate) ---------------+
   ref_clk -> refbuf -> bbpd: StrongARM, SR latch, retime flop (falling ref edge)              |
                         ^                  |                                                   |
                         | fb_clk           +-> bb_early -> sequencer, calibrations, gears,     |
                         |                  |               lock, registers, watchdog -> lor    |
                         |                  +-> bb_prop ---------------------------------+      |
                         |                                                               v      |
                         |   bias_en -> bias_cgm -> vbn, vbp      coarse, fine_t, osc_en <------+
                         |                                        dco: coil, dco_core,
                         |                                        dco_coarse, dco_fine, dco_prop
                         |                   tankp, tankn at 4.0 GHz, AC-coupled   |
                         |                                                         v
                         |              div2_scl, trim[4:0]: ip, in, qp, qn at 2.0 GHz (injection-locked)
                         |                                                         |
                         |   ck0 ck90 ck180 ck270 <- phase_buf x4 <- cml2cmos x4 <-+
                         |                                            |
                         +--- tspc_div16 (count[7:0]) <- tclk0        +-> tclk90, tclk180, tclk270 -> tspc_clkload x3

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (vdd)
     - 1.2 V ±5 %
   * - Junction temperature
     - -40 to 125 °C
   * - Corners judged
     - tt (1.2 V, 25 °C), ss_hot (ss, 1.14 V, 125 °C, worst-case resistors and capacitors), ff_cold (ff, 1.26 V,
       -40 °C, best-case resistors and capacitors)
   * - Reference
     - 125 MHz CMOS on ref_clk
   * - Outputs
     - ck0, ck90, ck180 and ck270 at 2.000 GHz, one lane sampler each
   * - Divide ratio
     - 32 (SCL divide-by-2, then TSPC divide-by-16)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V ±5 %
   * - ref_clk
     - input
     - 125 MHz CMOS reference
   * - rst_n
     - input
     - asynchronous reset, active low, released while the clock gate is closed
   * - ck0, ck90, ck180, ck270
     - output
     - 2.000 GHz CMOS phases, each sized for one lane sampler's clock input and 10 fF of its wire
   * - reg_addr[3:0], reg_wdata[15:0], reg_we
     - input
     - register port in the gated ref_clk domain, valid from 2.0 ns to 0.2 ns before the rising edge at the
       logic's registers
   * - reg_rdata[15:0]
     - output
     - register read data, valid 2.0 ns after the rising edge at the logic's registers
   * - lock, lol, cal_done, cal_fail
     - output
     - status levels in the ref_clk domain, lock cleared at once by lor
   * - lor
     - output
     - loss of reference, straight from the fb_clk watchdog, asserted at reset

Writes made while lor is asserted are lost, because the register port runs on the gated clock.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 6 18 36 12 28

   * - Address
     - Name
     - Bits
     - Reset
     - Use
   * - 0
     - control
     - [0] open_loop, [1] force_codes, [2] force_gear, [4:3] gear, [8] restart
     - 0
     - freeze the loop, drive the codes from registers 6 and 7, hold the gear, and restart at bias settle when 1
       is written to bit 8
   * - 1
     - proportional
     - [7:0] kp_acquisition, [15:8] kp_intermediate
     - 64, 16
     - LSB
   * - 2
     - integral_acquisition
     - [9:0] ki_acquisition
     - 128
     - 1/32 LSB (4 LSB)
   * - 3
     - integral_intermediate
     - [9:0] ki_intermediate
     - 8
     - 1/32 LSB (1/4 LSB)
   * - 4
     - integral_tracking
     - [9:0] ki_tracking
     - 1
     - 1/32 LSB
   * - 5
     - handoff
     - [7:0] ki_handoff, [11:8] stretch log2, [15:12] kp_handoff
     - 16, 4, 4
     - tracking starts at 1/2 LSB of integral and 4 LSB on the code, both halved every 16 cycles
   * - 6
     - forced_codes
     - [3:0] coarse, [8:4] trim
     - 8, 1
     - used with force_codes
   * - 7
     - forced_fine
     - [8:0]
     - 256
     - used with force_codes
   * - 8
     - band_check
     - [7:0] check_min
     - 7
     - counts
   * - 9
     - status
     - [0] lock, [1] lol, [2] lor sticky, [3] cal_done, [4] cal_fail, [5] valid, [7:6] gear, [11:8] state
     - lor sticky 1, others 0
     - writing 1 to bit 2 clears the sticky LOR copy
   * - 10
     - codes (read only)
     - [3:0] coarse, [8:4] trim, [9] osc_en, [10] bias_en
     - 8, 1, 0, 1
     - applied codes
   * - 11
     - fine (read only)
     - [8:0]
     - 256
     - applied fine code
   * - 12
     - integrator (read only)
     - [13:0]
     - 8192
     - 1/32 LSB
   * - 13
     - window (read only)
     - [7:0] count error, [14:8] early decisions, [15] void
     - 0
     - last count window
   * - 14
     - slew
     - [7:0] kp_slew, [12:8] start of the relock intermediate ramp, [15:13] its stretch log2
     - 255, 16, 4
     - LSB, and 1/32 LSB
   * - 15
     - relock
     - [9:0] ki_relock, [13:10] relock stretch log2, [15:14] relock_kp_shift
     - 256, 5, 1
     - start of the relock acquisition ramp, its stretch, and its step as kp_acquisition >> relock_kp_shift

The state read in status is 0 wait_reference, 1 bias, 2 trim, 3 start, 4 coarse, 5 check_low, 6 check_high,
7 acquire, 8 slew, 9 track, 10 locked or 11 fail. The defaults are the product's settings, and every figure below
was made with them unless its bench says otherwise.

Behaviour
---------

Calibration
~~~~~~~~~~~

After reset the logic waits until the reference has been present for 64 cycles, settles the bias for 1 µs with
bias_en high from reset, and trims the divider with the oscillator off. The trim search climbs through codes 1, 2,
4, 8 and 16 and then bisects, 40 cycles a step, and keeps the code nearer the target of 2.0 GHz. The oscillator
then starts (0.3 µs), and the band is found by a binary search of four 72-cycle steps with the fine code at
mid-scale, followed by the nearer neighbour. A band check at fine codes 64 and 448 accepts the band only if the
divider's count moves by at least check_min counts between them. cal_done rises when the band is accepted. A search
that ends at either end of its range without reaching the target, or a count window in which the divider's count
stopped, sets cal_fail and leaves the loop open.

Lock
~~~~

The loop acquires through three gears, each leaving on a 64-cycle window with 3/8 to 5/8 early decisions and at most
24 LSB of integrator span, and the handoff to tracking halves its step and gain every 16 cycles. lock rises after two
tracking windows with 20 to 44 early decisions, the integrator within ±8 LSB and the count error within ±1.
lock rises 9.10 to 10.63 µs at tt, 9.22 to 12.30 µs at ss_hot and 8.58 to 9.60 µs at ff_cold after reset, over
the model bench's six cold starts a corner (model driving the RTL, CI run of commit 650e5f1).

Loss of lock
~~~~~~~~~~~~

Loss of lock is armed once lock has been declared. 56 or more equal decisions in a 64-cycle window drop lock and
relock from the held codes. The fine code at either rail, or two consecutive windows with a count error beyond ±1,
clear the held codes' valid flag and restart the coarse search. lol is set by each of these and cleared at the next
lock.

Loss of reference and relock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The watchdog asserts lor after 4 fb_clk cycles (32 ns) without a reference edge. lor clears lock at once, closes the
clock gate and so freezes every code, and sets the sticky copy in status. lor falls after 8 good reference cycles.
Before the first lock the sequencer then restarts at bias settle. After a lock it relocks from the held codes: a slew
with a large step on the code that ends where fb_clk's rising edge meets the reference edge, then acquisition,
intermediate and tracking with shorter ramps, steps that halve within 16 LSB of a rail, and 32-cycle lock
windows. A slew turned to the far rail finishes its last count before the lock point at half its step. A relock that has not reached tracking
within 8 µs restarts the coarse search.
The loop relocks 2.34 to 3.73 µs at tt, 2.36 to 3.86 µs at ss_hot and 2.34 to 3.99 µs at ff_cold after the
reference returns, over the model bench's 124 returns a corner across the whole reference period, at held codes 84 and
428 and at 70 and 442, where 64 LSB of drift toward the nearer rail leaves the needed code about 6 LSB from it, with
up to 64 LSB of drift toward and away from the rails, and no relock restarts the coarse search (model driving the
RTL, CI run of commit 650e5f1). Held codes nearer a rail, with drift toward it, are not met: from held code 66 the
relock took up to 5.7 and 5.9 µs at tt and ss_hot, and at ff_cold a lock reached code 0 and restarted the coarse search (model driving
the RTL of commit f5263d4, design notes, relock near a rail); a needed code beyond the band needs another band, which
the relock never tries.

Results
-------

Every figure comes from the sign-off runs of ``.ci/run`` on a clean clone of commit 650e5f1
(``signoff run signoff/konquad.toml`` and, for div_hold, ``signoff run signoff/divider.toml``), and says whether it is
from the extracted layout, the schematic or the model. A source marked extracted is a bench in which the drawn
divider or phase buffers are the block under test, and one marked schematic is a bench of other blocks that carries
the extracted divider and phase buffers as loads. A row with a figure at tt alone is judged at tt alone. ngspice's
devices are silent in transient, so the jitter figures are model estimates from simulated sensitivities and device
noise, never figures of a noiseless run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 26

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Bench, source
   * - osc_low, lowest frequency (band 0, fine 0)
     - at most 3.90 GHz
     - 3.698
     - 3.601
     - 3.786
     - osc, schematic
   * - osc_high, highest frequency (band 15, fine 511)
     - at least 4.10 GHz
     - 4.284
     - 4.200
     - 4.349
     - osc, schematic
   * - osc_overlap, smallest overlap of adjacent bands, %
     - at least 30 %
     - 50.6
     - 37.8
     - 61.8
     - bands, schematic
   * - osc_fine_step, largest one-code step, kHz
     - at most 250 kHz
     - 175.6
     - 148.5
     - 208.7
     - fine, schematic
   * - div_lock_low, lowest input held at the searched trim, GHz
     - at most 3.90 GHz
     - 2.00
     - 2.00
     - 2.00
     - div, extracted
   * - div_lock_high, highest input held at the searched trim, GHz
     - at least 4.10 GHz
     - 7.19
     - 6.06
     - 6.81
     - div, extracted
   * - div_hold, inputs of 3.90, 4.00 and 4.10 GHz not held
     - 0
     - 0
     - 0
     - 0
     - divhold, extracted divider and phase buffers
   * - quad_error, 20 mismatch seeds, untrimmed, ps
     - at most 3 ps
     - 1.43 to 8.31, missed (15 of 20 over 3 ps)
     -  
     -  
     - quad, extracted divider and phase buffers
   * - ref_spur, dBc
     - at most -40 dBc
     - -47.0
     - -48.2
     - -46.0
     - spur, schematic driven by the model's sequence
   * - jitter, 10 kHz to 40 MHz at ck0, ps rms
     - at most 1.5 ps (1.2 stretch)
     - 0.53
     - 0.55
     - 0.80
     - jitter, model estimate
   * - bandwidth, tracking jitter transfer, MHz
     - at most 12.5 MHz
     - 5.6
     - 4.4
     - 6.1
     - jitter, model
   * - lock_time, worst cold start, µs
     - at most 20 µs
     - 10.63
     - 12.30
     - 9.60
     - model, model driving the RTL
   * - relock_time, worst relock from held codes, µs
     - at most 4 µs
     - 3.73
     - 3.86
     - 3.99
     - model, model driving the RTL
   * - relock_near_rail, worst relock from held codes 70 and 442, µs
     - at most 4 µs
     - 3.73
     - 3.86
     - 3.99
     - model, model driving the RTL
   * - relock_restarts, relocks that restart the coarse search
     - 0
     - 0
     - 0
     - 0
     - model, model driving the RTL
   * - lock_hold_model, largest phase error after lock, noiseless, ps
     - at most 10 ps
     - 0.77
     - 0.61
     - 0.94
     - model, model driving the RTL
   * - lock_tt, largest phase error over the last 16 of 72 cycles, ps
     - at most 10 ps
     - 0.20
     -  
     -  
     - loop, whole loop, schematic
   * - lock_tt_settled, net drift over those cycles, ps
     - at most 3 ps
     - 0.08
     -  
     -  
     - loop, whole loop, schematic
   * - power, closed loop, analog, mW
     - at most 90 mW (60 stretch)
     - 14.88
     -  
     -  
     - loop, whole loop, schematic
   * - prop_sign, wrong signs of dco_prop
     - 0
     - 0
     -  
     -  
     - loop, whole loop, schematic
   * - lock_settle, largest phase error after the handoff, ps
     - at most 10 ps
     - 0.82
     - 0.83
     - 0.60
     - settle, behavioural oscillator and dividers fitted to block runs, transistor detector
   * - lock_settle_settled, net drift, ps
     - at most 3 ps
     - 0.53
     - 0.38
     - 0.80
     - settle, as above
   * - lock_count, cycles a reference cycle off 32
     - 0
     - 0
     - 0
     - 0
     - tencycle, whole loop, schematic
   * - lock_sign, corrections of the wrong sign
     - 0
     - 0
     - 0
     - 0
     - tencycle, whole loop, schematic
   * - step_agreement, model against transistors, %
     - at most 20 %
     - 1.58
     - 2.31
     - 3.71
     - tencycle, whole loop and model
   * - detector_memory, threshold after a late decision less after an early one, ps (project row)
     - within ±1 ps
     - -0.093
     - -0.273
     - +0.118
     - tencycle, the detector's aperture searches, schematic
   * - logic_bench, failed checks
     - 0
     - 0
     -  
     -  
     - logic, RTL in Icarus around the typical model
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -  
     -  
     - logic, RTL in Icarus
   * - flow_setup, worst setup slack, slow and fast corners, ns
     - at least 0
     - 0.126
     -  
     -  
     - flow, routed netlist with extracted wiring
   * - flow_hold, worst hold slack, slow and fast corners, ns
     - at least 0
     - 0.069
     -  
     -  
     - flow, routed netlist with extracted wiring
   * - flow_violations, routing and antenna violations
     - 0
     - 0
     -  
     -  
     - flow, detailed routing


The divider runs in its static regime, so it holds lock from the 2.0 GHz bound of the div bench's search upward and
the low figure is a bound, not an edge (see *Design notes*). quad_error is the one row not met. It stands in the
pending list with the three attempts of the clock-path redesign, and its best figure is given above. A sensitivity
table of the clock path, device by device, shows it out of reach for this topology, because the 2 nm length spread
of the kit's PMOS devices that set the rising edges leaves about 1.4 ps of spacing sigma against the 0.95 ps that
the row needs (*Design notes*, the quadrature budget, schematic).

The flow rows are judged on the routed logic at the flow's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) corners
with a 5 % derate, ref_clk at 8 ns and fb_clk at 2.6 ns, and are written in the tt column. bb_early is budgeted
2.4 ns after the falling reference edge, which covers the detector's settling with fb down to about 1e-22 s from its
threshold at tt, ss_hot and ff_cold (closer offsets settle later), and its worst path leaves 1.09 ns of setup slack
at the slow corner.

Power
-----

Each block of konquad_analog draws from its own 1.2 V supply in one transistor run at tt, open loop at the band,
fine code and divider trim that the loop bench's searches find (band 9, fine code 183, trim 2), with the divider and
the phase buffers extracted and the other blocks schematic (``make power`` at commit f05a166, which runs
``python3 benches/blocks/power.py``). Each supply is averaged over three whole reference periods after the oscillator has settled.

.. list-table::
   :header-rows: 1

   * - Supply
     - Blocks
     - Power
   * - bias
     - bias_cgm
     - 0.12 mW
   * - oscillator
     - dco_core (with its tail diode), dco_coarse, dco_fine, dco_prop
     - 4.12 mW
   * - divider
     - div2_scl
     - 2.88 mW
   * - converters
     - four cml2cmos
     - 5.10 mW
   * - phase buffers
     - four phase_buf
     - 2.55 mW
   * - TSPC
     - tspc_div16 and three tspc_clkload
     - 0.09 mW
   * - reference buffer
     - refbuf
     - 0.011 mW
   * - detector
     - bbpd
     - 0.009 mW
   * - analog total
     -
     - 14.87 mW
   * - lane samplers (bench loads, outside the IP)
     - four lane_sampler
     - 0.38 mW

A supply pays for the charge that its block puts into the inputs that it drives. The converters drive the TSPC
clock inputs, so the TSPC supply carries only the flops' own nodes, and the phase buffers drive the lane samplers'
clock inputs and their wires. The closed loop's supply drew 14.88 mW in the loop bench of the CI run of commit
650e5f1, against 14.87 mW here.

The logic draws 7.61 mW at 1.2 V and 25 °C (flow bench of the CI run of commit 4da9908, routed netlist with
extracted wiring and the typical Liberty), at the switching activity of the logic bench's cold start from its first
lock to the end of its 128 held cycles. The clock tree takes 3.56 mW of it, the registers 3.40 mW and the
combinational cells 0.66 mW. It is a figure of OpenSTA's power analysis, not of a transistor run, so it is stated apart from the analog total. With it the IP draws 22.5 mW at tt, within the
60 mW of the power row's stretch, but the logic is over the 1.5 mW that the architecture budgets for it.

Area
----

The drawn cells are measured from their layouts, and every other analog block is an estimate from its schematic's
devices with a placement factor calibrated on the drawn cells. The coil is an estimate from its inductance of
1.0 nH, taken as a symmetric octagonal spiral of two turns on TopMetal2 (15 µm wide, 2.1 µm apart, 186.2 µm outer
diameter), with the kit's 30 µm keep-out around it, in which no other block is placed. The logic's area is the core of
the OpenROAD flow's floorplan, 50.5 % of it filled by 6,515 cells of 86,200 µm² (flow bench of the CI run of
commit 650e5f1). The table is from ``python3 scripts/area.py --logic FILE`` (what ``make area LOGIC=FILE`` runs) at commit
650e5f1, with the figures of the flow bench of its CI run in FILE.

.. list-table::
   :header-rows: 1

   * - Block
     - Copies
     - Source
     - Area, each
     - Area, all copies
     - Share
   * - bias_cgm
     - 1
     - estimate, placement factor 2.70
     - 148.6 µm²
     - 148.6 µm²
     - 0.1 %
   * - dco_core
     - 1
     - estimate, placement factor 2.70
     - 3,506 µm²
     - 3,506 µm²
     - 1.3 %
   * - dco_coarse
     - 1
     - estimate, placement factor 2.70
     - 7,829 µm²
     - 7,829 µm²
     - 3.0 %
   * - dco_fine (511 varactor units)
     - 1
     - estimate, placement factor 2.70
     - 6,218 µm²
     - 6,218 µm²
     - 2.4 %
   * - dco_prop
     - 1
     - estimate, placement factor 2.70
     - 7.4 µm²
     - 7.4 µm²
     - 0.0 %
   * - coil, with its 30 µm keep-out
     - 1
     - estimate from its geometry
     - 60,614 µm²
     - 60,614 µm²
     - 23.3 %
   * - div2_scl
     - 1
     - layout
     - 5,931 µm²
     - 5,931 µm²
     - 2.3 %
   * - cml2cmos
     - 4
     - estimate, placement factor 2.70
     - 978.5 µm²
     - 3,914 µm²
     - 1.5 %
   * - phase_buf
     - 4
     - layout
     - 126.2 µm²
     - 504.8 µm²
     - 0.2 %
   * - tspc_div16
     - 1
     - estimate, placement factor 2.03
     - 294.5 µm²
     - 294.5 µm²
     - 0.1 %
   * - tspc_clkload
     - 3
     - estimate, placement factor 2.03
     - 58.0 µm²
     - 174.0 µm²
     - 0.1 %
   * - refbuf
     - 1
     - estimate, placement factor 2.03
     - 34.6 µm²
     - 34.6 µm²
     - 0.0 %
   * - bbpd
     - 1
     - estimate, placement factor 2.03
     - 156.5 µm²
     - 156.5 µm²
     - 0.1 %
   * - konquad_logic
     - 1
     - flow, core area
     - 170,700 µm²
     - 170,700 µm²
     - 65.6 %
   * - total
     -
     -
     -
     - 260,033 µm²
     - 100 %


The analog blocks take 89,333 µm², and the oscillator with its coil 78,175 µm² of that, the coil alone 60,600 µm².
The logic's core is the largest block. Its floorplan utilisation of 45 % (50.5 % after the timing repairs) was chosen in the flow because a trial at 70 % closed
timing worse at the slow corner and took longer to route (*Design notes*, the logic through the flow). The sum is of
the blocks and leaves out the routing between them and the supply rails. With a placement factor of 2.0 or 3.0 for
every estimated analog block in place of the calibrated ones, the analog sum would be 83,700 or 92,000 µm².


Plots
-----

.. image:: tuning_tt.png

.. image:: tuning_ss_hot.png

.. image:: tuning_ff_cold.png

.. image:: lock_tt.png

.. image:: phase_noise_tt.png

.. image:: divider_lock.png

.. image:: layout.png

The tuning curves come from the osc bench's runs at each corner (``python3 scripts/plots.py --tuning`` on commit
f05a166, schematic). The lock transient is the closed loop at tt from the loop bench on commit f05a166 (``signoff
sim signoff/konquad.toml loop --corner tt``, which ``make loop`` runs, schematic with the divider and phase buffers
extracted), which gave lock_tt 0.20 ps and lock_tt_settled 0.084 ps, drawn by ``python3 scripts/plots.py --loop
FOLDER``. The phase noise by source is the jitter
bench's method at tt (``python3 scripts/phase_noise_plot.py`` on commit f05a166, model estimate from simulated
sensitivities and device noise). The divider's lock characteristics come from ``python3 scripts/divider_plot.py --corner tt`` (extracted
layout of the divider with its trim floor at 20 units, run on commit fc0da33), and the layout plot shows the drawn divider (left) and phase
buffer (right), from ``python3 scripts/plot_layout.py`` after ``make layout``. The other blocks are not drawn, so the
layout plot shows only those two cells.
