# konquad

konquad is a transistor-level quadrature receive clock for a four-lane, 8 Gb/s-per-lane serial-link PHY on IHP
SG13G2 at 1.2 V. An integer-N bang-bang digital PLL locks a 4.000 GHz LC oscillator to a 125 MHz reference
(N = 32). A source-coupled-logic divide-by-2, run injection-locked with its free-running frequency trimmed near
2.0 GHz, hands four 2.000 GHz phases (ck0, ck90, ck180, ck270) to the lanes' quarter-rate samplers, and a TSPC
divide-by-16 closes the loop. The logic biases the blocks, trims the divider, finds the oscillator's band, acquires
through three gears, declares lock, watches for loss of lock and of the reference, freezes the codes and relocks
from them. Release 0.3 has every analog block on transistors, the divider and the phase buffers drawn in Magic and
simulated from their extracted layouts, the logic in SystemVerilog, and a phase-domain model fitted at each corner
that predicts lock time, relock time, jitter and bandwidth. Its review has since been answered in part: the
detector's latch no longer loads the StrongARM by its state, so the detector has no memory, a relock slew ends only
at the lock point wherever the reference returns, and the oscillator's tail has a bias diode of its own, so the
loop settles within a few ns of its start and CI runs within its CPU budget. The clock path was then redesigned for
matching: the divider and phase buffers resized and redrawn symmetric, and the converters' inputs AC-coupled. The
worst of the 20 mismatch seeds at tt fell from 11.84 to 7.96 ps (quad bench, extracted divider and phase buffers, CI
run of commit 1c38de4), still over the 3 ps allowed (see *Design notes*, the clock path for matching).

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

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit 1c38de4 (signoff/konquad.toml,
and signoff/divider.toml for div_hold), at the corners tt (tt, 1.2 V, 25 °C), ss_hot (ss, 1.14 V, 125 °C, worst-case
passives) and ff_cold (ff, 1.26 V, -40 °C, best-case passives). The divider (div2_scl) and the phase buffers
(phase_buf) are drawn, and every bench simulates their extracted layouts; the other blocks are transistor simulations
of the xschem cells with junction areas and estimated wire loads. A source marked extracted is a bench in which the
drawn cells are the block under test, and one marked schematic is a bench of other blocks that carries the extracted
divider as a load. Figures marked model come from the phase-domain model, fitted by the same bench at the same corner
to block simulations, driving the RTL. ngspice's devices are silent in transient, so no closed-loop run gives random
jitter: the jitter rows are model estimates from simulated sensitivities and device noise. Rows marked missed stand
in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|---|
| osc_low, lowest frequency (band 0, fine 0) | at most 3.90 GHz | 3.706 | 3.606 | 3.798 | osc, schematic |
| osc_high, highest frequency (band 15, fine 511) | at least 4.10 GHz | 4.288 | 4.201 | 4.355 | osc, schematic |
| osc_overlap, smallest overlap of adjacent bands | at least 30 % | 47.9 | 34.3 | 60.3 | bands, schematic |
| osc_fine_step, largest one-code step | at most 250 kHz | 171.7 | 143.9 | 204.0 | fine, schematic |
| fine LSB at 4.0 GHz (plan: 120 to 160 kHz) | | 137.4 | 123.8 | 153.0 | fine, schematic |
| div_lock_low, div_lock_high at the searched trim | 3.90 and 4.10 GHz | 2.0 (search bound) to 7.00, trim 1 | 2.0 to 6.63, trim 2 | 2.0 to 7.75, trim 1 | div, extracted |
| divider free-running range, trim 0 to 31 | brackets 2.0 GHz, above 1.15 GHz | 1.620 to 4.695 | 1.572 to 3.827 | 1.755 to 6.096 | div, extracted |
| div_hold, inputs of 3.90, 4.00 and 4.10 GHz not held | 0 | 0, trim 1 | 0, trim 2 | 0, trim 1 | divhold, extracted divider and phase buffers |
| quad_error, 20 mismatch seeds, untrimmed | at most 3 ps | 1.47 to 7.96, missed (15 of 20 over 3 ps) | | | quad, extracted divider and phase buffers |
| ref_spur | at most -40 dBc | -47.3 | -48.1 | -46.2 | spur, schematic driven by the model's sequence |
| jitter, 10 kHz to 40 MHz at ck0 | at most 1.5 ps (1.2 stretch) | 0.65 | 0.59 | 0.89 | jitter, model estimate |
| bandwidth, tracking jitter transfer | at most 12.5 MHz | 5.2 | 4.2 | 6.0 | jitter, model |
| lock_time, worst cold start | at most 20 µs | 10.11 | 10.11 | 10.11 | model, model driving the RTL |
| relock_time, worst relock from held codes, 92 returns across the period | at most 4 µs | 3.40 | 3.50 | 3.32 | model, model driving the RTL |
| lock_hold_model, largest phase error after lock, noiseless | at most 10 ps | 0.71 | 0.57 | 0.91 | model, model driving the RTL |
| lock_tt, largest phase error over the last 16 of 72 cycles | at most 10 ps | 0.62 | | | loop, whole loop |
| lock_tt_settled, net drift over those cycles | at most 3 ps | 0.12 | | | loop, whole loop |
| power, closed loop | at most 90 mW (60 stretch) | 14.85 mW | | | loop, whole loop |
| prop_sign, wrong signs of dco_prop | 0 | 0 | | | loop, whole loop |
| lock_settle, largest phase error after the handoff | at most 10 ps | 0.73 | 0.60 | 0.32 | settle, behavioural oscillator and dividers fitted to block runs, transistor detector |
| lock_settle_settled, net drift | at most 3 ps | 0.46 | 0.10 | 0.16 | settle, as above |
| lock_count, cycles a reference cycle off 32 | 0 | 0 | 0 | 0 | tencycle, whole loop |
| lock_sign, corrections of the wrong sign | 0 | 0 | 0 | 0 | tencycle, whole loop |
| step_agreement, model against transistors | at most 20 % | 2.61 | 2.98 | 2.10 | tencycle, whole loop and model |
| detector_memory, threshold after a late decision less after an early one (project row) | within ±1 ps | -0.09 | -0.22 | +0.49 | tencycle, detector's aperture searches |
| logic_bench, failed checks | 0 | 0 of 226 | | | logic, RTL in Icarus around the typical model |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |
| flow_setup, flow_hold, flow_violations | | not built | | | the OpenROAD flow comes in release 1.0 |

