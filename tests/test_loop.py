import math

import pytest

from benches import loop


@pytest.mark.parametrize("plusargs, end", [({}, 42), ({"hand_log2": 4}, 74), ({"ki_hand": 1, "kp_hand": 0}, 10),
                                           ({"ki_hand": 8, "kp_hand": 0, "hand_log2": 2}, 22),
                                           ({"ki_hand": 1, "kp_hand": 2}, 26), ({"ki_hand": 4, "kp_hand": 8}, 42)])
def test_handoff_end(plusargs, end):
    assert loop.handoff_end(10, {"plusargs": plusargs}) == end


def test_fine_ends():
    runs = [{"deck": "tt_b9_c0_p0", "freq_hz": 3.96e9}, {"deck": "tt_b9_c511_p0", "freq_hz": 4.03e9},
            {"deck": "tt_b8_c511_p0", "freq_hz": 4.0e9}, {"deck": "tt_b9_c511_p1", "freq_hz": 4.02e9}]
    assert loop.fine_ends(runs, 9, "loop") == {0: 3.96e9, 511: 4.03e9}
    with pytest.raises(SystemExit, match="band 8"):
        loop.fine_ends(runs, 8, "loop")


@pytest.mark.parametrize("frequency, fine, expected", [(4.0042e9, 270, 4.0e9), (3.9958e9, 330, 4.0e9),
                                                       (3.9e9, 511, 3.9e9 + 211 * 140e3), (4.1e9, 0, 4.1e9 - 300 * 140e3)])
def test_corrected_code(frequency, fine, expected):
    assert loop.corrected_code({"fine": 300, "lsb": 140e3}, frequency) == (fine, pytest.approx(expected, abs=1))


def open_run(frequency, delay=0.3e-9, step=5e-12):
    """A stand-in for the open run: a tank at frequency from time 0, count7 rising every 32 of its cycles after
    the chain's delay, and the reference buffer rising 40 ps after the source's first edge."""
    import numpy as np

    def simulate(files, corner, preset, folder, first_edge, stop, tank=False):
        time = np.arange(0, stop, step)
        phase = frequency * time
        cycle = np.mod(frequency * (time - delay) / 32 + 0.25, 1) - 0.25
        counter = np.clip(0.5 + (0.25 - np.abs(cycle - 0.25)) * 32 / frequency / 30e-12, 0, 1) * (time > delay)
        reference = np.clip((time - first_edge - 40e-12) / 30e-12 + 0.5, 0, 1)
        return time, {"v(xa.tankp)": np.sin(2 * np.pi * phase), "v(xa.tankn)": -np.sin(2 * np.pi * phase),
                      "v(count7)": 1.2 * counter, "v(xa.ref_buf)": 1.2 * reference}
    return simulate


def test_first_reference_edge_follows_the_corrected_code(monkeypatch, tmp_path):
    from konquad.spice import CORNERS

    lsb, threshold = 140e3, 25e-12
    frequency = lambda code: 4.0e9 + (code - 300) * lsb  # noqa: E731
    preset = {"variant": "transistor", "fine": 290, "lsb": lsb, "threshold": threshold}

    # an open run at code 290 moves the code to 300 and the edge to where a run at 300 puts it
    monkeypatch.setattr(loop, "simulate", open_run(frequency(290)))
    edge, measured = loop.first_reference_edge([], CORNERS["tt"], preset, tmp_path)
    assert measured == pytest.approx(frequency(290), rel=1e-6) and preset["fine"] == 300
    monkeypatch.setattr(loop, "simulate", open_run(frequency(300)))
    again = dict(preset)
    truth, _ = loop.first_reference_edge([], CORNERS["tt"], again, tmp_path)
    assert again["fine"] == 300
    assert abs(edge - truth) < 0.5e-12

    # uncorrected, the edge lies 10 LSB of phase later; the feedback edge is the first after the settling
    kept = dict(preset, fine=290)
    monkeypatch.setattr(loop, "simulate", open_run(frequency(290)))
    late, _ = loop.first_reference_edge([], CORNERS["tt"], kept, tmp_path, correct=False)
    assert kept["fine"] == 290
    assert late - edge == pytest.approx(truth * 10 * lsb / 4e9, rel=0.05)
    first = 0.3e-9 + math.ceil((loop.SETTLE - 0.3e-9) / 8e-9) * 8e-9
    assert truth + threshold + loop.START_ERROR + 40e-12 == pytest.approx(first, abs=0.5e-12)


def test_first_reference_edge_needs_a_feedback_edge(monkeypatch, tmp_path):
    from konquad.spice import CORNERS

    monkeypatch.setattr(loop, "simulate", open_run(4e9, delay=40e-9))
    preset = {"variant": "transistor", "fine": 300, "lsb": 140e3, "threshold": 25e-12}
    with pytest.raises(SystemExit, match="no feedback edge"):
        loop.first_reference_edge([], CORNERS["tt"], preset, tmp_path)
