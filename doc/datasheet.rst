konquad datasheet
=================

konquad is a quadrature receive clock for a four-lane, 8 Gb/s-per-lane serial-link PHY on IHP SG13G2 at 1.2 V.
An integer-N bang-bang digital PLL locks a 4.000 GHz LC oscillator to a 125 MHz reference, and an
injection-locked source-coupled-logic divide-by-2 gives four 2.000 GHz phases to the lanes' quarter-rate samplers.
Its logic starts the IP from reset: it biases the blocks, trims the divider, finds the band, acquires, declares lock,
and relocks from held codes after a loss of reference.
This is release 0.3 at three corners, with the divider and the phase buffers drawn and simulated from their
extracted layouts, and the other blocks from their schematics, and with the detector, relock and oscillator bias
fixes of the release's review, and with the clock path (divider, converters and phase buffers) redesigned for
matching after it.
The design is described in *konquad design*, and its failures and fixes in *Design notes*.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.2 V ±5 %
   * - Temperature
     - -40 to 125 °C
   * - Reference
     - 125 MHz CMOS on ref_clk
   * - Output
     - ck0, ck90, ck180, ck270 at 2.000 GHz, one lane sampler each
   * - Divide ratio
     - 32 (SCL divide-by-2, then TSPC divide-by-16)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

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
     - asynchronous reset, active low
   * - ck0, ck90, ck180, ck270
     - output
     - 2.000 GHz CMOS phases
   * - reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0]
     - register port
     - ref_clk domain, through the clock gate (see *konquad design*, Registers)
   * - lock, lol, cal_done, cal_fail
     - output
     - status in the ref_clk domain, lock gated by lor
   * - lor
     - output
     - loss of reference, straight from the fb_clk watchdog, asserted at reset

Behaviour
---------

After reset the logic waits for 64 reference cycles, settles the bias for 1 µs, trims the divider with the
oscillator off, starts the oscillator, searches the band, checks that the divider follows it, and acquires through
three gears.
lock rises after two tracking windows pass, 8.6 to 11.4 µs after reset in the model's cold starts over the three
corners.
A loss of reference asserts lor within 4 fb_clk cycles, drops lock and freezes every code.
When the reference returns the loop relocks from the held codes in 2.3 to 3.5 µs over the model's sweep (92 returns
a corner, across the whole reference period, at held codes near both rails and with up to 64 LSB of drift toward and
away from them), or recalibrates if the codes were not held from a completed lock. A relock slew ends only where the
sampled count places fb_clk's rising edge near the reference edge, so a return near the half period costs no more.
cal_fail is set, and the loop left open, when a calibration ends at an end of its range without reaching the target
or when the divider's count stops.

Results
-------

