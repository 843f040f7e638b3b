quad_error, attempt 3: the kept converter biased apart, and the budget of the path
==================================================================================

Change
------

The release 0.3 converter takes its tail's gate from a 2/0.5 diode of its own fed by one 50 uA PMOS unit on vbp, so
no converter gate hangs on vbn, and the phase buffer was rebalanced to 51 % duty. At the crossings that converter
stopped at ss_cold_low, because the divider's outputs cross near 0.3 V and its tail left saturation, so its inputs
were AC-coupled through 75 fF cmim onto a bias of 0.7 of vdd, later 5 kOhm a gate.

Result
------

Over the 20 seeds at tt on the extracted divider and phase buffers quad_error was 1.44 to 8.89 ps with the diode
alone (16 of 20 over 3 ps), 1.51 to 7.92 ps with the AC-coupled inputs (15 of 20), and 1.47 to 7.96 ps with the
5 kOhm input bias (15 of 20, converter share 1.58 to 7.38 ps, CI run of commit 1c38de4). At ss_hot the same seeds
gave 1.96 to 10.85 ps (``make quad-ss-hot``). The row was missed.

Analysis
--------

The quadrature budget (``make quad-budget`` on commit f71c5ac, *Design notes*, the quadrature budget) runs the quad
bench without mismatch once for every kit device of the clock path, with its length 2 nm longer or its threshold
moved by its sigma. The table's root sum of squares agrees with 50 seeds within 12 % at tt and ss_hot (3.16 ps of
spacing sigma at tt against 2.97 to 3.57 ps). 2.5 ps at tt needs a spacing sigma of about 0.95 ps. The divider
takes 0.77 ps of it, which leaves 0.39 ps a path for the converter and phase buffer, against 2.16 ps in the release
path.

The length spread sets a floor. It is sigma 2 nm a transistor instance, and neither width, fingers nor multiplier
average it. Thirteen candidate converters and phase buffers were tabled and run over the 20 seeds on schematic.
The best by the table (C4 with pbA) gives 1.77 ps of spacing sigma predicted, and the best over the seeds (C1 with
pbA) 1.91 to 1.94 ps with 6.56 ps worst. The length terms alone of the best path and the divider give
sqrt(0.48² + 2 × 0.92²) = 1.39 ps of spacing sigma, 1.46 times the 0.95 ps that the row needs, with every
threshold, resistor and capacitor term taken to nothing: the output inverter's PMOS, the first inverter's PMOS and
the phase buffer's output PMOS of each path, and the divider's four load PMOS. Output stages at 0.18 um and a first
NMOS at 0.25 um moved the best candidate's spacing sigma by under 6 %, and wider divider pairs raised it.

quad_error is therefore out of reach untrimmed for this topology: an SCL divider's outputs converted to CMOS by
AC-coupled inverters and buffered in two stages into the lane samplers, on the kit's length spread. The row stays
printed as unmet with its best figure.
