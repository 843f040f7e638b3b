Design review
=============

The plan was checked before any design work by reviewers who had no part in it and had only the requirements and the plan, and they worked concrete cases through it by hand and with small phase models without simulating any circuit.
The plan was then fixed for each finding that held, before the design began.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 33 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - With two cycles of latency the tracking limit cycle is +++--- (period 6, not 4). A proportional step of 2 LSB at 150 kHz gives -40.7 dBc at fref/6, and -37 to -38.5 dBc when 4.000 GHz falls between codes, yet a spur bench driven by a toggle pattern would pass.
     - serious
     - The tracking gear's proportional path is a separate 1-LSB varactor pair (dco_prop), driven by the retime flop half a cycle after the decision. The integral gain is 1/32, fine_t follows the bb_early register with no further stage, and the LSB at 4.0 GHz is held to 120 to 160 kHz at every corner. dco_prop and the retime flop are built in this release.
     - Spur bench (ref_spur), driven by the model's noiseless tracking sequence at its worst integrator fraction, and the model's limit-cycle run. Both come in release 0.2.
   * - DR2
     - An acquisition step of 128 LSB plus the residual of the coarse search (up to 166 LSB at ss_hot) reaches a rail and biases the integrator by 25 to 40 LSB. A direct shift to a step of 2 LSB then walks the phase by up to 3 ns, and 59 to 76 of 100 modelled cold starts slipped or never locked.
     - serious
     - The acquisition step is 64 LSB, which keeps the step and the residual inside the code range. An intermediate gear (16 LSB, integral 1/4) is added, a gear shifts only on a balanced 64-cycle window with the integrator span within 24 LSB, and the integrator is reloaded at each shift. As built, the reload is the integrator's own mean over the window, because the mean applied code carries the proportional steps of an unbalanced window.
     - Model bench (lock_time) over lock codes 84 to 428, in release 0.2.
   * - DR3
     - On relock from held codes the acquisition integrator winds about 230 LSB during the slew, and a direct gear shift inherits the error. Of the return phases, 34 to 40% take over 4 µs (worst 7.2 to 7.8 µs), and loss of lock can fire during the slew and restart the coarse search.
     - serious
     - Relock runs the acquisition and intermediate gears with the integral gain at zero, because the held integrator already holds the frequency. LOR drops lock, and loss of lock is armed only after lock has been declared.
     - Model bench (relock_time) over return phases across 8 ns, in release 0.2.
   * - DR4
     - A 150 kHz LSB needs a swing of 0.24 fF per varactor, but the smallest rfmode=1 sg13_lv_nmos has about 0.8 fF of gate capacitance, because the rf model adds 0.48 µm of capacitance width. A 16-finger unit then gives 8.2 LSB instead of 16, and the bank is not monotonic at the segment boundary.
     - serious
     - The 1-LSB unit is sized from the kit model, and each 16-LSB unit is m = 16 copies of the 1-LSB cell. Both are built in this release (dco_varunit uses an rfmode=0 device, and dco_fine places it with m = 16).
     - Fine bench (osc_fine_step) at the top band at ff_cold and across the 15-to-16 boundary, in release 0.2.
   * - DR5
     - The whole transistor loop needs 37 to 42 reference cycles at about 52 s each, which is over 30 minutes a corner. The planned CI came to about 300 CPU-minutes with the faults.
     - serious
     - The whole loop runs at tt only (lock_tt), and each corner is held by the two-run form (settle and tencycle benches). The oscillator is split into short osc, bands and fine benches so that the band-slip fault reruns only osc, the model is split into model and jitter benches, and each bench has a CPU-minute budget.
     - CI time is recorded at each landing. The loop bench runs at tt in this release, and its CPU time is recorded in *Design notes*. The settle and tencycle benches come in release 0.2.
   * - DR6
     - The ck0 converter drives the loaded TSPC clock inverter while the other three are unloaded, so those draw more Miller charge and ck0 arrives 2 to 3 ps early on every seed. The quad bench had no TSPC chain to show it.
     - serious
     - Each converter's clock inverter carries a copy of the TSPC clock load, and the quad bench holds tspc_div16 on ck0 and the copies on the other three. The copies are built in this release as tspc_clkload on the ck90, ck180 and ck270 converters.
     - Quad bench (quad_error), on schematics in release 0.2 and on extracted layout in release 0.3.
   * - DR7
     - lor was synchronised into the ref_clk domain, which has no clock during an outage. lor then stays low and lock stays high while the reference is missing, and also at reset with no reference.
     - serious
     - lor is driven straight from the fb_clk watchdog flop, which resets to asserted, and lock is gated by it. The ref_clk domain keeps a sticky copy.
     - Logic bench (an outage, and reset with no reference), in release 0.2.
   * - DR8
     - A reference gap during calibration sent the loop to the relock path with osc_en low and a half-done trim or band, which ended at a rail or in a false cal_fail. A count window across the gap is off by up to ±8 counts.
     - serious
     - Before the first lock, LOR restarts the sequencer at bias settle once the reference has been back for 64 cycles, and a count window that saw LOR is discarded. LOR takes the relock path only after lock.
     - Logic bench (a reference gap inside each calibration step), in release 0.2.
   * - DR9
     - A stopped TSPC chain gives an increment of 0, which equals 16 mod 16. A dead divider then reads on target and the trim reports success.
     - minor
     - A toggle flop on fb_clk, synchronised into ref_clk, must change at least once every two reference cycles in each window. Otherwise the window is void and cal_fail is set.
     - Logic bench (a calibration that cannot succeed, with a stalled count), in release 0.2.
   * - DR10
     - The watchdog's toggle misses reference edges for fb_clk of 57 to 70 MHz. The count aliases below 1.0 GHz at the divider, which an extracted divider at ss_hot can reach in the first trim steps.
     - minor
     - The watchdog watches a 2-bit Gray counter of ref_clk. The divider must run above 1.15 GHz at every trim code that the search can visit at ss_hot, extracted.
     - Logic bench at 72 MHz fb_clk, in release 0.2. Free-running sweep of the div bench at ss_hot on extracted layout, in release 0.3.
   * - DR11
     - A runt pulse when the reference returns can clock part of a pending integrator update and move the code by up to 256 LSB.
     - minor
     - The logic's ref_clk passes a clock gate that closes on LOR and opens after 8 good cycles, with its enable synchronised on the ungated clock. Case 3 of the second review changes how the gate closes.
     - Logic bench (a runt pulse on return), in release 0.2.
   * - DR12
     - quad_error has no corners key, so it appeared to need 20 seeds at each corner. signoff runs a row that has samples and no corners at the typical corner only (``signoff help spec``), so the figure is measured as it stands.
     - not a fault
     - The row is unchanged. Delay mismatch still grows at ss_hot, so the mismatch share of the 3 ps is also checked with 20 seeds at ss_hot outside CI, as a make target whose result is recorded.
     - Crossings run, with the corners in release 0.2.

