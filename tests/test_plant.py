import math
from dataclasses import replace

import pytest

from model.plant import Controls, Params, Plant, johnson

PERIOD = 8e-9


def locked_controls(params, frequency_hz=4e9, band=8):
    return Controls(coarse=band, fine=round(params.code_for(band, frequency_hz)), trim=17)


def test_defaults_match_the_tuning_ends():
    params = Params()
    assert params.frequency(0, 0, 0) == pytest.approx(3.685e9)
    assert params.frequency(15, 511, 0) == pytest.approx(4.336e9)
    code = round(params.code_for(8, 4e9))
    step = params.frequency(8, code + 1, 0) - params.frequency(8, code, 0)
    assert step == pytest.approx(137e3, rel=0.02)


def test_johnson_sequence():
    states = [johnson(position) for position in range(16)]
    assert states[:3] == [0x00, 0x01, 0x03]
    assert states[8] == 0xFF and states[15] == 0x80
    assert len(set(states)) == 16
    assert all(johnson(position) >> 7 == (position % 16 >= 8) for position in range(32))


def test_known_frequency_gives_count_and_fb_period():
    params = Params()
    plant = Plant(params)
    controls = locked_controls(params)
    oscillator = params.frequency(controls.coarse, controls.fine, 0)
    transitions = plant.advance(200e-9, controls)

    rises = [time for time, level in transitions if level == 1]
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    assert period == pytest.approx(32 / oscillator, rel=1e-9)

    # 2.0 GHz at the divider is 16 counts a reference period, so the state repeats
    start = plant.count()
    plant.advance(plant.now + PERIOD * 2e9 / (oscillator / 2), controls)
    assert plant.count() == start
    plant.advance(plant.now + 1 / (oscillator / 2), controls)
    assert plant.count() == johnson(math.floor(plant.phase)) != start


def test_prop_lowers_the_frequency():
    params = Params()
    low = params.frequency(8, 300, 1)
    high = params.frequency(8, 300, 0)
    assert 100e3 < high - low < 200e3

    early, late = Plant(params), Plant(params)
    controls = locked_controls(params)
    early.advance(800e-9, replace(controls, prop=1))
    late.advance(800e-9, controls)
    assert early.phase < late.phase


def test_detuned_divider_free_runs():
    params = Params(lock_half_range_hz=50e6)
    plant = Plant(params)
    controls = Controls(coarse=15, fine=511, trim=17)
    rate, locked, _ = plant.divider_state(controls)
    assert not locked
    assert rate == params.free_running_hz[17]

    held = Controls(coarse=8, fine=round(params.code_for(8, 2 * params.free_running_hz[17])), trim=17)
    rate, locked, _ = plant.divider_state(held)
    assert locked and rate == pytest.approx(params.frequency(8, held.fine, 0) / 2)

    dropped = replace(held, inject=False)
    assert plant.divider_state(dropped)[:2] == (params.free_running_hz[17], False)


def test_osc_en_low_runs_the_divider_at_its_trim():
    params = Params()
    plant = Plant(params)
    transitions = plant.advance(400e-9, Controls(osc_en=False, trim=0))
    rises = [time for time, level in transitions if level == 1]
    assert (rises[-1] - rises[0]) / (len(rises) - 1) == pytest.approx(16 / params.free_running_hz[0])


def test_bias_off_stops_fb_clk():
    plant = Plant(Params())
    plant.advance(20e-9, Controls())
    state = plant.count()
    assert plant.advance(200e-9, Controls(bias_en=False)) == []
    assert plant.count() == state


def test_decide_flips_at_threshold():
    params = Params()
    controls = locked_controls(params)
    plant = Plant(params)
    plant.advance(100e-9, controls)
    rise = plant.time_of(16 * math.ceil((plant.phase_at(60e-9) - 8) / 16) + 8)
    assert plant.fb_level(rise + 1e-12) == 1 and plant.fb_level(rise - 1e-12) == 0

    # feedback 1 ps before the threshold is early, 1 ps after is late
    reference_early = rise - params.threshold_s + 1e-12
    reference_late = rise - params.threshold_s - 1e-12
    assert plant.decide(reference_early) == 1
    assert plant.decide(reference_late) == 0
    assert plant.phase_error_s(reference_early) == pytest.approx(-1e-12, abs=1e-15)
    assert plant.phase_error_s(reference_late) == pytest.approx(1e-12, abs=1e-15)


def test_out_of_range_controls_fail():
    with pytest.raises(ValueError):
        Params().frequency(16, 0, 0)
    with pytest.raises(ValueError):
        Plant(Params()).advance(1e-9, Controls(trim=32))
    plant = Plant(Params())
    plant.advance(10e-9, Controls())
    with pytest.raises(ValueError):
        plant.advance(5e-9, Controls())


def test_lock_range_follows_its_centre():
    params = Params(lock_half_range_hz=20e6, lock_center_offset_hz=30e6)
    plant = Plant(params)
    free = params.free_running_hz[17]
    for offset, holds in ((30e6, True), (45e6, True), (55e6, False), (0.0, False)):
        band = next(band for band in range(16) if 0 <= params.code_for(band, 2 * (free + offset)) <= 511)
        code = round(params.code_for(band, 2 * (free + offset)))
        assert plant.divider_state(Controls(coarse=band, fine=code, trim=17))[1] is holds, offset
