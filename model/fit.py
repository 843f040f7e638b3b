"""The plant's parameters at one corner, from the figures of block runs that the benches hand over."""

import numpy as np

from model.plant import BANDS, FINE_MAX, TRIMS, Params

# oscillator points (band, code, prop): band ends, fine ends in the middle band, and bb_prop there
OSCILLATOR_POINTS = ((0, 0, 0), (BANDS - 1, FINE_MAX, 0), (8, 0, 0), (8, FINE_MAX, 0), (8, FINE_MAX, 1))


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


def divider_figures(measured, trim, held, low, high):
    """Divider params from the trim search's free-running frequencies and the lock runs at the calibrated trim.
    An end that still holds at its bound is taken as the end of the lock range, so the half-range is then a
    lower bound. A static divider holds at both, and the centre falls on its free-running frequency."""
    center = 2 * measured.get(trim, 0.0)
    if not center > 0:
        raise ValueError(f"the divider does not run at its calibrated trim {trim}")
    lowest, highest = lock_edges(held, center)
    bounds = bounds_held(held, low, high)
    found = {"free_running_hz": divider_table(measured), "lock_half_range_hz": adler_half_range(lowest, highest),
             "lock_center_offset_hz": (lowest + highest) / 4 - measured[trim], "calibrated_trim": trim}
    return found, {"lock_low_hz": lowest, "lock_high_hz": highest, "bounds_held_hz": bounds}


def params_from(corner, points, divider, detector):
    """Params from the oscillator points {(band, code, prop): Hz}, the divider params of divider_figures and
    the detector's threshold_s, decision_delay_cycles and polarity."""
    missing = {"threshold_s", "decision_delay_cycles", "polarity"} - detector.keys()
    if missing:
        raise ValueError(f"the detector figures lack {', '.join(sorted(missing))}")
    return Params(corner=corner, **fit_oscillator_points(points), **divider,
                  **{name: detector[name] for name in ("threshold_s", "decision_delay_cycles", "polarity")})
