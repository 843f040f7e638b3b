import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from konquad import measure, spice, waves  # noqa: E402

PERIOD = 8e-9
FIRST = 2e-9
HISTORY = 1e-9
OFFSETS_PS = (-100, -5, -2, 2, 5, 100)
RUNS = Path(tempfile.gettempdir()) / "konquad-run" / "bbpd"


def default_cells():
    return spice.bench_cells(["refbuf", "bbpd"])


def fb_source(offsets, shift, vdd, edge):
    """PWL of the fb source: one rising edge a cycle at offset + shift after the ref source edge, 50 % duty."""
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = FIRST + (k + 1) * PERIOD + offset + shift
        fall = rise + PERIOD / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def deck(cells=None, corner=spice.CORNERS["tt"], offsets=(0.0,), shift=0.0, ref_edge=150e-12, fb_edge=60e-12,
         output="waves.txt"):
    """offsets (s) place fb's rising edge against ref's, one per cycle after a first cycle with no fb edge.
    shift moves the fb source to cancel the difference of the two driver delays."""
    cells = list(cells or default_cells())
    stop = FIRST + (len(offsets) + 1) * PERIOD + PERIOD / 2 + 0.5e-9

    lines = ["* konquad bang-bang detector", spice.header(corner)]
    lines += [f".include {path}" for path in cells]
    lines.append(f".include {spice.stdcells()}")
    lines += ["vpd vddp 0 {vdd}", "vbuf vddb 0 {vdd}", "vdrive vdda 0 {vdd}", "vground vss 0 0"]

    # reference pin: 50 ohm source, pad and route
    lines.append(f"vref refsrc vss pulse(0 {{vdd}} {FIRST - ref_edge / 2} {ref_edge} {ref_edge} "
                 f"{PERIOD / 2 - ref_edge} {PERIOD})")
    lines.append("rref refsrc refpin 50")
    lines.append("xpad refpin vss cparasitic c=100f")
    lines.append("xbuf vddb vss refpin ref refbuf")
    lines.append("xrefwire ref vss cparasitic c=5f")

    # fb as count7 gives it: a CMOS edge and its route
    lines.append(f"vfb fbsrc vss pwl({fb_source(offsets, shift, corner.vdd, fb_edge)})")
    lines.append("xfb1 fbn fbsrc vdda vss sg13g2_inv_2")
    lines.append("xfb2 fb fbn vdda vss sg13g2_inv_1")
    lines.append("xfbwire fb vss cparasitic c=15f")

    lines.append("xpd vddp vss ref fb bb_early bb_prop bbpd")

    # the logic's input flop and dco_prop's inverter
    lines.append("xlogic sink early_wire vdda vss sg13g2_inv_1")
    lines.append("rearly bb_early early_wire 10")
    lines.append("xearlywire bb_early vss cparasitic c=15f")
    lines.append("xpropgate bb_prop vss cparasitic c=2f")
    lines.append("xpropwire bb_prop vss cparasitic c=3f")

    vectors = "v(ref) v(fb) v(bb_early) v(bb_prop) i(vpd) i(vbuf)"
    lines += [".option method=trap reltol=1e-4", f".tran 0.5p {stop} 0 20p", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(cells, corner, folder, offsets, shift):
    folder = Path(folder)
    spice.run(deck(cells, corner, offsets=offsets, shift=shift), folder)
    vectors = {"ref": "v(ref)", "fb": "v(fb)", "early": "v(bb_early)", "prop": "v(bb_prop)", "ipd": "i(vpd)",
               "ibuf": "i(vbuf)"}
    time, found = waves.read(folder / "waves.txt", list(vectors.values()))
    return {"time": time} | {name: found[vector] for name, vector in vectors.items()}


def decisions(wave, count, vdd):
    """Per cycle: measured fb-to-ref offset, bb_early around the next rising ref edge, and whether it holds."""
    time = wave["time"]
    ups = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    fb_ups = measure.crossings(time, wave["fb"], vdd / 2, "rise")
    offsets = measure.phase_errors(ups[1:count + 1], fb_ups, PERIOD)
    found = []
    for offset, following in zip(offsets, ups[2:count + 2]):
        early, stable = measure.decision(time, wave["early"], following, vdd, guard=300e-12)
        found.append((float(offset), early, stable))
    return found


def run_calibration(cells=None, corner=spice.CORNERS["tt"], folder=RUNS / "calibration"):
    """Difference of the fb and ref driver delays, so that later runs place fb exactly."""
    wave = simulate(cells, corner, folder, (0.0,), 0.0)
    return decisions(wave, 1, corner.vdd)[0][0]


def run_offsets(cells=None, corner=spice.CORNERS["tt"], folder=RUNS / "offsets", shift=0.0, offsets_ps=OFFSETS_PS):
    vdd = corner.vdd
    targets = [1e-12 * offset for offset in offsets_ps]

    # the fb edge moves with its own history and the strongarm's kickback, so place it twice
    placed = list(targets)
    for attempt in range(2):
        wave = simulate(cells, corner, Path(folder) / f"pass{attempt}", placed, shift)
        found = decisions(wave, len(targets), vdd)
        placed = [value + target - offset for value, target, (offset, _, _) in zip(placed, targets, found)]
    time = wave["time"]
    results = {}
    for target, (offset, early, stable) in zip(offsets_ps, found):
        tag = f"{'m' if target < 0 else 'p'}{abs(target)}"
        results[f"offset_{tag}_ps"] = 1e12 * offset
        results[f"bb_early_{tag}"] = early
        results[f"stable_{tag}"] = stable

    # settling after the falling ref edge, on the cycles where the decision changes
    downs = measure.crossings(time, wave["ref"], vdd / 2, "fall")
    delays = []
    for down in downs:
        before, after = np.interp(down - 50e-12, time, wave["early"]), np.interp(down + 2e-9, time, wave["early"])
        if abs(after - before) < vdd / 2:
            continue
        window = (time > down) & (time < down + 2e-9)
        outside = np.abs(wave["early"][window] - after) > 0.1 * vdd
        delays.append(time[window][np.nonzero(outside)[0][-1] + 1] - down)
    results["settle_ps"] = 1e12 * max(delays) if delays else float("nan")

    start, stop = FIRST + PERIOD, FIRST + (len(offsets_ps) + 1) * PERIOD
    results["power_uw"] = 1e6 * measure.average_power(time, wave["ipd"], vdd, start, stop)
    results["refbuf_power_uw"] = 1e6 * measure.average_power(time, wave["ibuf"], vdd, start, stop)
    return results


class OutsideBracket(spice.SimulationError):
    pass


def run_aperture(cells=None, corner=spice.CORNERS["tt"], folder=RUNS / "aperture", shift=0.0, history=HISTORY,
                 low=-60e-12, high=120e-12, points=8, runs=3):
    """Threshold offset by multisection: each run tries points offsets inside the bracket, each test cycle
    after a cycle at the given history offset, so the previous decision is fixed."""
    centre, width, _ = aperture_search(cells, corner, folder, shift, history, low, high, points, runs)
    return centre, width


def aperture_search(cells=None, corner=spice.CORNERS["tt"], folder=RUNS / "aperture", shift=0.0, history=HISTORY,
                    low=-60e-12, high=120e-12, points=8, runs=3, error=0.0):
    """run_aperture's search, with the fb edges aimed error early to start with. Returns the centre, the
    bracket's width and the aim that the last run left, with which a later search of the same detector can
    start inside a narrow bracket."""
    vdd = corner.vdd
    edges = (low, high)
    for run in range(runs):
        trials = np.linspace(low, high, points + 2)[1:-1]
        offsets = [value for trial in trials for value in (history, trial - error)]
        wave = simulate(cells, corner, Path(folder) / f"run{run}", offsets, shift)
        found = decisions(wave, len(offsets), vdd)[1::2]
        # kickback and the driver's history move the fb edge by a few ps, so aim the next run by the miss
        error += np.median([offset - trial for trial, (offset, _, _) in zip(trials, found)])
        for offset, early, stable in found:
            if early:
                low = max(low, offset)
            else:
                high = min(high, offset)
        if low >= high:
            raise spice.SimulationError("aperture search found a decision that is not monotonic in offset")
    if low in edges or high in edges:
        raise OutsideBracket("aperture lies outside the first bracket")
    return 0.5 * (low + high), high - low, error


def detector_memory(after_late, after_early):
    """The threshold after a late decision less the one after an early decision, negative when the detector
    repeats its last decision, and the model's hysteresis, which is its opposite clamped at zero because a
    memory below the aperture search's bracket can fit either sign."""
    if not (np.isfinite(after_late) and np.isfinite(after_early)):
        raise ValueError(f"detector thresholds {after_late} and {after_early} are not both numbers")
    memory = float(after_late - after_early)
    return memory, max(0.0, -memory)


def main():
    corner = spice.corner_from_environment("tt")
    shift = -run_calibration(None, corner)
    results = {}
    with ThreadPoolExecutor(2) as pool:
        after_early = pool.submit(run_aperture, None, corner, RUNS / "aperture_early", shift, -HISTORY)
        after_late = pool.submit(run_aperture, None, corner, RUNS / "aperture_late", shift, HISTORY)
        for name, job in (("after_early", after_early), ("after_late", after_late)):
            centre, width = job.result()
            results[f"aperture_{name}_ps"] = 1e12 * centre
            results[f"aperture_{name}_bracket_ps"] = 1e12 * width
    results["aperture_ps"] = 0.5 * (results["aperture_after_early_ps"] + results["aperture_after_late_ps"])
    memory, _ = detector_memory(results["aperture_after_late_ps"], results["aperture_after_early_ps"])
    results["memory_ps"] = memory
    results.update(run_offsets(None, corner, shift=shift))
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
