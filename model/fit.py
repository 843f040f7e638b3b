"""Fit the plant's parameters from block simulations at one corner."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.blocks import bbpd, div, osc  # noqa: E402
from konquad import measure, spice  # noqa: E402
from model.plant import BANDS, FINE_MAX, TRIMS, Params  # noqa: E402

# oscillator points (band, code, prop): band ends, fine ends in the middle band, and bb_prop there
OSCILLATOR_POINTS = ((0, 0, 0), (BANDS - 1, FINE_MAX, 0), (8, 0, 0), (8, FINE_MAX, 0), (8, FINE_MAX, 1))

# lock range searched from twice the free-running frequency, where any drive holds, out to this span
LOCK_SPAN = 0.4e9
LOCK_STEPS = 2

# detector: far offsets for the sign and latency pattern, the search bracket and the logic's setup margin
EARLY_OFFSET = -150e-12
LATE_OFFSET = 250e-12
PATTERN = "ELLEELELLEEL"
HISTORY = -1e-9
BRACKET = (-60e-12, 120e-12)
TRIALS = 8
SEARCH_RUNS = 2
SETUP_MARGIN = 100e-12


def fit_oscillator_points(points):
    """1/f^2 coefficients from {(band, code, prop): frequency}. The code slope and the prop step come from
    the middle band, base and band slope from a least-squares line through the prop-free points."""
    inverse = {point: 1.0 / frequency ** 2 for point, frequency in points.items()}
    for point in OSCILLATOR_POINTS:
        if point not in inverse or not np.isfinite(inverse[point]) or points[point] <= 0:
            raise ValueError(f"oscillator point {point} is missing or not a frequency")
    code = (inverse[(8, 0, 0)] - inverse[(8, FINE_MAX, 0)]) / FINE_MAX
    prop = inverse[(8, FINE_MAX, 1)] - inverse[(8, FINE_MAX, 0)]
    if code <= 0:
        raise ValueError("the fine code does not raise the frequency")

    # base - band * slope = 1/f^2 + code * LSB
    rows = [(band, value + step * code) for (band, step, level), value in inverse.items() if level == 0]
    bands = np.array([band for band, _ in rows], dtype=float)
    values = np.array([value for _, value in rows])
    design = np.column_stack([np.ones_like(bands), -bands])
    (base, band), *_ = np.linalg.lstsq(design, values, rcond=None)
    if band <= 0:
        raise ValueError("the band does not raise the frequency")
    return {"inverse_square_base": float(base), "inverse_square_band": float(band),
            "inverse_square_code": float(code), "inverse_square_prop": float(prop)}


def divider_table(measured):
    """Free-running frequency at every trim, straight between the measured trims and beyond the end ones."""
    trims = sorted(code for code, value in measured.items() if value > 0)
    if len(trims) < 2:
        raise ValueError(f"the divider ran at {len(trims)} trims, two are needed")
    values = [measured[code] for code in trims]
    table = np.interp(np.arange(TRIMS), trims, values)
    for end, (near, far) in ((0, (0, 1)), (-1, (-1, -2))):
        slope = (values[near] - values[far]) / (trims[near] - trims[far])
        beyond = np.arange(TRIMS) < trims[0] if end == 0 else np.arange(TRIMS) > trims[-1]
        table[beyond] = values[near] + slope * (np.arange(TRIMS)[beyond] - trims[near])
    return tuple(float(value) for value in table)


def lock_edges(held, center):
    """Input frequencies at the two ends of the lock range from {frequency: held}. Each end lies midway between
    the outermost frequency held and the nearest one beyond it that was not, or at the search bound."""
    if not held.get(center):
        raise ValueError(f"the divider does not hold {center:.6g} Hz, twice its free-running frequency")
    edges = []
    for side in (-1, 1):
        beyond = [frequency for frequency, locked in held.items() if not locked and side * (frequency - center) > 0]
        nearest = min(beyond, key=lambda frequency: abs(frequency - center)) if beyond else None
        inside = [frequency for frequency, locked in held.items() if locked and side * (frequency - center) >= 0
                  and (nearest is None or abs(frequency - center) < abs(nearest - center))]
        outermost = max(inside, key=lambda frequency: abs(frequency - center))
        edges.append(outermost if nearest is None else (outermost + nearest) / 2)
    return edges[0], edges[1]


def bounds_held(held, low, high):
    """The search bounds, of low and high, at which the divider still held. An end found there is only as far
    as the search went, so the half-range from it is a lower bound."""
    missing = [bound for bound in (low, high) if bound not in held]
    if missing:
        raise ValueError(f"no run at the search bound {missing[0]:.6g} Hz")
    return [bound for bound in (low, high) if held[bound]]


def adler_half_range(lowest, highest):
    """Lock half-range at the divider output from the two ends of the input lock range."""
    if not (np.isfinite(lowest) and np.isfinite(highest)) or highest <= lowest:
        raise ValueError(f"no lock range in {lowest:g} to {highest:g} Hz")
    return (highest - lowest) / 4


def detector_timing(offsets, samples):
    """Latency in reference cycles and sign of bb_early as the logic samples it. samples[k] is bb_early
    before the rising edge that follows offset k's edge; one latency and sign must explain them all."""
    offsets, samples = np.asarray(offsets, dtype=float), np.asarray(samples)
    if offsets.shape != samples.shape or offsets.size < 6:
        raise ValueError("offsets and samples must be of one length, at least 6")
    early = (offsets < 0).astype(int)
    found = []
    for delay in range(3):
        for polarity in (1, -1):
            expected = early[:offsets.size - delay] if polarity > 0 else 1 - early[:offsets.size - delay]
            if np.array_equal(samples[delay:], expected):
                found.append((delay, polarity))
    if len(found) != 1:
        raise ValueError(f"no single latency and sign explain the detector's decisions ({found})")
    return found[0]


