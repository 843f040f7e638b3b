# konquad

konquad 1.0 is a transistor-level quadrature receive clock for a four-lane, 8 Gb/s-per-lane serial-link PHY on IHP
SG13G2 at 1.2 V. An integer-N bang-bang digital PLL locks a 4.000 GHz LC oscillator to a 125 MHz reference
(N = 32). A source-coupled-logic divide-by-2, run injection-locked with its free-running frequency trimmed near
2.0 GHz, hands four 2.000 GHz phases (ck0, ck90, ck180, ck270) to the lanes' quarter-rate samplers, and a TSPC
divide-by-16 closes the loop. The logic biases the blocks, trims the divider, finds the oscillator's band, acquires
through three gears, declares lock, watches for loss of lock and of the reference, freezes the codes and relocks
from them.

Release 1.0 has every analog block on transistors, the divider and the phase buffers drawn in Magic and simulated
from their extracted layouts, the logic in SystemVerilog taken through the stock OpenROAD flow of the kit's
ihp-sg13g2 platform, and a phase-domain model fitted at each corner that predicts lock time, relock time, jitter and
bandwidth. The datasheet (`doc/datasheet.rst`) is its reference manual: pins, registers, behaviour, every row at
three corners, power and area by block. One row is not met. The worst quadrature error of 20 mismatch seeds at tt is
8.31 ps against 3 ps allowed (quad bench, extracted divider and phase buffers, CI run of commit 650e5f1), after
the three attempts of the clock-path redesign recorded in *Design notes*, so konquad is not signed off. A
sensitivity table of the clock path (`make quad-budget` on commit f71c5ac, extracted divider and phase buffers, and
candidate paths on schematic) shows the row out of reach for
this topology: the kit's 2 nm length spread on the PMOS devices that set the rising edges leaves about 1.4 ps of
spacing sigma against the 0.95 ps that the row needs.