The divider runs in its static regime, so it holds lock from the 2.0 GHz bound of the div bench's search upward
and the low figure is a bound, not an edge (see *Design notes*). The four planted faults were caught in this run: band_slip by
osc_low, detector_slip by lock_time, logic_slip by logic_bench, and layout_slip (a via left out of the divider's
clock_p feed) by LVS. The whole-loop rows (loop, tencycle) simulate every block on transistors, with the divider and
phase buffers extracted. In this run signoff/divider.toml ended `SIGNOFF PASS` and signoff/konquad.toml `SIGNOFF OPEN`:
every item that failed (quad_error and the three flow rows) stands in `signoff/pending`, so konquad is not signed off.
The loop bench gave the four loop rows above in 24.1 CPU-minutes, with the redesigned clock path drawing about 5 mW more
than in the run of commit d732270 (9.89 mW).

This run took 87.9 CPU-minutes (87.1 user and 0.8 system) and 29 minutes of wall time on 8 cores. The machine's speed ring
read 13.93 CPU-s just before it and 12.84 and 12.41 CPU-s just after, against 17.0 on the machine that sets the budget,
so the run is 107 to 120 CPU-minutes at that machine's speed, within the 160 allowed (see *Design notes*, CPU time
of CI).

## Set-up and use

The project needs the machine's own tools: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic,
Icarus Verilog 13, Yosys, Python 3 with NumPy, SciPy, Matplotlib, pytest, cocotb and the klayout module, and
`signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list. In the CI run of the results above signoff/divider.toml ended `SIGNOFF PASS` and
signoff/konquad.toml `SIGNOFF OPEN`, so konquad is not signed off.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, netlists the cells, builds the RTL, draws and extracts the layouts, and runs the closed loop on transistors at tt through `signoff sim signoff/konquad.toml loop --corner tt`, printing its cycle-by-cycle phase error and its figures (its loop bench took 24 CPU-minutes and 25 minutes of wall time in the CI run of commit 1c38de4, most of it on one core) |
| `make check` | the same set-up, then the tests (`pytest tests`), then `signoff run` whole on each configuration in `signoff/`, then the pending list. `.ci/run` calls it. |

Other targets: `make netlists`, `make rtl`, `make layout` (draws div2_scl and phase_buf in Magic into
`build/layout/`, with their extracted netlists), `make test`, `make signoff`, and `make crossings` (each block's shortest
bench at the crossings of the ranges, outside CI, recorded in `doc/crossings.rst`). One bench at one corner runs with
`signoff sim signoff/konquad.toml BENCH --corner tt`. Plots are remade by `python3 scripts/plots.py --tuning`,
`python3 scripts/phase_noise_plot.py`, `python3 scripts/divider_plot.py` and `python3 scripts/plot_layout.py`.

## Tree

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells (schematic and symbol), with the reason for each size beside the device |
| `spice/` | the levels above the leaves (`dco.spice` with the coil's pi model, `konquad_analog.spice`) and the behavioural models |
| `layout/` | the Magic scripts that draw div2_scl and phase_buf, and their shared drawing helpers |
| `rtl/` | the logic in SystemVerilog, top `konquad_logic` |
| `model/` | the phase-domain model, its fits to block runs, the cocotb harnesses that close the loop around the RTL, and the noise model |
| `benches/` | the benches of `signoff/konquad.toml` (osc deck, bands, fine, div, quad, spur, jitter, model with its block runs in `model_runs.py`, settle, tencycle, loop, logic) and of `signoff/divider.toml` (divhold), block benches in `benches/blocks/`, the lane-sampler load and the co-simulation wrapper |
| `konquad/` | the ngspice runner, the waveform measurements and the joining of extracted fingers |
| `scripts/` | netlisting, RTL build, layout build, plots, crossings, set-up and the sign-off driver |
| `signoff/` | `konquad.toml` (every block, the loop, the model and the logic) and `divider.toml` (the drawn divider and phase buffers, DRC, LVS and div_hold), the locked `konquad.limits.toml` and `divider.limits.toml`, and `pending` |
| `tests/` | tests of the measurements, fits, plant and RTL; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | design (`design.rst`), datasheet, design review, design notes, crossings, and the plots |
