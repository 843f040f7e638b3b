"""Divider bench: div2_scl fed from the tank's impedance, loaded by four cml2cmos converters."""

import math
import os
import resource
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from konquad import measure, spice, waves  # noqa: E402

RUNS = Path(tempfile.gettempdir()) / "konquad-run" / "div"
TARGET = 2.0e9

# tank seen from the divider, each side to its common mode: half the 1.0 nH coil, twice the
# 1.6 pF tank capacitance and half of the 250 ohm differential parallel loss
TANK_HENRY = 0.5e-9
TANK_FARAD = 3.2e-12
TANK_OHMS = 125.0

# running oscillator: 0.8 V differential peak (0.4 V a side) behind 125 ohm a side, which is
# the tank's own resistance at resonance. The coil's 2.5 ohm of series loss is not a source impedance.
DRIVE_PEAK = 0.4
DRIVE_OHMS = 125.0
INPUT_CYCLES = 80

# lock test over the last third of a driven run
FREQUENCY_TOLERANCE = 1e-3
DRIFT_TOLERANCE = 0.02

# lock search at the calibrated trim, input frequencies in Hz
SEARCH_LOW = 2.0e9
SEARCH_HIGH = 10.0e9
SEARCH_STEPS = 5

# A code that the divider follows at 4 GHz at every corner, for benches that drive it without the calibration's
# search. The search picks it at tt and ss_hot, and at ff_cold, where it picks 1, the divider still holds 4 GHz at
# code 2 (settle bench's chain run). Code 16 free-runs at 4.7 GHz at ff_cold.
FIXED_TRIM = 2

# The logic's search counts over a 32-cycle window, 512 counts at the target. One count off is reached, and the
# count's increment mod 16 reads the frequency unambiguously only within 1 GHz of the target.
REACHED = TARGET / 512
COUNT_LOW, COUNT_HIGH = TARGET - 1.0e9, TARGET + 1.0e9

# converter inputs as the IP wires them
CONVERTERS = (("ck0", "ip", "in"), ("ck90", "qp", "qn"), ("ck180", "in", "ip"), ("ck270", "qn", "qp"))
OUTPUTS = ("ip", "in", "qp", "qn")


def default_cells():
    return spice.bench_cells(["bias_cgm", "div2_scl", "cml2cmos", "tspc_clkload"])


def trim_sources(code, vdd_name="{vdd}"):
    return [f"vtrim{bit} trim{bit} 0 {vdd_name if code >> bit & 1 else 0}" for bit in range(5)]


def drive_sources(frequency, peak, ramp=1e-9):
    """Differential sine behind the tank's resistance, its amplitude ramped over the first ns."""
    lines = []
    for side, sign in (("ckp", 1), ("ckn", -1)):
        lines.append(f"bdrive{side} src{side} 0 v={{vdd/2}} + {sign * peak}*min(time/{ramp:g}, 1)"
                     f"*sin(2*pi*{frequency}*time)")
        lines.append(f"r{side} src{side} {side} {DRIVE_OHMS}")
    return lines


def common(cells, corner, code, loads=None):
    """Bias, divider, converters and supplies shared by both decks, with extra deck lines (loads) after them.
    The drawn divider carries its own route to the converters."""
    cells = list(cells or default_cells())
    lines = [spice.header(corner)] + [f".include {path}" for path in cells]

    lines += ["vsupply vdd 0 {vdd}", "vdivider vddd 0 {vdd}", "vloads vddl 0 {vdd}"]
    lines.append("xbias vdd 0 vdd vbn vbp bias_cgm")
    lines += trim_sources(code)
    lines.append("xdiv vddd 0 vbn vbp ckp ckn trim0 trim1 trim2 trim3 trim4 ip in qp qn div2_scl")

    for name, plus, minus in CONVERTERS:
        lines.append(f"x{name} vddl 0 vbp {plus} {minus} {name} t{name} cml2cmos")
        lines.append(f"xclock{name} vddl 0 t{name} tspc_clkload")
    return lines + list(loads or [])


