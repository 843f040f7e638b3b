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
