Design notes
============

Each design failure met while building release 0.1 is recorded here with its cause and its fix, followed by the
bring-up of the closed loop. Figures are from schematic simulations at tt unless a line says otherwise, and name
the bench that made them.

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

CPU time of the loop bench
--------------------------

Attempt 3 took 34.5 CPU-minutes and 30.8 minutes of wall time on this machine: about 2 minutes of block runs
(oscillator code search, divider trim, detector threshold and the proportional-sign pair, up to six ngspice runs at
once), two open-loop runs of 15.5 ns (1.5 minutes each, the second after a fine-code correction of -5 LSB), and
the closed loop of 40 reference cycles in 26.4 minutes, or 40 s a reference cycle for 488 transistors and
35 kit resistors and capacitors in konquad_analog, and 44 transistors in the four lane samplers. This is within the 40 minutes that the plan allows for the loop at tt.
The same bench under ``signoff run`` in ``.ci/run`` on a clean clone gave the same figures (hold error 6.915 ps,
power 7.9949 mW) in 35.4 CPU-minutes and 31.7 minutes of wall time, and the whole ``.ci/run`` took 31.8 minutes.
