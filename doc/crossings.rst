Crossings
=========

The corners in CI pair slow transistors with heat, low supply and worst-case passives (ss_hot), and fast
transistors with cold, high supply and best-case passives (ff_cold).
The crossings are the combinations of the specification's ranges that these two corners leave out: slow
transistors in the cold, fast transistors in the heat at low and at high supply, and passives that move against the
transistors.
Each block's shortest bench was run once at every crossing, outside CI, by ``make crossings``
(``python3 scripts/crossings.py``), with two ngspice runs at a time. The divider and the phase buffers are their
extracted layouts, the other cells their schematics.
The figures below are from the run of commit f05a166, which took 18.0 CPU-minutes and 9.1 minutes of wall time
while other runs shared the machine. It writes its figures to ``/tmp/konquad-run/crossings/crossings.csv``, judges
the rows of the oscillator, the band overlap and the divider, and exits with an error when one of them is missed at
any crossing. The oscillator's bounds are those of osc_low, osc_high, osc_fine_step and osc_overlap, read from
``signoff/konquad.limits.toml``.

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
   * - ff_hot_high
     - ff
     - 1.26 V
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
   * - Bands
     - ``bands.sweep``, every band at fine codes 0 and 511 (1.5 ns settle, 1.5 ns timed), one run at a time,
       divider as the load
     - every pair of adjacent bands overlaps by at least 30 % of the wider band
   * - Divider
     - ``div.find_trim``, the calibration's own search (climbing from code 1, then bisecting) with the oscillator stopped, then ``div.driven`` at
       4.0 GHz at the trim found
     - the search ends as the logic's does without cal_fail (code 0 not above 2.0 GHz by more than one count,
       code 31 not below it, every code that it runs within the count's 1 to 3 GHz), and the divider holds lock at
       4.0 GHz at the code found
   * - Detector
     - ``bbpd.run_calibration`` and ``bbpd.run_aperture`` (four runs)
     - the aperture search converges
   * - TSPC chain
     - ``tspc.run_sequence``, 40 clocks at 2 GHz from a legal state
     - no sequence error
   * - Clock path
     - ``clockpath.run``, four converters, phase buffers and lane samplers with bias_cgm, from an ideal
       quadrature sine through 1 kΩ at 0.6 V common mode and 1.0 V swing a side (the drawn divider's levels at
       tt), edges taken from 12 ns, no mismatch
     - quadrature error well inside 3 ps
   * - Quadrature
     - ``quad.run``, the drawn divider driven at 4.0 GHz through the tank's impedance, the converters, TSPC
       loads, phase buffers and lane samplers, no mismatch, bench trim 2
     - quadrature error at most 0.5 ps, duty 45 to 55 % at every ck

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
     - 3.613
     - 4.224
     - 144
   * - ss_cold_high
     - 3.605
     - 4.213
     - 159
   * - ff_hot_low
     - 3.783
     - 4.358
     - 200
   * - ff_hot_high
     - 3.755
     - 4.321
     - 206
   * - ss_hot_bcs
     - 3.874
     - 4.472
     - 174
   * - ff_cold_wcs
     - 3.555
     - 4.141
     - 192

The fixed tank capacitor is 843 fF. The least margin is 26 MHz below 3.90 GHz at ss_hot_bcs and 41 MHz above
4.10 GHz at ff_cold_wcs.

Bands
~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Smallest overlap (%)
     - Pair
     - Largest band step (MHz)
     - Narrowest span (MHz)
   * - ss_cold_low
     - 34.4
     - 7 and 8
     - 41.8
     - 49.9
   * - ss_cold_high
     - 41.9
     - 7 and 8
     - 41.0
     - 55.5
   * - ff_hot_low
     - 59.0
     - 7 and 8
     - 36.6
     - 72.7
   * - ff_hot_high
     - 59.9
     - 7 and 8
     - 35.9
     - 73.2
   * - ss_hot_bcs
     - 48.1
     - 7 and 8
     - 39.7
     - 61.7
   * - ff_cold_wcs
     - 55.9
     - 11 and 12
     - 37.9
     - 67.0

The smallest overlap is at slow transistors in the cold, where the fine varactors' swing is smallest against a band
step that does not shrink with it (*Design notes*, the fine LSB at slow, cold crossings).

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
     - 3
     - 2.122
     - 1.421
     - held
   * - ss_cold_high
     - 3
     - 2.087
     - 1.410
     - held
   * - ff_hot_low
     - 1
     - 2.146
     - 1.673
     - held
   * - ff_hot_high
     - 1
     - 2.247
     - 1.741
     - held
   * - ss_hot_bcs
     - 2
     - 2.057
     - 1.780
     - held
   * - ff_cold_wcs
     - 2
     - 1.939
     - 1.600
     - held

The search lands on one of the two codes around 2.0 GHz at every crossing, and never sets cal_fail. Code 0 is
measured only where code 1 already runs above the target, at ff_hot_low (1.673 GHz) and ff_hot_high (1.741 GHz).
Elsewhere the slowest code searched is code 1, where the search starts, at 1.410 to 1.780 GHz, above the 1.15 GHz
that the count needs.

Detector and TSPC chain
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Detector aperture (ps)
     - Aperture bracket (ps)
     - TSPC sequence errors
     - fb_clk duty (%)
   * - ss_cold_low
     - 44.1
     - 0.31
     - 0
     - 50.6
   * - ss_cold_high
     - 32.9
     - 0.07
     - 0
     - 50.5
   * - ff_hot_low
     - 31.1
     - 0.26
     - 0
     - 50.4
   * - ff_hot_high
     - 26.8
     - 0.11
     - 0
     - 50.3
   * - ss_hot_bcs
     - 42.7
     - 0.32
     - 0
     - 50.6
   * - ff_cold_wcs
     - 22.6
     - 0.17
     - 0
     - 50.3

fb_clk ran at 125.0 MHz at every crossing.

Clock path and quadrature
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Quadrature error, quad bench (ps)
     - Divider's share (ps)
     - ck duty, quad bench (%)
     - Quadrature error, clock path bench (ps)
     - ck0 duty, clock path bench (%)
   * - ss_cold_low
     - 0.051
     - 0.054
     - 52.8 to 52.9
     - 0.006
     - 49.7
   * - ss_cold_high
     - 0.051
     - 0.063
     - 53.9 to 53.9
     - 0.004
     - 54.9
   * - ff_hot_low
     - 0.036
     - 0.023
     - 49.0 to 49.1
     - 0.010
     - 49.5
   * - ff_hot_high
     - 0.032
     - 0.027
     - 48.9 to 48.9
     - 0.009
     - 49.9
   * - ss_hot_bcs
     - 0.057
     - 0.043
     - 49.2 to 49.2
     - 0.002
     - 46.7
   * - ff_cold_wcs
     - 0.039
     - 0.070
     - 50.8 to 50.8
     - 0.002
     - 52.7

The quad bench meets 0.5 ps and 45 to 55 % at every crossing. The clock path bench's source has the drawn
divider's levels (0.6 V common mode and 1.0 V a side through 1 kOhm), and its converters take their bias from
bias_cgm as in the IP. Its edges are taken from 12 ns, because its source's amplitude ramp and the coupled inputs
still settle slowly at ss_cold_low (3.83 ps of spacing error measured from 3 ns, 0.15 ps from 6 ns, 0.006 ps from
12 ns, scratch runs of ``clockpath.run`` outside signoff, extracted phase buffers). Its ck0 duty of 46.7 to 54.9 %
is a sine's, against 48.9 to 53.9 % from the drawn divider in the quad bench.
