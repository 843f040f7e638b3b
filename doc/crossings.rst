Crossings
=========

The corners in CI pair slow transistors with heat, low supply and worst-case passives (ss_hot), and fast
transistors with cold, high supply and best-case passives (ff_cold).
The crossings are the combinations of the specification's ranges that these two corners leave out: slow
transistors in the cold, fast transistors in the heat at low supply, and passives that move against the
transistors.
Each block's shortest bench was run once at every crossing on the schematic, outside CI, by ``make crossings``
(``python3 scripts/crossings.py``), with two ngspice runs at a time.
The figures below are from the second such run, made with the cells of release 0.2 as they stand, which took about
14 minutes of wall time on a machine shared with other runs (its CPU time was not recorded). The first run, made
before the divider and the clock path were resized, took 16 CPU-minutes and 9 minutes of wall time.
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
     - ``div.find_trim``, the calibration's own search (climbing from code 1, then bisecting) with the oscillator stopped, then ``div.driven`` at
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
     - 246
   * - ss_hot_bcs
     - 3.866
     - 4.458
     - 177
   * - ff_cold_wcs
     - 3.573
     - 4.146
     - 161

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
     - 9
     - 1.975
     - 1.487
     - held
   * - ss_cold_high
     - 10
     - 2.015
     - 1.371
     - held
   * - ff_hot_low
     - 6
     - 1.980
     - 1.666
     - held
   * - ss_hot_bcs
     - 21
     - 1.995
     - 1.390
     - held
   * - ff_cold_wcs
     - 8
     - 1.998
     - 1.373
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
     - 3.88
     - 48.5
   * - ss_cold_high
     - 27.2
     - 0
     - 50.5
     - 0.09
     - 51.3
   * - ff_hot_low
     - 26.2
     - 0
     - 50.4
     - 0.01
     - 45.5
   * - ss_hot_bcs
     - 36.1
     - 0
     - 50.6
     - 1.81
     - 34.7
   * - ff_cold_wcs
     - 18.7
     - 0
     - 50.3
     - 0.01
     - 51.4

Every aperture search converged to a bracket under 0.3 ps, and fb_clk ran at 125.0 MHz at every crossing.

Misses
------

The following case misses and is open:

* Clock path at ss_cold_low. The quadrature error is 3.88 ps against the 3 ps limit, with ck0 at 48.5 % duty,
  before any mismatch. At ss_hot_bcs the error is 1.81 ps and ck0's duty 34.7 %, which leaves less than the 1.5 ps
  that the mismatch share needs.

In the first run, with the earlier cells and the earlier five-step trim search, the clock path gave 8.47 ps at
ss_cold_low, and at ff_hot_low every trial of the trim search ran above 2.0 GHz, so the calibration would have set
cal_fail. The resized divider is trimmable at every crossing (trim 6 at 1.98 GHz at ff_hot_low), and its slowest
searched code stays above 1.37 GHz, clear of the 1.15 GHz below which the count can alias.
