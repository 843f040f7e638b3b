# konquad

konquad is a transistor-level quadrature receive clock for a four-lane, 8 Gb/s-per-lane serial-link PHY on IHP
SG13G2 at 1.2 V. An integer-N bang-bang digital PLL locks a 4.000 GHz LC oscillator to a 125 MHz reference
(N = 32). A source-coupled-logic divide-by-2, run injection-locked with its free-running frequency trimmed near
2.0 GHz, hands four 2.000 GHz phases (ck0, ck90, ck180, ck270) to the lanes' quarter-rate samplers, and a TSPC
divide-by-16 closes the loop. Release 0.1 is the whole loop with every analog block on transistors and the loop
filter in SystemVerilog, locking at the typical corner in ngspice.

```
ref_in -> refbuf -> bbpd: StrongARM, SR latch, retime flop (falling ref edge)
                     ^                  |
                     | count7 (fb_clk)  +-> bb_early -> kq_loop_filter (RTL) -> f0..f45 --+
                     |                  +-> bb_prop ----------------------------------+   |
                     |                                                                v   v
                     |   bias_en -> bias_cgm -> vbn, vbp    osc_en, c0..c3 -> dco: coil (pi model), dco_core,
                     |                                                   dco_coarse, dco_fine, dco_prop
                     |                                                                |
                     |                     tankp, tankn at 4.0 GHz, AC-coupled         v
                     |               div2_scl, trim0..trim4: ip, in, qp, qn at 2.0 GHz (injection-locked)
                     |                                                                |
                     |   ck0 ck90 ck180 ck270 <- phase_buf x4 <- cml2cmos x4 <--------+
                     |                                              |
                     |                tclk0                         |  tclk90, tclk180, tclk270
                     +--- tspc_div16 <------------------------------+--> tspc_clkload x3
```

## Results

Every figure below is from the schematic (no block is drawn yet) and names its run. No figure comes from the
phase-domain model, which arrives in release 0.2, and no jitter figure is given: ngspice's transistors are silent
in transient, so a noiseless run shows no random jitter.

| Quantity | Limit | Result | Run |
|---|---|---|---|
| Closed loop at tt: largest phase error, last 16 of 40 reference cycles, from a 22 ps start | 10 ps (lock_tt) | 6.9 ps (tracking from cycle 15) | `loop` bench at tt, transistors: `signoff sim` (attempt 3 in the design notes) and `signoff run` in `.ci/run` gave the same 6.915 ps |
| Supply power of the closed loop at tt | 90 mW (60 mW stretch) | 7.99 mW | `loop` bench at tt, transistors |
| Frequency change from detector early to late, through refbuf, bbpd and dco_prop | positive (prop_sign) | +139.4 kHz (0 wrong signs) | `python3 benches/blocks/propsign.py`, the runs that the `loop` bench repeats |
| Oscillator range at tt, band 0 fine 0 to band 15 fine 511 | 3.90 to 4.10 GHz at every corner | 3.685 to 4.336 GHz | `python3 benches/blocks/osc.py`, tt only |
| Smallest band overlap at tt | 30 % | 42.8 % | `python3 scripts/plots.py --tuning`, tt only |
| Fine step at 4.0 GHz (band 8) and at the top band | 250 kHz | 137 kHz, 172 kHz | same tuning runs |
| Divider free-running frequency, trim 0 to 31, at tt | (trim near 2.0 GHz) | 1.37 to 2.54 GHz, trim 17 at 2.003 GHz | `python3 benches/blocks/div.py` |
| Detector threshold after the reference edge at tt | (static offset) | 28 ps | `python3 benches/blocks/bbpd.py`, aperture runs |
| Quadrature spacing error at tt, no mismatch | 3 ps over 20 seeds | 0.05 to 0.10 ps | `python3 benches/blocks/clockpath.py`, ideal quadrature source |

The corner, mismatch, model, spur, jitter and lock-time rows of the specification are not run in this release;
each stands in `signoff/pending` with its reason.

## Set-up and use

The project needs the machine's own tools: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem,
Icarus Verilog 13, Yosys, Python 3 with NumPy, SciPy, Matplotlib and pytest, and `signoff`, the project's sign-off
command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, netlists the cells, builds the loop filter, and runs the closed loop on transistors at tt through `signoff sim signoff/konquad.toml loop --corner tt`, printing its cycle-by-cycle phase error and its figures (about 31 minutes, most of it on one core) |
| `make check` | the same set-up, then the tests (`pytest tests`), then `signoff run` whole on each configuration in `signoff/`, then the pending list. `.ci/run` calls it. |

Other targets: `make netlists`, `make rtl`, `make test`, `make signoff`. The block benches run on their own, for
example `python3 benches/blocks/osc.py`, and `python3 benches/loop.py --variant behavioural` closes the loop around
the behavioural oscillator, dividers and detector in about two minutes.

## Tree

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells (schematic and symbol), with the reason for each size beside the device |
| `spice/` | the levels above the leaves (`dco.spice` with the coil's pi model, `konquad_analog.spice`) and the behavioural models |
| `rtl/` | the loop filter in SystemVerilog |
| `benches/` | the closed-loop bench `loop.py`, block benches in `benches/blocks/`, the lane-sampler load and the co-simulation wrapper |
| `konquad/` | the ngspice runner and the waveform measurements |
| `scripts/` | netlisting, RTL build, plots, set-up and the sign-off driver |
| `signoff/` | `konquad.toml`, the locked `konquad.limits.toml`, and `pending` |
| `tests/` | tests of the measurements, the loop filter RTL and the thermometer mapping; `tests/cases/` holds their inputs |
| `doc/` | design (`design.rst`), design review, design notes, and plots made by `scripts/plots.py` |