def finish(lines, corner, stop, step, vectors, output):
    # unequal start on the outputs so the loop leaves its balanced point at once
    high, low, middle = corner.vdd, corner.vdd - 0.3, corner.vdd - 0.15
    lines += [f".ic v(ip)={high} v(in)={low} v(qp)={middle} v(qn)={middle}",
              ".option method=trap", f".tran {step} {stop} 0 {step}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def free_running_deck(cells=None, corner=spice.CORNERS["tt"], code=16, stop=8e-9, step=5e-12, output="waves.txt",
                      loads=None):
    """Oscillator stopped: the clock nodes sit on the tank at its common mode."""
    lines = ["* konquad divider, free-running"] + common(cells, corner, code, loads)
    lines += ["vcommon tankcm 0 {vdd/2}"]
    for side in ("ckp", "ckn"):
        lines += [f"l{side} {side} tankcm {TANK_HENRY}", f"c{side} {side} tankcm {TANK_FARAD}",
                  f"r{side} {side} tankcm {TANK_OHMS}"]
    return finish(lines, corner, stop, step, ["v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vdivider)"], output)


def driven_deck(cells=None, corner=spice.CORNERS["tt"], code=16, frequency=4.0e9, peak=DRIVE_PEAK,
                stop=None, step=None, output="waves.txt", loads=None):
    """Oscillator running: a differential sine behind the tank's resistance, 1 ns amplitude ramp."""
    step = step or 1 / (50 * frequency)
    stop = stop or INPUT_CYCLES / frequency
    lines = ["* konquad divider, driven"] + common(cells, corner, code, loads) + drive_sources(frequency, peak)
    return finish(lines, corner, stop, step, ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(ckp)", "v(ckn)", "i(vdivider)"],
                  output)


def free_running(cells=None, corner=spice.CORNERS["tt"], code=16, folder=None, stop=8e-9, step=5e-12, loads=None):
    """Free-running frequency of I (Hz), its swing and the divider's power. 0 Hz if it does not oscillate."""
    folder = Path(folder or RUNS / f"free_{corner.name}_{code}")
    spice.run(free_running_deck(cells, corner, code, stop, step, loads=loads), folder)
    time, node = waves.read(folder / "waves.txt", ["v(ip)", "v(in)", "i(vdivider)"])
    start = stop / 2
    edges = measure.differential_crossings(time, node["v(ip)"], node["v(in)"], "rise")
    edges = edges[edges >= start]
    swing = node["v(ip)"][time >= start]
    result = {"frequency": 0.0, "swing": swing.max() - swing.min(), "common_mode": (swing.max() + swing.min()) / 2,
              "power": measure.average_power(time, node["i(vdivider)"], corner.vdd, start, time[-1])}
    if edges.size >= 4:
        result["frequency"] = measure.frequency(edges)
    return result