Cases from a second review
--------------------------

A second review of the plan found six further cases, and each of them holds. Case 4 was closed in release 0.1 and the others in release 0.2.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 29 20 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The lock and loss-of-lock tests cannot see a large frequency error. A divider that drops out of injection lock and free-runs at 2.031 GHz gives fb_clk of 126.95 MHz, which beats with the reference once every 64 cycles. A 64-cycle window then holds 32 early decisions, and loss of lock (56 equal decisions or a rail) never fires.
     - serious
     - The count[7:0] frequency measurement keeps running in every gear. A gear exit and lock both require a window count error within ±1, and loss of lock is declared when consecutive windows exceed it.
     - Logic bench: the divider drops out of injection lock in tracking (1.5 % frequency error) and loss of lock must follow.
     - Built in release 0.2. The case passes.
   * - 2
     - Relock hangs in acquisition if the oscillator drifted during a reference outage. With the integral gain at zero, the ±64 LSB proportional path must average out a 30 LSB drift, so a window holds about 47 decisions of one sign (17 early of 64) and never passes the exit test of 24 to 40. Nothing reloads the integrator and there is no timeout.
     - serious
     - The acquisition integral gain is restored when a window after the phase slew fails the exit test, and the coarse search restarts after a timeout. Oscillator drift is added to the relock sweep.
     - Model bench (relock_time) with drift of up to ±64 LSB in the sweep, and the logic bench's relock sweep.
     - Built in release 0.2, with the relock path changed (see L2, L3 and the design notes). Met in the model bench at every corner.
   * - 3
     - The clock gate cannot close while the reference is stopped. Its enable passes two flops on the ungated ref_clk, which has no edges, so the gate stays open and a runt pulse on return reaches part of the logic.
     - serious
     - LOR clears both enable flops asynchronously, and only the opening is synchronised.
     - Logic bench: a runt pulse on return must not reach the gated clock.
     - Built in release 0.2. The case passes.
   * - 4
     - No row checked the sign of dco_prop, which is the tracking gear's only proportional path. An inverted bb_prop would give positive feedback on silicon while every row passed.
     - serious
     - The loop bench forces the detector early and then late on transistors (refbuf, bbpd and the oscillator with its fine codes fixed) and measures the signed change of oscillator frequency. The configuration carries the row prop_sign, with at most 0 wrong signs.
     - Loop bench (prop_sign) in this release. In release 0.2 the tencycle bench counts a wrong sign in wrong_sign, and the model takes this signed gain.
     - Fixed in this release.
   * - 5
     - Start-up deadlocks if bias_en resets low. With no bias the divider does not run and there is no fb_clk, so the watchdog never opens the clock gate and the sequencer never starts.
     - serious
     - bias_en resets high, with a reset trim code at which the divider oscillates. The model's fb_clk runs only while bias_en is high, and the cold-start test starts from reset.
     - Logic bench: start from reset with bias_en at its reset value, and the model bench's cold starts from reset.
     - Built in release 0.2. Both pass.
   * - 6
     - A loss of reference during a repeated coarse search relocks from a trial band. After the first lock the codes are held by the after-lock rule, and a band two steps too high can pass every gear and lock test at about 4.076 GHz.
     - serious
     - Codes are held and reused only from a completed lock, with a valid flag that loss of lock clears. Otherwise calibration restarts when the reference returns.
     - Logic bench: a LOR during a repeated coarse search must restart the calibration on return.
     - Built in release 0.2. The case passes, and the planted logic fault (the valid flag not cleared by a coarse search) is caught by it.

