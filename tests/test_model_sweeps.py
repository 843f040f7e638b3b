import math
from types import SimpleNamespace

import pytest

from model.plant import Params
from model.sweeps import (EDGE_CASES, HALF_PERIOD_CASES, HALF_PERIOD_PHASES, PERIOD, RAIL_CASES, RAIL_CODES,
                          RELOCK_CASES, RELOCK_CODE, aim_crossing, drift_for_code, first_lock, half_period_crossings,
                          held_error, near_rail, ramp, relock_cases, restarts, slew_ends, slew_start, state_changes,
                          worst, worst_time)


def records(locks, errors, reference=None):
    reference = reference or [True] * len(locks)
    return [{"time": 8e-9 * index, "lock": lock, "phase_error_s": error, "reference": present,
             "state": "locked" if lock else "track", "gear": 2}
            for index, (lock, error, present) in enumerate(zip(locks, errors, reference))]


def test_first_lock_after_a_time():
    found = records([0, 1, 0, 0, 1, 1], [0.0] * 6)
    assert first_lock(found, 0.0) == pytest.approx(8e-9)
    assert first_lock(found, 10e-9) == pytest.approx(32e-9)
    assert first_lock(records([0, 0], [0.0, 0.0]), 0.0) is None


def test_held_error_takes_the_largest_magnitude_where_the_reference_ran():
    found = records([1] * 5, [2e-12, -7e-12, 3e-12, 50e-12, 1e-12], [True, True, True, False, True])
    assert held_error(found, 0.0) == pytest.approx(7e-12)
    assert held_error(found, 16e-9) == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        held_error(found, 1.0)
    with pytest.raises(ValueError):
        held_error(records([1, 1], [1e-12, math.nan]), 0.0)


def test_worst_in_both_orders_and_missing_cases():
    cases = [{"name": "a", "lock_time_s": 3e-6}, {"name": "b", "lock_time_s": 9e-6}, {"name": "c", "lock_time_s": None}]
    for order in (cases, cases[::-1]):
        found, missing = worst(order, "lock_time_s")
        assert found["name"] == "b" and missing == ["c"]
    assert worst([{"name": "c", "lock_time_s": None}], "lock_time_s") == (None, ["c"])


def test_drift_puts_the_lock_at_the_code():
    params = Params()
    for code in (84, 428):
        drift = drift_for_code(params, code)
        assert params.frequency(8, code, 0) + drift == pytest.approx(4.0e9, abs=1.0)
    assert drift_for_code(params, 84) > drift_for_code(params, 428)


def test_state_changes():
    found = records([0, 0, 1, 1], [0.0] * 4)
    assert [change[1] for change in state_changes(found)] == ["track", "locked"]


def test_worst_time_counts_an_unlocked_case_at_the_limit():
    cases = [{"name": "a", "lock_time_s": 12e-6}, {"name": "b", "lock_time_s": None}]
    for order in (cases, cases[::-1]):
        assert worst_time(order, "lock_time_s", 30e-6) == (30e-6, ["b"])
    assert worst_time(cases[:1], "lock_time_s", 30e-6) == (12e-6, [])
    with pytest.raises(ValueError):
        worst_time([], "lock_time_s", 30e-6)


def test_ramp_moves_the_drift_in_a_line_and_stays_at_its_end():
    for start, end in ((1e6, 5e6), (5e6, 1e6)):
        loop = SimpleNamespace(cycle=0, plant=SimpleNamespace(drift_hz=start))
        action = ramp(start, end, 4)
        seen = []
        for cycle in range(6):
            loop.cycle = cycle
            action(loop)
            seen.append(loop.plant.drift_hz)
        step = (end - start) / 4
        assert seen == pytest.approx([start + step, start + 2 * step, start + 3 * step, end, end, end])
    with pytest.raises(ValueError):
        ramp(0.0, 1e6, 0)


def test_relock_cases_face_the_nearer_rail():
    assert relock_cases(RELOCK_CODE) == RELOCK_CASES
    low, high = relock_cases(84), relock_cases(428)
    assert low[:len(RELOCK_CASES)] == high[:len(RELOCK_CASES)] == RELOCK_CASES
    assert low[len(RELOCK_CASES):] == EDGE_CASES + HALF_PERIOD_CASES
    assert high[len(RELOCK_CASES)] == pytest.approx((5.0e-9, -64))
    for (phase, drift), (mirrored_phase, mirrored_drift) in zip(low[len(RELOCK_CASES):], high[len(RELOCK_CASES):]):
        assert mirrored_phase == pytest.approx(8e-9 - phase) and mirrored_drift == -drift


def test_relock_chains_keep_the_needed_code_within_64_lsb():
    for code in (84, 428):
        total = 0
        for _, drift in relock_cases(code):
            total += drift
            assert abs(total) <= 64
        assert total == 0