def lock_state(edges, input_frequency, start, stop):
    """Whether rising output edges follow the input at half its frequency between start and stop.

    Returns locked, the output frequency, the drift of the output phase in output cycles, and the phase of the
    output edges against the input's rising zero crossings in input radians (0 to 2 pi), which is the phase of
    the Adler equation. Fewer than 0.8 of the expected edges is no lock.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a 1-D array of finite times")
    if not input_frequency > 0 or not stop > start:
        raise ValueError(f"need a positive input frequency and a window, not {input_frequency:g} Hz, "
                         f"[{start:g}, {stop:g}]")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be strictly increasing")

    period = 2 / input_frequency
    edges = edges[(edges >= start) & (edges <= stop)]
    result = {"locked": False, "frequency": float("nan"), "phase_drift": float("nan"), "phase": float("nan")}
    if edges.size < max(3, 0.8 * (stop - start) / period):
        return result

    cycles = np.unwrap(2 * np.pi * edges / period) / (2 * np.pi)
    result["phase_drift"] = float(cycles.max() - cycles.min())
    result["frequency"] = measure.frequency(edges)
    in_step = abs(result["frequency"] * period - 1) < FREQUENCY_TOLERANCE
    result["locked"] = bool(in_step and result["phase_drift"] < DRIFT_TOLERANCE)
    result["phase"] = float(np.angle(np.mean(np.exp(2j * np.pi * input_frequency * edges))) % (2 * np.pi))
    return result


def driven(cells=None, corner=spice.CORNERS["tt"], code=16, frequency=4.0e9, folder=None, peak=DRIVE_PEAK,
           loads=None):
    """Whether I follows the input at half its frequency over the last third of the run, and the I to Q spacing."""
    folder = Path(folder or RUNS / f"driven_{corner.name}_{code}_{frequency / 1e6:.0f}")
    stop = INPUT_CYCLES / frequency
    spice.run(driven_deck(cells, corner, code, frequency, peak, stop, loads=loads), folder)
    time, node = waves.read(folder / "waves.txt", ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(ckp)", "i(vdivider)"])
    start = stop * 2 / 3
    i_edges = measure.differential_crossings(time, node["v(ip)"], node["v(in)"], "rise")
    q_edges = measure.differential_crossings(time, node["v(qp)"], node["v(qn)"], "rise")
    result = lock_state(i_edges, frequency, start, stop)
    result["power"] = measure.average_power(time, node["i(vdivider)"], corner.vdd, start, time[-1])
    result["spacing"] = float("nan")
    window = time >= start
    for name in ("ip", "ckp"):
        signal = node[f"v({name})"][window]
        result[f"{name}_swing"] = signal.max() - signal.min()
        result[f"{name}_common_mode"] = (signal.max() + signal.min()) / 2

    i_edges, q_edges = i_edges[i_edges >= start], q_edges[q_edges >= start]
    if result["locked"] and q_edges.size >= 2:
        result["spacing"] = float(np.mean(measure.edge_delays(i_edges, q_edges)))
        result["quadrature_error"] = result["spacing"] - 1 / (2 * frequency)
    return result


def search_order(below, top=31):
    """The logic's trim search on a predicate below(code), true where the divider runs at or below the target.
    It climbs through codes 1, 2, 4, 8 and 16 while they are below, bisects between the last code below and the
    first above, and measures code 0 when code 1 is already above. Returns (last code below or None, codes tried)."""
    tried = []

    def trial(code):
        tried.append(code)
        return below(code)

    result, bit = None, 0
    while True:
        code = 1 << bit
        if not trial(code):
            break
        result = code
        if bit == 4:
            break
        bit += 1
    if result is None:
        return (0 if trial(0) else None), tried
    if bit == 4 and result == 16:
        bit = 3
    elif bit <= 1:
        return result, tried
    else:
        bit -= 2
    while True:
        code = result | 1 << bit
        if code <= top and trial(code):
            result = code
        if bit == 0:
            return result, tried
        bit -= 1


class SearchFailed(RuntimeError):
    """The trim search ends where the logic's sets cal_fail. code is the code that it is left at."""

    def __init__(self, message, code, measured):
        super().__init__(message)
        self.code = code
        self.measured = measured


def search_result(result, measured, target=TARGET):
    """The logic's end of the trim search on search_order's result and the frequencies that it ran. Returns the
    nearer of the last code below the target and the one above it, or raises SearchFailed: a code that ran outside
    the count's range, code 0 still above the target, or the top code still below it."""
    for code, frequency in measured.items():
        if not COUNT_LOW <= frequency <= COUNT_HIGH:
            raise SearchFailed(f"trim search: code {code} runs at {frequency / 1e9:.4g} GHz, outside the "
                               f"{COUNT_LOW / 1e9:g} to {COUNT_HIGH / 1e9:g} GHz that the count reads", code, measured)
    if result is None:
        if measured[0] > target + REACHED:
            raise SearchFailed(f"trim search: code 0 runs at {measured[0] / 1e9:.4g} GHz, above the "
                               f"{target / 1e9:g} GHz target, so the logic sets cal_fail", 0, measured)
        return 0
    if result == 31 and measured[31] < target - REACHED:
        raise SearchFailed(f"trim search: code 31 runs at {measured[31] / 1e9:.4g} GHz, below the "
                           f"{target / 1e9:g} GHz target, so the logic sets cal_fail", 31, measured)
    candidates = [candidate for candidate in (result, result + 1) if candidate in measured]
    return min(candidates, key=lambda candidate: (abs(measured[candidate] - target), candidate))


def find_trim(cells=None, corner=spice.CORNERS["tt"], target=TARGET, folder=None, stop=8e-9, step=5e-12,
              loads=None):
    """The calibration's own search with the oscillator stopped (search_order), ended as the logic ends it
    (search_result). Returns (code, {code: frequency})."""
    folder = Path(folder or RUNS / f"trim_{corner.name}")
    measured = {}

    def below(code):
        measured[code] = free_running(cells, corner, code, folder / f"code{code}", stop, step, loads)["frequency"]
        return measured[code] <= target

    result, _ = search_order(below)
    return search_result(result, measured, target), measured