Review of the logic plan
------------------------

A reading of the revised Loop and Logic sections before the logic was built found eight more cases, each worked with a small noiseless phase-domain sketch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - From a 166 LSB residual the acquisition integrator overshoots to about 220 LSB above mid-scale and the applied code passes a rail at most start phases. A wrapping integrator then takes 12.9 µs to acquire, and one without anti-windup winds to +1044 LSB.
     - serious
     - The integrator saturates at 0 and 511. It first stopped integrating toward a rail while the applied code sat at it, as planned, but that stopped a relock near a rail from reaching the code it needed, so it now stops when its own level is at the rail, which with saturation still prevents wrap and windup.
     - Model bench (lock_time over lock codes 84 to 428, relock chains at held codes 84 and 428), the filter's Icarus testbench and the logic bench.
   * - L2
     - Relock from 4 ns spends a failed window across the slew and takes 4.19 µs.
     - serious
     - The slew ends at the first sign change of bb_early, and the windows start there. A slew still clipped at a near rail after 8 cycles turns to the far rail, because toward a near rail the phase can move only about 5 ps a cycle. Since R13 a sign change ends the slew only where the sampled count places fb_clk's rising edge within 2 ns of the reference edge, so the half-period change is passed wherever it comes.
     - Model bench (relock_time, with relock cases at held codes 84 and 428), logic bench relock sweep and its near-rail cases, the sequencer's Icarus testbench.
   * - L3
     - With zero intermediate integral after a drift of 8 LSB no window passes, and the loop sits until the timeout.
     - serious
     - The relock keeps integral gain after the slew: an acquisition stretch with a ramp from 8 LSB, then an intermediate ramp from 1/2 LSB to 1/4 LSB.
     - Model bench and logic bench, relock with drift of up to ±64 LSB.
   * - L4
     - After an outage the lock pin pulses high for 16 to 24 ns between lor falling and the first gated edge.
     - serious
     - lor clears the lock flop asynchronously, and only a new lock declaration sets it.
     - Logic bench: the lock pin through an outage and return.
   * - L5
     - A 1.5 LSB frequency step in tracking gives 64 equal decisions while the phase moves only 6 ps, and loss of lock then recalibrates.
     - minor
     - 56 equal decisions drop lock and relock from the held codes, while the rail and count-error criteria recalibrate.
     - Logic bench: a 1.5 LSB step in tracking.
   * - L6
     - The relock timeout restarts the coarse search with the valid flag still set, so a LOR during that search relocks from a trial band.
     - minor
     - A coarse search clears the valid flag when it starts.
     - Logic bench: the relock timeout followed by a LOR.
   * - L7
     - A 5-step binary trim search never measures code 0.
     - minor
     - The trim search now climbs from code 1 before it bisects, because at ff_cold its first binary trial (code 16) ran the divider at 3.18 GHz, where the count aliases. Code 0 is measured whenever code 1 is already above the target.
     - Logic bench: a calibration that cannot succeed, and the ff_cold and ss_hot trim tables.
   * - L8
     - The sticky LOR copy on the gated clock never sees lor high.
     - minor
     - The sticky copy is set asynchronously by lor.
     - Logic bench: an outage.

