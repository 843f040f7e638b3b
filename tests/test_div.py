import inspect
import math

import numpy as np
import pytest

from benches.blocks import div
from benches.blocks.div import Adler, adler_fit, edge_search, lock_state, phase_fit

INPUT = 4.0e9
PERIOD = 2 / INPUT


def output_edges(frequency, stop, delay=0.0):
    return np.arange(delay, stop, 1 / frequency)


def test_locked_output_gives_its_phase():
    # output edges 20 ps after the input's rising crossings: 0.08 of an input cycle
    edges = output_edges(INPUT / 2, 24e-9, 20e-12)
    state = lock_state(edges, INPUT, 16e-9, 24e-9)
    assert state["locked"]
    assert state["frequency"] == pytest.approx(INPUT / 2, rel=1e-9)
    assert state["phase"] == pytest.approx(2 * math.pi * 0.08, abs=1e-6)


@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_slipping_output_is_not_locked(offset):
    # 1% off half the input, in both directions
    edges = output_edges(INPUT / 2 * (1 + offset), 24e-9)
    assert not lock_state(edges, INPUT, 16e-9, 24e-9)["locked"]


def test_slow_beat_is_not_locked():
    # in step on average but wandering by 0.05 output cycles: a slow beat near the lock edge
    cycles = np.arange(96)
    edges = (cycles + 0.05 * np.sin(2 * np.pi * cycles / 40)) * PERIOD
    state = lock_state(edges, INPUT, 0.0, edges[-1])
    assert state["phase_drift"] == pytest.approx(0.1, rel=0.05)
    assert not state["locked"]


def test_output_at_the_input_frequency_is_not_locked():
    edges = output_edges(INPUT, 24e-9)
    assert not lock_state(edges, INPUT, 16e-9, 24e-9)["locked"]


def test_too_few_edges_is_not_locked():
    edges = output_edges(INPUT / 2, 24e-9)[:34]
    assert not lock_state(edges, INPUT, 12e-9, 24e-9)["locked"]


@pytest.mark.parametrize("edges", [[1e-9, np.nan, 2e-9], [2e-9, 1e-9, 3e-9], [[1e-9, 2e-9]]])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        lock_state(np.array(edges), INPUT, 0.0, 4e-9)


def test_empty_window_fails():
    with pytest.raises(ValueError):
        lock_state(output_edges(INPUT / 2, 4e-9), INPUT, 4e-9, 4e-9)


@pytest.mark.parametrize("inside, outside, edge", [(4.0e9, 3.0e9, 3.83e9), (4.0e9, 5.0e9, 4.21e9)])
def test_edge_search_finds_a_lock_edge_on_either_side(inside, outside, edge):
    def holds(frequency):
        return (frequency >= edge) if outside < inside else (frequency <= edge)
    held, failed = edge_search(holds, inside, outside, 8)
    assert holds(held) and not holds(failed)
    assert abs(failed - held) == pytest.approx(1e9 / 256)
    assert abs(held - edge) <= 1e9 / 256


def test_adler_fit_recovers_a_known_lock_range():
    model = Adler(center=4.1e9, below=1.5e9, above=0.9e9)
    frequencies = np.linspace(3.7e9, 4.5e9, 9)
    drives = np.array([abs(f - model.center) / model.half_range(f, 1.0) for f in frequencies]) + 0.01
    fit, floor = adler_fit(frequencies, drives)
    assert floor == pytest.approx(0.01, rel=0.05)
    assert fit.center == pytest.approx(4.1e9, rel=2e-3)
    assert fit.below == pytest.approx(1.5e9, rel=0.05)
    assert fit.above == pytest.approx(0.9e9, rel=0.05)
    low, high = fit.edges(0.2)
    assert low == pytest.approx(3.8e9, rel=2e-3)
    assert high == pytest.approx(4.28e9, rel=2e-3)


@pytest.mark.parametrize("frequencies, drives", [
    ([3.9e9, 4.0e9, 4.1e9], [0.1, 0.01, 0.1]),
    ([3.8e9, 3.9e9, 4.0e9, 4.1e9, 4.2e9], [0.2, 0.1, 0.0, 0.1, 0.2]),
    ([3.8e9, 3.9e9, 4.0e9, 4.1e9, 4.2e9], [0.2, 0.1, np.nan, 0.1, 0.2]),
    ([3.8e9, 3.9e9, 4.0e9, 4.1e9], [0.2, 0.1, 0.01, 0.1, 0.2]),
])
def test_adler_fit_refuses_bad_points(frequencies, drives):
    with pytest.raises(ValueError):
        adler_fit(frequencies, drives)


@pytest.mark.parametrize("half_range", [0.3e9, -0.3e9])
def test_phase_fit_recovers_asin_of_detuning(half_range):
    center, offset = 4.05e9, 1.2
    frequencies = np.linspace(3.8e9, 4.3e9, 9)
    phases = offset + np.arcsin((frequencies - center) / half_range)
    fitted_offset, fitted_range = phase_fit(frequencies, phases, center)
    assert fitted_offset == pytest.approx(offset, abs=1e-3)
    assert fitted_range == pytest.approx(half_range, rel=1e-3)


def test_phase_fit_refuses_a_flat_or_short_record():
    with pytest.raises(ValueError):
        phase_fit([3.9e9, 4.0e9], [1.0, 1.1], 4.0e9)
    with pytest.raises(ValueError):
        phase_fit([3.9e9, 4.0e9, 4.1e9], [1.0, 1.0, 1.0], 4.0e9)


