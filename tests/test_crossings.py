import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402

HELD = {"div_trim": 1, "div_cal_fail": 0, "div_free_ghz": 2.039, "div_slowest_searched_ghz": 1.62, "div_locked_4ghz": 1}


def test_divider_row_met():
    assert crossings.divider_misses(HELD) == []


def test_divider_row_missed_on_cal_fail():
    misses = crossings.divider_misses(HELD | {"div_trim": 0, "div_cal_fail": 1, "div_free_ghz": 2.061})
    assert misses == ["the trim search sets cal_fail at code 0, which runs at 2.061 GHz"]


def test_divider_row_missed_without_lock():
    assert crossings.divider_misses(HELD | {"div_locked_4ghz": 0}) == ["the divider does not hold 4.0 GHz at code 1"]
    both = crossings.divider_misses(HELD | {"div_cal_fail": 1, "div_locked_4ghz": 0})
    assert len(both) == 2


def test_divider_row_without_its_figures_fails():
    with pytest.raises(KeyError):
        crossings.divider_misses({key: value for key, value in HELD.items() if key != "div_cal_fail"})


def test_fast_hot_crossings_are_run():
    assert crossings.CROSSINGS["ff_hot_high"] == crossings.Corner("ff_hot_high", "ff", 1.26, 125, "bcs", "bcs", "bcs")
    assert crossings.CROSSINGS["ff_hot_low"].vdd == 1.14