Review of release 0.1
---------------------

The landed loop was read as netlists and waveforms, and its lock was rerun from a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The tracking integral removes 1 LSB in 32 cycles and dco_prop covers ±0.5 LSB, so a code error e left at the shift walks the phase by about 4.3 e² ps. The transistor loop met lock_tt (6.9 ps) with its phase still climbing 0.23 ps a cycle at cycle 39, 1.4 LSB from the code that holds the frequency.
     - serious
     - The tracking gear starts with a step of 4 LSB on the code besides dco_prop and an integral gain of 1/2 LSB, and kq_handoff halves both every 16 cycles until the step is gone and the gain is 1/32 (64 cycles), so the phase and the code error left at the shift are both taken up. Lock waits for the end of that schedule. The transistor loop bench runs it with 8-cycle stretches for 72 cycles.
     - Settle bench (lock_settle 1.83, 2.10 and 0.93 ps and lock_settle_settled 1.07, 1.04 and 0.73 ps at tt, ss_hot and ff_cold, met), model bench (lock_hold_model, below 1 ps at every corner), loop bench (lock_tt 3.38 ps met, lock_tt_settled 3.90 ps missed because the detector repeats its last decision within about 4.8 ps of its threshold, listed in the pending list with four attempts).
   * - R2
     - At a fixed code the phase slope changed over the first 50 to 100 ns of the loop run, so the open-loop run that set the preset measured an oscillator that had not settled.
     - serious
     - The node is vbn, which the oscillator's start pulls by about 2.3 mV, now loaded by about 8 pF of divider mirror gates. Its time constant was not shortened. The loop bench reads the oscillator after 18 ns at tt, and the tencycle bench starts after 36 ns, because at ss_hot vbn and the tank's common mode recover with a time constant of about 10 ns. Listed as slow-bias-node. The cause was found in the review of release 0.3 (R10): dco_core's tail mirror moved vbn inside the bias loop, and the tail now has a diode of its own, so the loop bench starts after 12 ns and tencycle after 16 ns.
     - Loop bench (attempt 3 in the design notes), tencycle bench (starts after 36 ns, step_agreement 2.1, 12.3 and 3.1 % at tt, ss_hot and ff_cold).
   * - R3
     - The divider ran in its static regime, holding lock over the whole 2 to 8 GHz search, so the trim hardly mattered and no Adler fit could be made from search bounds.
     - serious
     - The divider was characterised as an injection-locked oscillator at tt (doc/divider_lock.png): the smallest drive dips at twice the free-running frequency at trims 0, 5 and 11, and the phase follows asin(detuning / 323 MHz) at 42 mV. The tank's 0.8 V is about 47 times the drive that holds 3.90 to 4.14 GHz. A weak injection that made the trim matter gave 6 to 18 ps of divider quadrature error over mismatch, so the static regime is kept and recorded in the design notes.
     - div bench at every corner, scripts/divider_plot.py (outside CI), model fit (lock range given as a lower bound where both search bounds hold).
   * - R4
     - CI took 32 CPU-minutes for one bench at one corner, and the planned benches at three corners with their faults came to about 210.
     - minor
     - The whole .ci/run is measured (CPU time of every child) and recorded in the design notes: 161.5 CPU-minutes and 39.1 minutes of wall time for release 0.2, faults included.
     - .ci/run, design notes.

Review of release 0.3
---------------------