def narrow(low, high, offsets, early):
    """Shrink the threshold bracket with decisions taken at the measured offsets (early below threshold)."""
    for offset, decision in zip(offsets, early):
        if decision:
            low = max(low, offset)
        else:
            high = min(high, offset)
    if low >= high:
        raise ValueError("the detector's decisions are not monotonic in offset")
    return low, high


def logic_samples(wave, count, vdd, delay):
    """Measured offset of each of the first count fb edges and bb_early at the logic's capture point
    delay cycles after the edge that follows it."""
    time = wave["time"]
    ups = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    fb_ups = measure.crossings(time, wave["fb"], vdd / 2, "rise")
    if ups.size < count + 2 + delay:
        raise ValueError(f"the detector run shows {ups.size} reference edges, {count + 2 + delay} are needed")
    offsets = measure.phase_errors(ups[1:count + 1], fb_ups, bbpd.PERIOD)
    samples = [measure.decision(time, wave["early"], moment - SETUP_MARGIN, vdd)[0]
               for moment in ups[2 + delay:count + 2 + delay]]
    return offsets, np.array(samples)


def fit_detector(cells, corner, folder):
    shift = -bbpd.run_calibration(cells, corner, folder / "calibration")

    # sign and latency, two history cycles at the end so that a late sample exists
    placed = [EARLY_OFFSET if symbol == "E" else LATE_OFFSET for symbol in PATTERN]
    wave = bbpd.simulate(cells, corner, folder / "pattern", placed + [HISTORY, HISTORY], shift)
    offsets, samples = logic_samples(wave, len(placed), corner.vdd, 0)
    try:
        delay, polarity = detector_timing(offsets, samples)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from error

    # threshold by multisection, each trial after a fixed early history cycle
    low, high = BRACKET
    aim = 0.0
    for run in range(SEARCH_RUNS):
        trials = np.linspace(low, high, TRIALS + 2)[1:-1]
        offsets = [value for trial in trials for value in (HISTORY, trial - aim)] + [HISTORY, HISTORY]
        wave = bbpd.simulate(cells, corner, folder / f"threshold{run}", offsets, shift)
        measured, samples = logic_samples(wave, 2 * TRIALS, corner.vdd, delay)
        measured, samples = measured[1::2], samples[1::2]
        early = samples if polarity > 0 else 1 - samples
        # kickback and the driver's history move the fb edge by a few ps, so the next run is aimed by the miss
        aim += float(np.median(measured - trials))
        try:
            low, high = narrow(low, high, measured, early)
        except ValueError as error:
            raise spice.SimulationError(str(error)) from error
    if low == BRACKET[0] or high == BRACKET[1]:
        raise spice.SimulationError("the detector threshold lies outside the search bracket")
    return {"threshold_s": 0.5 * (low + high), "threshold_bracket_s": high - low, "decision_delay_cycles": delay,
            "polarity": polarity}


