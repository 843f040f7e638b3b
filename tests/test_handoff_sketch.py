import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import handoff_sketch  # noqa: E402


def test_schedule_halves_both_gains():
    stages = handoff_sketch.schedule(4, 1 / 2, 16)
    assert [kp for kp, _, _ in stages] == [4, 2, 1, 0]
    assert [ki for _, ki, _ in stages] == [1 / 2, 1 / 4, 1 / 8, 1 / 16]
    assert all(length == 16 for _, _, length in stages)
    assert handoff_sketch.schedule(0, 1 / 32, 8) == []


def test_code_error_walks_the_phase():
    # one LSB slow and no integral: 0.27 ps a cycle less the prop's 0.135 ps while late
    record = handoff_sketch.run(0.1, -1.0, 0.0, [(0, 0.0, 10)], 4, 1)
    assert record[1] - record[0] == pytest.approx(0.27 - 0.135, rel=1e-9)


def test_phase_sign_sets_the_prop_direction():
    late = handoff_sketch.run(5.0, 0.0, 0.0, [(0, 0.0, 4)], 3, 1)
    early = handoff_sketch.run(-5.0, 0.0, 0.0, [(0, 0.0, 4)], 3, 1)
    assert late[1] < late[0] and early[1] > early[0]


def test_detector_memory_repeats_the_last_decision():
    # the code holds the frequency, so dco_prop alone moves the phase 0.135 ps a cycle: plainly it limit-cycles
    # about the threshold, and with 4 ps of memory it swings across the 4 ps band
    plain = handoff_sketch.run(0.1, 0.0, 0.0, [(0, 0.0, 80)], 80, 1)
    held = handoff_sketch.run(0.1, 0.0, 0.0, [(0, 0.0, 80)], 80, 1, memory_ps=4.0)
    assert max(abs(plain)) < 0.3
    assert 1.9 < max(held) < 2.3 and -2.3 < min(held) < -1.9
