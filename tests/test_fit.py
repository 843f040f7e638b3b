import numpy as np
import pytest

from benches.model_runs import lock_search_bounds, logic_samples
from model.fit import (OSCILLATOR_POINTS, adler_half_range, bounds_held, detector_timing, divider_figures, divider_table,
                       fit_oscillator_points, lock_edges, narrow, params_from)
from model.plant import Params

KNOWN = Params(inverse_square_base=7.4e-20, inverse_square_band=1.2e-21, inverse_square_code=4.3e-24,
               inverse_square_prop=4.5e-24)


def known_points():
    return {point: KNOWN.frequency(*point) for point in OSCILLATOR_POINTS}


def test_oscillator_fit_recovers_known_coefficients():
    found = fit_oscillator_points(known_points())
    for name, value in found.items():
        assert value == pytest.approx(getattr(KNOWN, name), rel=1e-9), name


def test_oscillator_fit_rejects_missing_and_garbled_points():
    points = known_points()
    del points[(8, 511, 1)]
    with pytest.raises(ValueError):
        fit_oscillator_points(points)
    points = known_points()
    points[(0, 0, 0)] = float("nan")
    with pytest.raises(ValueError):
        fit_oscillator_points(points)
    points = known_points()
    points[(8, 0, 0)], points[(8, 511, 0)] = points[(8, 511, 0)], points[(8, 0, 0)]
    with pytest.raises(ValueError):
        fit_oscillator_points(points)


def test_divider_table_follows_a_line_through_the_visited_trims():
    line = {code: 1.3e9 + 40e6 * code for code in (16, 8, 12, 14, 15)}
    table = divider_table(line)
    assert len(table) == 32
    assert table[0] == pytest.approx(1.3e9) and table[31] == pytest.approx(1.3e9 + 31 * 40e6)
    assert table[10] == pytest.approx(1.7e9)


def test_divider_table_skips_a_stopped_divider_and_needs_two_trims():
    table = divider_table({16: 2.0e9, 8: 1.6e9, 4: 0.0})
    assert table[8] == pytest.approx(1.6e9)
    with pytest.raises(ValueError):
        divider_table({16: 2.0e9, 8: 0.0})


def test_adler_half_range():
    assert adler_half_range(3.8e9, 4.2e9) == pytest.approx(100e6)
    with pytest.raises(ValueError):
        adler_half_range(4.2e9, 3.8e9)
    with pytest.raises(ValueError):
        adler_half_range(float("nan"), 4.2e9)


PATTERN = np.array([-150e-12, 250e-12, 250e-12, -150e-12, -150e-12, 250e-12, -150e-12, 250e-12, 250e-12])


def shifted(delay, polarity):
    early = (PATTERN < 0).astype(int)
    if polarity < 0:
        early = 1 - early
    return np.concatenate([[1 - early[0]] * delay, early[:PATTERN.size - delay]])


@pytest.mark.parametrize("delay, polarity", [(0, 1), (1, 1), (0, -1), (2, 1)])
def test_detector_timing_finds_latency_and_sign(delay, polarity):
    assert detector_timing(PATTERN, shifted(delay, polarity)) == (delay, polarity)


def test_detector_timing_rejects_stuck_and_short_records():
    with pytest.raises(ValueError):
        detector_timing(PATTERN, np.ones(PATTERN.size, dtype=int))
    with pytest.raises(ValueError):
        detector_timing(PATTERN[:4], shifted(0, 1)[:4])
    with pytest.raises(ValueError):
        detector_timing(PATTERN, shifted(0, 1)[:-1])


def test_narrow_brackets_the_threshold_in_either_order():
    offsets = np.array([-10e-12, 10e-12, 25e-12, 35e-12, 60e-12])
    early = (offsets < 30e-12).astype(int)
    assert narrow(-60e-12, 120e-12, offsets, early) == (25e-12, 35e-12)
    assert narrow(-60e-12, 120e-12, offsets[::-1], early[::-1]) == (25e-12, 35e-12)
    with pytest.raises(ValueError):
        narrow(-60e-12, 120e-12, offsets, 1 - early)


def detector_wave(offsets, delay, polarity, vdd=1.2, step=5e-12):
    """ref, fb and bb_early as the bbpd deck places them: fb edge k one cycle after ref edge k, the decision
    of ref edge j on bb_early from the falling edge after ref edge j + delay."""
    period, first = 8e-9, 2e-9
    time = np.arange(0.0, first + (len(offsets) + 3) * period, step)
    phase = ((time - first) % period) < period / 2
    ref = np.where((time >= first) & phase, vdd, 0.0)
    fb = np.zeros_like(time)
    early = np.zeros_like(time)
    for index, offset in enumerate(offsets):
        rise = first + (index + 1) * period + offset
        fb[(time >= rise) & (time < rise + period / 2)] = vdd
        decision = int(offset < 0) if polarity > 0 else int(offset >= 0)
        change = first + (index + 1 + delay) * period + period / 2
        early[time >= change] = decision * vdd
    return {"time": time, "ref": ref, "fb": fb, "early": early}


@pytest.mark.parametrize("delay, polarity", [(0, 1), (1, 1), (0, -1)])
def test_logic_samples_read_the_decisions_at_the_capture_edge(delay, polarity):
    offsets = list(PATTERN) + [-1e-9, -1e-9]
    wave = detector_wave(offsets, delay, polarity)
    measured, samples = logic_samples(wave, len(PATTERN), 1.2, 0)
    assert measured == pytest.approx(PATTERN, abs=6e-12)
    assert detector_timing(measured, samples) == (delay, polarity)
    _, later = logic_samples(wave, len(PATTERN), 1.2, delay)
    assert list(later) == list(shifted(0, polarity))


