Crossings
=========

The corners in CI pair slow transistors with heat, low supply and worst-case passives (ss_hot), and fast
transistors with cold, high supply and best-case passives (ff_cold).
The crossings are the combinations of the specification's ranges that these two corners leave out: slow
transistors in the cold, fast transistors in the heat at low supply, and passives that move against the
transistors.
Each block's shortest bench was run once at every crossing on the schematic, outside CI, by ``make crossings``
(``python3 scripts/crossings.py``), with two ngspice runs at a time.
The figures below are from that one run, which took 16 CPU-minutes and 9 minutes of wall time.
It writes its figures to ``/tmp/konquad-run/crossings/crossings.csv``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors and bipolars
   * - ss_cold_low
     - ss
     - 1.14 V
     - -40 °C
     - wcs
   * - ss_cold_high
     - ss
     - 1.26 V
     - -40 °C
     - wcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 125 °C
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.14 V
     - 125 °C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.26 V
     - -40 °C
     - wcs

Benches
-------

Each block is simulated by the function of its own block bench that the table names, with the loads that the
block bench gives it.

.. list-table::
   :header-rows: 1

   * - Block
     - Runs
     - Pass when
   * - Oscillator
     - ``osc.run`` at band 0 with fine code 0, and at band 15 with fine codes 510 and 511, divider as the load
     - lowest frequency at most 3.90 GHz, highest at least 4.10 GHz, top step at most 250 kHz
   * - Divider
     - ``div.find_trim``, the calibration's five-step search with the oscillator stopped, then ``div.driven`` at
       4.0 GHz at the trim found
     - the search lands next to 2.0 GHz inside its range, and the divider holds lock at 4.0 GHz
   * - Detector
     - ``bbpd.run_calibration`` and ``bbpd.run_aperture`` (four runs)
     - the aperture search converges
   * - TSPC chain
     - ``tspc.run_sequence``, 40 clocks at 2 GHz from a legal state
     - no sequence error
   * - Clock path
     - ``clockpath.run``, four converters, phase buffers and lane samplers from a quadrature source at 0.9 V
       common mode and 0.45 V swing, no mismatch
     - quadrature error well inside 3 ps, which must also hold the mismatch share

Results
-------

Oscillator
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band 0, fine 0 (GHz)
     - Band 15, fine 511 (GHz)
     - Step from 510 to 511 (kHz)
   * - ss_cold_low
     - 3.604
     - 4.194
     - 134
   * - ss_cold_high
     - 3.613
     - 4.194
     - 130
   * - ff_hot_low
     - 3.776
     - 4.358
     - 227
   * - ss_hot_bcs
     - 3.866
     - 4.458
     - 177
   * - ff_cold_wcs
     - 3.573
     - 4.146
     - 160

The first run of the crossings, with the fixed tank capacitor at 0.81 pF, gave 3.900 GHz at band 0 in
ss_hot_bcs, which meets the 3.90 GHz limit by 0.1 MHz.
The fixed capacitor was raised to 0.85 pF, which lowers the range by 34 to 57 MHz and leaves 34 MHz of margin
at ss_hot_bcs and 46 MHz at ff_cold_wcs.
The table holds the run after that change.

Divider
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim found
     - Free-running at that trim (GHz)
     - Slowest code searched (GHz)
     - Lock at 4.0 GHz
   * - ss_cold_low
     - 10
     - 1.987
     - 1.881
     - held
   * - ss_cold_high
     - 8
     - 1.988
     - 1.988
     - held
   * - ff_hot_low
     - 1
     - 2.073
     - 2.073
     - held
   * - ss_hot_bcs
     - 17
     - 1.991
     - 1.947
     - held
   * - ff_cold_wcs
     - 5
     - 2.018
     - 1.870
     - held

Detector, TSPC chain and clock path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Detector aperture (ps)
     - TSPC sequence errors
     - fb_clk duty (%)
     - Quadrature error (ps)
     - ck0 duty (%)
   * - ss_cold_low
     - 36.0
     - 0
     - 50.6
     - 8.47
     - 39.1
   * - ss_cold_high
     - 27.2
     - 0
     - 50.5
     - 0.08
     - 51.8
   * - ff_hot_low
     - 26.3
     - 0
     - 50.4
     - 0.09
     - 49.9
   * - ss_hot_bcs
     - 36.1
     - 0
     - 50.6
     - 1.67
     - 43.5
   * - ff_cold_wcs
     - 18.7
     - 0
     - 50.3
     - 0.07
     - 53.6

Every aperture search converged to a bracket under 0.3 ps, and fb_clk ran at 125.0 MHz at every crossing.

Misses
------

The following cases miss and are open:

* Clock path at ss_cold_low. The quadrature error is 8.47 ps against the 3 ps limit, with ck0 at 39.1 % duty,
  before any mismatch. At ss_hot_bcs the error is 1.67 ps and the duty 43.5 %, which leaves less than the 1.5 ps
  that the mismatch share needs.
* Divider trim at ff_hot_low. Every trial of the search ran above 2.0 GHz, so it ended at code 1 (2.073 GHz) at
  the low end of its range. Code 0 was not measured, and the calibration sets cal_fail there unless code 0 runs
  at or below 2.0 GHz. The divider still held lock at 4.0 GHz at code 1.

The run above was made before the divider's loads and the clock path were resized for matching (cml2cmos,
phase_buf and div2_scl), and before the logic's trim search was changed to climb from code 1, so its divider and
clock-path rows describe the earlier cells. It has not been repeated since.
