Design notes
============

Each design failure met while building release 0.1 is recorded here with its cause and its fix. Figures are from
schematic simulations at tt unless a line says otherwise, and name the bench that made them.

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
