Design notes
============

Each design failure met while building releases 0.1 to 0.3 and mending the faults of the release 0.3 review is recorded here with its cause and its fix, with the
bring-up of the closed loop and the CPU time of CI. Figures are from schematic simulations, or from the extracted
layout or the phase-domain model where a line says so, at tt unless a line says otherwise, and name the bench that made them.

Oscillator
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The oscillation died at start-up.
     - Cross-coupled pairs of 16u and 40u left the tail in triode with 0.9 mA, because at 1.2 V the PMOS pair, the
       NMOS pair and the tail share the supply.
     - Pairs widened to 80u (NMOS) and 160u (PMOS). The tank now carries about 690 fF a side of MOS capacitance.
   * - The frequency drifted slowly after the start.
     - A 10 kOhm pass switch and extra capacitance on the tail gate made a slow time constant against the bias cell.
     - Pass device widened to 4u and the extra capacitor removed.
   * - The frequency drifted by several MHz over 10 ns.
     - The start kick's common-mode step settled through the coarse bank's 20 kOhm bias (about 13 ns).
     - The kick is centred at 0.57 vdd, the tank's settled common mode at tt.
   * - One-LSB steps read anywhere from 10 to 236 kHz, and the proportional step once showed the wrong sign.
     - Adaptive time steps gave each run its own integration error, larger than a 35 ppm step.
     - The osc bench holds every step at 5 ps (trtol=1000). The loop bench corrects the fine code from its own
       open-loop run, because its time steps read the frequency differently from the block bench's.

Divider and clock path
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The operating point of div2_scl was singular.
     - The rppd symbol's default body node (sub!) is left floating inside a subcircuit.
     - Every rppd body is tied to vss.
   * - The divider outputs collapsed, or the divider stopped oscillating.
     - PMOS loads of 1.5u could not carry the tail current, and at 3u the loop gain fell below one.
     - Loads of 2.3u, about matched to the tail current.
   * - Trim code 0 ran at 1.1 GHz at tt.
     - A floor of 16 LSB left no margin to the 1.15 GHz that the count needs at ss_hot.
     - A floor of 40 LSB with a 6.5u-long LSB device. The trim range is narrower as a result.
   * - The locked divider swings 0.97 V a side, far beyond CML levels. Not fixed.
     - The tank drive pushes the tails into triode. A smaller coupling capacitor barely helped, and diode clamps
       raised the common mode only from 0.69 to 0.755 V.
     - The converters take the full swing (duty 52.5 % at ck0). Open for release 0.2.
   * - The CML-to-CMOS duty cycle moved from 42 to 50 % with the input, and the pair went into triode at 1.0 V
       common mode.
     - A mirror-loaded pair was DC-coupled to the inverters.
     - An rppd-loaded pair, AC-coupled through cap_cmim into a self-biased inverter.
   * - The converter output fell short of the rails (1.075 V, 41 % duty).
     - Two inverters after the coupling capacitor.
     - Three inverters, with the signal taken from the inp-side drain to keep the polarity.
   * - A duty-correction loop from out to the coupled node settled at 69 % duty.
     - The loop was slew-limited through 300 kOhm.
     - Self-bias around the first inverter only.
   * - The divide-by-16 missed stage 5's edge above 3 GHz.
     - The majority gate's series PMOS and the flop's series input PMOS were slow.
     - Both widened, with the output inverters. The chain now divides up to 3.25 GHz at tt.

Detector
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first detector decided early even for feedback 100 ps late, then, with a larger StrongARM, held its
       threshold 78 ps after the reference edge.
     - The vdd/2 reference from an rppd divider left the reference input 0.1 V of overdrive, so that side took
       about 60 ps to pull its node down, and a late fb edge with full overdrive still overtook it.
     - The StrongARM compares fb with its complement from a local inverter whose trip point sits near vdd/2, and
       refbuf was made faster. The threshold is now 28 ps after the reference edge (bbpd bench, aperture run),
       a static phase offset that the loop takes up. The loop bench measures the phase error against the
       threshold that its own decisions bracket.
   * - Buffering fb and ref inside the detector with two inverters each moved the threshold to 85 ps.
     - The first fb inverter was driven by fb's 100 ps edge and heavily loaded, so the fb path was 60 to 80 ps
       slower than the ref path.
     - Not used.

