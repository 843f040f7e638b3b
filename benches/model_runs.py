"""Block runs at one corner whose figures the model's fit takes: the oscillator's tuning points, the divider's
trim search and lock range, and the detector's sign, latency and threshold."""

import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.blocks import bbpd, div, osc
from konquad import measure, spice
from model import fit as plant_fit

ROOT = Path(__file__).resolve().parent.parent

# lock range searched from twice the free-running frequency, where any drive holds, out to this span or to the
# oscillator's range, whichever reaches further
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


def detector_figures(cells, corner, folder):
    shift = -bbpd.run_calibration(cells, corner, folder / "calibration")

    # sign and latency, two history cycles at the end so that a late sample exists
    placed = [EARLY_OFFSET if symbol == "E" else LATE_OFFSET for symbol in PATTERN]
    wave = bbpd.simulate(cells, corner, folder / "pattern", placed + [HISTORY, HISTORY], shift)
    offsets, samples = logic_samples(wave, len(placed), corner.vdd, 0)
    try:
        delay, polarity = plant_fit.detector_timing(offsets, samples)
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
            low, high = plant_fit.narrow(low, high, measured, early)
        except ValueError as error:
            raise spice.SimulationError(str(error)) from error
    if low == BRACKET[0] or high == BRACKET[1]:
        raise spice.SimulationError("the detector threshold lies outside the search bracket")
    return {"threshold_s": 0.5 * (low + high), "threshold_bracket_s": high - low, "decision_delay_cycles": delay,
            "polarity": polarity}


def oscillator_points(cells, corner, folder):
    cells = None if cells is None else list(cells) + [ROOT / "spice" / "dco.spice"]
    # short runs: each case sets its lock code against the fitted oscillator, so its absolute error drops out
    runs = osc.run_many(plant_fit.OSCILLATOR_POINTS, cells, corner, folder, **osc.SHORT)
    return {point: run["freq_hz"] for point, run in zip(plant_fit.OSCILLATOR_POINTS, runs)}


def lock_search_bounds(center, tuning):
    """Input frequencies that the lock search runs out to: LOCK_SPAN about center, widened to the oscillator's
    whole fitted range, which the model's band search drives the divider across. A search that stopped short of
    it put 4.0 GHz outside the model's lock range at ff_cold, where the divider free-ran at 2.213 GHz at its
    trim and held from 2 to 7.75 GHz (div bench)."""
    tuning = [float(value) for value in tuning]
    if not tuning or not all(np.isfinite(tuning)) or min(tuning) <= 0:
        raise ValueError(f"no oscillator range in {tuning}")
    if not center > 0:
        raise ValueError(f"no centre for the lock search: {center}")
    return min(center - LOCK_SPAN, min(tuning)), max(center + LOCK_SPAN, max(tuning))


def divider_runs(cells, corner, folder, tuning):
    """The calibration's trim, the free-running frequencies that its search ran, and the lock runs about
    twice the one at that trim, out to the oscillator's range (tuning, its fitted frequencies in Hz)."""
    trim, measured = div.find_trim(cells, corner, folder=folder / "trim")
    center = 2 * measured[trim]
    if not center > 0:
        raise spice.SimulationError(f"the divider does not run at its calibrated trim {trim}")
    low, high = lock_search_bounds(center, tuning)
    _, _, runs = div.lock_range(cells, corner, trim, center=center, low=low, high=high, steps=LOCK_STEPS,
                                folder=folder / "lock")
    return trim, measured, {frequency: run["locked"] for frequency, run in runs.items()}, low, high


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
    points = oscillator_points(cells, corner, folder / "osc")
    with ThreadPoolExecutor(max_workers=2) as pool:
        divider_job = pool.submit(divider_runs, cells, corner, folder / "div", list(points.values()))
        detector_job = pool.submit(detector_figures, cells, corner, folder / "bbpd")
        trim, measured, held, low, high = divider_job.result()
        detector = detector_job.result()

    try:
        divider, lock = plant_fit.divider_figures(measured, trim, held, low, high)
        params = plant_fit.params_from(corner.name, points, divider, detector)
    except ValueError as error:
        raise spice.SimulationError(f"the model's fit failed: {error}") from error
    record = {"params": params.__dict__, "oscillator_hz": {str(key): value for key, value in points.items()},
              "divider_trims_hz": measured, "lock_low_hz": lock["lock_low_hz"], "lock_high_hz": lock["lock_high_hz"],
              "lock_bounds_held_hz": lock["bounds_held_hz"], "threshold_bracket_s": detector["threshold_bracket_s"]}
    (folder / "fit.json").write_text(json.dumps(record, indent=1, default=str))
    return params
