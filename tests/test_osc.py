import math

import numpy as np
import pytest

from benches import fine
from benches.blocks import osc


def bank(spans, steps, start=3.7e9):
    """Band ends for given spans (Hz) and steps between band bottoms (Hz)."""
    low = start + np.concatenate(([0.0], np.cumsum(steps)))
    return low, low + np.asarray(spans, dtype=float)


def test_overlap_known_answer():
    low, high = bank([10e6, 10e6, 10e6], [7e6, 5e6])
    assert osc.band_overlaps(low, high) == pytest.approx([30.0, 50.0])


def test_overlap_takes_the_wider_band():
    low, high = bank([10e6, 12e6], [7e6])
    assert osc.band_overlaps(low, high) == pytest.approx([25.0])
    low, high = bank([12e6, 10e6], [9e6])
    assert osc.band_overlaps(low, high) == pytest.approx([25.0])


@pytest.mark.parametrize("steps, worst", [([5e6, 8e6, 5e6], 1), ([8e6, 5e6, 5e6], 0), ([5e6, 5e6, 8e6], 2)])
def test_overlap_worst_pair_in_any_place(steps, worst):
    low, high = bank([10e6] * 4, steps)
    overlaps = osc.band_overlaps(low, high)
    assert int(np.argmin(overlaps)) == worst
    assert overlaps.min() == pytest.approx(20.0)


def test_overlap_gap_is_negative():
    low, high = bank([10e6, 10e6], [12e6])
    assert osc.band_overlaps(low, high) == pytest.approx([-20.0])


def test_overlap_swapped_ends_fail():
    low, high = bank([10e6, 10e6], [7e6])
    with pytest.raises(ValueError, match="does not rise"):
        osc.band_overlaps(high, low)


def test_overlap_band_below_its_neighbour_fails():
    low, high = bank([10e6, 10e6, 10e6], [7e6, -2e6])
    with pytest.raises(ValueError, match="band 2 does not lie above band 1"):
        osc.band_overlaps(low, high)


@pytest.mark.parametrize("low, high", [([3.7e9], [3.8e9]), ([3.7e9, 3.8e9], [3.8e9]),
                                       ([3.7e9, math.nan], [3.8e9, 3.9e9]), ([0.0, 3.8e9], [3.8e9, 3.9e9])])
def test_overlap_bad_input_fails(low, high):
    with pytest.raises(ValueError):
        osc.band_overlaps(low, high)


def test_code_steps_sign_and_missing_code():
    frequencies = {15: 4.2505e9, 16: 4.2503e9}
    assert osc.code_steps(frequencies, [(15, 16)]) == pytest.approx([-200e3])
    with pytest.raises(ValueError, match="fine code 17"):
        osc.code_steps(frequencies, [(16, 17)])


@pytest.mark.parametrize("steps, index", [([150e3, 210e3], 1), ([210e3, 150e3], 0), ([150e3, -300e3], 1),
                                          ([-300e3, 150e3], 0)])
def test_largest_step_either_order(steps, index):
    assert osc.largest_step(steps) == (index, pytest.approx(max(abs(step) for step in steps)))


@pytest.mark.parametrize("steps", [[], [math.nan], [[1.0]]])
def test_largest_step_bad_input_fails(steps):
    with pytest.raises(ValueError):
        osc.largest_step(steps)


def test_unit_ratio():
    lsb = 170e3
    assert osc.unit_ratio(lsb, lsb) == pytest.approx(1.0)

    # a multi-finger unit worth 8.2 LSB leaves a step of 8.2 - 15 LSB at the boundary
    assert osc.unit_ratio((8.2 - 15) * lsb, lsb) == pytest.approx(8.2 / 16)
    assert osc.unit_ratio(3 * lsb, lsb) == pytest.approx(18 / 16)


@pytest.mark.parametrize("lsb", [0.0, -170e3, math.nan])
def test_unit_ratio_bad_input_fails(lsb):
    with pytest.raises(ValueError, match="LSB"):
        osc.unit_ratio(170e3, lsb)


class TankRuns:
    """Stands in for fine.Runs with an LC tank whose capacitance falls by band and by fine code."""

    def __init__(self, bottom=3.685e9, per_band=0.017, per_code=4.66e-5, bow=0.0):
        self.bottom, self.per_band, self.per_code, self.bow = bottom, per_band, per_code, bow
        self.frequencies = {}

    def get(self, points):
        for band, code in points:
            capacitance = 1 - self.per_band * band * (1 + self.bow * (band - 7.5) / 7.5) - self.per_code * code
            self.frequencies[(band, code)] = self.bottom / math.sqrt(capacitance)
        return [self.frequencies[point] for point in points]


@pytest.mark.parametrize("bow", [0.0, 0.1, -0.1])
def test_find_target_lands_on_the_target(bow):
    runs = TankRuns(bow=bow)
    band, code = fine.find_target(runs, 4.0e9)
    assert fine.SPAN <= code <= osc.FINE_MAX - fine.SPAN
    assert runs.frequencies[(band, code)] == pytest.approx(4.0e9, abs=fine.TOLERANCE)


def test_find_target_out_of_range_fails():
    with pytest.raises(RuntimeError, match="no code within"):
        fine.find_target(TankRuns(), 4.6e9)