```
                 +--------------- konquad_logic (ref_clk through a clock gate) ---------------+
ref_clk -> refbuf -> bbpd: StrongARM, SR latch, retime flop (falling ref edge)                 |
                      ^                  |                                                      |
                      | fb_clk           +-> bb_early -> sequencer, calibrations, gears,        |
                      |                  |               lock, registers, fb_clk watchdog -> lor|
                      |                  +-> bb_prop -------------------------------------+     |
                      |                                                                   v     |
                      |   bias_en -> bias_cgm -> vbn, vbp      coarse, fine_t, osc_en <--------+
                      |                                        dco: coil (pi model), dco_core,
                      |                                        dco_coarse, dco_fine, dco_prop
                      |                   tankp, tankn at 4.0 GHz, AC-coupled   |
                      |                                                         v
                      |              div2_scl, trim[4:0]: ip, in, qp, qn at 2.0 GHz (injection-locked)
                      |                                                         |
                      |   ck0 ck90 ck180 ck270 <- phase_buf x4 <- cml2cmos x4 <-+
                      |                                            |
                      +--- tspc_div16 (count[7:0]) <- tclk0        +-> tclk90, tclk180, tclk270 -> tspc_clkload x3
```

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit 650e5f1 (signoff/konquad.toml,
and signoff/divider.toml for div_hold), at the corners tt (tt, 1.2 V, 25 °C), ss_hot (ss, 1.14 V, 125 °C, worst-case
passives) and ff_cold (ff, 1.26 V, -40 °C, best-case passives). The divider (div2_scl) and the phase buffers
(phase_buf) are drawn, and every bench simulates their extracted layouts. The other blocks are transistor simulations
of the xschem cells with junction areas and estimated wire loads. A source marked extracted is a bench in which the
drawn cells are the block under test, and one marked schematic is a bench of other blocks that carries the extracted
divider and phase buffers as loads. Figures marked model come from the phase-domain model, fitted by the same bench at
the same corner to block simulations, driving the RTL. ngspice's devices are silent in transient, so no closed-loop
run gives random jitter, and the jitter rows are model estimates from simulated sensitivities and device noise. The
flow rows are judged at the flow's own slow and fast corners and written under tt. quad_error, the one row missed,
stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|---|
| osc_low, lowest frequency (band 0, fine 0) | at most 3.90 GHz | 3.698 | 3.601 | 3.786 | osc, schematic |
| osc_high, highest frequency (band 15, fine 511) | at least 4.10 GHz | 4.284 | 4.200 | 4.349 | osc, schematic |
| osc_overlap, smallest overlap of adjacent bands, % | at least 30 % | 50.6 | 37.8 | 61.8 | bands, schematic |
| osc_fine_step, largest one-code step, kHz | at most 250 kHz | 175.6 | 148.5 | 208.7 | fine, schematic |
| div_lock_low, lowest input held at the searched trim, GHz | at most 3.90 GHz | 2.00 | 2.00 | 2.00 | div, extracted |
| div_lock_high, highest input held at the searched trim, GHz | at least 4.10 GHz | 7.19 | 6.06 | 6.81 | div, extracted |
| div_hold, inputs of 3.90, 4.00 and 4.10 GHz not held | 0 | 0 | 0 | 0 | divhold, extracted divider and phase buffers |
| quad_error, 20 mismatch seeds, untrimmed, ps | at most 3 ps | 1.43 to 8.31, missed (15 of 20 over 3 ps) |  |  | quad, extracted divider and phase buffers |
| ref_spur, dBc | at most -40 dBc | -47.0 | -48.2 | -46.0 | spur, schematic driven by the model's sequence |
| jitter, 10 kHz to 40 MHz at ck0, ps rms | at most 1.5 ps (1.2 stretch) | 0.53 | 0.55 | 0.80 | jitter, model estimate |
| bandwidth, tracking jitter transfer, MHz | at most 12.5 MHz | 5.6 | 4.4 | 6.1 | jitter, model |
| lock_time, worst cold start, µs | at most 20 µs | 10.63 | 12.30 | 9.60 | model, model driving the RTL |
| relock_time, worst relock from held codes, µs | at most 4 µs | 3.73 | 3.86 | 3.99 | model, model driving the RTL |
| relock_near_rail, worst relock from held codes 70 and 442, µs | at most 4 µs | 3.73 | 3.86 | 3.99 | model, model driving the RTL |
| relock_restarts, relocks that restart the coarse search | 0 | 0 | 0 | 0 | model, model driving the RTL |
| lock_hold_model, largest phase error after lock, noiseless, ps | at most 10 ps | 0.77 | 0.61 | 0.94 | model, model driving the RTL |
| lock_tt, largest phase error over the last 16 of 72 cycles, ps | at most 10 ps | 0.20 |  |  | loop, whole loop, schematic |
| lock_tt_settled, net drift over those cycles, ps | at most 3 ps | 0.08 |  |  | loop, whole loop, schematic |
| power, closed loop, analog, mW | at most 90 mW (60 stretch) | 14.88 |  |  | loop, whole loop, schematic |
| prop_sign, wrong signs of dco_prop | 0 | 0 |  |  | loop, whole loop, schematic |
| lock_settle, largest phase error after the handoff, ps | at most 10 ps | 0.82 | 0.83 | 0.60 | settle, behavioural oscillator and dividers fitted to block runs, transistor detector |
| lock_settle_settled, net drift, ps | at most 3 ps | 0.53 | 0.38 | 0.80 | settle, as above |
| lock_count, cycles a reference cycle off 32 | 0 | 0 | 0 | 0 | tencycle, whole loop, schematic |
| lock_sign, corrections of the wrong sign | 0 | 0 | 0 | 0 | tencycle, whole loop, schematic |
| step_agreement, model against transistors, % | at most 20 % | 1.58 | 2.31 | 3.71 | tencycle, whole loop and model |
| detector_memory, threshold after a late decision less after an early one, ps (project row) | within ±1 ps | -0.093 | -0.273 | +0.118 | tencycle, the detector's aperture searches, schematic |
| logic_bench, failed checks | 0 | 0 |  |  | logic, RTL in Icarus around the typical model |
| logic_reset, unknown outputs after reset | 0 | 0 |  |  | logic, RTL in Icarus |
| flow_setup, worst setup slack, slow and fast corners, ns | at least 0 | 0.126 |  |  | flow, routed netlist with extracted wiring |
| flow_hold, worst hold slack, slow and fast corners, ns | at least 0 | 0.069 |  |  | flow, routed netlist with extracted wiring |
| flow_violations, routing and antenna violations | 0 | 0 |  |  | flow, detailed routing |

