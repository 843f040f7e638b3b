"""Edges, delays, duty cycle, frequency, phase error, decisions and supply power from sampled waveforms. Times in s,
power in W."""

import numpy as np

EDGES = ("rise", "fall")


def crossings(time, value, level, edge):
    """Times at which value crosses level on the given edge, interpolated linearly between samples.

    A sample counts as high when it lies above level, so rises and falls alternate and a sample that only
    touches level gives no edge.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError(f"time and value must be 1-D of one length, not {time.shape} and {value.shape}")

    high = value > level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_crossings(time, positive, negative, edge):
    """Times at which positive - negative crosses zero on the given edge."""
    return crossings(time, np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float), 0.0, edge)


def _periods(edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least + 1:
        raise ValueError(f"need at least {least + 1} edges, got {edges.size}")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise ValueError("edges must be strictly increasing")
    return periods


def frequency(edges):
    """Mean frequency over the whole periods between the first and last edge of one kind."""
    periods = _periods(edges, 1)
    return float(1 / periods.mean())


def fitted_frequency(edges):
    """Frequency from the least-squares slope of edge time against cycle number.

    It weights the middle of the record, so a slow settling at either end moves it less than frequency().
    """
    edges = np.asarray(edges, dtype=float)
    _periods(edges, 1)
    cycles = np.arange(edges.size) - (edges.size - 1) / 2
    return float(np.sum(cycles ** 2) / np.sum(cycles * (edges - edges.mean())))


def period_jitter(edges):
    """Rms deviation of the periods from their mean."""
    periods = _periods(edges, 2)
    return float(np.sqrt(np.mean((periods - periods.mean()) ** 2)))


def phase_errors(ref_edges, fb_edges, period):
    """Error of the nearest feedback edge to each reference edge, in s."""
    # sign: error = t_fb - t_ref, so a positive error means the feedback edge is late
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0:
        raise ValueError("no feedback edges")
    if np.any(np.diff(fb_edges) <= 0):
        raise ValueError("feedback edges must be strictly increasing")

    # the infinite guards give an edge beyond either end an infinite error, which the range check rejects
    guarded = np.concatenate(([-np.inf], fb_edges, [np.inf]))
    after = np.searchsorted(guarded, ref_edges)
    late = guarded[after] - ref_edges
    early = guarded[after - 1] - ref_edges
    errors = np.where(np.abs(late) < np.abs(early), late, early)

    far = np.abs(errors) > period / 2
    if np.any(far):
        edge = ref_edges[np.argmax(far)]
        raise ValueError(f"reference edge at {edge:.6g} s has no feedback edge within half a period")
    return errors


def hold_error(errors, last=16, threshold=0.0):
    """Largest |error - threshold| over the last `last` errors."""
    errors = np.asarray(errors, dtype=float) - threshold
    if last < 1:
        raise ValueError(f"last must be at least 1, not {last}")
    if errors.size < last:
        raise ValueError(f"need {last} errors, got {errors.size}")
    return float(np.max(np.abs(errors[-last:])))


def average_power(time, current, vdd, start, stop):
    """Supply power averaged over [start, stop] from the current of the vdd source."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise ValueError(f"time and current must be 1-D of one length, not {time.shape} and {current.shape}")
    if not stop > start:
        raise ValueError(f"empty window [{start:g}, {stop:g}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start:g}, {stop:g}] lies outside the data [{time[0]:g}, {time[-1]:g}]")

    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    sampled = np.interp(window, time, current)
    charge = np.sum((sampled[1:] + sampled[:-1]) / 2 * np.diff(window))

    # ngspice counts a source's current into its positive node, so a supply that delivers power reads negative
    return float(-vdd * charge / (stop - start))


def decision_threshold(errors, early):
    """The detector's decision threshold in phase error, bracketed by its own decisions.

    A decision is early (1) when the error lies below the threshold. The threshold is the midpoint of the
    interval that the fewest decisions contradict. Returns (threshold, contradicting decisions, interval width).
    """
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early)
    if errors.shape != early.shape or errors.ndim != 1:
        raise ValueError(f"errors and decisions must be 1-D of one length, not {errors.shape} and {early.shape}")
    if not np.all(np.isin(early, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    if early.all() or not early.any():
        raise ValueError("the decisions are all of one sign, so they bracket no threshold")

    order = np.argsort(errors)
    sorted_errors, sorted_early = errors[order], early[order].astype(int)

    # a threshold just above sorted_errors[k - 1]: early decisions above it and late ones below it contradict
    late_below = np.concatenate(([0], np.cumsum(1 - sorted_early)))
    early_above = np.concatenate((np.cumsum(sorted_early[::-1])[::-1], [0]))
    contradictions = late_below + early_above
    best = int(np.argmin(contradictions))
    low = sorted_errors[best - 1] if best > 0 else sorted_errors[0]
    high = sorted_errors[best] if best < errors.size else sorted_errors[-1]
    return float((low + high) / 2), int(contradictions[best]), float(high - low)


def edge_delays(starts, ends):
    """Time from the latest start edge before each end edge. End edges with no start edge before them are skipped."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if starts.ndim != 1 or ends.ndim != 1:
        raise ValueError("edges must be 1-D")
    if np.any(np.diff(starts) <= 0):
        raise ValueError("start edges must be strictly increasing")
    before = np.searchsorted(starts, ends, side="left") - 1
    paired = before >= 0
    if not np.any(paired):
        raise ValueError(f"no end edge follows a start edge ({starts.size} starts, {ends.size} ends)")
    return ends[paired] - starts[before[paired]]


def duty_cycle(rises, falls):
    """Mean high time over the mean period of the rising edges, as a fraction."""
    return float(np.mean(edge_delays(rises, falls)) * frequency(rises))


def decision(time, value, moment, high, guard=0.0):
    """Logic level of value at moment, and whether it holds from moment - guard to moment + guard.

    The level is 1 above high / 2. It holds when the three samples give one level and each lies within
    10 % of high from a rail.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise ValueError(f"time and value must be 1-D of one length, not {time.shape} and {value.shape}")
    if guard < 0:
        raise ValueError(f"guard must not be negative, not {guard:g}")
    if moment - guard < time[0] or moment + guard > time[-1]:
        raise ValueError(f"{moment:g} s with guard {guard:g} s lies outside the data [{time[0]:g}, {time[-1]:g}]")

    levels = np.interp([moment - guard, moment, moment + guard], time, value)
    bits = levels > high / 2
    solid = np.all((levels > 0.9 * high) | (levels < 0.1 * high))
    return int(bits[1]), int(solid and bits.all() == bits.any())