def fit_oscillator(cells, corner, folder):
    cells = None if cells is None else list(cells) + [ROOT / "spice" / "dco.spice"]
    runs = osc.run_many(OSCILLATOR_POINTS, cells, corner, folder)
    points = {point: run["freq_hz"] for point, run in zip(OSCILLATOR_POINTS, runs)}
    return fit_oscillator_points(points), points


def fit_divider(cells, corner, folder):
    trim, measured = div.find_trim(cells, corner, folder=folder / "trim")
    center = 2 * measured[trim]
    if not center > 0:
        raise spice.SimulationError(f"the divider does not run at its calibrated trim {trim}")
    low, high = center - LOCK_SPAN, center + LOCK_SPAN
    _, _, runs = div.lock_range(cells, corner, trim, center=center, low=low, high=high, steps=LOCK_STEPS,
                                folder=folder / "lock")
    held = {frequency: run["locked"] for frequency, run in runs.items()}
    try:
        lowest, highest = lock_edges(held, center)
        bounds = bounds_held(held, low, high)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from error

    # An end that still holds at its bound is taken as the end of the lock range, so the half-range is then a
    # lower bound. A static divider holds at both, and the centre falls on its free-running frequency.
    found = {"free_running_hz": divider_table(measured), "lock_half_range_hz": adler_half_range(lowest, highest),
             "lock_center_offset_hz": (lowest + highest) / 4 - measured[trim], "calibrated_trim": trim}
    return found, {"trims": measured, "lock_low_hz": lowest, "lock_high_hz": highest, "bounds_held_hz": bounds}


def corner_of(corner):
    """A Corner from a Corner or a name; signoff's own corner, with its supply and temperature, where it is named."""
    if isinstance(corner, spice.Corner):
        return corner
    if os.environ.get("SIGNOFF_CORNER") == corner:
        return spice.corner_from_environment()
    if corner not in spice.CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    return spice.CORNERS[corner]


def fit(corner, cells, folder):
    """Params at this corner from about fifteen block runs, at most two at once. cells None takes each
    block bench's own cell list (signoff's netlist when SIGNOFF_NETLIST is set)."""
    corner = corner_of(corner)
    folder = Path(folder)
    oscillator, points = fit_oscillator(cells, corner, folder / "osc")
    with ThreadPoolExecutor(max_workers=2) as pool:
        divider_job = pool.submit(fit_divider, cells, corner, folder / "div")
        detector_job = pool.submit(fit_detector, cells, corner, folder / "bbpd")
        divider, divider_runs = divider_job.result()
        detector = detector_job.result()

    bracket = detector.pop("threshold_bracket_s")
    params = Params(corner=corner.name, **oscillator, **divider, **detector)
    record = {"params": params.__dict__, "oscillator_hz": {str(key): value for key, value in points.items()},
              "divider_trims_hz": divider_runs["trims"], "lock_low_hz": divider_runs["lock_low_hz"],
              "lock_high_hz": divider_runs["lock_high_hz"], "lock_bounds_held_hz": divider_runs["bounds_held_hz"],
              "threshold_bracket_s": bracket}
    (folder / "fit.json").write_text(json.dumps(record, indent=1, default=str))
    return params