The divider runs in its static regime, so it holds lock from the 2.0 GHz bound of the div bench's search upward and
the low figure is a bound, not an edge (see *Design notes*). The four planted faults were caught in this run: band_slip by osc_low, detector_slip by lock_time, logic_slip by logic_bench, and layout_slip (a via left out of the divider's clock_p feed) by LVS. In this run signoff/divider.toml ended
`SIGNOFF PASS` and signoff/konquad.toml `SIGNOFF OPEN`. Every item that failed (quad_error) stands in
`signoff/pending`, so konquad is not signed off. The datasheet gives power by block (analog 14.88 mW in the loop
bench, and the logic 7.61 mW from the flow's power analysis) and area by block (260,033 µm² in all, of it
170,700 µm² the logic's core).

That run ended green in 33 minutes of wall time on 8 cores with 117.7 CPU-minutes (116.7 user and 1.0 system). The
speed ring read 12.35 CPU-s before it, 12.56 and 13.60 CPU-s during it and 12.65 CPU-s after, against 17.0 on the
machine that sets the budget, so the run is 147.1 to 162.0 CPU-minutes at the reference speed, over the 140 allowed.
The budget is not met and stands in `signoff/pending` (ci-cpu). The run of commit 4da9908 took 95.9 CPU-minutes,
131.7 to 132.1 at the reference speed (*Design notes*, CPU time of CI).

## Set-up and use

The project needs the machine's own tools: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic,
Icarus Verilog 13, Yosys, Python 3 with NumPy, SciPy, Matplotlib, pytest, cocotb and the klayout module,
the stock OpenROAD flow (ORFS with its ihp-sg13g2 platform under `$FLOW_HOME`), and `signoff`, the project's sign-off
command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list. In the CI run of the results above signoff/divider.toml ended `SIGNOFF PASS` and
signoff/konquad.toml `SIGNOFF OPEN`, so konquad is not signed off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | the main job: installs the Python packages, netlists the cells, builds the RTL, draws and extracts the layouts, and runs the closed loop on transistors at tt through `signoff sim signoff/konquad.toml loop --corner tt --out build/signoff/loop_tt`, printing each reference cycle's phase error as the closed run reaches it, then the bench's figures and rows, and drawing its lock plot in `build/lock_tt.png`. On commit 1840a23 its loop bench took 24.0 CPU-minutes and 23.7 minutes of wall time, most of it in the closed run on one core. |
| `make check` | the same set-up, then the tests (`pytest tests`), then `signoff run` whole on each configuration in `signoff/`, then the pending list. `.ci/run` calls it. |

`make loop` starts with three lines on what it runs and about how long it takes:

```
loop_tt: the whole loop on transistors at tt: signoff sim signoff/konquad.toml loop --corner tt --out build/signoff/loop_tt
loop_tt: block runs find the band, fine code, trim and detector threshold, an open run places the first reference edge, and the closed run simulates 72 reference cycles
loop_tt: about 24 CPU-minutes and 25 minutes of wall time (the loop bench in the CI run of commit 1c38de4), most of it in the closed run on one core
```

Each later line starts with the wall time since the start, in minutes and seconds. A line is printed as each stage of
the bench begins, as the closed run reaches each reference cycle, and otherwise at least once a minute (a line
`closed run at X ns of Y ns` while no cycle is reached). The lines below are from `make loop` on commit 1840a23
(schematic, with the divider and phase buffers extracted):

```
[ 0:05] block runs in build/signoff/loop_tt/spec/loop/tt: band and fine code, divider trim, detector threshold and proportional sign, two ngspice runs at a time
[ 1:00] open run: the loop with the reference held low, to place its first edge
[ 1:30] closed run: 72 reference cycles, 0 to 71, one line each as the run reaches it
[ 1:35]   phase error: feedback edge less reference edge at the detector, from the run's waveform, less the block runs' detector threshold of 30.50 ps
[ 2:05] cycle  0 at   11.80 ns: phase error   +26.38 ps, code 111, gear intermediate
[ 6:20] cycle 15 at  131.80 ns: phase error    +0.56 ps, code 119, gear tracking
[23:45] cycle 71 at  579.80 ns: phase error    +2.09 ps, code 118, gear tracking
```

The phase error of a cycle line is measured on the closed run's own waveform, which ngspice writes to `loop.raw` as
it runs, and the code and gear are read from the loop filter's log. The line takes the error against the block runs'
detector threshold, while the bench's table and the lock plot take it against the threshold that the loop's own
decisions bracket (`static_offset_ps`, 32.13 ps in that run), so the cycle lines read 1.63 ps above them.

When the bench ends, `make loop` prints every figure that the bench printed, then the lines of `signoff sim` with
each row, its limit and its verdict, then where the lock plot and the logs are:

```
[23:45] signoff sim ended with exit code 0
figures of the loop bench (build/signoff/loop_tt/spec/loop/tt/command.log):
  prop_step_khz = 139.117
  ...
  power_mw = 14.8442
  hold_error_ps = 0.530
  settled_drift_ps = 0.217
loop tt: prop_step_khz=139.12, prop_wrong_sign=0, ... hold_error_ps=0.53, settled_drift_ps=0.217
row power, met on the schematic: 14.8442 mW (at most 90) at tt
row power_stretch, met on the schematic: 14.8442 mW (at most 60) at tt
row lock_tt, met on the schematic: 0.53 ps (at most 10) at tt
row lock_tt_settled, met on the schematic: 0.217 ps (at most 3) at tt
row prop_sign, met on the schematic: 0 (at most 0) at tt
Not a sign-off. Schematic of bias_cgm, dco_core, dco_coarse, dco_fine, dco_prop and 5 more; runs in build/signoff/loop_tt/spec
lock plot: build/lock_tt.png
bench log: build/signoff/loop_tt/spec/loop/tt/command.log
closed run: build/signoff/loop_tt/spec/loop/tt/closed (loop.log, loop.txt, filter.log)
```

The bench's own cycle-by-cycle table, with each decision, is in the bench log. `make loop` exits with a non-zero
status and a last line that starts with `loop_tt:` when `signoff sim` fails (it then prints the last 30 lines of the
bench log first), when the run folder, the closed run's waveform or its filter log never appears, or when a line that
it reads does not parse. In the last case it stops the run.

Other targets: `make netlists`, `make rtl`, `make layout` (draws div2_scl and phase_buf in Magic into
`build/layout/`, with their extracted netlists), `make test`, `make signoff`, and these, outside CI, whose results are
recorded in the design notes: `make flow` (the logic through the stock OpenROAD flow into `build/flow`, as the flow
bench runs it), `make area LOGIC=FILE` (area by block, the logic's from a file of the flow bench's figures),
`make power` (supply power by block at tt), `make detector-resolution` (bb_early's settling near the detector's
threshold at three corners), `make crossings` (each block's shortest bench at the crossings of the ranges, recorded in
`doc/crossings.rst`), `make quad-shares`, `make quad-ss-hot` and `make quad-budget` (the quad bench's sensitivity
to each device's length and threshold at tt and ss_hot, checked against 50 seeds at each corner, about 130
CPU-minutes). One bench at one corner runs with
`signoff sim signoff/konquad.toml BENCH --corner tt`. Plots are remade by `python3 scripts/plots.py --tuning`,
`python3 scripts/plots.py --loop FOLDER`, `python3 scripts/phase_noise_plot.py`, `python3 scripts/divider_plot.py`
and `python3 scripts/plot_layout.py`.

## Tree

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells (schematic and symbol), with the reason for each size beside the device |
| `spice/` | the levels above the leaves (`dco.spice` with the coil's pi model, `konquad_analog.spice`) and the behavioural models |
| `layout/` | the Magic scripts that draw div2_scl and phase_buf, and their shared drawing helpers |
| `rtl/` | the logic in SystemVerilog, top `konquad_logic` |
| `flow/` | the flow script, its ORFS design configuration, the logic's SDC and the hooks that ORFS sources |
| `model/` | the phase-domain model, its fits to block runs, the cocotb harnesses that close the loop around the RTL, and the noise model |
| `benches/` | the benches of `signoff/konquad.toml` (osc deck, bands, fine, div, quad, spur, jitter, model with its block runs in `model_runs.py`, settle, tencycle, loop, logic, flow) and of `signoff/divider.toml` (divhold), block benches in `benches/blocks/`, the lane-sampler load and the co-simulation wrapper |
| `konquad/` | the ngspice runner, the waveform measurements and the joining of extracted fingers |
| `scripts/` | netlisting, RTL build, layout build, plots, crossings, set-up and the sign-off driver |
| `signoff/` | `konquad.toml` (every block, the loop, the model and the logic) and `divider.toml` (the drawn divider and phase buffers, DRC, LVS and div_hold), the locked `konquad.limits.toml` and `divider.limits.toml`, and `pending` |
| `tests/` | tests of the measurements, fits, plant and RTL; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | design (`design.rst`), datasheet, design review, design notes, crossings, and the plots |
