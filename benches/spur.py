"""Reference spur of the 4 GHz output: the transistor oscillator driven by the model's noiseless tracking sequence.

Run by signoff as command bench `spur`, or by hand: python3 benches/spur.py [--folder PATH].
"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import jitter  # noqa: E402
from benches.blocks import osc  # noqa: E402
from konquad import measure, spice, waves  # noqa: E402
from model import noise  # noqa: E402

FRACTIONS = np.arange(8) / 8
MODEL_CODE = 300
MODEL_SETTLE = 200
MODEL_CYCLES = 768

PERIOD = 8e-9
FIRST_EDGE = 2e-9
CYCLES = 17

# The window of 15 reference periods leaves out the detector's first decision and the oscillator's start. With
# the tail gate on its own diode the frequency is within about 0.15 MHz of its final value from 10 ns.
WINDOW_START = 1
STEP = 5e-12
CODE_DELAY = 100e-12
EDGE = 30e-12

# fb edges far either side of the detector's threshold (about 28 ps at tt), so that every decision is the
# sequence's own; the bench checks bb_prop against it
EARLY_OFFSET = -100e-12
LATE_OFFSET = 160e-12


def model_sequence(frequency, lsb, prop, folder):
    """Noiseless tracking at each integrator fraction, with the oscillator's own LSB and bb_prop step. Returns the
    worst fraction, its model sideband over the whole record and over the chosen window (dBc), and the window's
    codes and decisions."""
    from model.filter_loop import run_filter_loops
    from model.plant import Params

    gains = Params(corner="spur", inverse_square_code=2 * lsb / frequency ** 3,
                   inverse_square_prop=2 * prop / frequency ** 3)
    runs = [{"params": noise.at_fraction(gains, 8, MODEL_CODE, fraction, jitter.TARGET),
             "cycles": MODEL_SETTLE + MODEL_CYCLES, "code": MODEL_CODE, "gear": 2, "start_error_s": 0.0,
             "integrator": MODEL_CODE + fraction, "coarse": 8} for fraction in FRACTIONS]
    worst = None
    for fraction, records in zip(FRACTIONS, run_filter_loops(runs, folder)):
        records = records[MODEL_SETTLE:]
        errors = np.array([record["phase_error_s"] for record in records])
        times = PERIOD * np.arange(errors.size)
        _, levels, _ = noise.sidebands(times, 2 * np.pi * jitter.TARGET * errors)
        level = float(levels.max())
        if worst is None or level > worst[1]:
            worst = (fraction, level, records)
    fraction, level, records = worst

    # the transistor run covers only a window of a long limit cycle, so it takes the window with the largest
    # sideband in the model's own record
    errors = np.array([record["phase_error_s"] for record in records])
    window = np.arange(WINDOW_START, CYCLES) * PERIOD
    starts = range(0, errors.size - CYCLES, 4)
    scores = [noise.sidebands(window, 2 * np.pi * jitter.TARGET * errors[start + WINDOW_START:start + CYCLES])[1].max()
              for start in starts]
    start = starts[int(np.argmax(scores))]
    chosen = records[start:start + CYCLES]
    return fraction, level, float(max(scores)), [record["code"] for record in chosen], [record["decision"] for record in chosen]


def digital_source(codes, base, reference_edges, path):
    """d_source file for the fine lines that the sequence moves. Returns the moving lines' indices and the levels
    of all 46 lines at the first code."""
    shifted = [base + code - codes[0] for code in codes]
    levels = np.array([osc.fine_thermometer(code) for code in shifted])
    moving = [line for line in range(levels.shape[1]) if np.ptp(levels[:, line])]
    rows = [f"0 {' '.join(f'{levels[0, line]}s' for line in moving)}"]
    for edge, row in zip(reference_edges, levels):
        rows.append(f"{edge + CODE_DELAY:.6e} {' '.join(f'{row[line]}s' for line in moving)}")
    Path(path).write_text("\n".join(rows) + "\n")
    return moving, levels[0]


def feedback_source(decisions, reference_edges, vdd):
    points = [(0.0, 0.0)]
    for edge, decision in zip(reference_edges, decisions):
        rise = edge + (EARLY_OFFSET if decision else LATE_OFFSET)
        fall = rise + PERIOD / 2
        points += [(rise - 30e-12, 0.0), (rise + 30e-12, vdd), (fall - 30e-12, vdd), (fall + 30e-12, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def settled_common_mode(folder):
    """Tank common mode over the last nanosecond of an osc bench run."""
    time, vectors = waves.read(folder / "wave.txt", ["v(outp)", "v(outn)"])
    late = time > time[-1] - 1e-9
    return float(np.mean(vectors["v(outp)"][late] + vectors["v(outn)"][late]) / 2)


def deck(cells, corner, band, base, codes, decisions, common_mode, folder):
    reference_edges = FIRST_EDGE + PERIOD * np.arange(len(codes))
    moving, levels = digital_source(codes, base, reference_edges, folder / "fine.txt")
    level = {0: "0", 1: "vdd"}
    coarse = [level[(band >> bit) & 1] for bit in range(4)]
    fine = [f"fine{line}" if line in moving else level[levels[line]] for line in range(46)]
    stop = reference_edges[-1] + 0.2e-9

    lines = [f"* spur bench, band {band}, fine code {base}, tracking sequence", spice.header(corner)]
    lines += [f".include {path}" for path in cells]
    lines += ["vdd vdd 0 {vdd}", "vground vss 0 0", "xbias vdd 0 vdd vbn vbp bias_cgm",
              f"xdco vdd 0 vbp vdd {' '.join(coarse + fine)} bb_prop outp outn dco",
              "xdiv vdd 0 vbn vbp outp outn 0 0 0 0 vdd ip in qp qn div2_scl",
              "xload_ip ip 0 cparasitic c=5f", "xload_in in 0 cparasitic c=5f",
              "xload_qp qp 0 cparasitic c=5f", "xload_qn qn 0 cparasitic c=5f"]

    # fine lines from the logic through real edges
    if moving:
        digital = " ".join(f"fine_d{line}" for line in moving)
        analog = " ".join(f"fine{line}" for line in moving)
        lines += [f"asequence [{digital}] sequence", f'.model sequence d_source(input_file="{folder / "fine.txt"}")',
                  f"abridge [{digital}] [{analog}] to_analog",
                  f".model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise={EDGE:g} t_fall={EDGE:g})"]

    # reference through 50 ohm and the pad, fb as count7 gives it, detector on the oscillator's supply
    lines += [f"vref refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE - 25e-12:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
              "rref refsrc refpin 50", "xpad refpin 0 cparasitic c=100f", "xref vdd 0 refpin ref refbuf",
              "xrefwire ref 0 cparasitic c=10f",
              f"vfb fbsrc 0 pwl({feedback_source(decisions, reference_edges, corner.vdd)})",
              "xfb1 fbn fbsrc vdd vss sg13g2_inv_2", "xfb2 fb fbn vdd vss sg13g2_inv_1", "xfbwire fb 0 cparasitic c=15f",
              "xpd vdd 0 ref fb bb_early bb_prop bbpd", "xearlywire bb_early 0 cparasitic c=15f",
              "xpropwire bb_prop 0 cparasitic c=6f"]

    vectors = "v(outp) v(outn) v(bb_prop) v(ref)"
    # the start kick is centred on the running common mode, because a common-mode step settles through the coarse
    # bank's bias for tens of ns and leaks into the low sidebands
    lines += [f".ic v(outp)={common_mode + 0.3:.4f} v(outn)={common_mode - 0.3:.4f}", ".option method=trap trtol=1000",
              f".save {vectors}", f".tran {STEP:g} {stop:.6e} 0 {STEP:g}", ".control", "run", "set wr_singlescale",
              "set wr_vecnames", "set numdgt=15", f"wrdata tank.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", reference_edges


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "/tmp/konquad-jitter/spur"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment()
    cells = spice.bench_cells(["bias_cgm", "dco_core", "dco_coarse", "dco_fine", "dco_prop", "div2_scl", "refbuf", "bbpd"])
    cells = cells + [ROOT / "spice" / "dco.spice", spice.stdcells()]

    band, code, _ = jitter.pick_code(cells[:-1], corner, folder / "probe")
    frequency, lsb, prop = jitter.oscillator_gains(cells[:-1], corner, band, code, folder / "gains")
    fraction, model_level, window_level, codes, decisions = model_sequence(frequency, lsb, prop, folder / "model")

    # keep the moving lines inside one 16-LSB segment, so that only 1-LSB units toggle
    lowest = code if (code & 15) + max(codes) - min(codes) <= 15 else (code | 15) + 1
    base = lowest + codes[0] - min(codes)
    common_mode = settled_common_mode(folder / "gains" / f"b{band}_c{code}_p0")
    text, reference_edges = deck(cells, corner, band, base, codes, decisions, common_mode, folder)
    spice.run(text, folder / "tank", "spur")
    time, vectors = waves.read(folder / "tank" / "tank.txt", ["v(outp)", "v(outn)", "v(bb_prop)", "v(ref)"])

    # bb_prop must carry the sequence's own decisions
    wrong = 0
    for edge, decision in zip(reference_edges[:-1], decisions[:-1]):
        level, solid = measure.decision(time, vectors["v(bb_prop)"], edge + 6e-9, corner.vdd)
        wrong += int(level != decision or not solid)
    if wrong:
        raise SystemExit(f"spur: bb_prop missed the sequence's decision in {wrong} cycles; see {folder / 'tank'}")

    # tank phase over whole reference cycles
    rises = measure.differential_crossings(time, vectors["v(outp)"], vectors["v(outn)"], "rise")
    start, stop = reference_edges[WINDOW_START], reference_edges[-1]
    rises = rises[(rises >= start) & (rises < stop)]
    carrier = measure.fitted_frequency(rises)
    phase = -2 * np.pi * carrier * (rises - rises[0] - np.arange(rises.size) / carrier)
    offsets, levels, resolution = noise.sidebands(rises, phase)
    worst = int(np.argmax(levels))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# tank phase at each rising crossing, {stop - start:.3g} s, quadratic trend removed, Hann window")
    print(f"integrator_fraction = {fraction:.4f}")
    print(f"model_sideband_dbc = {model_level:.3f}")
    print(f"model_window_sideband_dbc = {window_level:.3f}")
    print(f"band = {band}")
    print(f"fine_code = {base}")
    print(f"lsb_khz = {lsb / 1e3:.4g}")
    print(f"prop_khz = {prop / 1e3:.4g}")
    print(f"freq_ghz = {carrier / 1e9:.6f}")
    print(f"resolution_mhz = {resolution / 1e6:.4f}")
    print(f"spur_offset_mhz = {offsets[worst] / 1e6:.4f}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")
    print(f"ref_spur_dbc = {levels[worst]:.3f}")


if __name__ == "__main__":
    main()