def trim_ends(measured, free, ends=(0, 31)):
    """Free-running frequency at each end trim. An end that the trim search has run already is taken from its
    {code: frequency} record, because its deck is the same, and free(code) runs the others two at a time."""
    missing = [end for end in ends if end not in measured]
    with ThreadPoolExecutor(2) as pool:
        found = dict(zip(missing, pool.map(free, missing)))
    return {end: measured[end] if end in measured else found[end] for end in ends}


def edge_search(holds, inside, outside, steps):
    """Bisect between a point that holds and one that does not. Returns (last that held, first that failed)."""
    for _ in range(steps):
        middle = (inside + outside) / 2
        if holds(middle):
            inside = middle
        else:
            outside = middle
    return inside, outside


def lock_range(cells=None, corner=spice.CORNERS["tt"], code=16, center=4.0e9, low=2.0e9, high=8.0e9, steps=3,
               peak=DRIVE_PEAK, folder=None, workers=1):
    """Lowest and highest input frequency held at this trim, by bisection between center (must lock)
    and the two bounds. Returns (lowest, highest, runs); a bound that locks is returned as is."""
    folder = Path(folder or RUNS / f"lock_{corner.name}_{code}_{1e3 * peak:.0f}mv")
    runs = {}

    def holds(frequency):
        runs[frequency] = driven(cells, corner, code, frequency, folder / f"f{frequency / 1e6:.0f}", peak)
        return runs[frequency]["locked"]

    def edge(bound):
        if holds(bound):
            return bound
        return edge_search(holds, center, bound, steps)[0]

    if not holds(center):
        return float("nan"), float("nan"), runs
    with ThreadPoolExecutor(workers) as pool:
        lowest, highest = pool.map(edge, (low, high))
    return lowest, highest, runs


def minimum_drive(cells=None, corner=spice.CORNERS["tt"], code=16, frequency=4.0e9, low=0.004, high=0.8, steps=6,
                  folder=None):
    """Smallest drive (V a side) that holds lock at this input frequency, by bisection in log scale.
    Returns (drive, runs); nan when high does not hold."""
    folder = Path(folder or RUNS / f"drive_{corner.name}_{code}_{frequency / 1e6:.0f}")
    runs = {}

    def holds(exponent):
        peak = math.exp(exponent)
        runs[peak] = driven(cells, corner, code, frequency, folder / f"p{1e4 * peak:.0f}", peak)
        return runs[peak]["locked"]

    if not holds(math.log(high)):
        return float("nan"), runs
    exponent = edge_search(holds, math.log(high), math.log(low), steps)[0]
    return math.exp(exponent), runs


@dataclass
class Adler:
    """Lock range and phase of the divider as an injection-locked oscillator, in input frequency.

    Each side of the lock range grows in proportion to the drive (V differential peak), at its own slope in Hz/V,
    and inside it the output phase against the input is offset + asin(detuning / half-range).
    """
    center: float
    below: float
    above: float
    offset: float = 0.0

    def edges(self, drive):
        return self.center - self.below * drive, self.center + self.above * drive

    def half_range(self, frequency, drive):
        return (self.above if frequency >= self.center else self.below) * drive

    def phase(self, frequency, drive):
        """Output phase against the input in input radians, nan outside the lock range."""
        ratio = (frequency - self.center) / self.half_range(frequency, drive)
        return self.offset + math.asin(ratio) if abs(ratio) <= 1 else float("nan")