The landed release was read as netlists and waveforms, and ``.ci/run`` was rerun on a clean clone. The model's relock sweep and the loop were rerun with cases that the benches do not use, ``make crossings`` was rerun on the release's cells, and the jitter bench's oscillator estimate was recomputed from its saved runs. R6 to R9 and R11 concern the clock path's matching. The clock path was redesigned after the review (design notes, the clock path for matching), and R6 stays open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R5
     - The detector repeats its last decision. On the bbpd block bench the threshold after a late decision lay 5.16 ps before the threshold after an early one at tt (6.16 ps at ss_hot, 2.92 ps at ff_cold), because the NAND SR latch loads early_n and late_n by a gate capacitance that depends on the state it holds. The tracking limit cycle moves the phase only 0.14 to 0.28 ps a cycle, so lock_settle_settled, met at every corner in release 0.2, was missed at ss_hot (3.76 ps) and ff_cold (3.21 ps), and lock_tt_settled was missed (3.62 ps) in a loop run whose handoff left the phase at +8 ps.
     - serious
     - Each StrongARM output drives an equal inverter pair, and the pair drives the latch, so the StrongARM sees the same load whatever the latch holds. The memory is now -0.09, -0.22 and +0.49 ps at tt, ss_hot and ff_cold. The project row detector_memory holds it within ±1 ps at every corner, the model's hysteresis is the measured one clamped at zero, and a row met in an earlier release fails CI when it is missed instead of returning to the pending list.
     - tencycle bench (detector_memory, from the two aperture searches it already runs), settle bench (lock_settle_settled at every corner), loop bench (lock_tt_settled).
   * - R6
     - quad_error is 11.84 ps, the worst of the 20 fixed seeds on the extracted divider and phase buffers at tt, with a converter share of up to 9.84 ps and a divider share of up to 6.04 ps, while the IP takes 9.8 mW of its 90 mW. Uniform scaling by k divides each seed's error by the square root of k, so 2.5 ps would need k of about 22 and about 100 mW.
     - serious
     - The divider was resized from its measured shares and redrawn symmetric, which took the systematic error from 1.58 to 0.03 ps and the divider's share from 3.81 to 1.32 ps rms. Two rounds of converter design, one staying differential up to a mirror and ten further variants, were each worse than the release 0.3 converter, because every one takes 170 to 240 ps to convert and its stages turn drive mismatch into delay over that time. quad_error is 1.47 to 7.96 ps at tt (CI run of commit 1c38de4) and 1.96 to 10.85 ps at ss_hot (``make quad-ss-hot``), and stays in signoff/pending with the analysis. Open.
     - quad bench (quad_error), and a 20-seed run at ss_hot outside CI.
   * - R7
     - The clock path has systematic errors at the crossings: 3.79 ps before any mismatch at ss_cold_low and a ck0 duty of 35.0 % at ss_hot_bcs (45.3 % at ff_hot_low) with the release 0.3 cells. The recorded crossings predate the drawn divider.
     - serious
     - The crossings now run the quad bench on the drawn divider and phase buffers without mismatch, and record its error and each phase's duty (doc/crossings.rst). The phase buffer, whose first resize ran ck at 79 to 94 % duty, was rebalanced to 52 to 54 % for a 50 % input at every corner and crossing. The converter stopped at ss_cold_low on the resized divider, whose outputs cross near 0.3 V, and its inputs are now AC-coupled onto 0.7 of vdd. The converters' input bias was later shortened to 5 kOhm a gate so that it recovers from the start in about 1 ns. At the five crossings the quad bench without mismatch then gives 0.033 to 0.054 ps and 49.0 to 53.8 % duty, and the clock path bench, whose ideal source now has the drawn divider's levels and whose converters take their bias from bias_cgm, gives at most 0.010 ps (``python3 scripts/crossings.py --block clockpath --block quad``). Closed.
     - ``make crossings``, recorded in doc/crossings.rst.
   * - R8
     - Scaling the divider's clocked tails and coupling capacitors by k adds about 9(k - 1) fF a side to the tank, and at the ff_cold_wcs crossing the top of the range has only about 65 fF a side of margin, so k of 22 would miss 4.10 GHz.
     - serious
     - The divider's clock input is 66.0 fF a side at 4 GHz against a budget of 80 fF, and dco_coarse's fixed capacitor came down from 846 to 817 fF, which takes out the added 57.6 fF a side across the tank. osc, bands and fine are met at every corner, and the osc bench at ss_hot_bcs and ff_cold_wcs gives 3.869 to 4.462 and 3.574 to 4.148 GHz (schematic).
     - osc, bands and fine benches, and the crossings with opposite passives.
   * - R9
     - The converter tails hang on vbn, and scaled by 10 to 20 they would add 4 to 8 pF to it, the load that slowed vbn in release 0.2.
     - serious
     - The converter's tail takes its gate from a 2/0.5 diode of the cell's own, fed by one 50 µA PMOS unit on vbp, so no converter gate hangs on vbn.
     - osc bench start-up, tencycle bench.
   * - R10
     - CI was over its budget: about 260 CPU-minutes on the machine of the release 0.3 run, the loop bench 64.9 of them at 10 minutes fixed and 0.75 a cycle, and the same code cost 1.7 times as much CPU there as on the review's machine. tencycle waited 36 ns for a start-up drift whose cause was never found.
     - serious
     - Each bench's fixed and per-cycle cost is measured and recorded in the design notes. The start-up drift came from dco_core's tail mirror, whose gate charge moved vbn inside the bias cell's constant-gm loop, and the tail now has a diode of its own fed from vbp, so the loop bench starts after 12 ns and tencycle after 16 ns. The loop places its reference from one open run, the proportional-sign pair and every oscillator search run on fixed short steps, and the spur and jitter benches run their model scans in one session. The loop keeps its 72 cycles and 8-cycle handoff stretches, and no row is run less widely.
     - ``.ci/run``'s own CPU times, scaled by the speed of the machine, in the design notes.
   * - R11
     - A divider whose currents grow faster than its fixed route loads runs faster at every trim, so at k of 6.1 trim 0 would run at about 2.2 GHz at tt and 2.47 GHz at ff_cold and the trim search would set cal_fail.
     - minor
     - The trim floor is 20 units, so code 0 runs below 2.0 GHz at every corner and crossing and code 1, where the search starts, above 1.15 GHz (design, Blocks, and F1). The range at one code is wider over the corners than the margins at its ends allow, so 2.0 GHz lies near the bottom of the range at every corner rather than at its middle.
     - div bench at every corner, and the divider's row of ``make crossings``.
   * - R12
     - model/fit.py imported the benches and ran block simulations itself, so the model depended on the benches it should only be fitted from.
     - minor
     - The block runs moved to benches/model_runs.py, which hands their figures to model/fit.py. The model package no longer imports a bench.
     - Structure; tests/test_fit.py.
   * - R13
     - Relock from held codes was slow for returns near the half period. At ss_hot, in the relock chain at held code 84, a return at 4.1 ns with -40 LSB of drift ended the slew after 2.5 cycles at the unstable crossing, acquisition took 3.84 µs, and lock came 5.36 µs after the return. With returns between 3.7 and 4.3 ns and drifts of up to 56 LSB the worst was 7.92 µs at tt and 7.41 µs at ff_cold. The sweep never returned within 0.5 ns of 4 ns but once.
     - serious
     - A sign change of bb_early ends the slew only where the count sampled at the same reference edges places fb_clk's rising edge within 2 ns (4 counts) of the reference edge. A change at the half period is passed, and the slew follows the new sign toward the nearer lock point. The relock sweep returns from 3 to 5 ns in 0.25 ns steps at held codes near both rails, with drift toward and away from each, and ends each rail's chain with returns aimed at the half period.
     - model bench (relock_time at every corner), the logic bench's relock_near_rail_crossing case, the sequencer's Icarus testbench.
   * - R14
     - The oscillator's 1 MHz phase noise is -94.3 dBc/Hz at tt with a 1/f³ corner of 341 MHz, about 25 dB above a Leeson estimate, because the flicker of bias_cgm reaches the tail unfiltered through the 84:1 mirror.
     - minor
     - The tail bias is to be filtered below about 50 kHz, with a bypass while the oscillator starts. For a later release, since jitter is met. The tail's own diode of R10 halved the mirror ratio, and the jitter bench gives -95.3 dBc/Hz and a corner of 266 MHz at tt (schematic, CI run of commit d732270).
     - jitter bench (rj_ps, osc_pn_1mhz_dbc).