Every figure comes from the sign-off runs of ``.ci/run`` on a clean clone of commit 1c38de4, and says whether it is from the
extracted layout, the schematic or the model. A source marked extracted is a bench in which the drawn divider or
phase buffers are the block under test, and one marked schematic is a bench of other blocks that carries the
extracted divider as a load.
ngspice's devices are silent in transient, so the jitter figures are model estimates from simulated sensitivities
and device noise, never figures of a noiseless run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Bench, source
   * - osc_low, lowest frequency (band 0, fine 0)
     - at most 3.90 GHz
     - 3.706
     - 3.606
     - 3.798
     - osc, schematic
   * - osc_high, highest frequency (band 15, fine 511)
     - at least 4.10 GHz
     - 4.288
     - 4.201
     - 4.355
     - osc, schematic
   * - osc_overlap, smallest overlap of adjacent bands
     - at least 30 %
     - 47.9
     - 34.3
     - 60.3
     - bands, schematic
   * - osc_fine_step, largest one-code step
     - at most 250 kHz
     - 171.7
     - 143.9
     - 204.0
     - fine, schematic
   * - fine LSB at 4.0 GHz (plan: 120 to 160 kHz)
     -  
     - 137.4
     - 123.8
     - 153.0
     - fine, schematic
   * - div_lock_low, div_lock_high at the searched trim
     - 3.90 and 4.10 GHz
     - 2.0 (search bound) to 7.00, trim 1
     - 2.0 to 6.63, trim 2
     - 2.0 to 7.75, trim 1
     - div, extracted
   * - divider free-running range, trim 0 to 31
     - brackets 2.0 GHz, above 1.15 GHz
     - 1.620 to 4.695
     - 1.572 to 3.827
     - 1.755 to 6.096
     - div, extracted
   * - div_hold, inputs of 3.90, 4.00 and 4.10 GHz not held
     - 0
     - 0, trim 1
     - 0, trim 2
     - 0, trim 1
     - divhold, extracted divider and phase buffers
   * - quad_error, 20 mismatch seeds, untrimmed
     - at most 3 ps
     - 1.47 to 7.96, missed (15 of 20 over 3 ps)
     -  
     -  
     - quad, extracted divider and phase buffers
   * - ref_spur
     - at most -40 dBc
     - -47.3
     - -48.1
     - -46.2
     - spur, schematic driven by the model's sequence
   * - jitter, 10 kHz to 40 MHz at ck0
     - at most 1.5 ps (1.2 stretch)
     - 0.65
     - 0.59
     - 0.89
     - jitter, model estimate
   * - bandwidth, tracking jitter transfer
     - at most 12.5 MHz
     - 5.2
     - 4.2
     - 6.0
     - jitter, model
   * - lock_time, worst cold start
     - at most 20 µs
     - 10.11
     - 10.11
     - 10.11
     - model, model driving the RTL
   * - relock_time, worst relock from held codes
     - at most 4 µs
     - 3.40
     - 3.50
     - 3.32
     - model, model driving the RTL
   * - lock_hold_model, largest phase error after lock, noiseless
     - at most 10 ps
     - 0.71
     - 0.57
     - 0.91
     - model, model driving the RTL
   * - lock_tt, largest phase error over the last 16 of 72 cycles
     - at most 10 ps
     - 0.62
     -  
     -  
     - loop, whole loop
   * - lock_tt_settled, net drift over those cycles
     - at most 3 ps
     - 0.12
     -  
     -  
     - loop, whole loop
   * - power, closed loop
     - at most 90 mW (60 stretch)
     - 14.85 mW
     -  
     -  
     - loop, whole loop
   * - prop_sign, wrong signs of dco_prop
     - 0
     - 0
     -  
     -  
     - loop, whole loop
   * - lock_settle, largest phase error after the handoff
     - at most 10 ps
     - 0.73
     - 0.60
     - 0.32
     - settle, behavioural oscillator and dividers fitted to block runs, transistor detector
   * - lock_settle_settled, net drift
     - at most 3 ps
     - 0.46
     - 0.10
     - 0.16
     - settle, as above
   * - lock_count, cycles a reference cycle off 32
     - 0
     - 0
     - 0
     - 0
     - tencycle, whole loop
   * - lock_sign, corrections of the wrong sign
     - 0
     - 0
     - 0
     - 0
     - tencycle, whole loop
   * - step_agreement, model against transistors
     - at most 20 %
     - 2.61
     - 2.98
     - 2.10
     - tencycle, whole loop and model
   * - detector_memory, threshold after a late decision less after an early one (project row)
     - within ±1 ps
     - -0.09
     - -0.22
     - +0.49
     - tencycle, the detector's aperture searches on its block deck
   * - logic_bench, failed checks
     - 0
     - 0 of 226
     -  
     -  
     - logic, RTL in Icarus around the typical model
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -  
     -  
     - logic, RTL in Icarus
   * - flow_setup, flow_hold, flow_violations
     -  
     - not built
     -  
     -  
     - the OpenROAD flow comes in release 1.0

Power by block at tt, from block benches rather than the loop run: the oscillator core draws about 4 mW (osc block
bench, release 0.1 cells, schematic) and its tail's own bias diode 0.12 mW more, the divider 2.85 mW at trim 1 (div
bench, extracted) and the four converters with their phase buffers 7.78 to 7.95 mW over the 20 seeds (quad bench,
extracted divider and phase buffers, 0.57 mW of it a buffer), in the CI run above. The loop run of the same CI run
drew 14.85 mW with every block, the lane samplers excluded, against 9.89 mW before the clock path was redesigned.
Area of the drawn cells, from their layouts (``signoff run signoff/divider.toml`` in the CI run above, figures
CELL.area_um2). Most of the divider's area is its trim mirror of 0.5/6.5 µm units.

.. list-table::
   :header-rows: 1

   * - Cell
     - Copies
     - Size
     - Area
   * - div2_scl
     - 1
     - 79.1 x 77.6 µm
     - 6137 µm²
   * - phase_buf
     - 4
     - 9.3 x 13.6 µm
     - 126.2 µm² each, 505 µm² in all

The other blocks are not drawn, and the area of the whole IP is not given yet.

Plots
-----

.. image:: tuning_tt.png

.. image:: tuning_ss_hot.png

.. image:: tuning_ff_cold.png

.. image:: phase_noise_tt.png

.. image:: divider_lock.png

.. image:: lock_tt.png

.. image:: layout.png

The tuning curves come from the osc bench's runs at each corner (``python3 scripts/plots.py --tuning``, rerun with
the oscillator's own tail diode), the phase
noise by source from the jitter bench's method at tt (``python3 scripts/phase_noise_plot.py``, model estimate), and
the divider's lock characteristics from ``python3 scripts/divider_plot.py --corner tt`` (extracted layout of the
resized divider, with the converters' input bias at 5 kOhm, run on commit 1c38de4). The lock transient comes from the loop bench at tt in the CI run above
(``signoff run signoff/konquad.toml``, then ``python3 scripts/plots.py --loop FOLDER``), with the divider and phase
buffers extracted and the other blocks schematic. The layout plot shows the drawn divider (left)
and phase buffer (right), from ``python3 scripts/plot_layout.py`` after ``make layout``.