def adler_fit(frequencies, drives):
    """Fit the Adler lock range to the smallest drive that held lock at each input frequency.

    The drive must rise linearly on either side of the dip, drive = |f - center| / slope, with one slope below
    and one above. A constant floor is fitted with them and then dropped, because near the dip the pull-in
    outlasts the run and the bench cannot resolve the smallest drives. The fit is made on the logarithm of the
    drive so that every point counts alike. Needs two points on each side of the dip. Returns (Adler, floor).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    drives = np.asarray(drives, dtype=float)
    if frequencies.shape != drives.shape or frequencies.ndim != 1:
        raise ValueError(f"frequencies and drives must be 1-D of one length, not {frequencies.shape} and "
                         f"{drives.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(drives)) and np.all(drives > 0)):
        raise ValueError("frequencies and drives must be finite, and drives positive")
    dip = frequencies[np.argmin(drives)]
    if np.sum(frequencies < dip) < 2 or np.sum(frequencies > dip) < 2:
        raise ValueError("the dip needs two points on each side")

    # slopes are fitted as their inverse in V per GHz, so every parameter is of order one
    def residuals(parameters):
        center, below, above, floor = parameters
        inverse = np.where(frequencies < center, below, above)
        return np.log(floor + np.abs(frequencies - center) / 1e9 * inverse) - np.log(drives)

    span = np.ptp(frequencies) / 1e9
    guess = [dip, drives.max() / span, drives.max() / span, drives.min()]
    fit = optimize.least_squares(residuals, guess, x_scale=[np.ptp(frequencies) / 10, guess[1], guess[2], guess[3]],
                                 bounds=([frequencies.min(), 1e-6, 1e-6, 1e-9],
                                         [frequencies.max(), np.inf, np.inf, drives.max()]))
    if not fit.success:
        raise ValueError(f"Adler fit failed: {fit.message}")
    center, below, above, floor = fit.x
    return Adler(float(center), float(1e9 / below), float(1e9 / above)), float(floor)


def phase_fit(frequencies, phases, center):
    """Fit offset + asin((f - center) / half_range) to the locked phases at one drive, in input radians.
    Returns (offset, half_range in Hz, signed: negative when the phase falls with frequency)."""
    frequencies = np.asarray(frequencies, dtype=float)
    phases = np.unwrap(np.asarray(phases, dtype=float))
    if frequencies.shape != phases.shape or frequencies.ndim != 1 or frequencies.size < 3:
        raise ValueError("need three or more phases, one for each frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(phases))):
        raise ValueError("frequencies and phases must be finite")
    # detuning scaled to the widest point, so both parameters are of order one
    widest = np.abs(frequencies - center).max()
    scaled = (frequencies - center) / widest

    def residuals(parameters):
        offset, ratio = parameters
        return offset + np.arcsin(np.clip(scaled * ratio, -1, 1)) - phases

    best = None
    for start in (0.5, -0.5):
        fit = optimize.least_squares(residuals, [phases.mean(), start], bounds=([-np.inf, -1], [np.inf, 1]))
        if best is None or fit.cost < best.cost:
            best = fit
    offset, ratio = best.x
    if abs(ratio) < 1e-3:
        raise ValueError("the phase does not move with detuning")
    inverse = ratio / widest
    return float(offset), float(1 / inverse)


def main():
    corner = spice.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", RUNS)) / "runs"
    cells = default_cells()
    print(f"# corner {corner.name}, schematic, outputs loaded by cml2cmos and their clock loads")
    try:
        code, measured = find_trim(cells, corner, folder=folder / "trim")
    except SearchFailed as failure:
        sys.exit(f"div: {failure}")
    print(f"trim = {code}")
    print(f"free_ghz = {measured[code] / 1e9:.4g}")

    # ends of the trim range, which must bracket 2.0 GHz
    ends = trim_ends(measured, lambda end: free_running(cells, corner, end, folder / f"end{end}")["frequency"])
    print(f"free_ghz_trim0 = {ends[0] / 1e9:.4g}")
    print(f"free_ghz_trim31 = {ends[31] / 1e9:.4g}")

    lowest, highest, runs = lock_range(cells, corner, code, low=SEARCH_LOW, high=SEARCH_HIGH, steps=SEARCH_STEPS,
                                       folder=folder / "lock", workers=2)
    print(f"# drive {2 * DRIVE_PEAK} V differential peak behind {DRIVE_OHMS:.0f} ohm a side, "
          f"search {SEARCH_LOW / 1e9:g} to {SEARCH_HIGH / 1e9:g} GHz in {SEARCH_STEPS} steps a side")
    if not math.isfinite(lowest):
        sys.exit(f"div: the divider does not hold 4.0 GHz at trim {code}")
    if highest == SEARCH_HIGH:
        sys.exit(f"div: lock held at the {SEARCH_HIGH / 1e9:g} GHz bound, so no upper edge was found")
    if lowest == SEARCH_LOW:
        print(f"# lock held at the {SEARCH_LOW / 1e9:g} GHz bound: the divider runs as a static divider there")
    print(f"lock_min_ghz = {lowest / 1e9:.4g}")
    print(f"lock_max_ghz = {highest / 1e9:.4g}")
    nominal = runs[4.0e9]
    print(f"quadrature_error_ps = {1e12 * nominal['quadrature_error']:.3g}")
    print(f"output_common_mode_mv = {1e3 * nominal['ip_common_mode']:.4g}")
    print(f"output_swing_mv = {1e3 * nominal['ip_swing']:.4g}")
    print(f"power_mw = {1e3 * nominal['power']:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