def test_relock_phases_cover_the_period():
    for code in (RELOCK_CODE, 84, 428):
        phases = sorted({round(phase * 1e12) for phase, _ in relock_cases(code)})
        gaps = [later - earlier for earlier, later in zip(phases, phases[1:])] + [phases[0] + 8000 - phases[-1]]
        assert max(gaps) <= 1000
    for code in (84, 428):
        phases = sorted({round(phase * 1e12) for phase, _ in relock_cases(code)})
        middle = [phase for phase in phases if 3000 <= phase <= 5000]
        assert middle[0] == 3000 and middle[-1] == 5000
        assert max(later - earlier for earlier, later in zip(middle, middle[1:])) <= 250
        assert max(abs(phase - 4000) for phase in phases) >= 3500


def test_half_period_cases_drift_toward_and_away_from_each_rail():
    assert len(HALF_PERIOD_PHASES) == 9
    for code, toward in ((84, 1), (428, -1)):
        cases = relock_cases(code)[len(RELOCK_CASES) + len(EDGE_CASES):]
        assert len(cases) == 2 * len(HALF_PERIOD_PHASES)
        held, seen = 0, set()
        for index, phase in enumerate(HALF_PERIOD_PHASES):
            pair = cases[2 * index:2 * index + 2]
            assert all(found == pytest.approx(phase if toward > 0 else PERIOD - phase) for found, _ in pair)
            drifts = [drift for _, drift in pair]
            assert [abs(drift) for drift in drifts] == ([64, 64] if index % 2 == 0 else [40, 40])
            assert drifts[0] == -drifts[1]
            for drift in drifts:
                # toward or away from the rail, from the chain's code or from the code one drift off
                seen.add((toward * drift > 0, (held > 0) - (held < 0)))
                held += drift
        assert seen == {(True, 0), (False, toward), (False, 0), (True, -toward)}


def slew(errors, states=None, far_rail=None):
    states = states or ["slew"] * len(errors)
    far_rail = far_rail or [0] * len(errors)
    return [{"time": 8e-9 * index, "state": state, "phase_error_s": error, "far_rail": turned}
            for index, (state, error, turned) in enumerate(zip(states, errors, far_rail))]


def test_slew_ends_at_the_record_after_the_slew():
    found = slew([3.9e-9, 3.0e-9, 2.0e-9, -120e-12, 40e-12], ["locked", "slew", "slew", "acquire", "acquire"])
    assert slew_ends(found) == pytest.approx([120e-12])
    two = slew([0.0, 3.9e-9, 50e-12, 0.0, 2e-9, -300e-12],
               ["locked", "slew", "acquire", "track", "slew", "acquire"])
    assert slew_ends(two) == pytest.approx([50e-12, 300e-12])
    assert slew_ends(two[3:] + two[:3]) == pytest.approx([300e-12, 50e-12])
    assert slew_ends(slew([1e-9, 1e-9], ["locked", "track"])) == []


def test_slew_end_without_a_phase_error_fails():
    with pytest.raises(ValueError):
        slew_ends(slew([1e-9, math.nan], ["slew", "acquire"]))
    with pytest.raises(KeyError):
        slew_ends([{"state": "slew", "time": 0.0}, {"state": "acquire", "time": 8e-9}])


def test_half_period_crossings():
    # over the half period and back, in both directions
    assert half_period_crossings(slew([3.99e-9, -3.99e-9, 3.95e-9])) == 2
    assert half_period_crossings(slew([-3.99e-9, 3.98e-9])) == 1
    # through the lock point, or between beyond and within 3 ns, is no crossing
    assert half_period_crossings(slew([100e-12, -50e-12, 2.9e-9, -3.5e-9])) == 0
    assert half_period_crossings(slew([3.5e-9, -3.5e-9]), beyond_s=3.6e-9) == 0
    # only within the slew, and not once it drives the far rail
    assert half_period_crossings(slew([3.99e-9, -3.99e-9, 3.99e-9], ["locked", "slew", "acquire"])) == 0
    assert half_period_crossings(slew([3.0e-9, 3.99e-9, -3.99e-9, 3.9e-9, -3.9e-9], far_rail=[0, 0, 1, 1, 0])) == 0
    assert half_period_crossings(slew([3.99e-9, -3.99e-9, -3.9e-9, 3.9e-9], far_rail=[0, 0, 1, 1])) == 1


def test_half_period_crossing_without_a_phase_error_fails():
    with pytest.raises(ValueError):
        half_period_crossings(slew([3.99e-9, math.nan]))
    with pytest.raises(KeyError):
        half_period_crossings([{"state": "slew", "phase_error_s": 3.99e-9}] * 2)