def test_adler_phase_outside_the_range_is_nan():
    model = Adler(center=4.0e9, below=1.0e9, above=1.0e9, offset=0.5)
    assert model.phase(4.0e9, 0.2) == pytest.approx(0.5)
    assert model.phase(4.1e9, 0.2) == pytest.approx(0.5 + math.asin(0.5))
    assert math.isnan(model.phase(4.3e9, 0.2))


@pytest.mark.parametrize("last_below, order", [
    (10, [1, 2, 4, 8, 16, 12, 10, 11]),
    (3, [1, 2, 4, 3]),
    (1, [1, 2]),
    (0, [1, 0]),
    (31, [1, 2, 4, 8, 16, 24, 28, 30, 31]),
    (16, [1, 2, 4, 8, 16, 24, 20, 18, 17]),
])
def test_search_order_climbs_then_bisects(last_below, order):
    result, tried = div.search_order(lambda code: code <= last_below)
    assert result == last_below
    assert tried == order


def test_search_order_all_above_measures_code_zero():
    assert div.search_order(lambda code: False) == (None, [1, 0])


def test_find_trim_takes_the_nearer_code(monkeypatch):
    frequencies = {code: 1.5e9 + 30e6 * code for code in range(32)}
    monkeypatch.setattr(div, "free_running",
                        lambda cells, corner, code, folder, stop, step, loads: {"frequency": frequencies[code]})
    # 2.0 GHz lies between code 16 (1.98 GHz) and 17 (2.01 GHz), nearer 17
    assert div.find_trim(folder="/tmp/unused")[0] == 17
    frequencies.update({code: 1.5e9 + 30e6 * code - 12e6 for code in range(32)})
    # now 16 gives 1.968 GHz and 17 1.998 GHz
    assert div.find_trim(folder="/tmp/unused")[0] == 17
    frequencies.update({code: 1.5e9 + 30e6 * code + 6e6 for code in range(32)})
    # now 16 gives 1.986 GHz and 17 2.016 GHz, nearer 16
    assert div.find_trim(folder="/tmp/unused")[0] == 16


def test_trim_ends_take_the_search_runs_and_run_the_others():
    ran = []

    def free(code):
        ran.append(code)
        return {0: 1.6e9, 31: 4.7e9}[code] + 1e6

    assert div.trim_ends({1: 2.04e9, 0: 1.62e9}, free) == {0: 1.62e9, 31: 4.701e9}
    assert ran == [31]
    ran.clear()
    assert div.trim_ends({1: 2.04e9, 2: 1.9e9}, free) == {0: 1.601e9, 31: 4.701e9}
    assert sorted(ran) == [0, 31]


def test_trim_search_and_trim_ends_run_one_deck():
    # the ends reuse the search's runs only while both take the free-running run's own stop, step and loads
    search = inspect.signature(div.find_trim).parameters
    free = inspect.signature(div.free_running).parameters
    assert all(search[name].default == free[name].default for name in ("stop", "step", "loads"))


def test_search_result_takes_the_nearer_code_around_the_target():
    assert div.search_result(2, {1: 1.6e9, 2: 1.95e9, 4: 2.4e9, 3: 2.1e9}) == 2
    assert div.search_result(2, {1: 1.6e9, 2: 1.85e9, 4: 2.4e9, 3: 2.1e9}) == 3


def test_search_result_keeps_code_zero_below_or_within_one_count():
    assert div.search_result(0, {1: 2.3e9, 0: 1.99e9}) == 0
    assert div.search_result(None, {1: 2.3e9, 0: 2.0039e9}) == 0


def test_search_result_fails_with_code_zero_above_the_target():
    # 2.061 GHz at code 0 is 16.49 counts a cycle, over the 16 + 1/32 that the logic takes as reached
    with pytest.raises(div.SearchFailed, match="code 0 runs at 2.061 GHz") as failure:
        div.search_result(None, {1: 2.45e9, 0: 2.061e9})
    assert failure.value.code == 0
    assert failure.value.measured == {1: 2.45e9, 0: 2.061e9}
    with pytest.raises(div.SearchFailed):
        div.search_result(None, {1: 2.45e9, 0: 2.0041e9})


def test_search_result_fails_with_the_top_code_short():
    measured = {code: 1.6e9 + 0.388e9 * code / 31 for code in (1, 2, 4, 8, 16, 24, 28, 30, 31)}
    with pytest.raises(div.SearchFailed, match="code 31") as failure:
        div.search_result(31, measured)
    assert failure.value.code == 31
    measured[31] = 1.998e9
    assert div.search_result(31, measured) == 31


@pytest.mark.parametrize("frequency", [0.0, 0.95e9, 3.05e9])
def test_search_result_fails_where_the_count_cannot_read(frequency):
    with pytest.raises(div.SearchFailed, match="outside the 1 to 3 GHz"):
        div.search_result(2, {1: 1.5e9, 2: frequency, 4: 2.5e9, 3: 2.2e9})


def test_find_trim_fails_as_the_logic_does(monkeypatch):
    frequencies = {code: 2.061e9 + 0.4e9 * code for code in range(32)}
    monkeypatch.setattr(div, "free_running",
                        lambda cells, corner, code, folder, stop, step, loads: {"frequency": frequencies[code]})
    with pytest.raises(div.SearchFailed) as failure:
        div.find_trim(folder="/tmp/unused")
    assert sorted(failure.value.measured) == [0, 1]
    frequencies[0] = 1.6e9
    assert div.find_trim(folder="/tmp/unused") == (0, {1: 2.461e9, 0: 1.6e9})