Review after the clock-path redesign
------------------------------------

The landed tree of the clock-path redesign was read as netlists and waveforms, and ``.ci/run`` was rerun on a clean clone. The quad bench's 20 seeds were rerun with one kind of the kit's mismatch switched off at a time, and 50 seeds at tt gave quad_error 1.47 to 10.24 ps with spacing sigmas of 2.97 to 3.57 ps, so the fixed 20 seeds' 7.96 ps is not the tail. The model's relock sweep was rerun with three sets of return phases and drifts that the bench does not use, the loop was rerun from start errors of +40 and -43.5 ps, and the detector's memory was measured at the five crossings, all of which held. R15 to R18 concern the clock path's matching. The budget of the clock path that they call for was made after release 1.0 (design notes, the quadrature budget), and it shows quad_error out of reach for this topology, so they stay open for the rebuild of the clock path. R19 to R21 were answered in release 1.0.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R15
     - The kit's gate-length spread sets the quadrature error. It is sigma 2 nm a transistor instance, and neither width, fingers nor multiplier average it. Over the 20 fixed seeds at tt the spacing sigma was 3.29 ps with every mismatch term on, 2.84 ps with the length spread alone and 2.36 ps with every term but it (worst seeds 7.96, 7.51 and 5.76 ps). The budget of R6 scaled area, which lowers only the threshold term, so three attempts that spent area moved the worst seed from 11.84 to 7.96 ps and no further.
     - serious
     - The sensitivity table (``make quad-budget``) moves every kit device of the quad bench's path by 2 nm of length and by its threshold sigma, one at a time. Its root sum of squares agrees with 50 seeds within 12 % at tt (3.16 against 2.97 to 3.57 ps) and ss_hot (3.89 against 3.51 to 3.89 ps). The divider takes 0.77 ps of the 0.95 ps spacing sigma at tt, which leaves 0.39 ps a path, and the release path takes 2.16 ps. Candidate converters and phase buffers brought one path to 1.14 ps on schematic and the 20 seeds' spacing sigma from 3.35 to 1.91 ps, but their length terms alone, with the divider's, give 1.39 ps, so the row is out of reach for this topology. Open: quad_error stays in signoff/pending for the rebuild of the clock path, with its analysis.
     - ``make quad-budget`` on commit f71c5ac (the table and 50 seeds at tt and ss_hot), the candidates' tables and 20-seed runs (design notes, the quadrature budget), the quad bench in CI and ``make quad-ss-hot``.
   * - R16
     - The plan took the worst of 20 seeds as 2.4 sigma of one draw. With four independent paths the worst spacing of 20 seeds has a median of 2.6 sigma (2.1 to 3.2 from the 10th to the 90th percentile), and the same seeds ran 1.36 times larger at ss_hot (10.85 ps) than at tt. A spacing sigma of 1.0 ps at tt leaves the worst of 20 over 2.5 ps in 60 % of designs and about 3.4 ps at ss_hot.
     - serious
     - 2.5 ps at tt needs a spacing sigma of about 0.95 ps (0.67 ps a path), and the aim of 3 ps at ss_hot about 1.15 ps. The table was made at both corners. At ss_hot the divider alone takes 1.36 ps, 0.91 ps of it from its length terms. Open with R15.
     - ``make quad-budget`` at tt and ss_hot on commit f71c5ac, the quad bench at tt and ``make quad-ss-hot``.
   * - R17
     - Longer channels do not shrink the length term of a self-loaded stage. In a fanout-2 inverter chain at tt the rise took 38.3 ps at 0.13 µm and a PMOS 2 nm longer moved it 0.64 ps, and at 0.26 µm with widths doubled it took 103.9 ps and moved 0.61 ps. A PMOS's current moves 2.2 to 2.4 % for 2 nm at 0.13 µm, an NMOS's 2.0 % at Vgs 0.6 V and -0.3 % at 1.2 V, so s = 2 nm / L holds for neither.
     - serious
     - The plan's long edge-setting devices are dropped in favour of few PMOS-set edges, NMOS-set edges at full gate drive and a fast last edge into the sampler's fixed load, each stage budgeted from its measured shift. The table shows every PMOS-set edge at 0.13 µm moving through its drive and through its gate's capacitance on the stage before, and NMOS edges at full drive moving by their threshold alone. Candidates with two PMOS-set edges in place of three cut a path's length terms from 1.63 to 0.92 ps on schematic, and no candidate went lower. Open with R15.
     - The table and the candidates' tables (design notes, the quadrature budget).
   * - R18
     - The divider can't take long pairs or loads. Its loads (18/0.25) already move 0.6 %, and at 0.5 µm their current falls from 254 to 145 µA at equal width. 24/0.4 loads held the trim's top under 2.0 GHz at ss_hot, and a 0.2 µm regenerative pair stopped the ring at code 0. Alone it gives 0.64 to 3.77 ps at its outputs. A scratch run with the clocked tails at 9.75/0.26 gave 2.20 ps rms at the divider's outputs against 2.16 over 16 seeds, and 4 of 20 seeds no longer followed 4 GHz at trim 1.
     - serious
     - The table gives the divider's share at ck by device: at tt its loads' length 0.51 ps and threshold 0.31 ps, its evaluating pairs' threshold 0.38 ps, its holding pairs' 0.21 ps and its clocked tails' 0.18 ps, so the tails are not its main share. With both pairs twice as wide it follows 4 GHz only from trim 4, and its share moved from 0.73 to 0.74 ps, its length terms rising as its threshold terms fell. A longer tail needs a larger coupling capacitor. Open with R15.
     - The table at tt and ss_hot, and the div2_scl_pairs candidate's table and 20 seeds (design notes, the quadrature budget); div, osc and quad benches at every corner and the crossings.
   * - R19
     - The CI budget of 160 CPU-minutes at the reference speed does not fit the worst case that the plan names: 2 cores for 120 minutes on a machine 1.7 times slower than the reference allow 141. The landed run was 119 to 136 CPU-minutes at the reference speed before the flow, whose cost was never measured.
     - minor
     - The whole run stays within 140 CPU-minutes at the reference speed, the flow included and measured with its thread count set, and the quad budget target stays outside CI. The benches' CPU was priced part by part and cut where their fixed work allowed (design notes, CPU time of CI).
     - ``.ci/run``'s own CPU times, scaled by the speed reference read before and after the run, in the design notes.
   * - R20
     - fb_clk's range is wider than its constraint. Trims 0 to 31 run the divider from 1.572 to 6.096 GHz, so fb_clk can run from 98 to 381 MHz. Only the trim search's climbing order keeps calibration under 175 MHz, a re-centred range can make the search try code 16 at about 173 MHz, and forced codes with osc_en low run the chain to its own limit (203 MHz at tt).
     - minor
     - The flow constrains fb_clk at 2.6 ns (385 MHz) at its slow and fast corners.
     - flow bench (flow_setup, flow_hold).
   * - R21
     - The project's own pending row detector-resolution: near its threshold the StrongARM's output stalls at about 0.5 V for up to 4 ns when fb crosses during regeneration, and reaches the retime flop with under 0.3 ns to spare. The flop's margin was never measured.
     - minor
     - The settling of bb_early after the retime edge was measured at tt, ss_hot and ff_cold for fb edges bisected to within 1e-22 s of the threshold and scanned over ±0.2 ps, after an early and after a late decision. bb_early settles within 2.33 ns of the falling edge, which leaves at least 1.43 ns before the next rising edge less the register's setup, and the flop always ends on a full rail (design notes, the detector's resolution). The detector is unchanged. The flow gives bb_early that settling as its input delay (2.4 ns), and the logic takes it through one last choice before each register that it steers, with 0.97 ns of setup slack at the slow corner. The row is closed.
     - ``make detector-resolution`` (outside CI), and the flow bench (flow_setup, with bb_early at 2.4 ns).


Faults found after release 1.0
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - At ff, 125 °C, 1.14 and 1.26 V, trim code 0 ran at 2.061 and 2.147 GHz, so the trim search set cal_fail.
     - serious
     - Trim floor lowered from 26 to 20 units.
     - the divider's row of ``make crossings``, div bench.
   * - F2
     - Held code 70 or 442, 64 LSB of drift railward: relock hit the rail and restarted the coarse search.
     - serious
     - Gear steps halve to fit beside the rail; turned slews end at half step.
     - relock_near_rail, relock_restarts (model bench).
   * - F3
     - Documents implied a monotonic trim, gave count0..count7 no load, and read bb_early's 2.33 ns as a bound.
     - minor
     - Each claim narrowed to its runs.
     - tt trim sweep in the design notes; no check.
   * - F4
     - At ss, -40 °C, bands 7 and 8 overlapped by 21.2 % (1.14 V) and 25.7 % (1.26 V).
     - serious
     - Varactor gates on the tank, sources and drains driven by a buffer.
     - the bands row of ``make crossings``, bands bench.
