konquad datasheet
=================

konquad is a quadrature receive clock for a four-lane, 8 Gb/s-per-lane serial-link PHY on IHP SG13G2 at 1.2 V.
An integer-N bang-bang digital PLL locks a 4.000 GHz LC oscillator to a 125 MHz reference, and an
injection-locked source-coupled-logic divide-by-2 gives four 2.000 GHz phases to the lanes' quarter-rate samplers.
This is release 0.1: the analog top on transistors with the loop filter in the loop, at the typical corner. The
design is described in *konquad design*, and its failures and fixes in *Design notes*.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.2 V ±5 %
   * - Temperature
     - -40 to 125 °C (benches), only 25 °C run in this release
   * - Reference
     - 125 MHz CMOS
   * - Output
     - ck0, ck90, ck180, ck270 at 2.000 GHz, one lane sampler each
   * - Divide ratio
     - 32 (SCL divide-by-2, then TSPC divide-by-16)

Results
-------

Every figure is from the schematic at tt (process tt, 1.2 V, 25 °C), with the kit's junction areas and the
estimated wire loads in the cells. No block is drawn yet, so none comes from an extracted layout, and none comes
from the phase-domain model. ngspice's devices are silent in transient, so the closed-loop runs carry no random
jitter and no jitter figure is given.

.. list-table::
   :header-rows: 1
   :widths: 34 18 22 26

   * - Quantity
     - Specification
     - Result at tt
     - Run
   * - Largest phase error over the last 16 of 40 reference cycles, whole loop on transistors (lock_tt)
     - at most 10 ps
     - 6.9 ps (40 cycles, tracking from cycle 15)
     - loop bench, attempt 3 (see below)
   * - Supply power of the closed loop (power)
     - at most 90 mW (60 mW stretch)
     - 7.99 mW
     - loop bench, same run
   * - Frequency change from detector early to late, through refbuf, bbpd and dco_prop (prop_sign)
     - positive
     - +139.4 kHz (0 wrong signs)
     - propsign block bench (benches/blocks/propsign.py), the pair of runs that the loop bench repeats
   * - Oscillator range, band 0 fine 0 to band 15 fine 511
     - 3.90 to 4.10 GHz at every corner
     - 3.685 to 4.336 GHz
     - osc block bench (benches/blocks/osc.py)
   * - Band step, smallest band overlap
     - overlap at least 30 %
     - 30.5 to 44.8 MHz, 42.8 %
     - tuning runs of scripts/plots.py (doc/tuning_tt.csv)
   * - Fine step at 4.0 GHz (band 8) and at the top band
     - at most 250 kHz
     - 137 kHz, 172 kHz
     - same tuning runs
   * - Oscillator power and differential amplitude (band 8, code 256)
     - 
     - 4.04 mW, 1.01 V peak
     - osc block bench
   * - Divider free-running frequency over trim 0 to 31, and the calibrated trim
     - 
     - 1.37 to 2.54 GHz, trim 17 at 2.003 GHz
     - div block bench (benches/blocks/div.py)
   * - Divider lock under the tank's drive at trim 17
     - 3.90 to 4.10 GHz
     - held over the whole 2 to 8 GHz search
     - div block bench, driven decks (search bounds, not measured edges)
   * - Quadrature spacing error, clock path from an ideal quadrature source, no mismatch
     - at most 3 ps over 20 seeds
     - 0.05 to 0.10 ps
     - clockpath block bench (benches/blocks/clockpath.py)
   * - Detector threshold after the reference edge, and hysteresis
     - 
     - 28 ps, 4.8 ps
     - bbpd block bench, aperture runs (benches/blocks/bbpd.py)
   * - Divide-by-16: highest clock, recovery from the worst illegal state
     - 
     - 3.25 GHz, 13 clocks
     - tspc block bench (benches/blocks/tspc.py)

The block-bench figures were printed by each bench's main() at tt. The tuning runs and the oscillator figures
hold the divider as the tank's load; the divider figures hold four cml2cmos converters and their clock loads.

Not measured in this release
----------------------------

The corners (ss_hot and ff_cold), the mismatch run, the reference spur, random jitter and bandwidth, cold-start
lock and relock times, the model's agreement with the transistors, the logic's bench and timing, and the area.
Each is listed, with its reason, in signoff/pending.

Plots
-----

.. image:: tuning_tt.png

.. image:: lock_tt.png

Both are made by scripts/plots.py: the tuning curves from 32 osc bench runs at tt (``--tuning``), and the lock
transient from the closed-loop run's own files (``--loop FOLDER``).
