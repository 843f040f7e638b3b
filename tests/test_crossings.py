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


OSCILLATOR = {"osc_f_min_ghz": 3.627, "osc_f_max_ghz": 4.228, "osc_top_step_khz": 120.0}
BANDS = {"bands_overlap_pct": 34.5, "bands_worst_pair_low_band": 7, "bands_band_step_max_mhz": 41.8,
         "bands_span_min_mhz": 50.0}


def test_limits_are_the_locked_rows():
    assert crossings.limit("osc_overlap", "min") == 30
    assert crossings.limit("osc_low", "max") == 3.90
    assert crossings.limit("osc_high", "min") == 4.10
    assert crossings.limit("osc_fine_step", "max") == 250


def test_limit_missing_row_or_file_fails(tmp_path):
    with pytest.raises(KeyError):
        crossings.limit("osc_overlap", "max")
    with pytest.raises(KeyError):
        crossings.limit("no_such_row", "min")
    with pytest.raises(FileNotFoundError):
        crossings.limit("osc_overlap", "min", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = osc_overlap\n")
    with pytest.raises(ValueError):
        crossings.limit("osc_overlap", "min", garbled)


def test_oscillator_row_met():
    assert crossings.oscillator_misses(OSCILLATOR) == []


def test_oscillator_row_missed_at_each_end_and_step():
    assert crossings.oscillator_misses(OSCILLATOR | {"osc_f_min_ghz": 3.908}) == [
        "band 0 at fine code 0 runs at 3.908 GHz, above 3.9 GHz"]
    assert crossings.oscillator_misses(OSCILLATOR | {"osc_f_max_ghz": 4.095}) == [
        "band 15 at fine code 511 runs at 4.095 GHz, below 4.1 GHz"]
    assert crossings.oscillator_misses(OSCILLATOR | {"osc_top_step_khz": 251.0}) == [
        "the top fine step is 251 kHz, above 250 kHz"]
    swapped = OSCILLATOR | {"osc_f_min_ghz": 4.228, "osc_f_max_ghz": 3.627}
    assert len(crossings.oscillator_misses(swapped)) == 2


def test_band_row_met_and_missed():
    assert crossings.band_misses(BANDS) == []
    assert crossings.band_misses(BANDS | {"bands_overlap_pct": 30.0}) == []
    assert crossings.band_misses(BANDS | {"bands_overlap_pct": 19.5}) == ["bands 7 and 8 overlap by 19.5 %, under 30 %"]


def test_rows_without_their_figures_fail():
    with pytest.raises(KeyError):
        crossings.band_misses({})
    with pytest.raises(KeyError):
        crossings.oscillator_misses({key: value for key, value in OSCILLATOR.items() if key != "osc_top_step_khz"})


def test_every_crossing_runs_the_band_sweep():
    assert "bands" in crossings.BLOCKS and "bands" in crossings.ROWS
    assert {"ss_cold_low", "ss_cold_high"} <= set(crossings.CROSSINGS)
