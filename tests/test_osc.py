import math
from pathlib import Path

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


def session_levels(text, corner):
    """The level of every code line before each tran of a session deck, as 0 or 1."""
    runs, levels = [], {}
    for line in text.splitlines():
        if line.startswith("alter Vline_"):
            name, value = line[len("alter Vline_"):].split(" dc = ")
            levels[name] = int(float(value) == corner.vdd)
        elif line.startswith("tran "):
            runs.append(dict(levels))
    return runs


def test_session_deck_sets_each_point():
    corner = osc.spice.CORNERS["ss_hot"]
    points = [(0, 0, 0), (15, 511, 1), (9, 143, 0)]
    text = osc.session_deck(points, cells=["cells.spice"], corner=corner)
    runs = session_levels(text, corner)
    assert len(runs) == 3
    for (band, code, prop), levels in zip(points, runs):
        assert [levels[f"c{bit}"] for bit in range(4)] == [(band >> bit) & 1 for bit in range(4)]
        assert [levels[f"f{line}"] for line in range(osc.FINE_LINES)] == osc.fine_thermometer(code)
        assert levels["prop"] == prop
    assert [line for line in text.splitlines() if line.startswith("wrdata")] == \
        [f"wrdata wave{index}.txt v(outp) v(outn) i(Vdco)" for index in range(3)]
    assert text.count(".ic v(outp)") == 1


@pytest.mark.parametrize("points", [[], [(16, 0, 0)], [(0, 512, 0)], [(0, 0, 2)]])
def test_session_deck_bad_point_fails(points):
    with pytest.raises(ValueError):
        osc.session_deck(points, cells=["cells.spice"])


def write_tank(path, frequency, stop=3e-9, step=5e-12, settle=1.5e-9):
    """A wrdata file of a tank at this frequency from the settle on, and at 0.9 of it before."""
    time = np.arange(0, stop, step)
    phase = np.where(time < settle, 0.9 * frequency * time, 0.9 * frequency * settle + frequency * (time - settle))
    rows = ["time v(outp) v(outn) i(vdco)"]
    rows += [f"{t:.6e} {0.6 + 0.3 * np.sin(2 * np.pi * p):.9f} {0.6 - 0.3 * np.sin(2 * np.pi * p):.9f} -0.01"
             for t, p in zip(time, phase)]
    Path(path).write_text("\n".join(rows) + "\n")


def test_run_sessions_keeps_the_order_of_points(tmp_path, monkeypatch):
    points = [(band, code, 0) for band in range(5) for code in (0, osc.FINE_MAX)]
    frequency = {point: 3.7e9 + 20e6 * point[0] + 60e6 * (point[1] > 0) for point in points}

    def fake_run(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        for index, levels in enumerate(session_levels(deck, osc.spice.CORNERS["tt"])):
            band = sum(levels[f"c{bit}"] << bit for bit in range(4))
            code = osc.FINE_MAX if levels["f0"] else 0
            write_tank(folder / f"wave{index}.txt", frequency[(band, code, 0)])

    monkeypatch.setattr(osc.spice, "run", fake_run)
    found = osc.run_sessions(points, cells=["cells.spice"], folder=tmp_path, settle=1.5e-9, measure=1.5e-9)
    assert [result["deck"] for result in found] == [f"tt_b{band}_c{code}_p0" for band, code, _ in points]
    assert [result["freq_hz"] for result in found] == pytest.approx([frequency[point] for point in points], rel=1e-5)
    assert {path.name for path in tmp_path.iterdir()} == {"session0", "session1"}


def test_run_sessions_missing_wave_fails(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        write_tank(folder / "wave0.txt", 4e9)

    monkeypatch.setattr(osc.spice, "run", fake_run)
    with pytest.raises(ValueError, match="wave1.txt"):
        osc.run_sessions([(0, 0, 0), (0, 511, 0)], cells=["cells.spice"], folder=tmp_path, settle=1.5e-9, sessions=1)
    with pytest.raises(ValueError, match="no points"):
        osc.run_sessions([], cells=["cells.spice"], folder=tmp_path)


def test_bands_sweep_orders_the_band_ends(monkeypatch, tmp_path):
    from benches import bands

    asked = []

    def fake_sessions(points, cells, corner, folder, settle, measure, sessions):
        asked.append(sessions)
        return [{"freq_hz": 3.7e9 + 30e6 * band + 60e6 * (code > 0), "cycles": 6} for band, code, _ in points]

    monkeypatch.setattr(osc, "run_sessions", fake_sessions)
    low, high = bands.sweep(osc.spice.CORNERS["tt"], tmp_path)
    bands.sweep(osc.spice.CORNERS["tt"], tmp_path, sessions=1)
    assert asked == [osc.PARALLEL, 1]
    assert low == pytest.approx(3.7e9 + 30e6 * np.arange(16))
    assert high - low == pytest.approx(np.full(16, 60e6))
    assert osc.band_overlaps(low, high) == pytest.approx(np.full(15, 50.0))


def test_bands_sweep_refuses_a_run_too_short_to_time(monkeypatch, tmp_path):
    from benches import bands

    def fake_sessions(points, cells, corner, folder, settle, measure, sessions):
        return [{"freq_hz": 3.7e9 + 30e6 * band + 60e6 * (code > 0), "cycles": 4 if (band, code) == (9, 511) else 6}
                for band, code, _ in points]

    monkeypatch.setattr(osc, "run_sessions", fake_sessions)
    with pytest.raises(osc.spice.SimulationError, match="band 9 at fine code 511"):
        bands.sweep(osc.spice.CORNERS["tt"], tmp_path)


@pytest.mark.parametrize("steps, worst", [([7e6, 5e6], 0), ([5e6, 7e6], 1)])
def test_band_figures_name_the_worst_pair_in_either_order(steps, worst):
    from benches import bands

    low, high = bank([10e6, 10e6, 12e6], steps)
    found = bands.figures(low, high)
    assert found["worst_pair_low_band"] == worst
    assert found["overlap_pct"] == pytest.approx(30.0 if worst == 0 else 100 * 3 / 12)
    assert found["band_step_max_mhz"] == pytest.approx(7.0)
    assert found["span_min_mhz"] == pytest.approx(10.0)


def test_band_figures_bad_input_fails():
    from benches import bands

    with pytest.raises(ValueError):
        bands.figures([3.7e9], [3.76e9])