def test_logic_samples_fail_on_a_short_record():
    wave = detector_wave(list(PATTERN), 0, 1)
    with pytest.raises(ValueError):
        logic_samples(wave, len(PATTERN) + 3, 1.2, 0)


def test_lock_edges_lie_midway_to_the_first_miss():
    held = {4.0e9: True, 3.6e9: False, 3.8e9: True, 4.4e9: False, 4.2e9: False, 4.1e9: True}
    assert lock_edges(held, 4.0e9) == pytest.approx((3.7e9, 4.15e9))
    assert lock_edges(dict(reversed(list(held.items()))), 4.0e9) == pytest.approx((3.7e9, 4.15e9))


def test_lock_edges_stop_at_a_bound_that_holds_and_need_the_centre():
    held = {4.0e9: True, 3.6e9: True, 4.4e9: False, 4.2e9: True}
    assert lock_edges(held, 4.0e9) == pytest.approx((3.6e9, 4.3e9))
    with pytest.raises(ValueError):
        lock_edges({4.0e9: False, 3.6e9: True}, 4.0e9)


def test_bounds_held_names_each_bound_that_holds():
    both = {4.0e9: True, 3.6e9: True, 4.4e9: True}
    assert bounds_held(both, 3.6e9, 4.4e9) == [3.6e9, 4.4e9]
    assert adler_half_range(*lock_edges(both, 4.0e9)) == pytest.approx(200e6)
    assert bounds_held({4.0e9: True, 3.6e9: False, 3.8e9: True, 4.4e9: True}, 3.6e9, 4.4e9) == [4.4e9]
    assert bounds_held({4.0e9: True, 3.6e9: True, 4.4e9: False}, 3.6e9, 4.4e9) == [3.6e9]
    assert bounds_held({4.0e9: True, 3.6e9: False, 4.4e9: False}, 3.6e9, 4.4e9) == []


def test_bounds_held_needs_a_run_at_each_bound():
    with pytest.raises(ValueError):
        bounds_held({4.0e9: True, 3.6e9: True}, 3.6e9, 4.4e9)


def test_divider_figures_centre_and_half_range_from_the_lock_runs():
    measured = {1: 1.6e9, 2: 1.8e9, 4: 2.05e9, 3: 1.95e9}
    held = {3.5e9: False, 3.7e9: True, 3.9e9: True, 4.3e9: True, 4.5e9: False}
    found, lock = divider_figures(measured, 3, held, 3.5e9, 4.5e9)
    assert lock["lock_low_hz"] == pytest.approx(3.6e9, rel=1e-12)
    assert lock["lock_high_hz"] == pytest.approx(4.4e9, rel=1e-12)
    assert found["lock_half_range_hz"] == pytest.approx(0.2e9, rel=1e-12)
    assert found["lock_center_offset_hz"] == pytest.approx(2.0e9 - 1.95e9, rel=1e-9)
    assert found["calibrated_trim"] == 3
    assert lock["bounds_held_hz"] == []


def test_divider_figures_fail_on_a_stopped_divider_or_a_missing_bound():
    held = {3.5e9: True, 4.0e9: True, 4.5e9: True}
    with pytest.raises(ValueError):
        divider_figures({1: 1.6e9, 2: 0.0}, 2, held, 3.5e9, 4.5e9)
    with pytest.raises(ValueError):
        divider_figures({1: 1.6e9, 2: 2.0e9}, 2, {4.0e9: True, 4.5e9: True}, 3.5e9, 4.5e9)


def test_params_from_carries_each_figure_and_needs_the_detector():
    divider, _ = divider_figures({1: 1.6e9, 2: 2.0e9}, 2, {3.6e9: True, 4.0e9: True, 4.4e9: True}, 3.6e9, 4.4e9)
    detector = {"threshold_s": 31e-12, "decision_delay_cycles": 1, "polarity": -1, "threshold_bracket_s": 1e-12}
    params = params_from("ss_hot", known_points(), divider, detector)
    assert params.corner == "ss_hot"
    assert (params.threshold_s, params.decision_delay_cycles, params.polarity) == (31e-12, 1, -1)
    assert params.inverse_square_code == pytest.approx(KNOWN.inverse_square_code, rel=1e-9)
    assert params.calibrated_trim == 2
    del detector["polarity"]
    with pytest.raises(ValueError):
        params_from("ss_hot", known_points(), divider, detector)


def test_lock_search_reaches_the_oscillator_range():
    # ff_cold of the CI run that failed: twice 2.2134 GHz, oscillator 3.7924 to 4.3517 GHz
    low, high = lock_search_bounds(4.4268e9, [3.7924e9, 4.1e9, 4.3517e9])
    assert low == pytest.approx(3.7924e9) and high == pytest.approx(4.8268e9)
    # a centre below the range widens the top instead, in either order of the points
    low, high = lock_search_bounds(3.5e9, [4.5e9, 3.9e9])
    assert low == pytest.approx(3.1e9) and high == pytest.approx(4.5e9)
    # a range inside the span leaves the span
    low, high = lock_search_bounds(4.0e9, [3.7e9, 4.29e9])
    assert low == pytest.approx(3.6e9) and high == pytest.approx(4.4e9)


@pytest.mark.parametrize("center, tuning", [(4.0e9, []), (4.0e9, [float("nan"), 4.0e9]), (4.0e9, [0.0, 4.2e9]),
                                            (0.0, [3.8e9, 4.2e9])])
def test_lock_search_refuses_a_bad_range(center, tuning):
    with pytest.raises(ValueError):
        lock_search_bounds(center, tuning)