def test_slew_start_is_the_first_slew_record():
    found = slew([3.9e-9, 3.95e-9, -3.99e-9, 100e-12, 2e-9, 10e-12], ["locked", "slew", "slew", "acquire", "slew",
                                                                      "acquire"])
    assert slew_start(found) == pytest.approx(3.95e-9)
    assert slew_start(found[3:] + found[:3]) == pytest.approx(2e-9)
    assert slew_start(slew([1e-9, 2e-9], ["locked", "track"])) is None
    with pytest.raises(ValueError):
        slew_start(slew([math.nan], ["slew"]))
    with pytest.raises(KeyError):
        slew_start([{"state": "slew", "time": 0.0}])


LSB = 135e3
TRAVEL = 40 * LSB / 4e9 * 8e-9


def test_aim_crossing_known_answers():
    # drift away from the bottom rail moves the error up to the half period: 34.6 ps short, so 34.6 ps earlier
    aim = (8e-9 - TRAVEL) / 2
    assert aim == pytest.approx(3.9946e-9)
    assert aim_crossing(4.1e-9, 3.96e-9, -40, LSB) == pytest.approx(4.1e-9 - (aim - 3.96e-9))
    # already over it before the slew, so later
    assert aim_crossing(4.1e-9, -3.99e-9, -40, LSB) == pytest.approx(4.1e-9 + (8e-9 - 3.99e-9 - aim))
    # the mirror with drift the other way
    assert aim_crossing(3.9e-9, -3.96e-9, 40, LSB) == pytest.approx(3.9e-9 + (aim - 3.96e-9))
    assert aim_crossing(3.9e-9, 3.99e-9, 40, LSB) == pytest.approx(3.9e-9 - (8e-9 - 3.99e-9 - aim))


def test_aim_crossing_holds_at_its_aim_and_wraps():
    for drift in (40, 64, -40, -64):
        aim = (8e-9 - abs(drift) * LSB / 4e9 * 8e-9) / 2 * (1 if drift < 0 else -1)
        assert aim_crossing(4.0e-9, aim, drift, LSB) == pytest.approx(4.0e-9)
    assert aim_crossing(4.0e-9, 3.99e-9, -64, LSB) != pytest.approx(aim_crossing(4.0e-9, 3.99e-9, -40, LSB))
    # past the end of the period and before its start
    assert aim_crossing(7.99e-9, -3.99e-9, -40, LSB) == pytest.approx(7.99e-9 + (8e-9 - 3.99e-9 - 3.9946e-9) - 8e-9)
    assert aim_crossing(0.01e-9, 3.99e-9, 40, LSB) == pytest.approx(0.01e-9 - (8e-9 - 3.99e-9 - 3.9946e-9) + 8e-9)


@pytest.mark.parametrize("arguments", [(math.nan, 3.9e-9, -40, LSB), (4e-9, math.nan, -40, LSB),
                                       (4e-9, 3.9e-9, 0, LSB), (4e-9, 3.9e-9, -40, 0.0)])
def test_aim_crossing_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        aim_crossing(*arguments)


def test_near_rail_chains_alternate_toward_and_away_from_the_nearer_rail():
    assert RAIL_CODES == (70, 442)
    for code, toward in ((70, 1), (442, -1)):
        cases = relock_cases(code)
        assert len(cases) == len(RAIL_CASES) == 16
        assert [drift * toward for _, drift in cases] == [64, -64] * 8
        held = 0
        for _, drift in cases:
            held += drift
            assert held in (0, drift) and abs(held) <= 64
        assert held == 0


def test_near_rail_returns_cover_the_period_in_half_nanoseconds():
    for code in RAIL_CODES:
        phases = sorted(round(phase * 1e12) for phase, _ in relock_cases(code))
        assert phases == list(range(0, 8000, 500))
    # the top rail's chain mirrors the bottom one's phase and drift
    for (phase, drift), (mirrored, mirrored_drift) in zip(relock_cases(70), relock_cases(442)):
        assert mirrored == pytest.approx((PERIOD - phase) % PERIOD, abs=1e-15) and mirrored_drift == -drift


def test_restarts_reads_the_coarse_search_in_a_case_s_states():
    assert restarts({"states": [(1.0, "locked", 2), (1.1, "slew", 0), (9.0, "coarse", 0), (12.0, "locked", 2)]})
    assert not restarts({"states": [(1.0, "locked", 2), (1.1, "slew", 0), (1.5, "acquire", 0), (3.0, "locked", 2)]})
    assert not restarts({"name": "no states"})


def test_near_rail_takes_the_chains_at_70_and_442_alone():
    names = ["relock_start_code70", "relock_code70_0.50ns_+64lsb", "relock_code84_0.50ns_+64lsb",
             "relock_code442_7.50ns_-64lsb_drift", "relock_code4420_1.00ns_+64lsb", "relock_0.50ns_+64lsb",
             "relock_code700_0.50ns_+64lsb"]
    cases = [{"name": name} for name in names]
    assert [case["name"] for case in near_rail(cases)] == [names[1], names[3]]
    assert near_rail([]) == []
