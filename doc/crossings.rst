Crossings
=========

The corners in CI pair slow transistors with heat, low supply and worst-case passives (ss_hot), and fast
transistors with cold, high supply and best-case passives (ff_cold).
The crossings are the combinations of the specification's ranges that these two corners leave out: slow
transistors in the cold, fast transistors in the heat at low supply, and passives that move against the
transistors.
Each block's shortest bench was run once at every crossing, outside CI, by ``make crossings``
(``python3 scripts/crossings.py``), with two ngspice runs at a time. The divider and the phase buffers are their
extracted layouts, the other cells their schematics.
The figures below are from the run made with the clock path redesigned for matching (the divider and phase
buffers resized and redrawn, the converter's inputs AC-coupled), which took 20.4 CPU-minutes and about 17 minutes of
wall time beside a CI run. It writes its figures to ``/tmp/konquad-run/crossings/crossings.csv``.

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
     - ``clockpath.run``, four converters, phase buffers and lane samplers with bias_cgm, from an ideal
       quadrature sine through 1 kΩ at 0.6 V common mode and 1.0 V swing a side (the drawn divider's levels at
       tt), edges taken from 12 ns, no mismatch
     - quadrature error well inside 3 ps
   * - Quadrature
     - ``quad.run``, the drawn divider driven at 4.0 GHz through the tank's impedance, the converters, TSPC
       loads, phase buffers and lane samplers, no mismatch, bench trim 1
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
     - 3.627
     - 4.228
     - 120
   * - ss_cold_high
     - 3.626
     - 4.218
     - 124
   * - ff_hot_low
     - 3.778
     - 4.360
     - 230
   * - ss_hot_bcs
     - 3.871
     - 4.464
     - 176
   * - ff_cold_wcs
     - 3.576
     - 4.153
     - 164

The fixed tank capacitor is 817 fF, 29 fF less than before, because the resized divider loads the tank with
57.6 fF a side more. The least margin is 29 MHz below 3.90 GHz at ss_hot_bcs and 53 MHz above 4.10 GHz at
ff_cold_wcs.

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
     - 2.105
     - 1.569
     - held
   * - ss_cold_high
     - 2
     - 1.874
     - 1.601
     - held
   * - ff_hot_low
     - 0
     - 1.876
     - 1.876
     - held
   * - ss_hot_bcs
     - 2
     - 1.950
     - 1.772
     - held
   * - ff_cold_wcs
     - 2
     - 2.075
     - 1.776
     - held

At ff_hot_low code 0 runs at 1.876 GHz and the search keeps it. The divider holds 4.0 GHz at that code.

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
     - 0.036
     - 0.051
     - 52.7 to 52.7
     - 0.006
     - 49.7
   * - ss_cold_high
     - 0.049
     - 0.058
     - 53.8 to 53.8
     - 0.004
     - 54.9
   * - ff_hot_low
     - 0.033
     - 0.021
     - 49.0 to 49.0
     - 0.010
     - 49.5
   * - ss_hot_bcs
     - 0.054
     - 0.042
     - 49.1 to 49.1
     - 0.002
     - 46.7
   * - ff_cold_wcs
     - 0.038
     - 0.064
     - 50.8 to 50.8
     - 0.002
     - 52.7

The quad bench meets 0.5 ps and 45 to 55 % at every crossing. The clock path bench's source has the drawn
divider's levels (it had the release 0.3 divider's 0.45 V of swing, with which ck stopped at ss_cold_low and
ss_hot_bcs), and its converters take their bias from bias_cgm as in the IP. Its edges are taken from 12 ns, because its source's amplitude ramp and the coupled
inputs still settle slowly at ss_cold_low (3.83 ps of spacing error measured from 3 ns, 0.15 ps from 6 ns, 0.006 ps
from 12 ns, scratch runs of ``clockpath.run`` outside signoff, extracted phase buffers). It
gives at most 0.010 ps at every crossing, and its ck0 duty of 46.7 to 54.9 % is a sine's, against 49.0 to 53.8 %
from the drawn divider in the quad bench. The table is from the run made after the converters' input bias was
shortened to 5 kOhm a gate (design notes, the quad bench's start), ``python3 scripts/crossings.py --block
clockpath --block quad``, which took 3.2 CPU-minutes of ngspice time. Before that change the same two blocks gave
0.029 to 0.110 ps and 48.8 to 54.7 % in the quad bench and at most 0.009 ps and 49.9 to 55.4 % in the clock path
bench. The other blocks' tables are from the whole run above.