Loop filter and co-simulation
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A 57-bit d_cosim output port hung ngspice.
     - The Icarus link carries each port in one 32-bit word, and its output loop does not end for a wider port.
     - The wrapper has two output ports of 25 and 32 bits, still one vector in the deck.
   * - "+log=lf.log" in sim_args gave "Undefined parameter".
     - ngspice reads a bare word after = as a parameter.
     - The log name starts with ./ .
   * - The codes could only be preset on the first reference edge, and that edge moves with the start phase.
     - The filter's preset is synchronous to ref_clk.
     - The co-simulation wrapper clocks the preset in with a pulse of its own at reset release.
   * - The loop bench lost 10 ps of hold margin after the shift to tracking, in a phase-domain sweep of start
       errors and frequency residuals.
     - The shift reloaded the integrator with the mean applied code, which carries the proportional steps of an
       unbalanced window (up to 4 LSB in the intermediate gear). The tracking integrator removes 1 LSB in 32
       cycles.
     - The shift reloads the integrator's own window mean, fraction kept.
   * - The Icarus testbench's reset check failed.
     - rst_n initialised to 0 in its declaration gives no negedge.
     - The testbench drives rst_n from x to 0.
   * - Icarus 12, found first on some PATHs, rejected the testbench, and Icarus 13 refused constant part-selects in
       always_comb.
     - Tool versions.
     - build_rtl.py requires Icarus 13 (ngspice's libvvp is 13), and the part-selects are continuous assigns.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The behavioural detector decided early on every edge.
     - Its XSPICE flops had set and reset tied high.
     - Set and reset tied low.
   * - The waveform reader refused an ngspice output file.
     - ngspice writes an event's time twice, before and after the event.
     - Equal times are accepted in order; a time that goes back is still an error.
   * - The operating point of a loop with the transistor divide-by-16 failed.
     - The TSPC flops' dynamic nodes have no DC state.
     - The loop deck starts the chain in a legal Johnson state with .ic on its outputs and internal nodes.
   * - Including dco_varunit beside dco_fine broke every oscillator deck ("Mismatch: 0 formal but 1 actual
       params").
     - dco_fine's netlist already holds dco_varunit, and a second definition makes ngspice drop the m of a
       subcircuit instance.
     - dco_varunit and tspc_dff are never listed or included on their own.
   * - ``make loop`` printed nothing for 29 minutes after starting the loop bench, then one line of figures and the
       rows.
     - The bench prints its figures when it ends, ``signoff sim`` prints its lines when the bench ends, and the loop
       deck kept its waveform in memory until ``wrdata`` at the end of the run.
     - The loop deck's transient streams its points into ``loop.raw`` (``run loop.raw``, then ``load`` and
       ``wrdata`` as before), and the deck names the block runs' detector threshold in a comment line.
       ``scripts/loop_tt.py`` follows ``loop.raw`` and ``filter.log`` in the run folder that ``signoff sim`` uses
       (``spec/loop/tt`` under its ``--out`` folder) and prints each reference cycle as it is reached.
   * - A supply's average power over a window smeared a current step.
     - The average interpolated every sample inside the window, and where ngspice writes an event's time twice
       both samples took the later value.
     - Only the window's ends are interpolated, from the side that lies inside it. The power bench's deck at tt
       writes no repeated time and gave the same figures with either average. The loop bench's power_mw in the CI
       run of this release is the first with the change.

The streamed transient leaves the analog solution as it was. The loop bench at tt (``signoff sim signoff/konquad.toml
loop --corner tt``, schematic with the divider and phase buffers extracted) wrote a byte-identical ``loop.txt`` for
its open and closed runs before and after the change (119,457 points in the closed run) and an identical
``filter.log``, so every figure is unchanged: lock_tt 0.617 ps, lock_tt_settled 0.117 ps, power 14.8454 mW and
prop_wrong_sign 0, as in the CI run of commit 1c38de4. The tencycle bench at tt gave byte-identical open and closed
waveforms and the same figures before and after (start_error_ps 11.768, static_offset_ps 32.5, corrections 6,
count_error 0, wrong_sign 0, step_error_pct 2.61, detector_memory_ps -0.093), and so did the settle bench at tt,
whose loop has the behavioural oscillator and dividers fitted to block runs (hold_error_ps 0.729,
settled_drift_ps 0.456, closed run 1.43 CPU-minutes in both). The jitter bench does not use the loop deck. Writing and reading back the raw file costs about 71 million instructions for
120,000 points (callgrind on an RC deck with as many points as the loop's closed run), a few hundredths of a
CPU-second. The CPU time of the same deck varied by up to 15 % from run to run on the shared machine: the loop's
open-run deck took 63.9 and 65.2 CPU-s with the streamed transient and 68.4 and 60.4 CPU-s without it, run side by
side in two rounds.

Closed-loop bring-up
--------------------

The loop was first closed around behavioural blocks (spice/behavioural.spice: a B-source phase integrator for the
oscillator, the dividers from its phase, and an XSPICE detector), and the blocks were then swapped for their
transistor cells. Each row is one run of ``python3 benches/loop.py --variant NAME`` unless it names another command.
The phase error is taken against the detector's own threshold, which the run's decisions bracket.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Run
     - Blocks on transistors
     - Result
   * - behavioural, first try
     - none
     - Not locked. The behavioural detector decided early on every edge, and the preset code was 40 MHz fast. Both
       fixed (see Benches above).
   * - behavioural
     - none
     - Locked. Tracking from cycle 15, hold error 3.7 ps over the last 16 of 36 cycles (intermediate integral gain
       1/4).
   * - detector
     - refbuf, bbpd
     - Locked at the detector's threshold (24.6 ps after the reference edge in that run, during its redesign).
       Started 70 ps from lock, because the start was placed without the threshold. Tracking from cycle 23, hold
       error 10.0 ps: the phase walked after the shift.
   * - divider16
     - refbuf, bbpd, tspc_div16
     - Not run on its own. The transistor divide-by-16 went in with the divider swap below.
   * - divider
     - bias_cgm, div2_scl, cml2cmos, phase_buf, tspc_div16, tspc_clkload, refbuf, bbpd, lane samplers
     - First try: the operating point failed (the TSPC chain's dynamic nodes, fixed by a Johnson-state .ic).
       Then locked with a static offset of 26.4 ps, started 75 ps from lock, tracking from cycle 23, hold error
       14.0 ps. The long pull-in wound the intermediate integrator 3.2 LSB below the needed code, and the
       tracking gear drifted 1 ps a cycle after the shift.
   * - transistor, attempt 1
     - every block (konquad_analog)
     - ``signoff sim signoff/konquad.toml loop --corner tt``. Locked, static offset 27.4 ps, start error -57 ps
       (the placement left out refbuf's delay), tracking from cycle 23, hold error 20.6 ps, power 7.99 mW. The
       integrator wound 2.2 LSB low, and the phase drifted 1 ps a cycle in tracking.
   * - transistor, attempt 2
     - every block
     - Placement through refbuf fixed, start error +22.7 ps, intermediate integral gain 1/4. Tracking from cycle 15,
       hold error 6.3 ps, power 7.99 mW (run by hand with the same netlists, outside signoff).
   * - transistor, attempt 3
     - every block
     - ``signoff sim signoff/konquad.toml loop --corner tt``, the bench as committed. Start error +22.1 ps, the
       intermediate gear with no integral gain (the relock path from held codes), tracking from cycle 15, hold
       error 6.9 ps, power 7.99 mW, proportional step +138.5 kHz from early to late (with a capacitor standing in for
       the divider on the tank; the committed bench holds div2_scl there and gives +139.4 kHz). lock_tt, power
       and prop_sign met.

Two lessons shaped the bench. First, a phase step taken in the intermediate gear winds its integrator by about a
quarter LSB a cycle of pull-in, and the winding decays with a time constant of Kp/Ki = 64 cycles, so a 40-cycle
run cannot wait for it. A phase-domain sweep of start errors from 20 to 40 ps and frequency residuals of
+-0.5 LSB (a short script, not kept) gave a worst hold error of 16.7 ps with the integral gain at 1/4 and 9.3 ps
with it at zero. The bench therefore runs the relock path: it presets codes that already hold the frequency
(measured in its own open-loop run) and runs the intermediate gear with no integral gain, as the logic will after
a loss of reference. Second, the tracking gear's code is the integer part of the integrator, so a reload that
lands exactly on an integer steps the code down on the first early decision. The hold error of attempt 3 (6.9 ps)
comes mostly from that step, which the tracking integral removes in about 18 cycles.

The hold error depends on where the intermediate limit cycle stands at the shift. Only starts of about 22 ps were
run on transistors, and larger starts were run only in the phase-domain sweep above.

Release 0.2: oscillator at the corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The smallest band overlap was 27.6 % at ss_hot (bands 7 and 8), and pairs 3/4 and 11/12 were also under 30 %.
     - At ss_hot the cmim is at its wcs value and the varactor swing is smallest, so the fine span (47 to 75 MHz) was short against band steps of up to 47.5 MHz. The carry steps run about 8 % above their neighbours.
     - Coarse cmim unit reduced from 73 fF to 66 fF. The overlap at ss_hot is 35.5 % (bands bench), and the LSB at 4.0 GHz did not move.
   * - At the crossing of slow transistors with best-case passives, band 0 ran at 3.900 GHz, on the limit.
     - Those give the smallest tank capacitance, and the smaller coarse unit had raised band 0 by about 50 MHz.
     - Fixed tank cmim raised from 0.81 to 0.85 pF. The range at tt is now 3.70 to 4.28 GHz, with 34 MHz of margin at that crossing.
   * - Fine steps taken by switching the code inside one run read 1.1 to 1.4 MHz at ff_cold.
     - The tank frequency is still settling along a curve (4.185 to 4.353 GHz over 12 ns), so a straight drift correction between windows fails.
     - Each step is the difference of two runs with the same start. At ff_cold these still read up to 19 % above the band's mean LSB, so the margin of the 231 kHz step to 250 kHz is smaller than it looks.

Release 0.2: divider and clock path
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the loop's 8 fF output routes the release 0.1 divider free-ran at only 1.35 GHz (trim 16) to 1.79 GHz (trim 31) at tt.
     - The div bench had left out the route estimates, and the loop held only because the divider was overdriven.
     - The bench carries the wire loads, and the trim floor and segments were raised from 40 units with 1, 2, 4, 8 and 16 to 80 units with 7, 14, 28, 56 and 112.
   * - With 2.3 um loads one of 10 mismatch seeds did not oscillate, and the rest spread from 1.75 to 2.61 GHz at one code.
     - Loads at 2.3 times the diode sit at the edge of the start condition.
     - Loads of 2.0 um. Every seed oscillated. Bias diodes four times larger at 0.52 um length stopped every seed and were not used.
   * - Weak injection (a clocked tenth of each tail and a 38 fF shunt) held only 3.675 to 4.300 GHz at tt and gave 6.0 to 18.4 ps of divider quadrature error over mismatch, and one of 20 samples could not be locked.
     - With a steady tail both latches stay partly transparent, so each latch's own delay mismatch sets the edge times, and tail injection is common mode to a latch that has stalled.
     - Full clocked tails are kept, so the divider runs in its static regime (see the section on the regime below).
   * - At ss_hot trim 31 reached only 1.935 GHz with 4-unit segments.
     - At ss_hot the frequency stops rising with current.
     - Segments of 7 units on the 80-unit floor.
   * - The first div bench took 4.8 CPU-minutes.
     - Long runs and a wide bisection.
     - 80-cycle runs, 5 bisection steps, and each search bound tried before the bisection.
   * - The first quad run failed with 'tspc_div16 does not count'.
     - After the run was cut to 8 ns count7 gave one edge, and the check wanted two.
     - The check needs one rising edge.

The divider's regime
~~~~~~~~~~~~~~~~~~~~

The divider was characterised as an injection-locked oscillator at tt (``python3 scripts/divider_plot.py --corner tt``,
schematic, doc/divider_lock.png). The smallest drive that holds lock dips at twice the free-running frequency at every
trim: 3.187 GHz at trim 0 (twice the free-running frequency is 3.159 GHz), 4.049 GHz at trim 5 (4.021 GHz) and
4.669 GHz at trim 11 (4.628 GHz). At trim 5, holding 3.90 and 4.14 GHz needs 16 to 17 mV of differential drive, while the
tank gives 0.8 V, about 47 times more. The output phase follows asin(detuning / 323 MHz) at 42 mV of drive, which is the
half-range that the drive curve predicts. At the tank's full drive the divider is therefore deep in its static regime
and holds lock from the 2.0 GHz search bound to 6.25 to 7.9 GHz. A weaker injection that would make the trim matter
failed the quadrature row by a wide margin under mismatch (above), so the static regime is kept and the trim only
centres the divider's own frequency near 2.0 GHz.

The same script on the resized divider's extracted layout (run on commit 1c38de4, about 4 minutes of wall time with 6 workers)
gives twice the free-running frequency 3.241, 4.079 and 6.964 GHz at trims 0, 1 and 7, and the dips at 3.189,
4.089 and 6.964 GHz. At trim 1, 3.96 and 4.20 GHz are held with 49 and 63 mV of differential drive, and the
output phase follows the arcsine with a half-range of 336 MHz at 0.137 V, so the tank's 0.8 V keeps the divider in
its static regime.
With the trim floor at 20 units (run on commit fc0da33, doc/divider_lock.png) twice the free-running frequency is
2.525, 4.161 and 6.491 GHz at trims 0, 2 and 8, the dips lie at 2.493, 4.171 and 6.491 GHz, and the phase's
half-range is 333 MHz at 0.137 V.

Quadrature spacing over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

quad_error is missed after three recorded attempts. Each row is one run of
``signoff sim signoff/konquad.toml quad --corner tt --samples 20`` (schematic, 20 seeds, divider driven at 4.0 GHz
through the tank impedance, lane samplers as loads). The shares by block come from runs of single samples with the
mismatch of every other group switched off (mm_ok=0), which moves the later random draws, so they rank the blocks and
are not exact shares.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Attempt
     - Change
     - Result and cause
   * - 0
     - Release 0.2 divider with the clock path of release 0.1 (minimum-size converter inverters).
     - 0.79 to 13.04 ps, spacing sigma about 5.5 ps. The self-biased inverter after the AC coupling sees a sine-like edge of about 4 V/ns, so 10 mV of threshold mismatch is 2.4 ps.
   * - 1
     - Converter tail 600 uA with 1.1 kOhm loads (same 0.66 V swing), 75 fF coupling, first inverter 4.5 and 3 at 0.18 um, second 6 and 2.2, phase_buf first stage 4.5 and 3. The feedback gates went to 0.15/0.5, because with 75 fF the 0.15/2 gates settled in about 9 ns, longer than the bench's settling time.
     - 1.82 to 11.33 ps, path power 4.1 to 4.3 mW, duty about 45 %. The narrow NMOS of the second stage gives a slow falling edge, which sets the sampler's rising edge. By group: divider 6.4 to 7.9 ps, third stage about 3 ps, second stage 2.1 ps, pair, first stage and phase_buf 1 to 1.7 ps each.
   * - 2
     - Second stage 8 and 4, third stage 9 and 6 with 2 fingers, phase_buf output 10 and 6.
     - 0.61 to 10.18 ps, duty 49 to 51 %. The divider's 2/0.13 PMOS loads alone give 3.4 to 3.7 ps. Loads of 4/0.26 cut that to 1.2 ps but dropped the tt trim range to 1.35 to 2.56 GHz, which breaks the ss_hot bracket, and loads of 2/0.3 were worse (4.7 ps).
   * - 3
     - Divider loads 3/0.2 with load diodes 1.5/0.2, bench trim 11 (the code that the div bench's search now picks at tt).
     - 0.94 to 8.15 ps (sigma 1.97 ps), divider share 0.60 to 4.35 ps, converter share 1.48 to 7.98 ps, clock path 4.5 to 4.75 mW. The divider's loads, regenerative pairs and clocked tails, and each converter and buffer stage, still add 1 to 2 ps each.

The next step is to scale the divider's loads and trim units together and to redesign the converter's first stage for
bandwidth as well as area. The divider's trim range at ss_hot is now 1.153 to 2.038 GHz, which brackets 2.0 GHz with
little margin at the top and sits just above the 1.15 GHz floor at code 0, on schematic.

Release 0.2: the loop on transistors
------------------------------------

The slow node of release 0.1 is vbn, the output of bias_cgm.
The oscillator's start pulls it by about 2.3 mV, and it recovers with a time constant of 4 to 5 ns and then creeps by about 0.2 mV over the next 100 ns, while the oscillator moves by about 0.9 MHz a mV.
With the release 0.1 cells the creep was 0.21 MHz (1.5 LSB) between 12 and 88 ns, as the review found, and it grew with the release 0.2 divider, whose long-channel tail mirror puts about 300 gates of 0.5/6.5 (about 8 pF) on vbn.
At band 9 code 161 the oscillator ran at 3999.0 MHz at 6.5 ns, 4001.15 MHz at 22 ns and 4001.04 MHz at 116 ns.
The off branches of the coarse bank hold the start kick through 20 kOhm with a time constant of about 14 ns, worth about 0.02 MHz, and the benches start those nodes at their kicked value.
The time constant of vbn was not shortened in this release, so the loop and tencycle benches read the open-loop frequency, and start the reference, after 18 ns.
A start from a saved mid-oscillation state was tried and dropped, because .ic puts the differential tank voltage across the coil, which is a short in the operating point.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Loop attempt 1 at tt (``signoff sim signoff/konquad.toml loop --corner tt``): start 22.1 ps, tracking from cycle 15, hold error 7.58 ps, settled drift 10.66 ps (lock_tt_settled missed), 29.3 CPU-minutes.
     - The phase error left at the shift (-8.4 ps, inside the intermediate gear's ±4.5 ps steps) is pulled in by the tracking integral alone, which overshoots, because dco_prop holds the phase only while the code error is under 0.5 LSB. A larger handoff gain makes a phase offset overshoot more.
     - The bench's intermediate step is 8 LSB on the relock path, so the phase left at the shift is smaller.
   * - Loop attempt 2 was stopped at cycle 25. The code was 6 to 8 LSB fast and the gear never balanced.
     - The open run read the frequency at 6 to 14.6 ns, while vbn was still moving it by 1.8 MHz.
     - The open run reads the frequency after 18 ns.
   * - Loop attempt 3: start 22.6 ps, tracking from cycle 15, hold error 5.81 ps, settled drift 2.78 ps, power 8.31 mW, 37.7 CPU-minutes. lock_tt, lock_tt_settled, power and prop_sign met.
     - The phase was still climbing about 0.19 ps a cycle at cycle 39, so the drift row is met with little margin.
     - A handoff that also takes up a phase error left at the shift is open.
   * - Loop in the CI run (``signoff run signoff/konquad.toml`` in .ci/run), with the clock path and the divider loads resized after attempt 3: start 26.0 ps, tracking from cycle 23, hold error 6.60 ps, settled drift 5.04 ps (lock_tt_settled missed), power 9.82 mW, 37.2 CPU-minutes.
     - From cycle 30 every decision was late and the code stayed at 153 while the tracking integral climbed at 1/32 LSB a cycle, and the handoff ended only at cycle 39, so the phase was still walking 0.22 ps a cycle when the run ended.
     - The handoff below, with loop attempt 4 there.
   * - The tencycle bench's model agreed with the transistors only within 32 to 44 %.
     - The detector's threshold in the loop (31.1 ps at tt) lies about 5.6 ps later than the bbpd bench's (25.5 ps), one decision near the threshold flipped, and the two records split from there.
     - Both records, and the model's threshold, use the threshold that the transistors' own decisions bracket. They now agree within 2.8 to 2.9 %.
   * - The tencycle bench's code was 27 to 30 LSB off at tt.
     - The osc block bench reads the frequency about 3.8 MHz away from the loop deck.
     - The code is corrected from one open run, and a second open run at the corrected code places the reference.
   * - In the settle bench's chain run at ss_hot count7 never rose.
     - The converter's clock starts only at 4.3 ns at ss_hot.
     - The chain run is 7 ns long and starts with count7 rising on the third clock edge.
   * - The tencycle bench did not run at ss_hot with an intermediate version of the clock path. In its open run count7 rose at 10.3 ns and fell at 19.1 ns, about 1.1 ns a count against 0.5 ns, at trim 25.
     - Not found. With the final cells the quad bench's clock path counts correctly at ss_hot at trims 11 and 29 (run outside signoff), and the tencycle bench runs at ss_hot in the CI run.
     - None needed with the final cells.
   * - The tencycle bench's model and transistors differ by 36.1 % at ss_hot in the CI run (step_agreement missed), against 1.8 % at tt and 2.9 % at ff_cold. In the first cycle the transistors' phase error moves +2.4 ps where the model's moves -4.8 ps.
     - With the reference held low the operating point leaves the detector's SR latch at its midpoint (0.56 V on both outputs at ss_hot), and the retime flop resolves it to early at ss_hot only, so the filter stepped the code to 300 at the first edge where the model, which starts late, stepped it to 333.
     - The bench starts the latch and the retime flop late by .ic. ss_hot then gave 36.8 %: the first cycle agreed (+6.84 against +7.45 ps) and the records split later.
   * - After that, the transistors ran 0.6 to 1.4 ps a cycle ahead of the model at ss_hot.
     - vbn and the tank's common mode recover from the oscillator's start with a time constant of about 10 ns at ss_hot, and the frequency was still 0.84 MHz short at the 23 ns start, while the model takes its offset from the first half cycle. Centring the start kick on the running common mode did not help.
     - The run starts after 36 ns, and to pay for it the reference is placed by scaling the first open run's edges to the corrected frequency instead of a second open run (within 0.3 to 0.7 ps of what the second run gave). 14.8 % at ss_hot and 2.1 % at tt, but 37.6 % at ff_cold.
   * - ff_cold then missed on one decision, early at +2.57 ps after early decisions where the transistors had decided late at +2.45 ps after late ones.
     - The detector repeats its last decision within its hysteresis (4.8, 6.2 and 3.2 ps at tt, ss_hot and ff_cold on the bbpd block bench), which the model's detector lacked.
     - The model's detector carries the hysteresis measured by the same bench at the corner, and both records are measured against one threshold from the transistors' decisions after late ones. step_agreement 2.14, 12.25 and 3.11 % at tt, ss_hot and ff_cold (``signoff sim signoff/konquad.toml tencycle --corner C``), 14.5, 13.9 and 16.4 CPU-minutes, above the plan's 14 at tt and ff_cold because of the longer settling. The rest at ss_hot is about 90 kHz of settling still left at 39 ns and about 60 kHz of error in the model's fine slope over 32 codes.
   * - The settle bench's drift was 5.16 ps at ss_hot with the earlier cells, and in the CI run it is 3.57 ps at tt with a hold error of 12.64 ps (lock_settle and lock_settle_settled missed at tt, met at ss_hot and ff_cold). One earlier tt run gave 6.43 ps of hold error.
     - The same mechanism as loop attempt 1: the hold depends on the phase and code error left at the shift.
     - The handoff below. The settle bench now meets both rows at every corner.

Handoff to tracking
~~~~~~~~~~~~~~~~~~~

The loop and settle misses above had one cause.
With a step of kp LSB on the code and an integral gain of ki LSB a cycle, a bang-bang loop pulls a phase error in without overshoot only while it stays under about 0.27 kp²/ki ps, because every cycle of equal decisions winds the integral by ki and the phase turns back only once the step outweighs it.
For dco_prop (0.5 LSB) this is about 2 ps at 1/32 LSB and 0.5 ps at the earlier handoff's 1/8 LSB, while the intermediate gear's 16 LSB steps leave up to about ±10 ps at the shift.
The settle run at tt in the CI run of release 0.2 shows it: tracking started at +11 ps, the integrator wound 2.5 LSB up over 30 late decisions, and the phase then walked to -12.6 ps.
kq_handoff now adds a step on the code to the tracking gear's first stretches and halves it with the integral gain (4 LSB and 1/2 LSB, every 16 cycles, 64 cycles in all as before), so each stretch hands the next a phase error within its own reach.
``python3 scripts/handoff_sketch.py`` is the noiseless phase-domain sketch that chose it.
Figures are from ``signoff sim signoff/konquad.toml BENCH --corner C`` on the schematic (settle with the behavioural oscillator and dividers).

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Attempt
     - Change
     - Result and cause
   * - 1
     - Integral ramp alone: 1/8 LSB halved every 32 cycles down to 1/32 (every 8 cycles in the loop bench), no step on the code. Release 0.2's CI run.
     - Settle at tt: hold 12.64 ps, drift 3.57 ps (both missed). Loop at tt: hold 6.60 ps, drift 5.04 ps (drift missed).
   * - 2
     - A step of 4 LSB on the code and 1/2 LSB of integral, both halved every 16 cycles until the step is gone and the gain is 1/32. Settle runs 120 cycles at the product's stretch.
     - Settle: hold 1.83, 2.10 and 0.93 ps and drift 1.07, 1.04 and 0.73 ps at tt, ss_hot and ff_cold (3.0 to 4.0 CPU-minutes a corner), so lock_settle and lock_settle_settled are met everywhere. Model bench at tt: lock 11.54 us, relock 3.61 us, held error 0.71 ps.
   * - 3
     - The loop bench (loop attempt 4) with the same schedule at 8-cycle stretches (32 cycles), run for 72 reference cycles.
     - Start 26.2 ps, tracking from cycle 23, handoff ended at cycle 55, hold error 3.38 ps (lock_tt met), drift 3.90 ps (lock_tt_settled missed), power 9.82 mW, 48.8 CPU-minutes and 47.0 minutes of wall time. The phase sat flat at +3.7 ps through the last stretch (cycles 48 to 55), with code 154 and dco_prop late holding the frequency exactly, and fell to -0.3 ps over the last 16 cycles as the tracking integral moved the code to 155.

Two causes keep lock_tt_settled from being met with margin.
The detector repeats its last decision within about 4.8 ps of its threshold: its block bench (``python3 benches/blocks/bbpd.py``, tt) places the threshold at 30.28 ps after an early decision and 25.49 ps after a late one, and the loop run shows early decisions at +1.27 and +3.10 ps after a run of early ones.
The tracking limit cycle then swings across that band at 0.135 to 0.27 ps a cycle, so a 16-cycle window can see more than 3 ps of net change even once settled: the sketch with 3 ps of such memory gives up to 4.9 ps of drift over 16 cycles from the product's handoff, against 2.4 ps with none.
Second, the bench's 8-cycle stretches leave the last one too short to pull in what the stretch before it left.
The remedy lies in the detector's memory. Its source, the SR latch's state-dependent load on the StrongARM, was found and removed in the review of release 0.3 (The detector's memory, below), and the row has been met since.

Release 0.2: jitter and spur benches
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Oscillator flicker sets most of the random jitter: 0.53 of the 0.75 ps at tt and 0.82 of the 0.94 ps at ff_cold (jitter bench). Not fixed.
     - bias_cgm's flicker is mirrored 84 times into the tail with no filter on the tail gate. At 1 kHz each of its main devices gives about 21 nA/rtHz against 1 nA/rtHz from the tail itself, and the tail moves the timing by about 6 fs per fC at tt.
     - An RC low-pass between vbn and the tail gate would take about 0.2 ps off at tt. It must be weighed against the tail-gate settling recorded for release 0.1, and the row is met without it.
   * - The noise run aborted.
     - The holding sources had no AC value.
     - ac 1 on each holding source.
   * - The noise spectrum was read from the wrong plot.
     - The integrated-noise plot is current after noise.
     - setplot noise1, then destroy all.
   * - The charge kicks clustered in phase.
     - A spacing of 3.65 cycles is close to 2/3 of a cycle modulo one.
     - Kicks 3.618 cycles apart.
   * - The divider sat at its balanced point for 4 ns in the clock-path run.
     - No initial condition on its outputs.
     - .ic off balance. At ss_hot the converters start 3.7 ns late, so that run is 7 ns long.
   * - Holding the whole clock path at an operating point took 4 s a point.
     - Latch nodes left floating.
     - One copy of each stage's cell with its ports held.
   * - The spur run at ss_hot was spoilt by start-up.
     - The common mode settles over about 30 ns at 125 C.
     - The kick is centred on the running common mode, and the window starts at the third edge.
   * - The spectrum tests passed a deliberate factor of 2.
     - pytest.approx and numpy.allclose have absolute tolerances that swamp values near 1e-22.
     - Comparisons with no absolute tolerance.

Release 0.2: model and logic
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Under the cocotb runner the simulator could not import the model package.
     - The runner sets PYTHONPATH from the caller's sys.path and ignores extra_env.
     - The project root is put on sys.path before the runner starts.
   * - A symmetric lock-range search outward from 4.0 GHz misplaced the divider's range at ss_hot, and three cold starts failed the band check.
     - The range was asymmetric and coarsely resolved.
     - The search starts from twice the free-running frequency, each edge is placed midway between the last frequency held and the first lost, and the plant carries a lock-centre offset.
   * - With the detector inverted (the planted fault) one cold start declared lock on fb_clk's falling edge, 4 ns from lock.
     - Neither the lock test nor the count window can tell which edge is locked.
     - lock_hold_model catches it in the model. Not otherwise guarded.
   * - Every loop window was void once in lock (logic bench).
     - The fb_clk toggle flop ran on the rising edge of fb_clk, which in lock sits on the reference edge that samples it.
     - The toggle runs on the falling edge of fb_clk.
   * - The relock slew stuck until the 8 us timeout with 64 LSB of drift.
     - A 64 LSB step cancels the drift exactly, so the phase stops and the decision never changes sign.
     - The slew has its own step, kp_slew.
   * - A watchdog that took one Gray bit twice was not seen by its unit bench.
     - One bit alone still changes every 16 ns, which is enough at 72 to 175 MHz.
     - Not used as the planted fault.
   * - A trim search whose nearer code was more than 4 counts from target set cal_fail, and at ff_cold one trim code moves the divider by about 180 MHz.
     - The tolerance was not the Logic section's rule, which fails a search only when it ends at an end of its range without reaching the target.
     - Both searches end by that rule, with reached meaning within one count.
   * - The first .ci/run of this release failed: under the detector fault every model bench run stopped with "No module named 'model.fit'; 'model' is not a package", so the fault caught nothing.
     - signoff runs a fault's copy with the project root already on PYTHONPATH, so benches/model.py skipped its own insert of the root, and its own folder, first on the path, shadowed the model package with the script itself.
     - The script puts the root first and drops its own folder from the path, whatever PYTHONPATH holds. The next .ci/run caught the fault (lock_time 30 us at the run limit).
   * - The first .ci/run after the logic_bench row was met ended SIGNOFF FAIL: under the logic_slip fault the logic bench stopped with "No module named 'model.fit'; 'model' is not a package", so the fault caught nothing.
     - The same shadowing as the detector fault's: with the project root already on PYTHONPATH, benches/logic.py did not put the root first, the runner handed the simulator a path with benches/ ahead of it, and benches/model.py shadowed the model package.
     - benches/logic.py puts the root first and drops its own folder, whatever PYTHONPATH holds. On a patched copy with PYTHONPATH set the bench then fails 5 checks, and 0 on the clean tree.
   * - At ff_cold no cold start locked (model bench): the trim search set cal_fail at its first step.
     - The first binary trial, trim 16, ran the divider at 3.18 GHz (fb_clk about 199 MHz), where the fb_clk toggle aliases against the reference and the count aliases above 2.875 GHz, so the window was void.
     - The trim search climbs through codes 1, 2, 4, 8 and 16 while the divider is below target, bisects between the last two, and takes the nearer code. trim resets to 1. ff_cold locks in 10.76 us (model bench), and the search takes up to 2.9 us at ss_hot.
   * - The benches' own trim search (benches/blocks/div.py, used by the div, loop, tencycle and model benches and the crossings) still ran the five-step binary order after the logic's search was changed to climb.
     - The two were written apart.
     - The bench search now follows the logic's order, climbing from code 1 and measuring code 0 when code 1 is already above the target, with a unit test of the order.

Relock time from held codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The relock row was missed with the relock path of the architecture and is met in the model bench's sweep after the attempts below, with a gap near the rails that the logic bench shows. Figures are
worst relock times of the model bench's sweep (noiseless, fitted to schematic block runs), return phases across 8 ns and
drift up to +-64 LSB at held code 256.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Change
     - Result and cause
   * - 0
     - Relock path of the architecture: slew with no integral, intermediate gear with its integral ramp from 2 LSB to 1/4, 64-cycle lock windows.
     - 6.42 us at tt, 6.69 us at ss_hot, 6.14 us at ff_cold. The 16 LSB step of the intermediate gear is below the drift, so its ramp lets the phase run out to about 260 ps and leaves about 3 LSB at the handoff, and each failed 64-cycle lock window costs 128 cycles.
   * - 1
     - Acquisition gear after the slew (64 LSB, integral 4 LSB), slew step 192.
     - 3.54 to 4.16 us. The first acquisition window always failed its span test, and one failed lock window cost 128 cycles.
   * - 2
     - An 8 LSB integral ramp with a window restart in that acquisition, slew step 255, 32-cycle lock windows on relock.
     - 2.79 to 3.40 us. At held codes near a rail with 64 LSB of drift the 64 LSB step drove the code onto the rail, the integrator stopped, and the relock timed out into a coarse search (15.1 us at ss_hot).
   * - 3
     - The relock acquisition step halved (32 LSB), and an intermediate ramp from 1/2 LSB with its own 16-cycle stretch.
     - 3.12 us at tt and 3.49 us at ss_hot (model bench). Worst of 3.70 us over 320 cases in a wider sweep outside CI (return phases every 0.25 ns, four parameter sets).
   * - 4
     - Relock chains added at held codes 84 and 428. The integrator first froze while the applied code, which carries the 32 LSB relock step, sat at a rail, so it could not come within 32 LSB of it.
     - 14.6 us at tt and 15.1 us at ss_hot: the relock livelocked in acquisition until the 8 us limit and recalibrated. The freeze now acts on the integrator's own level at the rail (L1).
   * - 5
     - The freeze on the integrator's own level.
     - 4.23 us at tt (held code 84, 0.5 ns, +64 LSB). The relock step was clipped at the rail, which pulled the integrator's mean to 8 to 12 LSB against the 20 needed, and tracking started 3 LSB off.
   * - 6
     - The relock acquisition step limited to the integrator's distance from the rail, never below the intermediate step.
     - 3.64 us at tt, 3.88 us at ss_hot and 3.42 us at ff_cold (model bench), relock_time met. A 16 LSB step on every relock gave 4.12 us, and slewing away from a near rail gave 3.94 us at the rail but 4.12 us elsewhere, so both were rejected.

After attempt 6 the logic bench still held one miss near the bottom rail (held code 84, 64 LSB of drift, return 0.5 ns late after a 32-cycle outage, 4.34 us), and with the new handoff the model bench gave 4.24 us at ss_hot for the same kind of case (held code 19, return 1.5 ns, -64 LSB), its slew alone taking 1.46 us.
Toward a near rail the slew's code clips, about 20 LSB from the code that holds the frequency, so the phase moves about 5 ps a cycle, and a return near 4 ns there would have taken about 6 us.
The later attempts were judged on a dense sweep outside CI (a scratch script, not kept, around the logic bench's harness with the tt model, returns from 0 to 7.5 ns in 0.5 ns steps, drift of -64, 0 and +64 LSB, 48 cases a held code), on which the relock path of attempt 6 took up to 8.29 us at held code 84 (+64 LSB, 3.0 ns).

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Change
     - Result and cause
   * - 7
     - A slew still clipped after 16 cycles within (kp_slew + 64) / 2 = 159 LSB of its rail reverses the filter's direction (level ± kp_slew), passes the half-period sign change and ends at the next.
     - Logic bench clean, model 3.85 us at tt, dense sweep 4.10 us at held code 84 and 3.66 us at 428. The reversed slew reaches only level + 255, as little as 191 LSB from the needed code, and a fast slew of 0.2 us became 1.06 us.
   * - 8
     - The same turn after 2 or after 8 cycles.
     - Dense sweep 3.91 and 3.75 us (2 cycles), 3.57 and 3.59 us (8 cycles) at held codes 84 and 428, but 4.09 us at held code 140 and 4.03 us in a new model case at tt (held code 19, 1.0 ns, -64 LSB).
   * - 9
     - The turned slew drives fine_t to the far rail, turning after 8 cycles within 192 LSB of the near rail, where the slowest slew toward the near rail (its distance less 64 LSB over half a period) equals the slowest toward the far one (511 less 64 less that distance over a whole period). No gear shift during a slew, because a window across the half-period point can read as balanced.
     - Dense sweep 3.49 us at held code 84, 3.62 us at 140, 3.65 us at 188 and 3.50 us at 428. Logic bench 0 of 216 checks failed (the near-rail case 3.28 us, and a new case with a return near the half period at held code 84, 2.62 us, which never locked within 8 us with the RTL of attempt 6). Model bench, now with 16 more relock cases at held codes 84 and 428: relock 3.39, 3.50 and 3.32 us at tt, ss_hot and ff_cold.

The dense sweeps took about 35 CPU-minutes outside CI.
In about a third of relocks the first acquisition window after the slew still fails its span test while the integrator takes up the drift, which costs 64 cycles (0.51 us) and is most of the remaining spread.
The sequencer's unit testbench (tests/rtl/tb_sequencer.sv) first hung in the trim search, because lor_event has no reset and stays unknown until lor rises; the watchdog asserts lor in reset, so only the testbench was affected, and it now asserts lor in reset.


Release 0.3: layout of the divider and the phase buffers
--------------------------------------------------------

div2_scl and phase_buf are drawn by layout/div2_scl.tcl and layout/phase_buf.tcl in batch Magic with the kit's
device generators, and signed with ``signoff run signoff/divider.toml``. The failures below were met while drawing
them, each found by the kit's KLayout rules or by signoff's LVS.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Metal2 minimum area (0.144 um2) failed on every gate contact of phase_buf.
     - The generator places a 0.2 x 0.29 um Metal2 pad at both ends of the gate, and the unused one stands alone.
     - Each device takes its gate contact on one side only (topc or botc).
   * - M1.b failed between the gate pads of the two-finger inverters.
     - The fingers' own gate pads lie 0.08 um apart at the 0.51 um finger pitch.
     - conn_gates joins them into one pad.
   * - M2.b failed by 2.5 nm next to the PMOS devices.
     - The devices were centred by their cell bounds, which take in the well, so the PMOS diffusion sat 65 nm low.
     - layout/common.tcl places each device by its drain label.
   * - M2.b failed on the 0.5 um trim mirror units.
     - The generator's Metal2 gate pad on a 0.5 um device sits 0.105 um from the strips.
     - viagate 0, and the gates are joined on a Metal1 vbn spine.
   * - Rppd.c failed on the bias resistors.
     - The rppd generator's guard ring puts contacts within 0.2 um of the SalBlock.
     - guard 0. The resistors sit in the substrate tap ring of the core.
   * - Tap rows overlapped mirror rows, and trim1 and trim4 were shorted.
     - A row step error in the mirror's loop, and two switches on adjacent rows.
     - Tap columns at both row ends (LU.b holds), and each switch on a row of its own segment at least 2.5 um from the others.
   * - The in to qn coupling was 2.1 fF, against 0.1 fF for the other quadrature pairs.
     - The gate tracks lay in the order qp, qn, in, ip, so in and qn ran side by side.
     - Tracks in the order in, ip, qp, qn with a 0.8 um gap in the middle, each as long as its mirror partner. Cross coupling is now 0.10 to 0.56 fF.
   * - A free-running divider run took 16.3 CPU-s against 5.1 when the schematic's trim mirror was written as 297 single devices, as Magic extracts it (a scratch run of benches/blocks/div.py's free_running at tt, outside signoff).
     - Magic extracts one device per finger, 325 in all, 297 of them the trim mirror's units.
     - scripts/layout.py joins parallel fingers into one device with m (konquad/extracted.py), keeping every capacitor and the junction totals on each net. signoff matches that netlist with the schematic and checks that it holds Magic's capacitance.
   * - ``signoff extract`` gave the old netlist after the layout changed.
     - Once a configuration names the project's own extracted netlist, signoff takes that file in place of a fresh extraction.
     - scripts/layout.py extracts through a configuration of its own in build/layout, which names none.
   * - Without the 8 fF route estimate on each output, the schematic divider free-ran at 1.966 GHz at trim 0 at tt and 2.261 GHz at ff_cold (divhold bench, schematic), so the trim no longer reached 2.0 GHz from below.
     - The estimate was most of the divider's output load. The drawn routes put it back: 8.2 to 8.8 fF of wiring on each output.
     - The schematic is no longer simulated in the loop, and its figures are listed below beside the extracted ones.
   * - On the extracted layout with the 1.5/0.13 regenerative pairs, trim 31 reached only 2.045 GHz at ss_hot and trim 0 gave 1.146 GHz, under the 1.15 GHz floor of the calibration's count.
     - At ss_hot the frequency stops rising with tail current, and the regenerative pair holds each latch against its evaluate pair.
     - Regenerative pairs of 1.2/0.13, redrawn with their drain ends in place. The extracted range now reaches 2.55 GHz at ss_hot and starts at 1.80 GHz at ff_cold, 27 % and 10 % clear of 2.0 GHz, and stays above 1.46 GHz at ss_hot.
   * - After the oscillator started, its frequency rose by 4 MHz over 36 ns at ss_hot (3914.2 MHz at 4 to 8 ns, 3918.2 MHz at 36 to 40 ns, in a scratch 40 ns run of benches/blocks/osc.py's deck with the extracted divider, outside signoff), which made the tencycle bench wait 36 ns before its run.
     - The trim mirror's 297 units put about 8 pF of gate on vbn, so the start's kick on vbn settled through the bias cell's 50 µA diode with a time constant of about 16 ns.
     - The mirror takes its gates from a diode of its own in div2_scl (2/0.5, the bias cell's NMOS unit), fed by a copy of the bias cell's PMOS unit on vbp, so the units' gates and their 358 fF of wiring stay off vbn and the trim currents are unchanged. At ss_hot the frequency is now within 0.3 MHz of its final value from 4 ns on. At tt the tank's common mode still moves it by 1.2 MHz between 4 and 16 ns.
   * - With vbn no longer loaded, the tencycle bench was run with an 18 ns start in place of 36 ns to save CPU time. step_agreement was 5.4, 25.0 and 43.3 % at tt, ss_hot and ff_cold (``signoff sim signoff/konquad.toml tencycle --corner C``), with a drift of -1390, -850 and -358 kHz between the model and the transistors.
     - Not found. The osc deck settles fast at ss_hot, so the rest of the drift is in the loop deck, perhaps the tank's common mode or the detector's first cycles.
     - The start stays at 36 ns.
   * - A signoff sim of the loop bench with the drawn divider, before the aperture search was cut to three runs, gave a hold error of 5.63 ps and 3.62 ps of drift (lock_tt_settled missed). The release 0.3 CI run gave 1.02 and 0.68 ps (met).
     - The search's threshold moved the start, and the handoff then left the phase near zero instead of at +8 ps. The figure depends on where the handoff leaves the phase, as in loop attempts 1 to 4.
     - None in release 0.3. The row is met in CI and has left signoff/pending, but it is not robust to the start.
   * - With the drawn divider the settle bench misses lock_settle_settled at ss_hot and ff_cold (3.76 and 3.21 ps of drift over the last 16 cycles, 2.46 ps at tt, in the first release 0.3 CI run), where release 0.2 met it at every corner.
     - The handoff ends with the phase at +5.4 ps at ss_hot, where the detector keeps deciding late while the tracking integrator winds at 1/32 LSB a cycle, so the phase is still being pulled in when the run ends. It is the slow pull-in of lock_tt_settled, which the changed divider delay and trim reach at these corners too.
     - Not mended in release 0.3, and listed in signoff/pending. The hold errors (1.47, 3.18 and 2.56 ps) meet lock_settle.
   * - With the drawn divider the tencycle bench missed step_agreement at ff_cold (44.2 %, against 2.15 % at tt and 13.9 % at ss_hot). At cycle 6 the transistors decided late at +0.96 ps after early decisions, where the model repeated early, and the records split.
     - The threshold was bracketed only by decisions that follow a late one, 4.9 ps wide at ff_cold, and the model placed the threshold after an early decision 0.6 ps above that error.
     - Decisions that follow an early one narrow the bracket by their error less the hysteresis (benches/tencycle.py, history_threshold). The bracket is 1.0, 4.0 and 2.1 ps at tt, ss_hot and ff_cold, and step_agreement 3.31, 14.09 and 1.88 % (``signoff sim signoff/konquad.toml tencycle --corner C``, extracted divider and phase buffers). The detector's aperture search now takes three runs of eight points (a bracket of 0.25 ps) in place of four to save CPU time.

Free-running frequency at trim 0 and trim 31 in GHz, and the trim that the calibration's search picks (div bench,
``signoff sim signoff/konquad.toml div --corner C``, with ``--schematic`` for the schematic rows):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Divider
     - tt
     - ss_hot
     - ff_cold
   * - schematic with the 8 fF estimates, regenerative pair 1.5 (release 0.2)
     - 1.391 to 2.456, trim 11
     - 1.153 to 2.038, trim 29
     - 1.663 to 3.336, trim 2
   * - extracted, regenerative pair 1.5 (first drawing)
     - 1.341 to 2.420
     - 1.146 to 2.045
     - 1.565 to 3.224
   * - schematic without estimates, regenerative pair 1.2
     - 2.362 to 4.850, trim 0
     - 2.155 to 3.621, trim 0
     - not measured: lock held at the 10 GHz search bound
   * - extracted, regenerative pair 1.2
     - 1.601 to 3.398, trim 4
     - 1.462 to 2.552, trim 5
     - 1.798 to 4.531, trim 1
   * - extracted, regenerative pair 1.2, mirror on its own diode (release 0.3)
     - 1.607 to 3.399, trim 4
     - 1.463 to 2.548, trim 5
     - 1.805 to 4.530, trim 1

The first drawing's figures come from scratch runs of benches/blocks/div.py's free_running on its extracted netlist, outside signoff. On
the extracted layout at release 0.3 the divider holds from the 2.0 GHz search bound to 7.38, 6.06 and 7.94 GHz at tt,
ss_hot and ff_cold. The wider range makes a trim step about 50 to 90 MHz, against 34 MHz before, which the static
regime tolerates. The quadrature bench on the extracted layout (``signoff sim signoff/konquad.toml quad --corner tt``,
20 seeds, bench trim 4) gave 1.61 to 9.52 ps, with a divider share of 1.02 to 6.07 ps and a converter share of 1.34
to 8.34 ps, worse than the 8.15 ps of attempt 3. With the mirror's own diode added the release 0.3 CI run gave 1.60 to
11.84 ps over the same 20 seeds, whose draws moved with the two new devices, and quad_error stays pending after its
three attempts.

The detector's memory
---------------------

The bbpd block bench (``python3 benches/blocks/bbpd.py``) places the threshold twice, once with every test cycle
after an early decision and once after a late one. In release 0.3 the two lay several ps apart, because the NAND
SR latch loaded the StrongARM's outputs early_n and late_n by a gate capacitance that depends on the state it
holds: the stacked NMOS whose lower device is on presents its whole channel, so the side that lost the last
decision was the heavier one and the same decision won again. Each output now drives an inverter pair, and the
second inverter drives the latch. Both StrongARM outputs are precharged high before every rising reference edge,
so the first inverters are in the same state at every decision whatever the latch holds.

The first inverter (0.3/0.13 NMOS, 1/0.13 PMOS) is a light load, 1.3 um of gate against the NAND input's 1.0 um,
and trips high (0.645, 0.617 and 0.680 V at tt, ss_hot and ff_cold). Near the threshold the winning output stalls
at 0.34 to 0.55 V while the loser dips no lower than 0.79 V, and a high trip point lies between the two. A first
try with 0.3/0.3 (trip point 0.58 V at tt) sat at its trip point on a stalled 0.50 V output, and set_late_n took
about 400 ps to fall, so it was not used. The second inverter (0.5 and 1) drives one NAND input. The detector draws
1.4 to 1.8 uW more.

The thresholds below are fb's offset from the reference edge, in ps, at which the decision changes, from the block
bench at each corner (release 0.3 cell, then the buffered cell), with the search brackets in parentheses. Memory is the threshold after a late decision
less the one after an early decision, the figure of the detector_memory row.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - After early, release 0.3
     - After late, release 0.3
     - After early, buffered
     - After late, buffered
   * - tt
     - 30.14 (0.93)
     - 24.98 (1.04), memory -5.16
     - 30.59 (0.11)
     - 30.50 (0.18), memory -0.09
   * - ss_hot
     - 43.05 (0.74)
     - 36.89 (0.17), memory -6.16
     - 43.71 (0.22)
     - 43.49 (1.04), memory -0.22
   * - ff_cold
     - 21.78 (0.63)
     - 18.86 (1.12), memory -2.92
     - 21.67 (0.97)
     - 22.16 (0.23), memory +0.49

The tencycle bench prints the same figure from the two aperture searches that it already runs
(detector_memory_ps), and the model's detector takes the opposite of the memory clamped at zero as its
hysteresis, because a memory smaller than the search's bracket can come out with either sign.
With the buffered cell, ``signoff sim signoff/konquad.toml BENCH --corner C`` gave lock_settle 0.757, 0.835 and
0.827 ps and lock_settle_settled 0.329, 0.327 and 0.018 ps at tt, ss_hot and ff_cold (3.76 and 3.21 ps at ss_hot
and ff_cold before), tencycle memory -0.093, -0.217 and +0.489 ps with step_agreement 0.73, 10.22 and 1.59 %, and
the loop at tt lock_tt 0.478 ps and lock_tt_settled 0.072 ps, all on the oscillator of release 0.3.

The bench's settling figure (settle_ps, bb_early after the falling reference edge) did not move: 348, 491 and
238 ps at tt, ss_hot and ff_cold. A probe of the latch outputs against the retime flop's clock showed a property
of the StrongARM that the buffers do not change. Far from the threshold the latch settles 250 to 360 ps after the
rising edge. Near it the side that leads at the edge pulls its output to about 0.5 V, fb then crosses, that side's
input device turns off and its output stalls, and the other side regenerates slowly, so the latch first takes
late and then reverses to early up to 4 ns later. At ss_hot the reversal came 1.3 ns after the edge 2 ps before
the threshold and 116 ps before the flop's clock 0.1 ps before it, and at tt no later than 258 ps before the
clock. The landed cell did the same, and its memory was this reversal's timing moved by the latch's load. The
threshold is therefore where the reversal meets the flop's clock, and within about 0.1 ps of it the retime flop
resolves a decision that arrives late. The flop's resolution and its margin are in the next section.

The detector's resolution
-------------------------

The retime flop (sg13g2_dfrbp_1, clocked by ref_n) takes the SR latch's output on the falling reference edge and
drives bb_early. The logic registers bb_early at the next rising edge, 4 ns later, in the integrator, the code, the
window counts and the sequencer's last decision, so the time that bb_early takes to settle after the falling edge
must leave those registers their setup time and the paths that lead to them. bb_prop is the flop's Q_N through one
inverter and drives dco_prop's inverter, so no register samples it. Near the threshold the StrongARM's
decision reverses late in the cycle (The detector's memory), and the reversal can reach the flop's D input at its
clock edge.

``make detector-resolution`` (``python3 benches/blocks/bbpd_resolution.py -j 2``) measures this at tt, ss_hot and
ff_cold on the bbpd block bench's own reference pin, fb driver and loads. For each decision history (every test
cycle after an early decision, or after a late one, with fb 1 ns from the edge) the bench's calibration and aperture
search give a first threshold. Every later run holds one history cycle and one test cycle, runs through the retime
edge that follows the sampling edge, and takes time steps of at most 1 ps throughout. The fb source is written to
full double precision. A bracket around the aperture search's result, widened where both ends decide alike, is
bisected on fb's source time until the step is below 1e-22 s (about 30 spacings of a double at the edge's time), or
until six halvings on the side that changes bb_early have not lengthened its settling by 1 ps. A uniform scan of 21
offsets then covers ±0.2 ps around the threshold found.

The figures below are from the schematic, in the run of ``make detector-resolution`` at commit 1527948, whose
measurement code is that of this release.

The settling time runs from the falling edge of v(ref) at vdd/2 to the moment from which bb_early stays within 10 %
of the rail that it holds at the next retime edge. The margin is the time from there to the next rising edge of
v(ref), less the setup time of the logic's register. That setup is the largest setup_rising constraint of pin D over
sg13g2_dfrbp_1, dfrbp_2, dfrbpq_1 and dfrbpq_2 in the kit's Liberty (typ_1p20V_25C, slow_1p08V_125C and
fast_1p32V_m40C for tt, ss_hot and ff_cold), taken at bb_early's own 20 to 80 % transition time and at the fastest
clock transition in the tables, which gives the largest setup. The logic's clock is the buffered reference after its
clock gate and tree, so it rises later than v(ref), and that latency is not counted.

.. list-table::
   :header-rows: 1
   :widths: 10 10 13 12 14 14 11 16 10

   * - Corner
     - History
     - Threshold, ps (bench's search)
     - Worst run from the threshold
     - bb_early settling, ps (bb_prop)
     - Setup, ps (cell, D transition)
     - Margin, ps
     - Flop held
     - Runs, CPU-s
   * - tt
     - after early
     - 31.197 (30.588)
     - within 4.9e-23 s
     - 1317 (1311)
     - 150 (dfrbp_1, 115 ps)
     - 2531
     - late, full rail
     - 62, 1673
   * - tt
     - after late
     - 31.182 (30.496)
     - 3.2e-23 s early
     - 1447 (1365)
     - 141 (dfrbp_1, 90 ps)
     - 2409
     - early, full rail
     - 63, 1699
   * - ss_hot
     - after early
     - 44.437 (43.705)
     - within 3.7e-23 s
     - 2211 (2128)
     - 288 (dfrbp_1, 251 ps)
     - 1499
     - late, full rail
     - 63, 1505
   * - ss_hot
     - after late
     - 44.392 (43.488)
     - within 3.3e-23 s
     - 2331 (2213)
     - 238 (dfrbpq_1, 133 ps)
     - 1428
     - early, full rail
     - 63, 1467
   * - ff_cold
     - after early
     - 22.389 (21.670)
     - within 3.1e-23 s
     - 987 (899)
     - 120 (dfrbpq_1, 201 ps)
     - 2893
     - late, full rail
     - 63, 1323
   * - ff_cold
     - after late
     - 22.383 (22.159)
     - 3.8e-23 s early
     - 1050 (994)
     - 86 (dfrbpq_1, 60 ps)
     - 2864
     - early, full rail
     - 60, 1263

The margin is at least 1.43 ns at each of the three corners, so detector-resolution is met as far as the simulator
can place fb.
In every run bb_early and bb_prop ended on a full rail at the next retime edge, and bb_early crossed vdd/2 at most
once between the two retime edges. On the side that keeps the previous decision the flop's output returned to its
rail after a runt of at most 0.13, 0.11 and 0.18 V at tt, ss_hot and ff_cold. Each of the six scans of 21 offsets
changed its decision exactly once. The run took 149 CPU-minutes (8,923 CPU-s) and 75 minutes on two cores.

The scans show the mechanism. At 0.2 ps before the threshold the SR latch's last change, the StrongARM's reversal,
came 1.39 to 1.40 ns before the falling edge at tt, 0.77 to 0.80 ns at ss_hot and 1.86 to 1.87 ns at ff_cold, and at
0.02 ps before it 0.23 to 0.26, 0.16 to 0.20 and 0.27 to 0.28 ns before it. At the threshold the reversal arrived 59
and 84 ps before the falling edge at tt (after an early and a late decision), 87 and 124 ps at ss_hot and 43 and 62
ps at ff_cold, which is the retime flop's own setup before its clock (ref_n rises 19 to 37 ps after v(ref) falls).
The threshold is where the reversal meets the flop's sampling instant, and within a few fs of it the flop is left
balanced and resolves at its own rate. The settling time grows by a constant amount for each factor of e by which fb
approaches the threshold, as a metastable latch does. A fit over the runs that settled more than 20 ps slower than
any run 0.02 ps or more from the threshold gives the time constant and, extrapolated, the distance from the
threshold inside which the margin falls below 1 ns or below zero.

.. list-table::
   :header-rows: 1
   :widths: 12 16 24 24 24

   * - Corner
     - Time constant, ps
     - Offset for a margin below 1 ns, s
     - Such decisions in lock, per s
     - Decisions with no margin in lock, per s
   * - tt
     - 58.5, 61.8
     - 1.5e-34, 3.3e-33
     - 3.8e-14, 8.2e-13
     - 1.4e-21, 7.7e-20
   * - ss_hot
     - 87.0, 91.2
     - 2.4e-26, 8.3e-26
     - 6.0e-6, 2.1e-5
     - 6.1e-11, 3.6e-10
   * - ff_cold
     - 38.1, 41.1
     - 3.0e-46, 3.6e-44
     - 7.4e-26, 9.0e-24
     - 3.0e-37, 2.4e-34

Each pair gives the search after an early decision, then after a late one. A scratch rerun of the two ss_hot
bisections at steps of 0.5 ps (outside the make target, down to 1e-21 s, 33 runs and about 1,470 CPU-s each) gave
time constants of 87.4 and 90.1 ps, fitted settling times at 1e-21 s from the threshold of 1778 and 1892 ps against
1784 and 1902 ps at 1 ps, and thresholds within 0.002 ps, so 1 ps steps resolve the flop. The fits spread by 3 to 16
ps rms over offsets from 1e-22 to 7e-15 s. The offsets for a margin below 1 ns lie below the spacing of a double at
the edge's time, 3.3e-24 s, so no simulation can reach them, and they are extrapolations of the fit. The rates
assume fb offsets spread at 1 per ps around the threshold in lock, the density of a 0.4 ps rms phase error, counted
on both sides of the threshold at 125 MHz, and scale with that density. At ss_hot a decision with less than 1 ns of
margin is then expected once in 13 to 46 hours of lock, and one that reaches the sampling edge still settling once
in 89 to 520 years. Such a decision is a coin toss between early and late in any case, so a wrong value costs one
proportional and one integral step. A value that two registers read differently would step the integrator and the
code in opposite directions for one cycle, and its effect on the logic was not simulated.

The block bench's own aperture search takes steps of up to 20 ps, and it placed every threshold 0.22 to 0.90 ps
below the one found here at 1 ps. In a scratch check at tt on this measurement's deck the step alone moved both the
measured offset and the reversal. The same fb source time read 29.89 ps at 20 ps steps, 30.93 ps at 5 ps and 31.20
ps at 1 ps, and the latch's reversal moved from 2.83 ns before the falling edge to 59 ps before it. At 1 ps the
memory (after late less after early) is -0.015, -0.045 and -0.006 ps at tt, ss_hot and ff_cold, against -0.09, -0.22
and +0.49 ps from the bench's search.

The detector is not drawn, so every figure is from the schematic, and mismatch and supply noise were not simulated.
The logic's own paths from bb_early to its registers must fit inside the margin. The flow takes bb_early's input
delay from the settling above, 2.4 ns after the falling edge, and each register that bb_early steers takes it
through one last 2:1 choice, which leaves 0.97 ns of setup slack at the flow's slow corner (1.08 V, 125 °C) with
the 5 % derate (Release 1.0: the logic through the flow). The rate in lock is an estimate from an assumed density,
not from the loop bench's phase record. Only bb_early's settling was compared with a register's setup, because
bb_prop drives dco_prop's inverter and nothing samples it. Its settling, up to 2.21 ns at ss_hot, delays one proportional
step inside such a cycle.

Relock across the period
------------------------

The relock slew ended at the first change of bb_early. The detector's sign also changes at the half period, where
the loop is unstable, and at ss_hot in the model bench's relock chain at held code 84 a return at 4.12 ns with
-40 LSB of drift crossed it two cycles into the slew: the slew ended 3.96 ns from lock and acquisition took 3.84 us
(5.36 us in all, reproduced by a scratch chain that stepped the return by 0.02 ns, outside the bench). The drift
carries the phase over the half period within the slew's first cycles of latency, so the case lies in a window only
about 10 ps of return phase wide, which moves by about 20 ps with the phase left at each lock, and the bench's
0.5 to 1 ns grid never met it.

kq_count_window now gives the sampled Johnson position (0 to 15) and whether the sample is a Johnson state at all.
fb_clk is count[7] and rises at position 8, so a change of decision ends the slew only at positions 4 to 11, within
2 ns of fb_clk's rising edge. Elsewhere, or on a sample that is no Johnson state, the change is passed and the slew
follows the new sign toward the nearer lock point, which also turns a slew that loses against the drift. The count
is one cycle older than the decision, at most 0.3 counts in a slew. The far-rail turn after 8 cycles is kept, and
its flag that passed the first change after the turn is gone.

The model bench's relock chains at held codes 84 and 428 gained returns from 3 to 5 ns in 0.25 ns steps, each with
one drift toward the rail and one away (64 LSB at whole and half ns, 40 LSB between), and each chain ends with four
returns aimed at the half period from each side, placed from the last slew's starting phase error, because a fixed
grid almost never meets the crossing window. Each relock records where its slew ended and how often it crossed the
half period. No earlier case was dropped. The logic bench gained the case relock_near_rail_crossing: the chain at
held code 84, the return at 4.1 ns with -40 LSB, then eight aimed returns.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Run
     - Change
     - Result
   * - 0
     - Release 0.3 RTL, scratch chains near the half period in 10 ps steps (outside the bench, about 12 CPU-minutes
       with the runs below).
     - Every case that crossed the half period missed relock_time: worst 5.36 us at ff_cold (held code 84, ±56 LSB),
       4.85 us at ff_cold (428, ±64 LSB), 4.85 us at tt (84, ±56 LSB) and 4.34 us at ss_hot (84, ±40 LSB).
   * - 1
     - The slew ends only at a change near fb_clk's rising edge; the same scratch chains.
     - Worst 3.18 to 3.54 us over the same chains, with 2 or 3 crossings in each, and every slew ended within 324 ps
       of lock. The failing case gave 2.968 us, its slew 0.70 us long and ending 95 ps from lock. Over the whole
       period in 0.25 ns steps with ±64 LSB, 128 cases a chain, the worst was 3.504, 3.648 and 3.408 us at tt,
       ss_hot and ff_cold.
   * - 2
     - The sweep above with four drifts at every step (137 cases).
     - relock_time met, but the bench took 5.40, 5.25 and 4.97 CPU-minutes, so the grid was halved to one drift
       each way.
   * - 3
     - The sweep as built, 101 cases (``signoff sim signoff/konquad.toml model --corner C``).
     - relock_time 3.408, 3.496 and 3.32 us, lock_time 10.25, 10.89 and 10.11 us, held error 0.71, 0.58 and
       0.87 ps at tt, ss_hot and ff_cold, with 7, 8 and 7 of 92 relock slews crossing the half period. The
       logic bench passed 226 of 226 checks, and the same case on the release 0.3 RTL gave 4.85 us.

The model bench's time was mostly its block fits, about 3.5 CPU-minutes a corner. The sweep drives the RTL in
Icarus through cocotb, and half of each cycle's Python time went into cocotb's per-bit values. The harness now
reads each signal's bit string, writes at once, and drives the count and register inputs with fb_clk's pre-edge
transitions, which took a cycle from 0.84 to about 0.5 ms with identical records, so 101 cases cost what 49 did.
The fit's oscillator points now run on 2 + 2 ns (4.16 CPU-minutes at ss_hot against 4.52). Verilator was tried
and dropped, because its build took 35 CPU-s and its two-state start-up kept a cold start from locking.

The start-up drift
------------------

The loop benches' oscillator drifted for tens of ns after its start, so tencycle waited 36 ns and the loop 18 ns.
Open runs of the loop deck with 36 nodes saved (110 ns, scratch, outside signoff) found the node. At ss_hot the tank
ran at 3998.31 MHz at 4 to 10 ns, 3999.05 at 16 to 22 and 3999.53 at 100 ns, while the clock path's delay from the
tank to count7 was steady within 0.2 ps from 12 ns at every corner. A start at the running amplitude (±0.05 V about
the settled common mode, where the release 0.3 start of ±0.3 V puts 239 mA in the coil) showed the drift plainly,
3.5 MHz at tt, with vbn starting 6 mV high and decaying with a time constant of 14 ns at tt and 22 ns at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Diagnostic run (tt, scratch)
     - Result
     - Reading
   * - vbn and vbp held by ideal sources
     - The drift was gone: 3998.46 MHz from 8 ns, within 30 kHz to 40 ns.
     - The bias cell carries it.
   * - The four converters' tails on their own ideal bias
     - The drift stayed (3993.7 MHz at 4 to 8 ns, 3998.24 at 36 to 40).
     - Not the converters.
   * - The oscillator's tail mirror alone on an ideal bias
     - The drift was gone, as with both held.
     - The oscillator's own tail.

Cause. dco_core's tail mirror, 84 units of 2/0.5, took its gate from vbn. Its drain swings into triode at twice
the oscillator frequency, so the gate charge of the 84 units changes as the tank starts, and vbn had to supply it
from inside bias_cgm's constant-gm loop, whose time constant is about 14 ns at tt and 20 to 22 ns at ss_hot. The
oscillator follows vbn at about 0.6 MHz a mV. The release 0.3 kick happened to cancel most of the shift at tt and
ff_cold but not at ss_hot. The tank's common mode, the coarse bank's off branches, the divider's coupling and the
detector's first cycles were ruled out by the same runs.

Cure. The tail gate has a diode of its own, two bias NMOS units, fed by two copies of the bias PMOS unit on vbp,
so the dco takes vbp in place of vbn. With one unit the gate settled with a time constant of about 3 ns, and with
two about 1.5 ns, within 60 kHz at 8 ns at every corner. An enable switch in the feed dropped 0.12 to 0.5 V and
starved the diode, so it was left out, and a pull-down holds the gate low while the oscillator is disabled. The
loop deck then stays within 33 kHz of its final frequency from 8 ns at ss_hot, and within 120 and 100 kHz from
12 ns at tt and ff_cold, the rest coming from the converters' start, which still moves vbn by about 1 mV (R9). The
two copies draw 100 uA (the loop's power went from 9.76 to 9.87 mW). osc, bands and fine still meet their rows at
every corner, and the band_slip fault still raises osc_low above 3.90 GHz. The loop bench now starts after 12 ns
and tencycle after 16 ns, and tencycle's step_agreement came to 2.86, 3.81 and 1.63 % at tt, ss_hot and ff_cold,
where an 18 ns start had given 25.0 % at ss_hot and 43.3 % at ff_cold in release 0.3.

The clock path for matching
---------------------------

In release 0.3 quad_error was 11.84 ps, the worst of the 20 fixed seeds at tt on the extracted divider and phase
buffers. The clock path was redesigned stage by stage from measured shares. ``make quad-shares``
(``python3 scripts/quad_shares.py``) runs the quad bench over the 20 seeds with the mismatch of one group of devices
left on and every other kit device given mm_ok=0. The draws of a seed then stay those of the whole run only while the
device count is unchanged, so the shares rank the stages and are not exact parts of a total.

Shares before the redesign
~~~~~~~~~~~~~~~~~~~~~~~~~~

quad_error in ps over the 20 seeds at tt, each group alone (worst, median and rms), on the release 0.3 cells.

.. list-table::
   :header-rows: 1

   * - Group
     - Divider and phase buffers extracted
     - All schematic
   * - all
     - 11.84 (seed 1), 4.16, 5.61
     - 7.59 (seed 12), 4.52, 4.77
   * - div2_scl
     - 5.42, 3.75, 3.81
     - 4.02, 2.20, 2.46
   * - cml2cmos
     - 6.96, 3.65, 4.16
     - 7.89, 3.56, 4.23
   * - phase_buf
     - 3.90, 1.55, 2.05
     - 2.57, 1.27, 1.54
   * - lane_sampler
     - 1.64, 1.58, 1.58
     - 0.09, 0.04, 0.05

Without any mismatch the extracted path gave 1.58 ps (1.12 ps already at the divider's outputs) and the schematic
path 0.02 ps, so the drawn divider carried a systematic error that sat inside every extracted figure.

Seed 1
~~~~~~

The converter of release 0.3 decides on one single-ended waveform, drain_p, and not on the differential crossing.
The divider gave 13.4 V/ns of differential slope at its crossing, but drain_p reached only 4.6 to 5.1 V/ns, the
coupled node 3.8 to 4.4 V/ns at the first inverter's trip point, and stage1 never reached full swing (0.16 to
1.08 V at 6 to 7 V/ns). Three thresholds therefore each saw 4 to 7 V/ns, where 10 mV is 1.5 to 2.5 ps. In seed 1
the Q outputs of the divider had unequal low levels (qp 0.370 V, qn 0.348 V). Their differential crossing did not
move, but drain_p's own crossing moved by +4.6 ps on its rise and -3.0 ps on its fall, and cmos90 came 4.4 ps
early. ck180 moved a further 6.7 ps once the bias cell's mismatch was added, because stage1's partial swing
follows the drain swing that bias_cgm sets. The shares did not add: seed 1 gave 3.8 ps with the converter's
mismatch alone, 5.2 ps with the divider's added and 9.8 ps at the converters' outputs with all of it.

The divider
~~~~~~~~~~~

By device group on schematic the loads (1.76 ps rms), clocked tails (1.69) and regenerative pairs (1.30) carried the
divider's share, the evaluate pairs 0.28 and the capacitors, resistors and trim mirror almost nothing. The topology
is kept and the devices are larger and longer: clocked tails 24/0.16 on 152 fF coupling capacitors, evaluate pairs
10/0.13, regenerative pairs 6.6/0.13, loads 18/0.25 at twelve times their diode. Longer loads matched better (with 24/0.4
loads the divider gave 0.99 ps rms) but held the trim's top under 2.0 GHz at ss_hot, and a 0.2 um regenerative pair stopped the ring at
code 0. More current did not help, because with the free-running frequency held near 2 GHz the edge rate is set by
the frequency and the swing. rppd loads were not used, since the kit gives rppd 1.5 % of mismatch an instance
whatever its area. The outputs now swing about 0.05 to 1.13 V a side around 0.6 V (0.34 to 1.17 V before), and
the divider alone gives 1.32 ps rms on the extracted layout (3.81 before) against a budget of 0.8 ps.

The clocked tails load the tank through their coupling capacitors with 66.0 fF a side at 4 GHz (8.4 fF before), so
dco_coarse's fixed capacitor went from 846 to 817 fF (23.7 to 23.29 um), which takes out the 28.8 fF that the
extra 57.6 fF a side is across the tank. The clock gate bias went from 20 to 2.2 kOhm, because with the larger
capacitors 20 kOhm gave the tail bias a 5.4 ns time constant.

.. list-table:: Oscillator with the resized divider (schematic, signoff sim and the oscillator part of scripts/crossings.py, before the gate bias change)
   :header-rows: 1

   * - Corner
     - Lowest (GHz)
     - Highest (GHz)
     - Overlap
     - Fine step
   * - tt
     - 3.7048
     - 4.2858
     - 48.0 %
     - 173 kHz
   * - ss_hot
     - 3.6043
     - 4.1989
     - 34.7 %
     - 144 kHz
   * - ff_cold
     - 3.7950
     - 4.3498
     - 60.3 %
     - 212 kHz
   * - ss_hot_bcs
     - 3.8693
     - 4.4621
     -
     - 176 kHz
   * - ff_cold_wcs
     - 3.5742
     - 4.1475
     -
     - 165 kHz

The trim floor was set for converter pins of 25 fF, and the converter that was kept loads each pin with about
4 fF, so the divider ran fast: code 0 gave 2.009 GHz at tt and 2.252 GHz at ff_cold, where no code reaches 2.0 GHz.
A floor of 16 units took code 0 to 0.957 GHz at ss_hot, under the 1.15 GHz floor. A floor of 26 units gives code 0
at 1.391, 1.535 and 1.714 GHz at ss_hot, tt and ff_cold, with 2.0 GHz at codes 3, 1 and 1 and the top code at
3.04, 4.07 and 5.51 GHz (``signoff sim signoff/konquad.toml div``, drawn divider). 2.0 GHz sits near the bottom
of the range at every corner, because the range from ss_hot to ff_cold at one code is wider than the margin at
either end allows, and the static regime holds lock from 2.0 to 5.9 GHz and more at the code found. With the
converters' input bias at 5 kOhm (the quad bench's start, below) the converters' input gates load the divider's
outputs less, and the CI run of commit 1c38de4 gives code 0 at 1.572, 1.620 and 1.755 GHz, the top code at 3.83, 4.70
and 6.10 GHz and 2.0 GHz at codes 2, 1 and 1 (div bench, extracted); the divider holds lock from the 2.0 GHz bound to
6.63 to 7.75 GHz at the code found.

The quad bench takes its edges from 6 ns, and took them from 12 ns before the converters' input bias was
shortened. Its operating point is solved with the divider's outputs held near vdd, while running they average about
0.6 V, so their release at the start kicks the converters' AC-coupled input gates and the divider's own bias nodes
(its load gate 18 mV, the trim mirror's gate vbl 4 mV and the tail bias 9 mV low). With each gate biased through
20 kOhm (rppd 0.5/38) from a divider of 0.5/30 over 0.5/70, the gates fell to 0.36 V at 0.8 ns against 0.84 V
settled at tt and recovered with about 3.3 ns, and without mismatch the four spacings came within 0.1 ps of their
values at 40 ns by 8, 11 and 7 ns at tt, ss_hot and ff_cold. The trim mirror's gate was first taken for the cause,
because it carries about 8 pF behind a 2/0.5 diode. Its diode and feed scaled 4 and 8 times (0.35 mA more at 8
times, vbl's level unchanged) shortened vbl's recovery from 1.9 to about 0.8 ns at tt but made the divider's edge
phase settle later (within 0.2 ps by 22.8 and 23.3 ns against 17.8 ns), because vbl's slow recovery had partly
cancelled a slower drift of the other sign, so the diode was kept. With the outputs started at their running levels
the divider's edge phase settles within 0.2 ps by 1.4 to 6.3 ns and the samplers' edges by 8.5 to 9.7 ns, held by
the converters' input bias (hand runs of the quad deck to 40 ns, outside signoff, extracted divider and phase
buffers). Each gate resistor is now 5 kOhm
(0.5/9.5, a 0.43 GHz corner with the 75 fF coupling capacitor, 2 % of loss at 2 GHz) and the bias divider 0.5/7.5
over 0.5/17.8 (2.8 kOhm at the bias node, 90 uA a converter in place of 20), so the spacings come within 0.1 ps by
5, 6 and 4 ns at tt, ss_hot and ff_cold and the edges are taken from 6 ns. The tencycle bench's start moved with it
from 16 to 8 ns: from 8 ns the tank moves by at most 58 kHz more and the delay from the tank to count7 by 0.04 ps,
and its first count7 edge comes at 11.7 to 12.5 ns (hand runs outside signoff, extracted divider and phase
buffers). With the shorter bias the 20 seeds
at tt gave quad_error 1.47 to 7.96 ps (``signoff sim signoff/konquad.toml quad --corner tt``, extracted divider and
phase buffers), against 1.51 to 7.92 before, and tencycle's step_agreement 2.61, 2.98 and 2.10 % at tt, ss_hot and
ff_cold (``signoff sim signoff/konquad.toml tencycle --corner C``), detector_memory -0.09, -0.22 and 0.49 ps.

The drawing
~~~~~~~~~~~

The release 0.3 drawing loaded ip, in, qp and qn with 8.50, 8.58, 8.24 and 8.80 fF of wire (1.14, 1.99, 1.10 and
1.36 fF of it to vss), and the couplings between the phases were unequal (ip-qp 0.562 fF, qn-ip 0.147, qp-in 0.099,
in-qn 0.098), because the pair row was not mirrored within each latch, ip's gate track ran beside qp's, and the bias
routes passed only some of the outputs. Each latch is now mirrored about its own centre and latch B is the mirror
image of latch A. The gate tracks run between vss shields, two shields lie between the I and Q tracks, every gate
riser and output crosses the whole track band, and shields run beside the outputs, between the latches and at
their outer edges. The outputs carry 24.68, 24.70, 24.68 and 24.72 fF, clock_p and clock_n 13.38 and 13.37 fF,
and the couplings match within 0.02 fF. Without mismatch the divider's error at its outputs fell from 1.12 to
0.034 ps and the error at the samplers from 1.58 to 0.03 ps. Floating poly lies beyond each row's end contacts.
The sizes sit in one table at the top of layout/div2_scl.tcl, and the trim floor is a count there.

The phase buffer
~~~~~~~~~~~~~~~~

The sampler's edge is ck rising, made by MN1 pulling mid down and MP2 pulling ck up, and these two carried the
buffer's share (1.14 and 1.10 ps rms alone). A first resize for matching (MN1 20/0.13, MP2 48/0.2, with MP1 8/0.2
and MN2 4/0.13 weak) gave 0.49 ps rms on schematic but a falling ck edge 207 ps after the converter's, so ck ran at
79 to 94 % duty across the corners, which leaves a lane sampler about 100 ps to precharge. The buffer is now MP1
16/0.13, MN1 20/0.13, MP2 32/0.2 and MN2 16/0.13, with ck at 52.1 to 54.1 % for a 50 % input at tt, ss_hot,
ff_cold and the five crossings (rise and fall delays 35.5 to 66.6 and 46.1 to 87.0 ps), 0.57 mW a buffer, 62 fF at
its input. Its share rose to 0.92 ps rms on schematic. Splitting MN1 and MP2 into two instances each, so each half
draws its own length spread, gave 0.66 ps in a schematic run and was not drawn.

The converter
~~~~~~~~~~~~~

Two rounds of converter design did not beat the converter of release 0.3. The first kept the input pair and took its
output differentially into a second NMOS pair and a PMOS mirror, then one inverter (the two-pair converter). Against
the release 0.3 divider it gave 5.56 ps rms alone against 4.16, with a clock path bench systematic error of 0.011 ps
or less and 46.6 to 51.6 % duty at every corner and crossing. Against the resized divider it gave 7.38 ps rms. The
resized divider's outputs cross at about 0.27 V, well below the middle of their swing, because the tail pulls the
falling side down at 15.7 V/ns while the load lifts the rising side at 8.3 V/ns, and an NMOS pair over a tail is near
cut-off there. The second round tried a PMOS input pair on its own tail, a tail-less PMOS pair into an NMOS mirror,
longer channels throughout and inverter pairs tied by cross-coupled inverters, and each was worse or failed. In every
variant the edge took 170 to 240 ps from the input crossing to the converter's output, and the error behaved as each
stage's drive mismatch (the length spread alone is 1.5 % at 0.13 um) times that stage's delay, near 6 ps rms.

The converter kept is therefore the AC-coupled converter of release 0.3, with its tail moved off vbn onto a
2/0.5 diode of its own fed by one 50 uA PMOS unit on vbp. On schematic over the 20 seeds it gives 4.20 ps rms alone
with the resized divider, against 7.38 for the two-pair converter.

Run at the crossings on the drawn divider, that converter stopped at ss_cold_low: cmos0 swung only from 0 to
0.68 V and ck stayed low. The divider's outputs cross near 0.3 V, where the input pair's source falls to about
0 V and the tail leaves saturation, and at ss and -40 °C the pair no longer switched. The same starved tail gave a
20-seed ss_hot run of 3.94 to 25.77 ps, all 20 over 3 ps. The inputs now reach the pair through 75 fF cmim onto a
bias of 0.7 of vdd (rppd divider, 20 kOhm to each gate, 100 MHz corner, later 5 kOhm as the quad bench's start
above tells), so the pair decides at the differential
crossing with its tail in saturation. Without mismatch the path on the drawn divider then gives 0.019 to 0.110 ps of
quadrature error and 48.8 to 54.7 % duty at ck over tt, ss_hot, ff_cold and the five crossings, the largest at
ss_cold_low (quad bench, scratch runs of ``quad.run`` at each corner). ``make crossings`` gave the same figures at the crossings
(doc/crossings.rst). Its clock path bench, whose ideal source still had the release 0.3 divider's 0.45 V swing,
left ck stopped at ss_cold_low and ss_hot_bcs, because the AC-coupled pair needs more than the 0.36 V a side that
the source gave there. The bench's source now has the drawn divider's levels (0.6 V common mode, 1.0 V a side
through 1 kOhm) and its converters take their bias from bias_cgm. Its edges are taken from 12 ns, because the
coupled inputs settle slowly at ss_cold_low (1.06 ps of spacing error measured from 3 ns, 0.01 ps from 12 ns). It
then gave at most 0.009 ps and 49.9 to 55.4 % ck0 duty at the five crossings (``python3 scripts/crossings.py
--block clockpath``), and with the converters' input bias at 5 kOhm at most 0.010 ps and 46.7 to 54.9 %, while the
quad bench on the drawn divider gave 0.033 to 0.054 ps and 49.0 to 53.8 % there (doc/crossings.rst).

Attempts of the redesign
~~~~~~~~~~~~~~~~~~~~~~~~

quad_error over the 20 seeds at tt on the extracted divider and phase buffers (``signoff sim
signoff/konquad.toml quad --corner tt --samples 20``).

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Change
     - Result
   * - 1
     - Divider resized and redrawn symmetric, phase buffer resized for its rising edge, release 0.3 converter.
     - 0.71 to 7.02 ps, 14 of 20 seeds over 3 ps, converter share 0.69 to 6.63 ps. The phase buffer ran ck at 79 % duty.
   * - 2
     - The two-pair converter (first round), on the release 0.3 divider and drawing.
     - 1.32 to 13.11 ps, 17 of 20 over 3 ps. On the resized divider, schematic, 12.72 ps worst (shares script).
   * - 3
     - Release 0.3 converter on a diode of its own, phase buffer rebalanced to 51 % duty, trim floor of 36 units.
     - 1.44 to 8.89 ps, 16 of 20 over 3 ps, divider share 0.40 to 2.32 ps, converter share 1.64 to 7.04 ps. At
       ss_hot 3.94 to 25.77 ps, and the converter stopped at ss_cold_low.
   * - 3b
     - As 3, with the converter's inputs AC-coupled onto 0.7 of vdd and a trim floor of 26 units (bench trim 1).
     - 1.51 to 7.92 ps at tt, 15 of 20 over 3 ps, divider share 0.60 to 3.09 ps, converter share 1.26 to 6.80 ps,
       ck0 duty 49.8 to 51.6 %. At ss_hot (``make quad-ss-hot``) 1.15 to 10.08 ps, 15 of 20 over 3 ps, divider share
       0.86 to 4.28 ps, converter share 1.51 to 8.37 ps, ck0 duty 50.5 to 53.1 %.
   * - 3c
     - As 3b, with the converters' input bias at 5 kOhm a gate (the quad bench's start, above), made for the start
       and not as an attempt at the error.
     - 1.47 to 7.96 ps at tt, 15 of 20 over 3 ps, divider share 0.64 to 3.77 ps, converter share 1.58 to 7.38 ps,
       ck0 duty 50.0 to 51.8 % (CI run of commit 1c38de4). At ss_hot (``make quad-ss-hot`` after that run) 1.96 to
       10.85 ps, 17 of 20 over 3 ps, divider share 1.15 to 4.96 ps, converter share 1.70 to 9.07 ps, ck0 duty 49.3
       to 52.2 %.

quad_error is still missed and stays in signoff/pending. The budget needs the converter near 0.8 ps rms, and every
converter tried sits at 4 to 7 ps because its conversion takes 170 to 240 ps. A conversion of about 35 ps from the
divider's crossing, which at 2 GHz takes a converter drawn from a faster input stage than any tried here, is the
next design step. A per-phase trim would also meet it, but the row is judged untrimmed. The quadrature budget below measures
the path device by device and shows that the conversion's speed alone does not reach the row.

Benches at a fixed trim
~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit a648d97 failed the settle bench at ff_cold: its clock-chain run drives the transistor divider
at 4 GHz at code 16, which was a mid code in release 0.3 and now free-runs near 4 GHz at ff_cold, so the divider
no longer divided. The chain now runs at code 1, which the trim search picks at tt and ff_cold and which holds
4 GHz at ss_hot (quad bench). At code 1 the divider's start still moved its period by about 1e-3 after 3.5 ns at tt, so the chain run is 56 input cycles long instead of 28 and its frequency check is
unchanged. The jitter bench's clock-path run moved from code 16 to code 1 for the same reason; at ff_cold it gave
rj of 0.89 ps at either code (``signoff sim signoff/konquad.toml jitter``). The oscillator, spur and
proportional-sign decks keep code 16, where the divider is only the tank's load. The quad, settle and jitter
benches take the code from one constant of the divider bench (``div.FIXED_TRIM``).

The model's lock search
~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit 4e3fe2a (converters' input bias at 5 kOhm) failed the model bench at ff_cold: no cold start
or relock locked (lock_time 30 us and relock_time 20 us, the run's limits), and the detector_slip fault could then
catch nothing. The shorter gate bias takes more of the converter's input gate out of the divider's load, so at
ff_cold the divider free-ran at 2.213 GHz at its trim (div bench), some 40 MHz higher than before. The model's fit
searched the divider's lock range only 0.4 GHz either side of twice that, from 4.027 to 4.827 GHz, and took that
search's bounds for the lock range, so the model's divider let go below 4.027 GHz and the band search failed. The
transistor divider holds from 2 to 7.75 GHz there. The search now reaches at least the oscillator's whole fitted
range, which the model's band search drives the divider across (benches/model_runs.py, lock_search_bounds, with
tests). ``signoff sim signoff/konquad.toml model --corner C`` then gave lock_time 10.11 us at tt, ss_hot and
ff_cold, relock_time 3.40, 3.50 and 3.32 us and lock_hold_model 0.71, 0.57 and 0.91 ps. At ss_hot the search widened
too (3.606 against 3.798 GHz), and at tt it is unchanged.

Power by block at tt
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Release 0.3
     - Now
   * - div2_scl (div bench, trim 1)
     - 1.1 mW
     - 2.7 mW
   * - four cml2cmos and four phase_buf (quad bench)
     - 4.6 mW
     - 6.5 mW, of it 0.57 mW a buffer

The div2_scl figure is from the div bench of its time; the CI run of commit 1c38de4 gave 2.85 mW at trim 1. The
converters' input bias at 5 kOhm draws about 70 uA more a converter, 0.34 mW for the four, and in the same CI run the
quad bench gave 7.78 to 7.95 mW for the four converters and phase buffers over its 20 seeds.

The quadrature budget
---------------------

The clock path's matching is budgeted from a sensitivity table. ``make quad-budget`` (scripts/quad_budget.py) runs
the quad bench on the kit's corner without mismatch, once for every kit device of the divider, the bias, the four
converters, the four phase buffers, the lane samplers and the clock loads, with one term moved at a time in a copy of
that device's cell used by that instance alone:

- the gate length 2 nm longer;
- the threshold moved by its sigma, 3.9 mV for NMOS and 2.2 mV for PMOS over the square root of m W L in um², by a
  DC source in series with the gate, in the direction that weakens the device;
- an rppd or rhigh resistor moved by its own mismatch sigma, by an ideal resistor in series, the sigma taken from one
  mismatch run of 300 copies of each size at the corner (0.67 to 1.02 % for the path's rppd sizes at tt);
- a cap_cmim capacitor widened by its sigma, 1 % over the square root of W L in um².

Each run gives the change of the four spacings at ck, at the divider's outputs and at the converters' outputs. A
device counts once however many fingers or copies it has, as in the extracted netlist, where the divider's and phase
buffer's fingers are joined. The mobility and width spreads are not tabled, because the review's runs saw nothing of
them and the table's agreement below leaves them no room. tspc_div16's own devices are not tabled. It hangs on
tclk0, which its converter buffers apart from ck0.

The target then runs the quad bench over 50 seeds at the same corner with every mismatch term on (``signoff sim
signoff/konquad.toml quad --samples 50``) and compares the table's root sum of squares per spacing with the seeds'
sigma. A run of the table takes 381 runs of the bench, 62 CPU-minutes at tt and 53 at ss_hot, and the whole target
about 130.

Agreement with the seeds
~~~~~~~~~~~~~~~~~~~~~~~~

The table and the 50-seed runs below were made on the code of commit f71c5ac with the cells of ``make build``
(divider and phase buffers extracted, the rest schematic), as ``make quad-budget`` runs them, with five jobs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Table, root sum of squares
     - 50 seeds, sigma
     - Ratio
     - quad_error over the 50 seeds
   * - tt
     - 3.156 to 3.163 ps
     - 2.973 to 3.569 ps
     - 0.88 to 1.06
     - 1.47 to 10.24 ps, 36 over 3 ps
   * - ss_hot
     - 3.886 to 3.900 ps
     - 3.506 to 3.891 ps
     - 1.00 to 1.11
     - 0.61 to 11.75 ps, 40 over 3 ps

Every spacing agrees within 12 %, inside the 25 % that the budget asks, and within what 50 seeds can resolve (a
sigma from 50 draws is itself uncertain by about 10 %). The devices act independently and linearly at one sigma,
and the length and threshold terms hold the variance, so the table is used as it stands.

Where the spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the table's spacing sigma is made of the converters 3.01 ps, the divider 0.77 ps, the phase buffers 0.57 ps,
the lane samplers and clock loads 0.015 ps and the bias 0.005 ps (2.25 ps from the length terms, 2.13 ps from the
threshold terms, 0.60 ps from resistors and 0.02 ps from capacitors). At ss_hot the same parts are 3.56, 1.36, 0.78,
0.019 and 0.005 ps. One path's own share, the shift of ck0's rising edge, by stage:

.. list-table::
   :header-rows: 1

   * - Stage (devices)
     - tt, length
     - tt, threshold
     - tt, R and C
     - ss_hot, all terms
   * - converter input bias (XCI1, XCI2, XRG1, XRG2, XRB1, XRB2)
     - 0
     - 0
     - 0.30 ps
     - 0.34 ps
   * - converter tail (XMB, XMD, XMT)
     - 0.08
     - 0.51
     - 0
     - 0.26
   * - converter pair (XM1, XM2)
     - 0.04
     - 0.80
     - 0
     - 0.93
   * - pair loads (XR1, XR2)
     - 0
     - 0
     - 0.30
     - 0.37
   * - coupling and feedback (XC1, XMF1, XMF2)
     - 0.04
     - 0.15
     - 0.00
     - 0.14
   * - first inverter (XMP1, XMN1)
     - 0.85
     - 0.80
     - 0
     - 1.31
   * - second inverter (XMP2, XMN2)
     - 0.47
     - 0.69
     - 0
     - 1.34
   * - output inverter (XMP3, XMN3)
     - 1.15
     - 0.20
     - 0
     - 1.30
   * - phase buffer input (XMP1, XMN1)
     - 0.23
     - 0.18
     - 0
     - 0.41
   * - phase buffer output (XMP2, XMN2)
     - 0.27
     - 0.04
     - 0
     - 0.37
   * - one path in all
     - 1.55
     - 1.45
     - 0.42
     - 2.58

The largest single rows are the output inverter's PMOS length (1.14 ps), the first inverter's PMOS length (0.85 ps),
the pair's XM1 threshold (0.80 ps), the second inverter's NMOS threshold (0.69 ps) and the tail diode's threshold
(0.47 ps). Every PMOS-set rising edge at 0.13 um moves with its device's length both through its drive, whose
current changes by 2.2 to 2.4 % for 2 nm, and through its gate, whose capacitance changes by 1.5 % and loads the
stage before. An NMOS-set edge at full gate drive hardly moves with length, and its share is its threshold's.

The divider's share at ck by device group, at tt and ss_hot:

.. list-table::
   :header-rows: 1

   * - Devices
     - tt, length
     - tt, threshold
     - ss_hot, length
     - ss_hot, threshold
   * - loads (XMA7, XMA8, XMB7, XMB8, 18/0.25)
     - 0.51 ps
     - 0.31 ps
     - 0.89 ps
     - 0.48 ps
   * - evaluating pairs (XMA3, XMA4, XMB3, XMB4)
     - 0.14
     - 0.38
     - 0.17
     - 0.74
   * - holding pairs (XMA5, XMA6, XMB5, XMB6)
     - 0.06
     - 0.21
     - 0.02
     - 0.42
   * - clocked tails (XMA1, XMA2, XMB1, XMB2)
     - 0.05
     - 0.18
     - 0.08
     - 0.28
   * - trim, bias, tail bias resistors and coupling capacitors
     - 0.01 in all
     -
     - 0.01 in all
     -
   * - divider in all
     - 0.53
     - 0.56
     - 0.91
     - 1.01

At the divider's own outputs its share is larger (1.28 ps at tt, 1.74 ps at ss_hot), because the spacing there is
read at the differential crossing, which a converter does not see as such.

The budget by stage
~~~~~~~~~~~~~~~~~~~

At tt the worst of the 20 seeds is to be at most 2.5 ps, which needs a spacing sigma of about 0.95 ps. The divider
takes 0.77 ps of it, so the converter and phase buffer of each path may take sqrt((0.95² - 0.77²) / 2) = 0.39 ps.
The release path takes 2.16 ps, 5.5 times as much, and its phase buffer alone takes 0.40 ps. At ss_hot the aim of
3 ps needs about 1.15 ps, and the divider alone takes 1.36 ps.

The threshold terms fall with area, so a larger divider or converter can buy them down at the cost of power and of
the load on the tank and on the divider's outputs. The length terms do not fall with area, and a longer channel does
not shrink them in a self-loaded stage (design review, R17), nor can the divider take longer loads (R18). The
divider's length terms alone are 0.53 ps at tt and 0.91 ps at ss_hot, which would leave at most
sqrt((0.95² - 0.53²) / 2) = 0.56 ps a path at tt for the converter and phase buffer even with every threshold in
the clock path bought down to nothing.

.. list-table::
   :header-rows: 1

   * - Part, tt
     - Release path (extracted divider and buffers)
     - Allowed
     - Length terms alone
   * - divider, spacing sigma at ck
     - 0.77 ps
     - first
     - 0.53 ps
   * - converter and phase buffer, a path
     - 2.16 ps (converter 2.13, phase buffer 0.40)
     - 0.39 ps
     - 1.55 ps
   * - spacing sigma
     - 3.16 ps
     - 0.95 ps
     - 2.25 ps

Candidate paths
~~~~~~~~~~~~~~~

The candidates aim at few PMOS-set edges and a fast last edge. The divider's output swings 0.94 V at a slope of
6.3 V/ns at tt, which can drive a CMOS inverter once it is AC-coupled to the inverter's trip point, so the pair, its
tail, loads and input bias and the second inverter of the release converter can all go. Candidate A keeps the
release converter's input capacitor and its transmission-gate feedback and follows it with one inverter, so ck0's
rising edge is set by two PMOS and two NMOS edges, in place of three PMOS and three NMOS edges after the pair. The
candidates are SPICE subcircuits in spice/budget, with a cml2cmos or phase_buf of the release's ports. Each was
tabled on schematic at tt for ck0's path alone (``python3 scripts/quad_budget.py --schematic --cell cml2cmos=FILE
--cell phase_buf=FILE --only 'xck0\..*' 'xbuf0\..*'``), and its spacing sigma predicted with the other three paths
taken alike and with the divider's rows of the nearest candidate tabled with them. Each was then run over the 20
fixed seeds on schematic with every mismatch term on (``python3 scripts/quad_shares.py --schematic --groups all
--cell ...``). A candidate's converter loads only its inp, so each divider output drives one converter input in
place of two. These runs were made with the scripts and candidate netlists as committed in 3ae41e3, whose quad bench
took its edges from 6 ns over six cycles. The bench takes them from 5 ns over four cycles at tt since commit 227d2fb
(CPU time of CI, The budget mended), which moves a row of the table by a few per cent (xck0's XR1 from 0.298 to
0.307 ps).

.. list-table::
   :header-rows: 1
   :widths: 16 26 9 9 9 13 18

   * - Candidate
     - Change
     - One path, table
     - Its length terms
     - Spacing sigma, predicted
     - 20 seeds, spacing sigma (rms)
     - 20 seeds, quad_error worst and median, seeds over 3 ps; ck0 duty; four converters and buffers
   * - release path, schematic
     - none
     - 2.28 ps
     - 1.63 ps
     - 3.31 ps
     - 2.87 to 3.91 (3.35) ps
     - 9.39 and 4.13 ps, 16; 51.1 %; 7.61 mW
   * - A
     - pair, its tail, loads and bias and the second inverter removed, as above
     - 1.77
     - 1.37
     - 2.59
     - 2.52 to 3.73 (3.09)
     - 9.07 and 4.38, 15; 48.0 %; 4.42 mW
   * - B
     - A with both inverters twice as wide
     - 1.51
     - 1.15
     - 2.23
     - 1.91 to 2.89 (2.37)
     - 7.95 and 2.93, 10; 47.7 %; 4.90 mW
   * - B, pbA
     - phase buffer input halved, output PMOS 24/0.13
     - 1.44
     - 1.07
     - 2.15
     - 1.90 to 2.73 (2.28)
     - 7.65 and 2.89, 7; 49.1 %; 3.80 mW
   * - C1, pbA
     - first NMOS 8 um
     - 1.18
     - 0.93
     - 1.80
     - 1.73 to 2.05 (1.93)
     - 6.56 and 2.27, 4; 51.7 %; 3.84 mW
   * - C2, pbA
     - C1 with the output inverter at two thirds
     - 1.24
     - 0.99
     - 1.88
     - 1.76 to 2.11 (1.93)
     - 6.66 and 2.25, 4; 50.2 %; 3.56 mW
   * - C3, pbA
     - C1 with the first PMOS at 4 um
     - 1.21
     - 0.96
     - 1.84
     - 1.79 to 2.09 (1.94)
     - 6.55 and 2.28, 6; 56.3 %; 3.81 mW
   * - C4, pbA
     - C1 with the first NMOS and the output inverter 1.5 times as wide
     - 1.14
     - 0.92
     - 1.77
     - 1.70 to 2.28 (1.99)
     - 6.97 and 2.46, 6; 55.5 %; 4.29 mW
   * - C1, pbB
     - pbA's input with the release output stage (32/0.2)
     - 1.30
     - 1.02
     - 1.96
     - 1.71 to 2.07 (1.91)
     - 6.72 and 2.16, 5; 54.0 %; 4.44 mW
   * - C1, pbD
     - pbA with a smaller input stage (6 and 7 um)
     - 1.29
     - 1.00
     - 1.95
     - 1.71 to 2.07 (1.94)
     - 6.64 and 2.16, 4; 52.5 %; 3.68 mW
   * - D1, pbC
     - C1 with a 0.5/6 um rhigh feedback resistor, buffer input balanced for duty
     - 1.38
     - 1.12
     - 2.07
     - 2.18 to 2.37 (2.27)
     - 5.06 and 3.10, 10; 51.4 %; 4.44 mW
   * - D2, pbC
     - D1 with the first NMOS at 16 um
     - 1.33
     - 1.13
     - 2.01
     - 2.19 to 2.30 (2.26)
     - 5.20 and 3.13, 11; 55.0 %; 4.53 mW
   * - E, pbA
     - one self-biased inverter (12 and 12 um) from the divider to the buffer, the path inverted
     - 1.23
     - 1.15
     - 1.87
     - not measured: at seed 13 the divider free-ran at 1.63 GHz and did not follow 4 GHz at trim 1
     - 63.5 % (nominal); 3.09 mW
   * - C4, pbA, div2_scl_pairs
     - the divider's evaluating and holding pairs twice as wide, at trim 4 (it does not follow 4 GHz at trim 1)
     - 1.27
     - 1.01
     - 1.94
     - 1.79 to 2.44 (2.14)
     - 7.44 and 2.62, 6; 55.6 %; 4.30 mW, and the divider 3.65 mW against 2.55

The divider's rows were tabled with the release converter, B with pbA, C1 with pbA, C4 with pbA and C4 with pbA on
div2_scl_pairs, and each prediction takes those of the nearest tabled candidate (0.68 to 0.74 ps). The 20 seeds
ran 0 to 19 % above the prediction (a sigma from 20 draws is uncertain by about 16 %), and the prediction ranks the
candidates as the seeds do within that.

The first inverter's threshold term is the divider's slope turning its NMOS's threshold into time, and it falls with
the NMOS's area (C1 and C4) until its gate loads the divider. A high-ohmic poly feedback resistor (D1, D2) in place
of the transmission gate adds its own mismatch (3.3 % for 0.5/6 um) and loses more than the gate's threshold terms.
A smaller phase buffer input (D) slows the buffer's output, and the release buffer's 0.2 um output PMOS (pbB, pbC)
gains nothing on pbA's 0.13 um one once the converter's output inverter is faster.

Failures met while budgeting:

- A feedback of 0.15/2 um transmission gates (C candidates' first version) or of a 0.5/20 um rhigh resistor (D's
  first version) gave the AC coupling a time constant of several ns with the 7/7 um input capacitor, so the first
  inverter's bias had not settled by 6 ns and ck0 read 2.007 to 2.008 GHz, which the bench takes as not locked. The
  transmission gates stayed at 0.5 um and the resistor was drawn 6 um long.
- E's larger first inverter loads the divider's outputs more, and at seed 13 the divider free-ran at 1.63 GHz at trim
  1. E is recorded as failing its 20-seed run.
- The divider with twice-wide pairs did not follow 4 GHz at trim 1 in any of the 20 seeds (1.10 to 1.31 GHz), so its
  runs use trim 4, which the scripts take as --code.
- A candidate netlist named by a relative path was not found, because ngspice runs in its own folder. cell_paths
  resolves the path.

The floor of this topology
~~~~~~~~~~~~~~~~~~~~~~~~~~

No candidate meets the budget. The best by the table, C4 with pbA, takes 1.14 ps a path and 0.73 ps of divider,
1.77 ps of spacing sigma against 0.95, and the best over the 20 seeds, the C1 family, 1.91 to 1.94 ps with a worst
seed of 6.56 ps (4 of 20 over 3 ps), against the release path's 3.35 ps and 9.39 ps on schematic.

The length terms set a floor above the row. In C4 with pbA they are 0.92 ps a path: the output inverter's PMOS
(0.70 ps), the first inverter's PMOS (0.43 ps), the phase buffer's output PMOS (0.33 ps) and the output inverter's
NMOS (0.16 ps). The divider's are 0.48 ps of spacing sigma, 0.44 ps of it from its four load PMOS. Together they
give sqrt(0.48² + 2 × 0.92²) = 1.39 ps of spacing sigma with every threshold, resistor and capacitor term of the
clock path taken to nothing, 1.46 times the 0.95 ps that 2.5 ps needs. The worst of 20 seeds would then have a median
of about 3.6 ps, over the row's 3 ps, at tt alone. At ss_hot the divider's length terms alone are 0.91 ps, against
the 1.15 ps that the aim of 3 ps there allows.

The terms that set it can't be moved within the topology:

- The converter's first inverter is driven by the divider's sine at 6.3 V/ns and may load the divider's outputs only
  a little. Its NMOS threshold falls with area, but its PMOS's length moves the falling edge through the PMOS's
  opposing current and its gate's capacitance. The first edge after the input that a PMOS sets is the worst of all:
  E, whose one inverter's rising output is that edge, takes 1.07 ps from its PMOS's length alone, and with its larger
  input the divider did not follow 4 GHz at seed 13.
- The output inverter's PMOS moves through its drive and through its gate's capacitance on the first inverter's
  slow output. One and a half times its width (C4 against C1) moved its term from 0.74 to 0.70 ps and the first
  inverter's PMOS from 0.40 to 0.43 ps, and two thirds of it (C2) moved the path up.
- The phase buffer's output PMOS drives the lane sampler's fixed load. At 24/0.13 (pbA) its term is 0.33 ps and at
  the release's 32/0.2 0.26 ps, with the release stage's slower input stage taking more than that back (pbB).
- The divider's loads can't take a longer channel (design review, R18), and wider pairs do not lower its share:
  with its evaluating and holding pairs twice as wide (div2_scl_pairs) it follows 4 GHz only from trim 4, its
  threshold terms fall from 0.55 to 0.47 ps, its length terms rise from 0.48 to 0.57 ps, and the path's rise from
  0.92 to 1.01 ps, so the spacing sigma grew from 1.77 to 1.94 ps predicted and 2.14 ps over the seeds.

quad_error is therefore out of reach for this topology: an SCL divider's 2 GHz outputs converted to CMOS by
AC-coupled inverters and buffered in two stages into the lane samplers, on the kit's 2 nm length spread. It stays in
signoff/pending with its figure of 7.96 ps on the extracted layout, and the best candidate path on schematic, C1
with pbA, gives 6.56 ps over the same 20 seeds. A rebuild to this budget can take the spacing sigma from 3.3 to
about 1.8 ps and the clock path's power from 7.6 to about 4 mW, and the row then needs either a per-phase trim of
the static error (the quadrature calibration of the specification's verification section) or a path whose rising
edges are not each set by one PMOS at the kit's shortest length.


Release 1.0: the logic through the flow
---------------------------------------

The logic (rtl/konquad_logic.sv) goes through the stock OpenROAD flow of the kit's ihp-sg13g2 platform by one
script, flow/run.py, which the flow bench (benches/flow.py, bench ``flow`` of signoff/konquad.toml) and
``make flow`` run. The script takes the switching activity of the logic bench's own cold start in lock, runs the
flow from synthesis to the final report, and reads the power at the typical supply at that activity. The figures
below are from the bench's run under ``signoff sim signoff/konquad.toml flow --corner tt`` on the tree of commit
31ab7ff, unless a line names another run. The flow runs on one thread with a fixed seed, and the flow bench of the
CI run of commit 231166f, on the same flow files, gave the same slacks, cells and power.

One gain ramp
~~~~~~~~~~~~~

The handoff to tracking and the two ramps of a relock were three kq_handoff instances, and they were 1,382 of the
logic's 4,688 cells at generic synthesis (Yosys, hierarchy kept). Each acts in a gear of its own: the acquisition
ramp in gear 0 while relocking and not slewing, the intermediate ramp in gear 1 while relocking, the handoff in
gears 2 and 3. One instance now serves all three (kq_handoff with SHARED set), with its inputs chosen by the gear
and each gear's final gains when its ramp is idle. A ramp of a gear's own was idle, and so cleared, on the cycle
before its gear began, so the shared ramp reads its stage and count as zero on the first cycle of another gear
(acquisition, intermediate or tracking, gears 2 and 3 counting as one). It is 501 generic cells. kq_handoff keeps
its ports, and the closed-loop co-simulation's own instance is unchanged in use.

The sharing was proved equivalent to the three ramps. The ramps and their glue were cut out of both versions of
konquad_logic at their inputs (gear, relocking, slewing and the register fields) and outputs, and a miter of the
two parts was proved by property-directed reachability (SymbiYosys, abc pdr) in 16 s, the rest of the logic being
the same text in both. The proof fails, as it must, with the restart left out, with the gear instead of its class
deciding the restart, and with the tracking ramp active in gear 2 alone. A unit test (tests/rtl/tb_handoff.sv)
runs a shared ramp against a ramp for each gear through 4,000 cycles of gear changes and enables in random order
(177 changes between acting ramps, 127 ends of a schedule).

Timing at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow corner (1.08 V, 125 °C) with the 5 % derate the logic first missed by about 2 ns. bb_early leaves the
detector's retime flop on the falling reference edge and is registered on the next rising edge, so the integrator,
the window counts and every decision that it steers had half a cycle, and the count sample ran through the window's
adders, the search and the band check into the filter's loads in one cycle. The logic was restructured, with its
registers and behaviour unchanged:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Change
   * - kq_loop_filter
     - The integrator and code steps and the window's balance are formed for both decisions and bb_early chooses
       last. The window's early count before this cycle's decision is a new output (window_early_before).
   * - kq_sequencer
     - The window's lock and equal-decision tests and the slew's turn are formed for both decisions, and the whole
       next-state function (a function, sequenced) is evaluated for both, bb_early choosing last. The search's
       tests on the last code kept are formed for both keep decisions, and the band check and the nearer pick
       compare the count with bounds formed from registers.
   * - kq_count_window
     - The position is the count of ones of count_low with its top bit turned when bit 0 is low, and a new output
       (within_one) tests the window total for lying within one count from the registered sum and the sample's
       position, off the path of the total's adder.

Each step was proved equivalent to the one before it with Yosys (equiv_make on the flattened designs, equiv_simple
and equiv_induct, every register matched by name), from 1,871 to 2,120 proven points, and a planted change in each
(a wrong bound or decision) left points unproven. The logic bench gives the same 226 checks with the same details
at every step, and the model bench at tt gives the same figures and the same records of its 101 cases before the
sharing and after the last step (lock_time 10.11 µs, relock_time 3.40 µs, lock_hold_model 0.7116 ps). The planted
fault logic_slip still applies and the logic bench still fails on it, five checks.

The restructuring spends what the sharing saved: 4,326 generic cells against 4,688 before, and 5,423 mapped cells
at synthesis against 5,419.

bb_early's settling
~~~~~~~~~~~~~~~~~~~

The SDC first gave bb_early 0.6 ns after the falling reference edge, the retime flop's clock to output. Near the
detector's threshold the flop resolves late, and bb_early settles up to 2.33 ns after the falling edge at ss_hot
(The detector's resolution). An STA of the routed design of that stage at the slow corner with bb_early at 2.4 ns
failed by up to 0.48 ns, because bb_early still ran through about 12 gates to the integrator, the code, the gear and
the sequencer's state. The RTL had formed both decisions' next states and let bb_early choose last, but synthesis
shared the operators behind each choice and moved the choice back into them, through the window's comparators into
the gear-shift test and the priority of load, set_gear and hold.

Every register whose next state depends on bb_early now takes it through one 2:1 choice (kq_choice) between next
states formed with the decision fixed, as the last logic before its D input. kq_choice carries the keep_hierarchy
attribute, so that synthesis keeps the choice where it is written, and the sequencer passes its loads and gear
settings to the filter for both decisions. The change was proved equivalent to the logic before it with Yosys
(equiv_make on the flattened designs, equiv_simple and equiv_induct, every register matched by name, 1,882 points proven), and
three planted wrong decisions in one candidate left 129, 216 and 7 points unproven. The model bench at tt (``signoff sim signoff/konquad.toml model --corner tt``) gave the same records of its 101 cases as before the sharing of the ramps (lock_time 10.11 µs, relock_time 3.40 µs, lock_hold_model 0.7116 ps), and the logic bench met its rows with no failed check. bb_early's input delay is now 2.4 ns after the falling edge,
and its worst path leaves 0.97 ns of setup slack at the slow corner and 1.49 ns at the fast corner (flow bench,
report from the final database). A decision that settles 2.33 ns after the falling edge therefore still has about
1 ns before the logic's registers sample it at the slow corner.

The choices cost cells and routing. The second timing repair after the tree left chains of repair buffers, each the
only load of the one before, on side branches of critical nets, and legalising spread them along the failing path
(worst setup -0.18 ns at the slow corner). flow/post_cts.tcl takes out chains longer than three after the second
repair, and the worst setup slack became +0.153 ns (0.090 ns after the changes of The flow's CPU).

The flow
~~~~~~~~

The design configuration is flow/config.mk, the constraints flow/konquad_logic.sdc.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value and reason
   * - SYNTH_HDL_FRONTEND, SYNTH_ARGS
     - slang, which reads the RTL as it is, and -noabc, which gave 4,891 cells and 62,638 µm² against 4,893 and
       62,827 µm² with the generic ABC pass (5,419 against 5,433 on the unshared logic).
   * - CORNERS
     - slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C), the platform's Liberty of each.
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 45 % and 0.60. A trial at 70 % ended 0.1 ns worse at the slow corner and took longer to route.
   * - MAKE_TRACKS, FASTROUTE_TCL
     - Tracks of 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5. Global routing keeps 30 % of Metal3 to Metal5
       and 15 % of Metal2, which takes every pin's access above the cells: detailed routing then began with 1,111
       violations instead of 2,498 and took a third of the CPU.
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, the Liberty's fanout limit, and 100 µm.
   * - CTS_ARGS
     - The stock arguments with -apply_ndr none, so that the tree's root nets are routed at normal spacing. With the
       default rule of double spacing, the wires that leave the ref_clk and fb_clk pins came too close to the via
       stacks between the supply ring and the rails, and detailed routing spent four extra passes on the two
       violations (The flow's CPU).
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, and flow/post_cts.tcl: the clock tree is marked built, the SDC is read again from a path of its own
       (KONQUAD_SDC) so that the port budgets count from the tree's mean arrival, and timing is repaired and the
       placement legalised twice. The second pass repairs what legalising the first one's buffers moved, and
       works on the worst path only (-repair_tns 0). The count synchroniser's input paths keep 0.19 ns in the
       estimate, below the margin, whatever the repair does, so the worst slack can't rise above that, and a
       second pass over every path below the margin cost about 100 CPU-s.
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.3 ns and 0.05 ns. The repair after the tree aims 0.3 ns above zero, because the extracted result lies
       about 0.15 ns below its estimate.
   * - SKIP_INCREMENTAL_REPAIR
     - 1. The global-route estimate read 0.7 ns below the extracted result on this design, and repairing against
       it cost over 10 CPU-minutes without reaching zero.
   * - DETAILED_ROUTE_ARGS
     - The stock arguments with -no_pin_access, so that detailed routing takes the pin access that global routing
       computed (about 80 CPU-s). No cell is added between the two, because the incremental repair is skipped and
       no antenna diode has been needed.
   * - FILL_CELLS
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells.
   * - PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES
     - Empty, which skips the final report's IR drop analysis.
   * - POST_FINAL_REPORT_TCL
     - flow/final.tcl writes each corner's worst setup and hold slack (report_checks -scenes), because the stock
       report gives the worst of both corners only, and the worst setup slack from bb_early at each corner.
   * - NUM_CORES, OR_SEED
     - 1 and 1. One, two and four threads gave the same result, and one took the least CPU.

The constraints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Clock or port
     - Constraint
   * - ref_clk
     - 8 ns.
   * - fb_clk
     - 2.6 ns, because trims 0 to 31 run the divider from 1.57 to 6.10 GHz and forced codes can take fb_clk to
       381 MHz.
   * - clk
     - A -combinational generated clock of ref_clk on kq_clock_gate's AND gate, which the gated registers take as
       their clock.
   * - Derate
     - 5 % early and late on cells and nets.
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - 2.0 ns in and out (0.2 ns and 0 ns least), counted from the gated clock's mean arrival at the registers.
   * - bb_early
     - 2.4 ns after the falling edge of ref_clk at its pin (0.1 ns least), the detector's worst settling near its
       threshold. The detector takes the reference from the same buffer as ref_clk, not through the logic's tree.
   * - coarse, fine_t, trim, osc_en, bias_en
     - Settled within 4 ns (half a cycle) of the rising edge of ref_clk at its pin, 20 fF each.
   * - count
     - Synchronised by count_sync. Each bit reaches the first stage within 0.5 ns, one count at 2 GHz, so that a
       sample is a Johnson state next to the true one, and it has no hold check.
   * - Gray count, toggle
     - Synchronised by gray_sync and toggle_sync: within 2.6 ns of leaving their registers, no hold check.
   * - lor, rst_n
     - Within 8 ns of every register they set or clear (recovery), no removal check. lor falls while the gated
       clock is stopped, and the gate's enable pair synchronises the opening at least one and a half cycles later.
   * - lock, lol, cal_done, cal_fail, lor
     - No budget: they are levels.

Note that lor and rst_n cross between the clock domains outside kq_sync. They keep a bound instead of their hold
(removal) checks, which the clocks' arbitrary phase makes meaningless. Note also that with both corners in one
session the generated clock takes the fast corner's latency up to the gate at the slow corner, so the slack of the
paths that begin at a pin (bb_early, the codes, the register port) reads about 0.27 ns below a session with the slow
corner alone. The figures below keep that pessimism.

Results
~~~~~~~

The figures are from the flow bench at commit 3854005
(``signoff sim signoff/konquad.toml flow --out build/signoff/flow``), routed netlist with extracted wiring.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack
     - 0.0897 ns
     - 0.3781 ns
   * - Worst setup slack from bb_early
     - 0.9683 ns
     - 1.495 ns
   * - Worst hold slack
     - 0.1849 ns
     - 0.0751 ns

Detailed routing left no violation and the flow found no antenna violation. The logic is 6,158 cells (fill
excluded) of 79,870 µm², on a core of 158,700 µm² (50.3 % used) in a die of 189,400 µm². The files in flow/ are
run.py, config.mk, konquad_logic.sdc and the hooks that ORFS sources by name (make_tracks.tcl, fastroute.tcl,
post_cts.tcl, final.tcl). The power session's script is written by run.py into the run folder.

The bench took 11.7 CPU-minutes on one thread, with the speed ring at 13.54 CPU-s before it and 13.37 CPU-s after.
Clock tree synthesis with its two repairs took 173 CPU-s, global routing 95 CPU-s (75 of them pin access) and
detailed routing 329 CPU-s, and the rest about 105 CPU-s, the logic bench's activity run included. Before the
changes that The flow's CPU describes, the bench took 20.45 CPU-minutes (274 CPU-s in the tree, 102 in global and 742 in
detailed routing), and the stage before the last choice 12.95 CPU-minutes (457 CPU-s of detailed routing), so the
choices had cost about 7.5 CPU-minutes.

The logic draws 7.04 mW at 1.2 V and 25 °C with the typical Liberty on the final database and its extracted
wiring, at the switching activity of the logic bench's cold start at a middle lock code, from its first lock to the
end of its 128 held cycles (1.03 µs). The activity annotates 955 of the netlist's 20,664 pins, every register's
output and every port, and OpenSTA carries it through the combinational cells. The clock tree takes 3.35 mW of it
and the registers 3.07 mW, most of both the cells' internal power at each clock edge, against 0.62 mW for the
combinational cells. That is over the 1.5 mW that the architecture budgets for the logic, because every register
is clocked at 125 MHz in lock. Clock gating of the calibration's registers in lock was not tried.

The flow's CPU
~~~~~~~~~~~~~~

The flow bench first took 20.3 CPU-minutes of the CI run of commit 231166f, and most of it went to detailed routing.
Its first four passes took it from 1,040 violations to 2, both Metal3 spacing between the via stacks that join the
supply ring to the rails (1.36 µm from the die's edge) and the wires that leave the ref_clk and fb_clk pins. Those
two nets are roots of the clock tree, which routes its roots with double spacing (0.42 µm) by default. The
violations stayed through passes 5 to 18, and passes 5, 11, 16 and 19 (the stubborn-tile passes) took 73 to 84
CPU-s each on them. Pin access ran twice, about 80 CPU-s in global and again in detailed routing, and the second
timing repair after the tree took about 110 CPU-s, most of it on paths between the count synchroniser's fixed
0.19 ns and the 0.3 ns margin.

Each trial was one run of ``flow/run.py`` on one thread, with the settings of commit 74cffa6 changed on make's
command line, and its CPU is that of the whole run (activity and power included). The machine was shared with
other work during the trials (load average 4 to 8), so their CPU can be about 10 % high. Every trial left no
routing or antenna violation, and the logic drew 7.04 mW in each but flow5 (7.12 mW).

.. list-table::
   :header-rows: 1
   :widths: 10 26 8 14 14 14 14 10

   * - Run
     - Change
     - CPU-min
     - Tree, global, detailed route, CPU-s
     - Setup slack, slow and fast, ns
     - Hold slack, slow and fast, ns
     - bb_early setup slack, slow and fast, ns
     - Cells, cell area
   * - flow0
     - none
     - 21.67
     - 272, 116, 808
     - 0.1531, 0.3785
     - 0.1850, 0.0749
     - 0.9706, 1.492
     - 6,184, 80,265 µm²
   * - flow1
     - the tree's roots at normal spacing (CTS_ARGS with -apply_ndr none)
     - 15.44
     - 295, 100, 429
     - 0.1208, 0.3785
     - 0.1850, 0.0749
     - 0.9838, 1.504
     - 6,184, 80,265 µm²
   * - flow2
     - flow1, and detailed routing with -no_pin_access
     - 14.09
     - 284, 100, 354
     - 0.1208, 0.3785
     - 0.1850, 0.0749
     - 0.9838, 1.504
     - 6,184, 80,265 µm²
   * - flow3
     - flow1, and PLACE_DENSITY 0.50
     - 15.81
     - 340, 117, 367
     - 0.1736, 0.3827
     - 0.2659, 0.1097
     - 0.9206, 1.481
     - 6,278, 82,225 µm²
   * - flow4
     - flow2, and TNS_END_PERCENT 50 for both repairs
     - 13.43
     - 244, 108, 337
     - 0.0980, 0.3785
     - 0.1850, 0.0749
     - 0.9877, 1.506
     - 6,186, 80,267 µm²
   * - flow5
     - flow2, and MAX_ROUTING_LAYER Metal4
     - 20.97
     - 724, 102, 304
     - -0.0492, 0.3776
     - 0.2721, 0.1149
     - 1.032, 1.516
     - 6,346, 82,579 µm²
   * - flow6
     - flow2, and the second repair with -repair_tns 0
     - 12.29
     - 182, 108, 329
     - 0.0897, 0.3781
     - 0.1849, 0.0751
     - 0.9683, 1.495
     - 6,158, 79,872 µm²
   * - flow7
     - flow2, and the second repair with -repair_tns 50
     - 14.05
     - 287, 105, 330
     - 0.1208, 0.3785
     - 0.1850, 0.0749
     - 0.9838, 1.504
     - 6,184, 80,265 µm²

flow0 gave the figures of the CI run. At normal spacing on the roots (flow1) detailed routing ended after its
fourth pass (1,031, 173, 153 and 0 violations), and the worst setup slack at the slow corner fell by 0.032 ns,
because the roots' wiring changed the clock arrivals. Taking the pin access of global routing (flow2) gave the same
passes and the same figures. A lower placement density (flow3) saved 55 CPU-s of detailed routing but cost more in
the tree's repair and added 94 cells. Routing on Metal2 to Metal4 alone (flow5) more than doubled the repair and
missed setup. Repairing the worse half of the failing endpoints in both repairs (flow4) saved about 40 CPU-s at
0.023 ns of slack, and doing so in the second repair alone (flow7) changed nothing. The second repair on the worst path alone (flow6) took 9 CPU-s
instead of about 110, because legalising the first repair's buffers leaves the worst path only 0.04 ns below zero.

flow6's settings were kept (commits 932f59e, a20a27b and 3854005), because they took the least CPU and met every
flow row, with 0.090 ns of setup slack and 26 cells fewer. The bench at commit 3854005 gave the same figures as
flow6 in 11.7 CPU-minutes (Results). Runs of the tree's step alone on flow2's placement took 270 CPU-s as it was
(build/ctsC), 245 CPU-s with TNS_END_PERCENT 50 (ctsA) and 259 CPU-s with SKIP_LAST_GASP (ctsB), so the last
gasp of the repair was left on. Tracks of 0.48 µm in y on Metal1 made pin access see 317 unique cells instead of 88
and take longer, and were not tried further. The trials' folders are build/flow0 to build/flow7 and build/ctsA to
build/ctsC of the worktree they ran in.

Release 1.0: area and power by block
------------------------------------

Area by block
~~~~~~~~~~~~~

``scripts/area.py`` (functions in ``konquad/area.py``) counts the copies of each block from
``spice/konquad_analog.spice`` and ``spice/dco.spice``, so that four cml2cmos, four phase_buf and three
tspc_clkload are taken from the design. The drawn cells div2_scl and phase_buf are the bounding boxes of their
layouts from ``make layout`` (6,136.6 and 126.21 µm², as in the datasheet of release 0.3).

Every other block is estimated from its netlist as xschem writes it, flattened through dco_varunit and tspc_dff.
Each kit device is given the footprint that the kit's own KLayout PCell draws for it, from the rule values of the
kit's technology parameters (rules Cnt.a, Cnt.c, Cnt.d, Cnt.f, Gat.c, Gat.d, NW.c, MIM.c, Sal.c, Sal.e and Rppd.b of
the SG13G2 layout rules).

.. list-table::
   :header-rows: 1

   * - Device
     - Footprint
   * - sg13_lv_nmos
     - x by (W/ng + 2 Gat.c), with x = 2 Cnt.c + (ng + 1) Cnt.a + ng (L + 2 Cnt.f) along the channel
   * - sg13_lv_pmos
     - (x + 2 NW.c) by (W/ng + 2 NW.c)
   * - MOS varactor (dco_varunit, dco_prop)
     - as sg13_lv_nmos, with drain and source joined
   * - cap_cmim
     - (w + 2 MIM.c) by (l + 2 MIM.c)
   * - rppd, no bends
     - (w + 2 Sal.c) by (l + 2 (Sal.e + Cnt.a + Cnt.d + Rppd.b))
   * - sg13g2_dfrbp_1 (in bbpd)
     - its LEF size, 13.92 x 3.78 µm, placed as it is
   * - cparasitic (wire estimates)
     - none

A finger narrower than its contact row (0.30 µm) moves its gate to Cnt.c + Gat.d from the contact, as the PCell does,
and the finger's active area is taken at the contact row's width. The footprints agree with the bounding boxes of
the kit's PCells generated in KLayout at nine transistor sizes, three capacitors and three resistors, exactly but for
a 0.15 µm varactor finger, where the PCell's grid rounding leaves 0.02 %. Six of them are typed into
``tests/test_area.py``. The script also reports each block's gate
area (W L m) and active area.

The same estimate, run on the schematics of the two drawn cells, gives device footprints of 2,231.7 µm² for
div2_scl and 62.1 µm² for phase_buf, against 6,136.6 and 126.2 µm² drawn, so the layouts take 2.75 and 2.03 times
their devices. The analog blocks (bias_cgm, the oscillator's cells and cml2cmos) take the divider's 2.75, because
they have its mix of mirrors, MIM capacitors, rppd resistors and tap rows. The inverter-like blocks (tspc_div16,
tspc_clkload, refbuf and bbpd) take the phase buffer's 2.03. The factors are recomputed from the layouts on every
run. dco_coarse is mostly MIM capacitor, which packs more densely than the divider's transistors, so its 7,920 µm²
is likely high.

The coil is a symmetric octagonal spiral of two turns on TopMetal2, with its crossing on TopMetal1 as the kit's
inductor2 PCell draws it: 15 µm wide, 2.1 µm apart, 122 µm inner and 186.2 µm outer diameter across flats. The
modified Wheeler formula of Mohan, Hershenson, Boyd and Lee (*Simple Accurate Expressions for Planar Spiral
Inductances*, IEEE Journal of Solid-State Circuits, 1999) gives 1.002 nH with the octagonal coefficients (2.25,
3.55), and their current-sheet formula 0.997 nH. At the default geometries of the kit's inductor PCells the Wheeler
formula gives 35.1 pH for one turn and 215 pH for two, against the 33.3 and 221.5 pH that the PCells carry as
their own estimates. The turns are 1,021 µm long (leads left out). At the kit's 0.011 Ohm per square for 3.0 µm of
TopMetal2 they have 0.75 Ohm at DC, and with the current confined to one skin depth (1.45 µm at 4 GHz) from the
surface, as in Yue and Wong (*Physical Modeling of Spiral Inductors on Silicon*, IEEE Transactions on Electron
Devices, 2000), 1.78 Ohm at 4 GHz. That is a conductor Q of 14.2, an upper bound, because substrate loss, eddy
currents and current crowding in the inner turn are not estimated. The pi model's Q of 10 (2.51 Ohm) lies below
it, but only an EM simulation of the drawn coil can show that the other losses fit in the difference. The width of
15 µm was chosen over 10 µm (48,700 µm² with its keep-out, conductor Q 10.5) to leave that margin. The coil's
shunt capacitance was not estimated.

The kit's inductor PCell blocks fill, active and PWell for 30 µm around the outer turn and marks that region as
IND, so no other part of the IP is placed within it. The coil's footprint is the square of 246.2 µm that holds the
keep-out's octagon, 60,614 µm².

The logic's cell and core area come from the flow's figures through ``--logic FILE`` (lines ``cell_area_um2 = X``
and ``core_area_um2 = Y``). Without that file the script prints the table with the logic's line waiting for the
flow and exits with an error, so ``make area`` fails until the flow's figures are passed with
``make area LOGIC=FILE``. The core area is the line that counts toward the IP.

Power by block at tt
~~~~~~~~~~~~~~~~~~~~

``benches/blocks/power.py`` builds its deck from ``spice/konquad_analog.spice`` itself. It renames the subcircuit
and puts each instance's vdd on the supply of its group, and an instance on vdd without a group, or a group whose
instance is missing, stops the bench. The lane samplers are on a supply of their own, as in the loop bench. The
band and fine code come from the oscillator's search and the trim from the divider's search, the functions that the
loop bench calls. The reference reaches ref_in through 50 Ohm with 50 ps edges from 12 ns, when the loop bench's
reference would start, and each supply is averaged over the three whole reference periods from 16 to 40 ns. The
three periods' sums were 14.8344, 14.8340 and 14.8330 mW. The run at tt held band 9, fine code 143 and trim 1, and
ran at 4003.39 MHz. The loop bench moves its fine code to the target from an open run before it closes, which
would give code 119 here. A run at code 118 ran at 3999.97 MHz and drew 14.8321 mW, 2 µW less, because the fine code
only moves the varactors' gates.

The sum of 14.83 mW is 0.02 mW under the loop bench's 14.85 mW in the CI run of commit 1c38de4. The loop bench
measures only its vdd, which feeds every block of konquad_analog, and leaves out vdd_lane, so both figures exclude
the lane samplers' own 0.38 mW and include the phase buffers' charge into the samplers' clock inputs and wires.
The loop bench averages its last 16 cycles in lock, with its fine code moving and dco_prop following the
detector's decisions, and it runs on signoff's netlist of the cells, where this bench runs open loop on the
netlists of ``make build``. The difference is within those.

The oscillator's 4.13 mW includes its tail's own bias diode. Block benches with other loads gave 2.85 mW for the
divider at trim 1 (div bench, extracted) and 7.78 to 7.95 mW for the converters with their phase buffers over the
quad bench's 20 seeds, against 2.83 and 7.64 mW here.

``make power`` took 2.00 CPU-minutes at tt (1.57 for the power deck, 0.31 for the oscillator's search and 0.11 for
the divider's), and about 2 minutes of wall time with at most two ngspice runs at a time. Two earlier runs of the
same deck took 1.81 and 1.94 CPU-minutes. The speed ring read 14.28 CPU-s on the machine that same hour, so the
bench is about 2.4 CPU-minutes at the speed of the machine that sets the CI budget. ``make area`` takes about a
second.

The averaging integrates the samples inside each period as they stand and interpolates only at the period's ends,
because ngspice writes an event's time twice. Its tests are in ``tests/test_power.py``. Neither target runs in CI.

Release 1.0: the release bars
-----------------------------

``signoff run signoff/divider.toml --release`` was run once on commit 1840a23, with four cores. It ended
``SIGNOFF PASS divider: 6 passed; not applicable: lef, rebuilt, goals``: DRC, LVS, extraction, div_hold at the three
corners and the planted fault layout_slip, with the divider's area of 6136.6 µm² and the phase buffer's of
126.21 µm².

``signoff run signoff/konquad.toml --release`` was run once on the same commit, before the flow bench landed, with
seven cores. It ended ``SIGNOFF FAIL konquad (not signed off): 2 passed; failed: spec``. 24 of the 28 rows passed,
and the three faults were caught. quad_error failed at 7.96 ps at tt (20 seeds from 1.47 to 7.96 ps, 15 over 3 ps),
and flow_setup, flow_hold and flow_violations failed because that commit had no flow bench. At the release bars an
open item fails, so the pending list does not carry a row through, and konquad can't be released while quad_error is
unmet. The flow rows are met in the CI run of commit 231166f. The release run was not repeated after the flow landed.

The trim floor at fast, hot corners
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - At ff, 1.14 V, 125 °C (ff_hot_low) and ff, 1.26 V, 125 °C (bcs) trim code 0 ran the divider at 2.061 and
       2.147 GHz, above the search's target, so the trim search set cal_fail and the loop would not lock.
     - The floor of 26 units was set while the converters loaded the divider more. With their input bias at 5 kOhm
       the divider runs faster, and its fastest case is fast and hot, not ff_cold, which the crossings had run
       only at low supply and before that change.
     - A floor of 20 units. The crossings judge the divider's search as the logic ends it, and run ff, 1.26 V,
       125 °C (ff_hot_high).

The search's end rule is the logic's: it fails when code 0 still runs above 2.0 GHz by more than one count of its
32-cycle window (2.0039 GHz), when code 31 runs below it by more than that, or when a code that it runs lies outside
the 1 to 3 GHz in which the count reads. ``div.find_trim`` raises on it, and ``python3 scripts/crossings.py --block
divider`` on commit 8cd05dd (extracted divider) found cal_fail at ff_hot_low and ff_hot_high and the search's codes
2, 2, 1 and 1 at ss_cold_low, ss_cold_high, ss_hot_bcs and ff_cold_wcs.

Code 0 must run below the target at the fastest case, and code 1, where trim resets and the search starts, above
the 1.15 GHz that the count needs at the slowest. Code 0 is measured only where code 1 is above the target, so it
may run slower than 1.15 GHz where code 1 is below it. Free-running frequencies at one code spread by a factor of 1.6
over the corners and crossings (1.332 to 2.147 GHz at code 0 with the floor of 26), more than the 1.74 between
1.15 and 2.0 GHz leaves for margins if one code had to meet both ends. Floors of 18 to 21 units were tried on the
extracted netlist with the floor's multiplier edited (scratch runs of ``div.free_running``):

.. list-table::
   :header-rows: 1

   * - Floor
     - Code 0 at ff, 1.26 V, 125 °C (GHz)
     - Code 1 at ss, 1.26 V, -40 °C (GHz)
     - Code 2 at tt (GHz)
   * - 18
     - 1.599
     - 1.310
     - 1.980
   * - 19
     - 1.670
     - 1.359
     - 2.029
   * - 20
     - 1.741
     - 1.410
     - 2.080
   * - 21
     - 1.811
     - 1.456
     - 2.132
   * - 26 (before)
     - 2.147
     - 1.696
     - 2.381

A segment's current passes its switch, whose drop degenerates the segment's units, so code 2 of a lower floor does
not run at code 1 of the old one: with 18 units code 2 gave 1.980 GHz at tt against the old code 1's 2.039 GHz.
20 units keeps code 0 13 % under the target at the fastest case and code 1 23 % over 1.15 GHz at the slowest, and
keeps code 2, the benches' fixed trim, at or above the old code 1 at tt, ss_hot and ff_cold. The drawn divider
(commit fc0da33, extracted layout) runs these codes (GHz, scratch runs of ``div.free_running``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 31
   * - tt
     - 1.262
     - 1.712
     - 2.080
     - 2.455
     - 4.660
   * - ss_hot
     - 1.279
     - 1.641
     - 1.909
     - 2.144
     - 3.795
   * - ff_cold
     - 1.370
     - 1.852
     - 2.253
     - 2.689
     - 6.048
   * - ss_cold_low
     - 1.007
     - 1.421
     - 1.758
     - 2.122
     - 4.710
   * - ss_cold_high
     - 1.024
     - 1.410
     - 1.734
     - 2.087
     - 5.022
   * - ff_hot_low
     - 1.673
     - 2.146
     - 2.482
     - 2.790
     - 4.691
   * - ff_hot_high
     - 1.741
     - 2.247
     - 2.642
     - 3.006
     - 5.135
   * - ss_hot_bcs
     - 1.378
     - 1.780
     - 2.057
     - 2.308
     - 4.021
   * - ff_cold_wcs
     - 1.225
     - 1.600
     - 1.939
     - 2.286
     - 5.804

The search lands on codes 2, 2 and 1 at tt, ss_hot and ff_cold and on codes 1 to 3 at the six crossings, without
cal_fail, and the divider holds 4.0 GHz at each (``python3 scripts/crossings.py`` on commit fc0da33,
doc/crossings.rst). The drawn floor takes four rows in place of six, and the cell is 79.08 x 75.00 µm against
79.08 x 77.60 µm. The fixed trim of the quad, settle and jitter benches moves from code 1 (34 units) to code 2
(36 units).

The quad bench over the 20 seeds at tt (``signoff sim signoff/konquad.toml quad --corner tt --samples 20``, extracted
divider and phase buffers):

.. list-table::
   :header-rows: 1

   * - Divider netlist
     - Worst of 20 (ps)
     - rms of 20 (ps)
   * - floor 26, trim 1 (commit baee4da)
     - 7.947
     - 4.763
   * - floor 18, trim 2, the old extracted netlist with the floor's multiplier edited
     - 8.035
     - 4.811
   * - floor 20, trim 2, the same
     - 7.991
     - 4.764
   * - floor 20, trim 2, the redrawn layout's netlist with its devices put back in the old order
     - 7.991
     - 4.763
   * - floor 20, trim 2, the redrawn layout's netlist as extracted
     - 8.305
     - 4.601

The kit draws each transistor's mismatch when ngspice expands it, so a seed gives a device the draws of its place in
the netlist. The redrawn trim mirror changes Magic's numbering, the joined netlist lists the divider's devices in
another order, and the same 20 seeds draw a new sample for the divider. The divider's device count is unchanged, so
the converters and phase buffers keep their draws. With the old order restored the 20 seeds give 7.991 ps worst
and 4.763 ps rms, against 7.947 and 4.763 ps before: each seed moves by up to 0.15 ps with the divider's current at
the fixed trim, and the worst seed (seed 7) by +0.044 ps. As extracted, the worst seed is seed 3 at 8.305 ps and the
rms is 4.601 ps, and the four spacings' sigmas are 2.83, 2.57, 3.86 and 3.22 ps against 2.96, 3.07, 3.65 and
3.41 ps before.

In the CI run of commit 0cd7c99 every other row holds where it held. The search now takes four steps at ss_hot
(codes 1, 2, 4 and 3) against two, and lock_time is 10.62, 11.26 and 10.11 µs at tt, ss_hot and ff_cold against
10.11 µs at each before (model driving the RTL). div_lock_high is 7.19, 6.06 and 6.81 GHz against 7.00, 6.62 and
7.75 GHz (div bench, extracted), because the search's codes run at 2.080, 1.909 and 1.852 GHz against 2.039, 2.099
and 2.213 GHz. The analog power is 14.90 mW in the loop bench against 14.84 mW (whole loop, schematic with the
divider and phase buffers extracted).

Relock near a rail
------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - From held code 70 with 64 LSB of drift toward the bottom rail (442 toward the top one) the relock ran
       into the rail, timed out after 8 µs and restarted the coarse search: 15.14, 16.16 and 15.14 µs at tt,
       ss_hot and ff_cold for the first such return.
     - Acquisition's step had a floor at the intermediate step (16 LSB) and the intermediate gear always stepped
       16 LSB. With the needed code under 8 LSB from the rail the early step was clipped there, the applied
       code's mean sat above the integrator, and the integrator ran to the rail and stayed.
     - Within the intermediate step of a rail both gears' proportional steps halve until they fit beside the
       rail, down to 1 LSB, with their integral steps halved alike. A turned slew leaves the far rail one count
       before the lock point and finishes at half the slew step.

The band search leaves a lock within about 110 LSB of the middle at tt (codes 146 to 366 in the model bench's cold
starts of the CI run of commit 0cd7c99) and the die's temperature moves the needed code by up to 77 LSB more, so held
codes 70 and 442 are ordinary, and 64 LSB of drift in an outage then leaves the needed code about 6 LSB from the rail.
The model bench's relock chains held codes 84 and 428, where it stays about 20 LSB away. Two chains now hold 70 and
442 and return every 0.5 ns across the period, toward the nearer rail and back, and the rows relock_near_rail and
relock_restarts judge them. On the logic of commit 4f87299 every return toward the rail from code 70 that ran
restarted the coarse search at each corner.

Attempts, each judged on the near-rail chains and on the chains at 84 and 428 around the fits of the CI run of commit
0cd7c99 (model.sweeps.run_sweeps in Icarus, scratch runs not kept), worst relock at tt, ss_hot and ff_cold:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Near-rail chains, µs
     - Chains at 84 and 428, µs
   * - Both steps of acquisition halved from the relock step (32 LSB) until the proportional one fits beside the
       rail, and both of the intermediate gear's from 16 LSB
     - 4.31, 4.26, 4.61
     - 5.86, 4.75, 4.77
   * - As above, the integral step halved once or twice less than the proportional one
     - 4.26 and 4.20, 4.26 and 4.40, 3.74 and 4.14
     - not run
   * - As the first, with 32-cycle windows in every gear of a relock
     - 4.20, 3.94, 3.99
     - 5.20, 5.26, 4.81
   * - Acquisition as built before down to 16 LSB from the rail, and both gears' steps halved only within it
     - 3.80, 4.19, 4.14
     - 3.39, 3.50, 3.32, unchanged
   * - As above, and a turned slew leaving the far rail two counts (1 ns) before the lock point for half the slew step
     - 3.62, 3.76, 3.56
     - 3.61, 3.77, 3.51
   * - As above, one count (0.5 ns) before the lock point (commit f5263d4)
     - 3.63, 3.56, 3.68
     - 3.43, 3.51, 3.31
   * - As above, with the halved integral steps registered, a cycle late
     - 3.81, 3.90, 4.00
     - 3.39, 3.62, 3.39
   * - As above, with the halving count and the halved gains registered ahead of the ramp, as built (commits 06cab60
       and 4da9908, the same figures)
     - 3.62, 3.68, 3.69
     - 3.46, 3.68, 3.33

Halving from the relock step cut the integral gain at 16 to 31 LSB from the rail, where the chains at 84 and 428 had
relocked, and slowed them. With the steps shrunk only within 16 LSB of the rail the integrator no longer sticks, but
the relock still took up to 4.19 µs. In a trace of the first return toward the rail from code 70 at tt (model driving
the RTL, same fit), the slew that turned to the far rail passed the lock point by 218 ps, and an early phase near the
bottom rail comes back only as fast as the needed code's distance from the rail allows (about 1.7 ps a cycle at 6
LSB), so acquisition spent 180 cycles on it and two more 64-cycle windows. Leaving the far rail one count before the
lock point at half the slew step (127 LSB, at least 63 LSB beside the drift) cut the overshoot to 89 ps in the same
trace. With two counts the longest slew of the near-rail chains took 0.86, 1.01 and 0.70 µs against 0.66, 0.78 and
0.52 µs with one, on returns with the drift away from the rail, where the half step runs slowest.

The flow bench on commit f5263d4 (signoff sim flow at tt) missed setup at the slow corner by 0.71 ns: the halving of
the integral step sat after the gain ramp, on the path from the ramp's registers through the integrator's sum and the
code's step to the code register, which had 0.09 ns of slack before. Registering the halved steps put each gear
change and ramp stage a cycle late and cost up to 0.31 µs near the rails. Registering the halving count, a cycle
behind the integrator, and halving the gain registers before the ramp still missed by 0.43 ns (commit 06cab60), because
the halving then led the ramp. The halved gains are now registers too, loaded with the count of the same cycle, so the
ramp reads registers as before, with the figures of commit 06cab60. The same
run found that global routing's antenna repair now adds a diode, and detailed routing stopped on its pin (DRT-0218)
because it took global routing's pin access, so detailed routing computes its own again.

In the CI run of commit 4da9908 (model driving the RTL, fitted at each corner) the near-rail chains relock within
3.62, 3.57 and 3.74 µs at tt, ss_hot and ff_cold, the whole sweep of 124 returns a corner within 3.62, 3.68 and
3.74 µs (3.39, 3.50 and 3.32 µs before, over 92 returns), and no relock restarts the coarse search. lock_time is
10.62, 11.78 and 10.11 µs against 10.62, 11.26 and 10.11 µs: the slowest cold start at ss_hot took 0.52 µs, about one
64-cycle window, longer. The flow keeps 0.126 ns of setup slack and 0.069 ns of hold slack with no violation, and the logic bench's 232
checks pass.

The held codes nearer the rails are not covered. Around the same fits, with the logic of commit f5263d4, chains at
held codes 66 and 446 with the case set of the chains at 84 and 428, where 64 LSB of drift leaves the needed code
about 2 LSB from the rail, relocked within 5.71 and 5.93 µs at tt and ss_hot, and at ff_cold a lock after a relock
reached code 0, which drops lock and restarts the coarse search (8.06 µs for the next return). The early phase then
comes back at 2 LSB, about 0.6 ps a cycle. This stands in signoff/pending (relock-held-codes). A needed code beyond
the band needs another band, which the relock never tries.

Claims narrowed after release 1.0
---------------------------------

The design, the datasheet and the SDC said more than the runs show in three places. Each now says what the runs
give, and this section keeps the figures.

The count outputs' load
~~~~~~~~~~~~~~~~~~~~~~~

Nothing gave a load for count0..count7, and the SDC named sg13g2_buf_4 as their driver, which reads as a buffered
output that may take a long route. They leave tspc_div16's flop output inverters (1.2 and 0.6 µm) unbuffered, and
count0, count4 and count5 also feed the fifth stage's majority gate, so a load on them is on the counter's one-clock
path. The loads that the project's runs give them are the TSPC block bench's at tt (``python3
benches/blocks/tspc.py``: one sg13g2_inv_1 input and 5 fF on each of count0..count6, an sg13g2_inv_2 and 10 fF on
count7) and, at tt, ss_hot and ff_cold, the whole-loop benches', with nothing on count0..count6 outside
konquad_analog and the detector and 15 fF on count7 inside it. A heavier load can make the chain miscount at the
slow corners, and no bench runs one. The design's Blocks and Ports tables and the SDC comment on the drivers now say
so.

The trim code's sense
~~~~~~~~~~~~~~~~~~~~~

The sign-convention table said that a higher trim code raises the divider's free-running frequency. Every segment
switch is one 1/0.13 device, so a larger segment drops more across its switch and its units lose more of their
current, and a carry that turns on one large segment in place of the smaller ones below it can lower the current.
Free-running frequency of I at every code, tt, extracted divider (scratch runs of ``div.free_running`` on commit
b1e960b, outside signoff, 2.6 CPU-minutes), in GHz:

.. list-table::
   :header-rows: 1

   * - Codes
     - +0
     - +1
     - +2
     - +3
     - +4
     - +5
     - +6
     - +7
   * - 0 to 7
     - 1.262
     - 1.712
     - 2.080
     - 2.455
     - 2.640
     - 2.927
     - 3.141
     - 3.343
   * - 8 to 15
     - 3.245
     - 3.431
     - 3.575
     - 3.717
     - 3.787
     - 3.904
     - 3.999
     - 4.095
   * - 16 to 23
     - 3.746
     - 3.867
     - 3.965
     - 4.063
     - 4.113
     - 4.198
     - 4.267
     - 4.339
   * - 24 to 31
     - 4.302
     - 4.371
     - 4.428
     - 4.487
     - 4.517
     - 4.570
     - 4.614
     - 4.660

Setting any one bit with the others held raises the frequency at every code. The carries into code 8, 16 and 24
lower it by 98, 349 and 37 MHz, and the divider's power with it (4.424 mW at code 7, 4.316 mW at code 8). Codes
0 to 3 match the table of the trim floor at fast, hot corners above. A code forced through register 6 therefore
steps down at those carries. The calibration's search climbs 1, 2, 4, 8 and 16 and bisects between the last two,
and it lands on codes 1 to 3 at every corner and crossing run, below the first of these carries. Only tt was run
here.

The detector's settling budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design, the datasheet and the SDC gave 2.33 ns as bb_early's worst settling near the threshold, which reads as
a bound. It is the worst of the runs in The detector's resolution, which place fb down to about 1e-22 s from the
threshold at tt, ss_hot and ff_cold. The retime flop resolves later the closer fb lies to the threshold, so a closer
offset settles later than 2.33 ns, and no other corner was run. The three now say what the 2.4 ns budget covers.

The fine LSB at slow, cold crossings
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - At ss, 1.14 V, -40 °C with worst-case passives (ss_cold_low) bands 7 and 8 overlapped by 21.2 %, and by
       25.7 % at 1.26 V (ss_cold_high), against 30 %. CI's bands run covers only tt, ss_hot and ff_cold, and the
       crossings run measured only the range's ends.
     - The varactor had its source and drain on the tank and its gate driven to vdd by the unit's inverter. It
       inverts only while vdd less the tank's voltage exceeds a threshold that the tank's own common mode (0.57 of
       vdd) raises through the body effect, so at slow transistors in the cold little of each cycle inverts. The
       LSB at 4.0 GHz fell to 101.7 kHz at ss_cold_low against 187.3 kHz at ff_hot_high, and the fine span fell
       under 1/0.7 of a band step, which does not shrink with it.
     - The pair takes the tank on its gates, and the unit drives its sources and drains to vss or vdd. Driven to
       vss, the tank's common mode inverts the channel with no body effect. The LSB at 4.0 GHz now spans 125.3 to
       175.8 kHz, and the smallest overlap is 34.4 % (ss_cold_low).

The crossings run now sweeps every band at each crossing (``bands.sweep``, one ngspice run at a time) and judges
the smallest overlap against osc_overlap's bound, and the oscillator's range and top step against osc_low,
osc_high and osc_fine_step, with the bounds read from the locked limits. On the release oscillator (commit e63bf2e,
``python3 scripts/crossings.py --block oscillator --block bands``, 8.2 CPU-minutes) it failed at ss_cold_low
(21.22 %) and ss_cold_high (25.71 %), and gave 48.1 to 64.2 % at the other four crossings. The range and the top
step were met at all six.

Attempts, in scratch runs of the osc bench's session deck (2 ns settle and 2 ns timed) on the netlists of commit
4c946db with dco_varunit and dco_prop replaced (schematic oscillator, extracted divider as its load), at the three
corners and six crossings. The LSB is band 8's span
over 511 codes (3.83 to 4.21 GHz over the runs), and the overlap is that of bands 7 and 8 at ss_cold_low. 43 CPU-minutes in all.

.. list-table::
   :header-rows: 1
   :widths: 40 24 12 24

   * - Pair
     - LSB at ss_cold_low, tt and ff_hot_high (kHz)
     - Spread
     - Overlap at ss_cold_low (%)
   * - release: NMOS 0.15/0.255, source and drain on the tank, gate from the inverter
     - 96.2, 136.8, 189.8
     - 1.97
     - 20.3
   * - PMOS 0.15/0.255, gate on the tank, source and drain on the inverter's output, well at vdd
     - 75.0, 102.8, 141.4
     - 1.89
     - -4.8
   * - NMOS 0.15/0.255, gate on the tank, source and drain on the control line
     - 145.5, 176.9, 205.5
     - 1.41
     - 46.4
   * - the same at lengths 0.20, 0.21 and 0.22 µm
     - 99.9 to 116.4, 123.1 to 142.7, 145.4 to 167.4
     - 1.44 to 1.46
     - 21.8, 27.7 and 32.9
   * - the same at 0.225 µm with the fixed cmim at 843 fF (as built, with the buffer)
     - 117.9, 144.9, 169.5
     - 1.44
     - 35.1
   * - the same at 0.23 µm with the fixed cmim at 839 fF
     - 122.4, 149.7, 175.3
     - 1.43
     - 37.3

The PMOS pair keeps one inverter and the sense, but its overdrive is vdd less the common mode, 0.43 of vdd, so it
spread the LSB almost as much. The NMOS pair with its gate on the tank takes the whole common mode as overdrive. In
full band sweeps at ss_cold_low the smallest overlap was 32.2, 34.5 and 37.1 % at 0.22, 0.225 and 0.23 µm. 0.225 µm
leaves 4.4 points over 30 % there, with a top step of 206 kHz at ff_hot_high against 250 kHz, and moves the tt LSB
at 4.0 GHz from 138.3 to 147.6 kHz. At 0.22 µm with the release's 817 fF fixed cmim, band 0 ran at 3.903 GHz at
ss_hot_bcs, so the fixed cmim went to 843 fF (23.65 µm a side).

This pair lowers its capacitance when its node is high, the opposite of the release pair, so the unit's own inverter
became a buffer of two on the oscillator supply, and dco_prop gained one inverter so that bb_prop high still lowers
the frequency. The first inverter is the release's, so each control line carries the same load as before (about
14 fF for a 16-LSB line at tt), and dco_prop's input is about 0.9 fF, within the 2 fF that the detector bench hangs on
bb_prop. Driving the pairs straight from the lines would have removed the inverters, and the 81 session runs of the
attempt at 0.225 µm then took 171 CPU-s against 308 CPU-s with the buffer, but the lines would have carried the logic's supply and ground onto
the varactors, so it was not taken.

LSB at 4.0 GHz and largest one-code step (``fine.measure``, the fine bench's method, scratch runs outside signoff on
commits e63bf2e and f05a166, schematic oscillator with the extracted divider as its load, 6.9 and 9.9 CPU-minutes
with other runs sharing the machine), in kHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB before
     - LSB now
     - Largest step before
     - Largest step now
   * - tt
     - 138.3
     - 147.6
     - 171.2
     - 175.6
   * - ss_hot
     - 124.0
     - 130.7
     - 143.7
     - 148.5
   * - ff_cold
     - 155.4
     - 166.8
     - 208.1
     - 208.7
   * - ss_cold_low
     - 101.7
     - 125.3
     - 121.1
     - 143.3
   * - ss_cold_high
     - 105.8
     - 140.8
     - 124.1
     - 155.0
   * - ff_hot_low
     - 178.5
     - 162.5
     - 232.0
     - 202.0
   * - ff_hot_high
     - 187.3
     - 166.2
     - 235.7
     - 205.2
   * - ss_hot_bcs
     - 126.4
     - 128.8
     - 175.7
     - 173.4
   * - ff_cold_wcs
     - 147.0
     - 175.8
     - 164.6
     - 187.9

The design had said that the LSB lies between 120 and 160 kHz at 4.0 GHz at every corner, which the release met at
the three corners alone. ``make power`` on commit f05a166 (2.50 CPU-minutes, band 9, fine code 183, trim 2) gives
4.115 mW for the oscillator's supply and 14.871 mW for the analog total, against 4.13 and 14.89 mW on commit
fc0da33. The range's margins at the crossings fell from 29 and 54 MHz to 26 and 41 MHz (band 0 at
ss_hot_bcs, band 15 at ff_cold_wcs, Crossings page).

CPU time of CI
--------------

Release 1.0: the CI run
~~~~~~~~~~~~~~~~~~~~~~~

The ``.ci/run`` of commit 231166f ran on a clean clone with an empty HOME and a copy of the plan's folder beside it, on
8 cores, with no other simulation on the machine. It took 110.4 CPU-minutes (109.4
user and 1.0 system) and 30 minutes of wall time. The speed ring read 12.63 CPU-s just before it and 12.70
CPU-s just after, against 17.0 on the machine that sets the budget, so the run is 147.8 to 148.6 CPU-minutes at
that machine's speed, over the 140 allowed. The flow bench took 20.3 CPU-minutes of it on one thread,
and the loop bench 21.2. The budget is missed by about 9 CPU-minutes at the reference speed, and the miss stands in
signoff/pending (ci-budget). The flow bench grew by 7.3 CPU-minutes when bb_early's last choices were added, most of
it in detailed routing (742 against 457 CPU-s), and the cuts of this release saved about 3.3. The cuts weighed and not
made below would save about 7 more, each at a change to a row's figures. The CI runs of the earlier releases met the
budget (107 to 128 CPU-minutes at the reference speed), so the flow bench's growth broke it, and it was not mended
before landing. The commit that records these figures, after the CI run, changes only documents, the lock plot and
the pending list's project rows, and CI was not rerun on it.

The flow bench was later brought down to 11.7 CPU-minutes at commit 3854005 (The flow's CPU), with the speed ring
at 13.37 to 13.54 CPU-s, which is 14.7 to 14.9 CPU-minutes at the reference speed against 27.2 to 27.3 in this run.
The CI run of commit 6f2b2e9 measured the whole run at 140.4 to 142.9 CPU-minutes at the reference speed, and the
budget was met after two more cuts (The budget mended).

Release 1.0: where the benches' CPU goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench was run once at tt with ``signoff sim signoff/konquad.toml BENCH --corner tt`` (divhold from
signoff/divider.toml) on the code of commit de76ffa, and the CPU time that konquad/spice.py writes beside each
ngspice run was summed by run folder. The cells are schematic except div2_scl and phase_buf, which are extracted.
The machine was shared with other work throughout (load average 4 to 7.6 on 8 cores), and the same deck cost up to
45 % more CPU late in the session than early in it, so the figures below compare parts of one bench run with each
other, and a cut is priced by the runs and simulated time that it removes. The loop bench was not run whole. Its
presets and open run were run by hand at tt with the cells of make build, and the part of its closed run before
the first reference edge is priced at the closed runs' cost per simulated ns.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Bench
     - CPU-min at tt
     - Where it goes, CPU-s
   * - loop
     - 4.1 fixed
     - open run of 21.5 ns 68.5, sign pair 41.2 (two runs of 16.1 ns), detector threshold 33.4 (four runs),
       oscillator search 27.8 (five runs), divider trim 10.0 (two runs), and about 65 for the 19.7 ns of the closed
       run before the first reference edge. The 72 cycles were not run.
   * - tencycle
     - 6.66
     - closed run 248.3 (11.8 ns before the first edge and ten cycles), open run 58.6 (17.5 ns), detector 59.7
       (calibration and two aperture searches of three runs), oscillator search and bb_prop step 26.0 (six runs),
       divider trim 7.0 (two runs)
   * - spur
     - 3.22
     - tank run 164.8 (17 reference cycles), gains 18.7 (three runs), probe 9.4
   * - jitter
     - 2.22
     - kicked pair 81.7, clock path 30.3 (transient 22.2, noise 8.1), gains 14.0 (three runs), probe 4.3, held
       noise 3.0, and 0.16 CPU-min of model runs beside ngspice
   * - settle
     - 2.12
     - closed run 86.4 (120 cycles), oscillator search 21.3 (five runs), delay chain 13.2, bb_prop step 4.3, open
       run 2.1
   * - bands
     - 1.72
     - 32 runs of 1.5 + 1.5 ns, 2.7 to 4.5 each
   * - model
     - 1.41
     - detector 32.7 (four runs), divider 31.2 (two trim and three lock runs), oscillator 20.6 (five runs), and
       0.46 CPU-min of Icarus sweeps beside ngspice
   * - div
     - 1.58
     - lock search 72.0 (eight runs), trim ends 12.2 (two runs), trim search 10.3 (two runs)
   * - fine
     - 1.37
     - ten runs of 4 + 4 ns, 7.1 to 9.3 each
   * - quad
     - 3.89
     - 20 seeds of one 9 ns run, 9.7 to 12 each
   * - divhold
     - 1.33
     - three driven runs 63.3, trim search 16.7 (two runs)
   * - osc
     - 0.24
     - the deck's two 8 ns runs in one session (14.5 CPU-s, timed by hand with the run's own deck)

Every ngspice session costs about a second before its first time step, for the kit's models and the cells: 16
band ends run as 16 sessions took 73.7 CPU-s, and the same 16 in one session 54.8 CPU-s, side by side on the
machine. The closed runs, the judged windows, the kicked pair and the quad seeds hold most of the CPU, and they stay
as they are.

The faults cost what their rows' benches cost at every corner. band_slip reruns the osc deck (0.24 CPU-min a
corner), detector_slip the model bench (1.81 CPU-min at tt under the fault, 1.65 of it the fit, whose sweeps stop
early because the cases do not lock), logic_slip the logic bench once, and layout_slip the divider's LVS. The osc deck is the cheapest bench with a row that band_slip moves,
and the model bench the cheapest with a row of the model, so the faults stay aimed where they are.

Cuts of release 1.0
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Cut
     - Figures before and after
     - Saved
   * - The bands bench runs its 32 band ends in two ngspice sessions of 16, with the band and code lines driven
       from sources that are altered between runs (osc.run_sessions)
     - overlap_pct 47.9438 and 47.9460 % at tt, 34.3354 and 34.3352 % at ss_hot; band_step_max_mhz 38.712 and
       38.748 at tt, 41.025 and 41.029 at ss_hot; span_min_mhz 57.761 and 57.759 at tt, 47.740 and 47.741 at
       ss_hot; worst pair 7 throughout
     - 30 sessions a corner, about a quarter of the bench (128.4 and 106.5 CPU-s at ss_hot)
   * - Tencycle searches the threshold after an early decision in two runs of eight trials within 2.5 ps of the
       threshold after a late decision, aimed by that search's last miss, in place of three runs from the
       180 ps bracket. A threshold farther away takes the full search.
     - detector_memory_ps -0.093 and -0.093 at tt, 0.489 and 0.118 at ff_cold; block_threshold_ps 30.496 and
       22.159 unchanged
     - one 17-cycle detector run a corner (9.5 to 13 CPU-s)
   * - Tencycle's open run looks for the first feedback edge until 13 ns and reads the tank until 13.6 ns, in
       place of 16 and 16.6 ns (the run ends at 14.5 ns in place of 17.5)
     - code_correction -25 and -25 at tt, -57 and -57 at ff_cold; open_loop_mhz 4003.5072 and 4003.4949 at tt,
       4008.8372 and 4008.8225 at ff_cold; start_error_ps 11.768 and 11.768 at tt, 12.648 and 12.653 at ff_cold;
       step_error_pct 2.61 and 2.61 at tt, 2.10 and 2.03 at ff_cold; count_error 0 and wrong_sign 0 throughout
     - 3 ns of the whole transistor loop a corner (72.6 and 61.9 CPU-s for the two open runs side by side at tt)
   * - The divider bench takes the free-running frequency of an end trim from the trim search's own run where the
       search ran that code with the same deck
     - every figure unchanged at tt and ff_cold (free_ghz_trim0 1.62 at tt)
     - one 8 ns run at tt and ff_cold, where the search visits code 0 (4 to 5.4 CPU-s)
   * - The loop bench starts at the first feedback edge after 8 ns, as tencycle does, in place of the first after
       12 ns. At tt that edge comes at 11.8 ns, so the first reference edge comes a reference period earlier.
       The open run's code correction takes up the tank's last half LSB of settling after 8 ns.
     - lock_tt 0.617 and 0.530 ps, lock_tt_settled 0.117 and 0.217 ps, power 14.8454 and 14.8442 mW;
       start_error_ps 24.556 and 24.751, static_offset_ps 32.117 and 32.125, code_correction -24 and -24,
       tracking from cycle 15 and handoff ended at cycle 47 in both, prop_wrong_sign 0 in both
     - about 8 ns of the open run and 8 ns of the closed run before its first reference edge, about 0.8 CPU-min

The bands bench's sessions drive the code lines from their own sources, so its band ends read 1 to 12 ppm (tt) and
under 1.5 ppm (ss_hot) above runs with the lines tied to the rails. The moves of its figures are two orders below
what the short 1.5 ns settle already costs it (about 5 MHz on the band ends, 0.3 points on the overlap). The same
sessions were tried on the fine bench and moved its one-LSB steps by up to 2.2 kHz (1.3 %), because each kind of
deck has its own integration error, so the fine bench keeps one deck a run.

In tencycle's early search the full search had left the threshold after an early decision in a 0.97 ps bracket
at ff_cold, because its third run's trials all fell on one side, so the detector memory of 0.489 ps had that much
uncertainty. The search from the late one's bracket closes to 0.12 ps there, and its 0.118 ps lies inside the old
bracket. At tt both searches give the early threshold within 0.001 ps. The open run's shorter window reads the
open-loop frequency 12 to 15 kHz lower (a tenth of an LSB), which leaves the code correction, and the reference is
placed within 0.005 ps of where it was. The closed run then differs only by its own numerical spread: phase errors
by at most 0.03 ps, and the frequency changes read in half cycles by up to 36 kHz (the threshold for a correction
that counts is 20 kHz, and the changes are 100 kHz and more). static_offset_ps moved from 32.500 to 32.519 at tt
and from 21.059 to 21.111 at ff_cold, inside brackets of 3.45 and 4.39 ps.

The tencycle runs after the cuts met the machine's heaviest load, so their totals (8.46 CPU-min at tt against
6.66, 10.63 at ff_cold against 10.74) say more about the load than about the cuts: their closed runs, which did not
change, cost 44 % and 7 % more than before. The parts before the closed run took 148.8 CPU-s at tt against 151.3,
and 185.6 at ff_cold against 222.4, with one detector run fewer and 3 ns less of open run.

In all, the cuts take about 27 CPU-s a corner from bands, 20 to 25 from tencycle, 5 from div at two corners and
about 50 from the loop at tt, about 3.3 CPU-minutes of the whole run at this machine's speed.

The loop bench's start was run at tt before and after (``signoff sim signoff/konquad.toml loop --corner tt``, schematic
with the divider and phase buffers extracted). The 72-cycle run starts a period earlier and is a different run of the
same loop, so its figures move within their own spread: the largest error over the last 16 cycles and the net drift
stay far inside their 10 and 3 ps. The run after the cut took 20.82 CPU-minutes (0.52 for the open run, 19.06 for the
closed run) on a machine with little other load, and the one before it 35.25 on a machine shared with five other
runs, so the two totals do not price the cut.

Cuts that were weighed and not made, because they change a closed run's start or a row's figures for little CPU:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Cut
     - Would save, CPU-min here
     - What it changes
   * - Start tencycle's counter seven counts on, so that its first feedback edge comes just after 8 ns
     - about 1.2
     - tencycle's start, and every closed-run figure
   * - Tencycle's early search in one run within 1.2 ps
     - about 0.5
     - detector_memory_ps by 0.07 ps at tt
   * - The quad bench's edges from 5 ns at tt, where the spacings settle to 0.1 ps by 5 ns without mismatch
     - about 0.4
     - quad_error_ps by up to 0.06 ps over the 20 seeds (7.96 to 7.95 ps worst)
   * - The fine bench on 2 + 2 ns runs, as the searches
     - about 2
     - the one-LSB steps by about 1 %
   * - The fine bench in sessions
     - about 0.4
     - the one-LSB steps by up to 1.3 %
   * - A time-step limit of 50 or 100 ps in place of 20 ps in the detector runs, whose 8 ns cycles are mostly
       idle
     - about 3 (one search's CPU fell from 32 to 20 CPU-s)
     - the calibration's driver delay by 0.4 to 0.7 ps and the threshold by 0.07 to 0.3 ps at tt

The budget mended
~~~~~~~~~~~~~~~~~

The ``.ci/run`` of commit 6f2b2e9, with the flow's cuts (The flow's CPU) and the quadrature budget's scripts, ran on
a clean clone with an empty HOME and a copy of the plan's folder beside it, with no other work on the machine. It
ended green in 28 minutes and took 105.0 CPU-minutes (104.0 user and 1.0 system). The flow bench took 11.97
CPU-minutes of it against 20.3 before, but the loop bench took 23.15 against 21.2, and the speed ring read 12.71
CPU-s before the run and 12.49 and 12.61 after it, so the run was 140.4 to 142.9 CPU-minutes at the reference speed,
still over the 140 allowed. Two more cuts were made, each run once at tt with ``signoff sim``:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cut
     - Figures before (CI run of 6f2b2e9) and after
     - CPU at tt
   * - The fine bench's runs settle 2 ns, as its searches do, and still measure 4 ns. On 2 + 2 ns runs band 0 at
       code 0 gave fewer than the bench's 12 cycles, so the measured time stays.
     - osc_fine_step 171.664 and 171.604 kHz
     - 69.7 and 46.4 CPU-s
   * - The quad bench takes its edges from 5 ns at tt, where its spacings settle to 0.1 ps without mismatch, over four
       cycles in place of six
     - quad_error 1.47 to 7.96 ps and 1.46 to 7.95 ps over the 20 seeds, 15 over 3 ps in both
     - 3.21 (under CI's load) and 2.27 CPU-minutes

A longer time-step limit in the detector's runs was tried again and not kept. Tencycle at tt gave detector_memory_ps
of -0.109, -0.093, +0.164 and +0.167 ps and block_threshold_ps of 30.650, 30.496, 30.828 and 30.810 ps with limits of
10, 20, 30 and 50 ps, so the figures hold to 0.02 ps down to 20 ps and move by 0.26 ps above it, a quarter of the
row's allowance. The limit stays 20 ps.

The ``.ci/run`` of commit 227d2fb, with both cuts, ran the same way and ended green in 25 minutes: 539 tests
passed, signoff/divider.toml ended SIGNOFF PASS, signoff/konquad.toml SIGNOFF OPEN with 27 of 28 rows met and
quad_error on the pending list, and the four planted faults were caught. It took 90.9 CPU-minutes (89.9 user and 0.9
system). The speed ring read 12.68 CPU-s just before it and 12.57 and 12.51 CPU-s just after, so the run is 121.8 to
123.5 CPU-minutes at the reference speed, within the 140 allowed, and ci-budget left the pending list. Every bench
took less than in the run of 6f2b2e9, the cut ones by about what was priced (fine 2.39 against 3.46 CPU-minutes,
quad 2.29 against 3.21) and the others by 5 to 30 % with the same decks (loop 20.77 against 23.15, tencycle 14.11
against 16.85, spur 6.53 against 9.21, flow 10.75 against 11.97), so the two runs also differ by the machine's
speed under load, which the ring read idle does not see. On a machine 1.7 times slower than the reference the run
would take about 210 CPU-minutes, 105 minutes on 2 cores, under the 120-minute limit.

The trim floor's CI run
~~~~~~~~~~~~~~~~~~~~~~~

The ``.ci/run`` of commit 0cd7c99 (the trim floor at 20 units) ran on a clean clone with an empty HOME and a copy of
the plan's folder beside it. 45 short free-running runs of the divider (2.2 CPU-minutes on three cores) ran beside it,
and nothing else. It ended green in 24 minutes: 552 tests passed,
signoff/divider.toml ended SIGNOFF PASS, signoff/konquad.toml SIGNOFF OPEN with 27 of 28 rows met and quad_error on
the pending list, and the four planted faults were caught. It took 86.6 CPU-minutes (85.7 user and 0.9 system). The
speed ring read 12.38 CPU-s just before it and 12.41 CPU-s just after, so the run is 118.6 to 118.9 CPU-minutes at
the reference speed, within the 140 allowed.

The near-rail relock's CI run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``.ci/run`` of commit 4da9908 (the relock near a rail) ran on a clean clone with an empty HOME and a copy of the
plan's folder beside it, with nothing else running. It ended green in 26 minutes: 556 tests passed,
signoff/divider.toml ended SIGNOFF PASS, signoff/konquad.toml SIGNOFF OPEN with 29 of 30 rows met and quad_error on
the pending list, and the four planted faults were caught. It took 95.9 CPU-minutes (95.0 user and 0.9 system). The
speed ring read 12.38 CPU-s just before it and 12.34 CPU-s just after, so the run is 131.7 to 132.1 CPU-minutes at the
reference speed, within the 140 allowed, and on a machine 1.7 times slower about 224 CPU-minutes, 112 minutes on 2
cores. Against the run of commit 0cd7c99 (118.6 to 118.9) the flow bench grew to 13.78 CPU-minutes, because detailed
routing computes its own pin access again and the logic has 6,515 cells against 6,158, and the model bench to 5.86
CPU-minutes over its three corners with the 32 near-rail returns. Two earlier starts of this run were stopped and are
not counted: one on commit 06cab60, whose flow missed setup, and one on commit 4da9908 whose clone a stopped run
still wrote into.

The documents' CI run
~~~~~~~~~~~~~~~~~~~~~

The ``.ci/run`` of commit 7799324, which changed documents and one SDC comment after commit b1e960b, ran on a clean
clone with an empty HOME and ../shared beside it. It ended green in 38 minutes with the figures of the run above, and
took 136.9 CPU-minutes (135.6 user and 1.3 system). The speed ring read 16.70 CPU-s just before it and 13.76, 14.04
and 13.67 CPU-s idle after it, so the run is 139.4 CPU-minutes at the reference speed by the ring before and 165.8 to
170.3 by the rings after. The same benches took 94.4 CPU-minutes in the run of commit b1e960b with the ring at 12.29
and 12.68 CPU-s (126.6 to 130.6 at the reference speed), so the machine ran about 1.45 times slower during this run
than then, which the idle rings after it did not show.

The ``.ci/run`` of commit 00ed939, which added the paragraph above, ran the same way and ended green in 35 minutes
with the same figures. It took 124.1 CPU-minutes (122.9 user and 1.2 system). The ring read 15.21 CPU-s just before
it, 13.78 and 14.59 CPU-s during it (at 13 and 28 minutes) and 13.78 CPU-s after it, so the run is 138.7 to 153.0
CPU-minutes at the reference speed. The three runs of these benches on this machine took 94.4, 136.9 and 124.1
CPU-minutes, a spread of 1.45, while the ring moved by 1.36 at most, so the ring does not follow CI's CPU here
to better than about 15 %, and the budget of 140 is not shown met. It stands in signoff/pending (ci-cpu) until the
benches are cut.

The varactor's CI run
~~~~~~~~~~~~~~~~~~~~~

The ``.ci/run`` of commit 650e5f1 (the varactor with its gate on the tank, and its documents) ran on a clean clone
with an empty HOME and ../shared beside it. It ended green in 33 minutes: 566 tests, divider SIGNOFF PASS, konquad
SIGNOFF OPEN with 29 of 30 rows (quad_error at 8.31 ps, the same 20 figures as before, because the quad bench holds no
oscillator device), and the four faults caught. It took 117.7 CPU-minutes (116.7 user and 1.0 system), of which
ngspice took 89.0: the loop bench 26.2, tencycle 17.3, spur 8.9, jitter 7.6, settle 5.2, detector_slip 5.2, bands
5.0, model 3.8, div 3.6, fine 3.6 and quad 2.6. The speed ring read 12.35 CPU-s before it, 12.56 and 13.60 CPU-s
during it (at 11 and 23 minutes) and 12.65 CPU-s after it, so the run is 147.1 to 162.0 CPU-minutes at the
reference speed, over the 140 allowed. The four runs of the same benches on this machine since commit b1e960b took
94.4 to 136.9 CPU-minutes, and ngspice took 89.5 of 117.5 in the last one, so the varactor moved the benches' CPU by
under 1 %. The budget stays in signoff/pending (ci-cpu).

The ``.ci/run`` of commit dc9f301, which changed only documents and the name of a test's missing row after commit
650e5f1, ran the same way and ended green in 40 minutes with the same figures in every row. It took 142.7
CPU-minutes (141.5 user and 1.2 system), ngspice 107.0 of them, for the same simulations. The ring read 13.55 CPU-s
before it, 15.80 and 14.73 CPU-s during it and 14.81 CPU-s after it, so the run is 153.5 to 179.0 CPU-minutes at the
reference speed. The same work took 21 % more CPU than an hour earlier, while the ring moved by up to 28 %.

Against the run of commit 4da9908 the rows that the oscillator feeds moved as follows (tt, ss_hot, ff_cold):
osc_overlap 47.9, 34.3 and 60.3 % to 50.6, 37.8 and 61.8 %, osc_fine_step 171.2, 143.7 and 208.1 kHz to 175.6,
148.5 and 208.7 kHz, ref_spur -47.3, -48.1 and -46.2 dBc to -47.0, -48.2 and -46.0 dBc, jitter 0.65, 0.59 and
0.89 ps to 0.53, 0.55 and 0.80 ps, lock_time 10.62, 11.78 and 10.11 µs to 10.63, 12.30 and 9.60 µs, relock_time
3.62, 3.68 and 3.74 µs to 3.73, 3.86 and 3.99 µs, and lock_tt 0.58 to 0.20 ps. relock_time and relock_near_rail
at ff_cold now leave 8 ns, one reference cycle, under the 4 µs row. The slowest case is the near-rail chain's return
at 5.5 ns with 64 LSB of drift toward the bottom rail from held code 71: it spent 2.30 µs in acquisition against
1.28 µs before, and 0.64 µs in the intermediate gear against 1.36 µs, because acquisition against the rail now passes
its window two 64-cycle windows later (model bench, ``signoff sim`` at ff_cold on commit f05a166 and on commit
4c946db, the same figures as CI). The held codes nearer a rail than 70 and 442 stay in signoff/pending
(relock-held-codes).

Earlier releases
~~~~~~~~~~~~~~~~

The ``.ci/run`` of commit 1c38de4 ran on a clean clone with an empty HOME and a copy of the plan's folder beside
it, so signoff's lock check ran and passed. It exited 0: 364 tests passed, signoff/divider.toml ended SIGNOFF PASS,
and signoff/konquad.toml SIGNOFF OPEN, with 24 of its 28 items met and the four that failed (quad_error and the three
flow rows) on the pending list, and three of three faults caught there (band_slip, detector_slip, logic_slip; the
layout fault is caught by divider.toml's LVS). It took 87.9 CPU-minutes (87.1 user and 0.8 system, bash's times for
the shell's children) and 29 minutes of wall time on 8 cores. The speed ring read 13.93 CPU-s just before the run
and 12.84 and 12.41 CPU-s just after it (16.35, 20.44 and 18.19 CPU-s earlier that evening), so scaled by 17.0 over
the readings around it the run is 107 to 120 CPU-minutes at the review machine's speed, within the 160 allowed, and
the loop bench's 24.1 CPU-minutes are 29 to 33, within its 60. On a machine 1.7 times slower than the review's the
run would take 182 to 204 CPU-minutes, about 91 to 102 minutes on 2 cores, under the 120-minute limit. The ngspice time of each bench in this run, from
the CPU time that konquad/spice.py records beside each run: loop 24.2, tencycle 16.9 (5.1, 5.1 and 6.7 by the
bench's own count), spur 6.7, jitter 6.2, settle 4.6, bands 4.4, model 3.7, div 3.3, fine 3.2, quad 2.8 (20 seeds
at 8.4 CPU-s), divhold 2.4 and the faults' runs 3.3.

Against the run of commit a648d97 (252.6 CPU-minutes) the same code is about two and a half times cheaper, most of
it the machine: its ring read 23.45 to 31.85 CPU-s during that run. The two cuts of this release are the quad bench's
edges from 6 ns in place of 12 and tencycle's start after 8 ns in place of 16, both from the converters' shorter
input bias (the quad bench's start, above); the quad bench's 20 seeds took 11.5 to 16.3 CPU-s each in a
``signoff sim`` run of the same evening, against 41.8 to 48.8 in the a648d97 run.

The earlier CI run of this release, of commit 4e3fe2a, took 95.6 CPU-minutes and 28 minutes of wall time and
ended SIGNOFF FAIL on the model bench at ff_cold (the model's lock search, above), which also left the
detector_slip fault with nothing to catch; signoff/divider.toml ended SIGNOFF PASS.

The ``.ci/run`` of commit a648d97, with the clock path redesigned, ran on a clean clone with an empty HOME and a
copy of the plan's folder beside it, so signoff's lock check ran and passed. Its pytest run passed 359 tests and
signoff/divider.toml ended SIGNOFF PASS. Every konquad.toml bench other than the loop ended within about 35 minutes,
and every row met before was met again except the settle bench at ff_cold (see the clock path for matching, benches
at a fixed trim). Its loop bench took 63.8 CPU-minutes (lock_tt 0.55 ps, lock_tt_settled 0.30 ps, 14.47 mW, no wrong
proportional sign), and the whole run took 252.6 CPU-minutes (250.5 user and 2.1 system) and 83 minutes of wall time. It
ended SIGNOFF FAIL on signoff/konquad.toml on the settle bench at ff_cold alone, with four of four faults caught.
Scaled by the speed ring (23.45 and 31.85 CPU-s that afternoon) the run is 135 to 183 CPU-minutes at the review
machine's speed, so it may be over the 160 allowed. The loop bench (63.8 CPU-minutes) and the quad bench's later
edge window account for most of the growth. The quad bench's 20 seeds took 41.8 to 48.8 CPU-s
each, twice the release 0.3 figure, because the edges are taken from 12 ns instead of 5 ns. The crossings took 20.4
CPU-minutes beside it. The machine's speed ring read 23.45 CPU-s before that run and 31.85 CPU-s during its loop
bench.

The ``.ci/run`` of commit d732270, on a clean clone with nothing beside it and an empty HOME, took 197.7
CPU-minutes (196.1 user and 1.6 system, bash's times for the shell's children) and 56 minutes of wall time on 8
cores. It ended SIGNOFF PASS on signoff/divider.toml and SIGNOFF OPEN on signoff/konquad.toml, with every failed item
on the pending list and four of four faults caught. The loop bench, CI's longest serial path, took 43.5 CPU-minutes
and set the wall time.

The budget is 160 CPU-minutes at the speed of the machine of the release 0.3 review, whose ring of inverter stages
(the speed reference beside the plan) took 17.0 CPU-s. On the machine of this run the same ring read 31.38 CPU-s in
the morning and 22.65 and 24.55 CPU-s just after the run, so its speed moved by almost 40 % within the day. Scaled
by 17.0 over those readings the run is 107 to 148 CPU-minutes at the review machine's speed, within the 160 allowed
even at the fastest reading, and the loop bench 24 to 33. The per-bench budgets of the plan are set at the speed of
the slower release 0.3 machine, about 1.7 times the review machine's.

Each bench's cost in this CI run, in CPU-minutes on this machine, split into a fixed part (block runs, open runs and
the settling before the first reference edge) and the part a simulated reference cycle takes. The figures come from
the CPU time that konquad/spice.py records beside each ngspice run's log and from the benches' own cpu_minutes, and
the closed runs are split by simulated time.

.. list-table::
   :header-rows: 1
   :widths: 14 30 16 20 20

   * - Bench
     - Fixed part, tt
     - A reference cycle
     - Total at tt, ss_hot, ff_cold
     - Budget a corner (release 0.3)
   * - loop
     - 6.7: oscillator search 1.04, divider trim 0.48, detector threshold 1.10, sign pair 1.29, one open run 2.03,
       12 ns before the first edge 0.77
     - 0.51 (72 cycles)
     - 43.5 at tt
     - 60 at tt (64.9)
   * - tencycle
     - 6.9: search 1.12, trim 0.48, detector's two aperture searches 1.77, open run 2.00, 16 ns before the first
       edge about 1.5
     - about 0.56 (10 cycles)
     - 12.5, 11.6, 12.2
     - 12 (17.8 to 20.2)
   * - spur
     - 0.8 and the model's scan in one session
     - 0.33 of the tank run (15 periods judged)
     - 6.2, 5.7, 6.0
     - 5 (7.2 to 7.4)
   * - jitter
     - all of it: kicked pair 2.64, path 0.94, gains 0.45, probe 0.19, held noise 0.11, model runs
     - the noisy tracking run, 0.3 ms a cycle
     - 4.6, 4.9, 4.8
     - 5 (6.1 to 6.7)
   * - settle
     - 1.45: search 0.96 and prop 0.18 on 2 + 2 ns runs, delay chain 0.24, open 0.07
     - 0.019 (120 cycles)
     - 3.7, 3.6, 4.2
     - 4 (4.7 to 5.0)
   * - model
     - the fit, 2.6
     - the sweep, about 0.5 ms a cycle (about 122,000 cycles)
     - 3.4, 3.6, 3.0
     - 5 (4.2 to 5.3)
   * - logic
     - all of it
     -
     - 0.9 once
     - 1.5 (1.2)

The osc deck, bands, fine, div, quad and divhold benches print no CPU figure of their own, and their signoff sim
runs while this work was done gave about 0.6, 3.0 to 3.4, 2.3 to 2.7, 3, 5.4 and 2 CPU-minutes a corner. The
konquad faults took 203 s of wall time (band_slip reruns the osc deck at three corners, detector_slip the model
bench at three corners, logic_slip the logic bench), and the layout fault 11 s.

The cuts that paid for the loop and the faults, against the release 0.3 structure priced on this machine:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Cut
     - Saved, CPU-minutes here
   * - The start-up drift cured in dco_core (The start-up drift, above), so the loop starts after 12 ns in place of
       18 and tencycle after 16 in place of 36
     - about 1.5 at tt in the loop, 3.2 to 4.2 a corner in tencycle
   * - One open run in the loop, with the reference placed by scaling the first run's feedback edge to the
       corrected code, as tencycle already did, through one shared function
     - about 2.9
   * - The loop's proportional-sign pair on a fixed 5 ps step, as the osc bench, in place of a 2 ps limit
       (135.6 against 137.5 kHz at tt, the sign and size held)
     - about 2.4
   * - Every oscillator search and fit on 2 + 2 ns runs (osc.SHORT): loop, tencycle, settle and the model fit,
       within 1 % on the fine and proportional steps at tt and ss_hot (not compared at ff_cold). The absolute
       frequency moves by 0.6 to 4.7 MHz, most at ff_cold, so the loop and tencycle benches' code correction
       from their open run grew to -17, -7 and -39 LSB at tt, ss_hot and ff_cold
     - about 1 a corner in tencycle and settle, 0.8 in the loop, 0.4 in the model
   * - The spur bench's window of 15 periods starts one edge earlier, and the spur and jitter benches run their
       model scans of 8 fractions in one simulator session
     - about 0.6 a corner in spur, 0.3 in jitter
   * - The model harness reads signals as bit strings and writes at once, about 0.5 ms a cycle against 0.84
     - pays for the relock sweep's 92 returns a corner, which cost what 49 did

No row is run less widely: the loop keeps its 72 cycles and 8-cycle handoff stretches, and every corner, seed,
judged window and sweep case stays. Machines and loads differ: the same deck cost up to a third more CPU while
several benches shared the machine, so savings were priced within one run.

The figures below are from earlier releases.

The release 0.3 ``.ci/run`` on a clean clone of commit 004b30e (with the shared documents beside it and an empty HOME)
ran for 81 minutes of wall time and ended SIGNOFF FAIL on konquad.toml for one reason: lock_tt_settled, listed in
signoff/pending, was met in that run (0.68 ps), and signoff fails a pending row under which nothing fails. The row
was removed afterwards, and that change has not been through CI. divider.toml ended SIGNOFF PASS, and four of four
faults were caught (band_slip, detector_slip, logic_slip, and layout_slip by LVS). Because make stopped on the
failure, .ci/run did not print its CPU times, and it now prints them on any exit. The benches' own figures, in
CPU-minutes at tt, ss_hot and ff_cold: loop 64.9 at tt, tencycle 18.6, 17.8 and 20.2, spur 7.2, 7.4 and 7.2, jitter
6.1, 6.7 and 6.7, settle 5.0, 4.7 and 5.0, model 5.1, 5.3 and 4.2, div 3.1, 3.3 and 2.9, logic 1.2, in all about 202.
With the osc, bands, fine, quad and divhold benches, the faults (276 s of wall time), DRC, LVS, the layout build and
the tests, the whole run is estimated at about 260 CPU-minutes, over the 200 allowed, and stands in signoff/pending.
The same logic bench, whose code did not change, took 1.17 CPU-minutes against 0.97 in the release 0.2 CI, and one
free-running divider run of the same deck took 6.75 CPU-s late in the session against 5.05 early in it, so the machine
ran 20 to 35 % slower than for the release 0.2 measurement. The extracted netlists add about 2 % to a divider run,
and the divider configuration adds about 6 CPU-minutes. An earlier run, of commit 9184c2f, was stopped when the settle bench's
new miss showed, and its benches gave the same figures.

The second landing of release 0.2 (the handoff, the relock turn near a rail and the tencycle start) ran ``.ci/run`` whole
on a clean clone of commit 2a52e27, with the shared documents beside it and an empty HOME. It took 193.9 CPU-minutes
(192.5 user and 1.4 system, bash's times for the shell's children) and 62 minutes of wall time on 8 cores, within the
200 CPU-minutes, and ended SIGNOFF OPEN with three of three faults caught. The longer loop bench (72 cycles) sets the
wall time. The benches' own figures, in CPU-minutes at tt, ss_hot and ff_cold: loop 54.2 at tt, tencycle 14.6, 13.5
and 14.8, spur 5.3, 5.3 and 5.4, settle 3.9, 3.5 and 3.9, jitter 3.8, 3.7 and 3.8, model 3.2, 3.5 and 3.3, logic 1.0.
The faults took 279 s of wall time. The first .ci/run of this landing, on commit 4b46159, ended SIGNOFF FAIL on the
logic_slip fault's import error (Release 0.2: model and logic) after 70 minutes, and its benches' own figures ran
4 to 50 % higher than these while more of them shared the machine (the loop 56.4, the model 3.8 to 4.9), so a sum
of those figures had put the whole run at about 205 to 210 CPU-minutes before it was measured.

The figures below are from the first landing of release 0.2.

The whole ``.ci/run`` of release 0.2 on a clean clone (with the shared documents beside it and an empty HOME) took
161.5 CPU-minutes (160.4 user and 1.2 system, the shell's children as bash's times reports them, and the same from
/usr/bin/time) and 39.1 minutes of wall time on 8 cores, within the 200 CPU-minutes that a 2-core machine allows
against the 120-minute limit. It ended SIGNOFF OPEN with every failed item on the pending list.
The benches' own figures in that run, in CPU-minutes a corner at tt, ss_hot and ff_cold:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Budget of the plan
   * - loop
     - 31.6
     - 
     - 
     - 40 at tt
   * - tencycle
     - 13.8
     - 12.5
     - 13.9
     - 12
   * - spur
     - 5.6
     - 5.2
     - 5.4
     - 3
   * - jitter
     - 4.7
     - 4.7
     - 4.6
     - 8
   * - model
     - 3.6
     - 3.4
     - 3.4
     - 5
   * - settle
     - 3.0
     - 2.8
     - 3.2
     - 3
   * - div
     - 2.2
     - 2.1
     - 2.1
     - 3
   * - quad (20 seeds)
     - 5.4
     - 
     - 
     - 10 at tt
   * - logic
     - 0.7
     - 
     - 
     - 2 once

The osc deck, bands and fine benches print no CPU figure of their own, and their signoff sim runs while they were built gave
about 0.6, 3.6 and 2.6 CPU-minutes a corner. The faults reran osc at three corners, the model bench at three corners
(detector_slip) and the logic bench once, in 227 s of wall time. The tencycle and spur benches are over the plan's
budgets, which the jitter and model benches' savings cover. An earlier .ci/run of this release, whose detector fault
failed at once on an import error, took 179.5 CPU-minutes and 42.5 minutes, its loop bench alone 37.2 CPU-minutes against
31.6 in the final run. The cause of that difference was not looked into.

CPU time of the loop bench
--------------------------

Attempt 3 took 34.5 CPU-minutes and 30.8 minutes of wall time on this machine: about 2 minutes of block runs
(oscillator code search, divider trim, detector threshold and the proportional-sign pair, up to six ngspice runs at
once), two open-loop runs of 15.5 ns (1.5 minutes each, the second after a fine-code correction of -5 LSB), and
the closed loop of 40 reference cycles in 26.4 minutes, or 40 s a reference cycle for 488 transistors and
35 kit resistors and capacitors in konquad_analog, and 44 transistors in the four lane samplers. This is within the 40 minutes that the plan allows for the loop at tt.
The same bench under ``signoff run`` in ``.ci/run`` on a clean clone gave the same figures (hold error 6.915 ps,
power 7.9949 mW) in 35.4 CPU-minutes and 31.7 minutes of wall time, and the whole ``.ci/run`` took 31.8 minutes.
