import re

import numpy as np
import pytest

from benches import tencycle
from benches.blocks import bbpd

PERIOD = 8e-9
LSB = 140e3


def tank_edges(ref, early, codes, prop_sign=1, code_sign=1, base=4e9):
    """Oscillator rising edges for a loop whose bb_prop follows each decision at the falling edge and whose
    code changes at each rising edge. Early lowers the frequency when both signs are 1."""
    edges, phase = [], 0.0
    for k, start in enumerate(ref):
        previous = early[k - 1] if k > 0 else early[0]
        for low, decision in ((start, previous), (start + PERIOD / 2, early[k])):
            frequency = base + code_sign * codes[k] * LSB - prop_sign * decision * LSB
            end = phase + frequency * PERIOD / 2
            edges += [low + (n - phase) / frequency for n in range(int(np.floor(phase)) + 1, int(np.floor(end)) + 1)]
            phase = end
    return np.array(edges)


def run(prop_sign=1, code_sign=1):
    ref = np.arange(10) * PERIOD
    early = [1, 1, 0, 1, 0, 0, 1, 0, 1, 1]
    codes = np.concatenate(([0], np.cumsum([-16 if decision else 16 for decision in early[:-1]])))
    tank = tank_edges(ref, early, codes, prop_sign, code_sign)
    return tencycle.corrections(ref, tank, early, codes, PERIOD)


def test_corrections_of_the_right_sign():
    required, changes, kinds = run()
    assert kinds.count("prop") == 6
    assert kinds.count("code") == 8
    assert np.all(required * changes > 100e3)


@pytest.mark.parametrize("prop_sign, code_sign, wrong", [(-1, 1, 6), (1, -1, 8), (-1, -1, 14)])
def test_corrections_of_the_wrong_sign(prop_sign, code_sign, wrong):
    required, changes, kinds = run(prop_sign, code_sign)
    bad = [kind for kind, direction, change in zip(kinds, required, changes) if direction * change <= 20e3]
    assert len(bad) == wrong


def test_corrections_need_edges_in_every_half_cycle():
    ref = np.arange(4) * PERIOD
    tank = np.arange(0, 2 * PERIOD, 250e-12)
    with pytest.raises(ValueError, match="edges"):
        tencycle.corrections(ref, tank, [1, 0, 1, 0], [0, 1, 2, 3], PERIOD)


def search_runs(params, corner, band, code):
    """The oscillator search's runs as osc.find_code returns them, from a known model."""
    points = [(0, 256), (15, 256), (band, 0), (band, 511), (band, code)]
    return [{"deck": f"{corner}_b{b}_c{c}_p0", "freq_hz": params.frequency(b, c, 0)} for b, c in points]


def test_oscillator_params_recover_the_model():
    from konquad.spice import CORNERS
    from model.plant import Params

    truth = Params(inverse_square_base=1 / 3.70e9 ** 2, inverse_square_band=9.0e-22, inverse_square_code=4.3e-24,
                   inverse_square_prop=4.4e-24)
    runs = search_runs(truth, "tt", 9, 181)
    fitted = tencycle.oscillator_params(runs, 9, 181, truth.frequency(9, 181, 1), CORNERS["tt"])
    for band, code, prop in ((9, 181, 0), (9, 182, 0), (9, 181, 1), (8, 300, 0)):
        assert fitted.frequency(band, code, prop) == pytest.approx(truth.frequency(band, code, prop), rel=1e-9)
    assert fitted.inverse_square_prop == pytest.approx(truth.inverse_square_prop, rel=1e-6)


def test_oscillator_params_need_the_search_runs():
    from konquad.spice import CORNERS
    from model.plant import Params

    runs = search_runs(Params(), "tt", 9, 181)[1:]
    with pytest.raises(SystemExit, match="band ends"):
        tencycle.oscillator_params(runs, 9, 181, 4.0e9, CORNERS["tt"])


def test_divider_params_between_measured_trims():
    from model.plant import Params

    measured = {16: 2.1e9, 8: 1.8e9, 12: 1.95e9, 10: 1.9e9, 9: 1.85e9}
    free = tencycle.divider_params(Params(), measured).free_running_hz
    assert len(free) == 32
    assert free[9] == 1.85e9 and free[16] == 2.1e9
    assert free[14] == pytest.approx(2.025e9)
    assert free[0] == 1.8e9 and free[31] == 2.1e9


def subcircuit(text, name):
    """Device lines of one subcircuit, each split into words."""
    body = text.lower().split(f".subckt {name} ", 1)[1].split(".ends", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line[:1] in ("x", "m")]


def input_of(devices, output):
    gates = {words[2] for words in devices if words[1] == output}
    assert len(gates) == 1, f"{output} is not driven by one inverter"
    return gates.pop()


def test_late_start_holds_bb_early_low(tmp_path):
    from konquad import spice

    text = tencycle.late_start(tmp_path).read_text()
    conditions = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", text))
    assert text.startswith(".ic ") and len(conditions) == 5
    analog = (tencycle.ROOT / "spice" / "konquad_analog.spice").read_text()
    assert tencycle.DETECTOR == "xa.xpd" and re.search(r"^xpd .* bbpd$", analog, re.M)

    # every node is in bbpd or its retime flop
    detector = subcircuit(spice.cell_netlists(["bbpd"])[0].read_text(), "bbpd")
    retime = next(words for words in detector if words[0] == "xretime")
    flop = subcircuit(spice.stdcells().read_text(), retime[-1])
    for node in conditions:
        path = node.removeprefix("xa.xpd.").split(".")
        devices = flop if path[0] == "xretime" else detector
        assert any(path[-1] in words[1:] for words in devices), node

    # bb_early is the flop's q, two inverters after net5, which starts low
    assert retime[1] == "bb_early" and input_of(flop, input_of(flop, "q")) == "net5"
    assert conditions["xa.xpd.xretime.net5"] == "0" and conditions["xa.xpd.early"] == "0"


def test_detector_memory_of_a_detector_that_repeats_its_decision():
    # later threshold after an early decision, so early wins again
    memory, hysteresis = bbpd.detector_memory(24.98e-12, 30.14e-12)
    assert memory == pytest.approx(-5.16e-12) and hysteresis == pytest.approx(5.16e-12)


def test_detector_memory_of_the_opposite_sign_clamps_the_hysteresis():
    memory, hysteresis = bbpd.detector_memory(29.11e-12, 28.81e-12)
    assert memory == pytest.approx(0.30e-12) and hysteresis == 0.0


@pytest.mark.parametrize("late, early", [(float("nan"), 28e-12), (28e-12, float("inf")), (None, 28e-12)])
def test_detector_memory_needs_two_thresholds(late, early):
    with pytest.raises((ValueError, TypeError)):
        bbpd.detector_memory(late, early)


def test_history_threshold_brackets_the_decisions_after_late_ones():
    # the early decision at +2.6 ps follows early ones, so only the bracket from -3 to +1 ps counts
    errors = np.array([10, 5, 1, -3, -8, -4, -1, 2.6, 7, 3]) * 1e-12
    early = [0, 0, 0, 1, 1, 1, 1, 1, 0]
    centre, contradicting, bracket = tencycle.history_threshold(errors, early, 6e-12)
    assert centre == pytest.approx(2e-12) and bracket == pytest.approx(4e-12) and contradicting == 0
    assert tencycle.history_threshold(errors, early, 0.0)[0] == pytest.approx(-1e-12)


def test_history_threshold_takes_the_start_as_late():
    # the late decision at -6 ps follows an early one and is left out
    errors = np.array([-1, -6, 3, 8]) * 1e-12
    centre, contradicting, bracket = tencycle.history_threshold(errors, [1, 0, 0], 4e-12)
    assert centre == pytest.approx(3e-12) and bracket == pytest.approx(4e-12) and contradicting == 0


def test_history_threshold_narrowed_by_decisions_after_early_ones():
    # late at +0.96 ps after early ones puts the threshold after a late decision below 0.96 - 3.174 ps
    errors = np.array([10.55, 5.65, 0.84, -4.02, -9.71, -4.24, 0.96, 5.89, 1.39]) * 1e-12
    centre, contradicting, bracket = tencycle.history_threshold(errors, [0, 0, 0, 1, 1, 1, 0, 0], 3.174e-12)
    assert bracket == pytest.approx(1.806e-12) and contradicting == 0
    assert centre == pytest.approx((-4.02e-12 - 2.214e-12) / 2 + 1.587e-12)

    # early at -1 ps after an early one puts it above -1 - 2 ps
    errors = np.array([5, 1, -3, -1, 4]) * 1e-12
    centre, _, bracket = tencycle.history_threshold(errors, [0, 0, 1, 1], 2e-12)
    assert bracket == pytest.approx(4e-12) and centre == pytest.approx(0.0, abs=1e-18)
    centre, _, bracket = tencycle.history_threshold(errors, [0, 0, 1, 1], 0.5e-12)
    assert bracket == pytest.approx(2.5e-12) and centre == pytest.approx(-0.25e-12 + 0.25e-12)


@pytest.mark.parametrize("errors, early", [([10e-12, 5e-12, 1e-12], [0, 0, 0]), ([10e-12, 5e-12], [0, 0, 1]),
                                           ([10e-12, -5e-12, 1e-12], [0, 2, 1])])
def test_history_threshold_needs_both_signs_after_late_decisions(errors, early):
    with pytest.raises(ValueError):
        tencycle.history_threshold(errors, early, 4e-12)


def test_model_detector_repeats_its_last_decision():
    import math

    from model.plant import Controls, Params, Plant

    params = Params(hysteresis_s=6e-12)
    plant = Plant(params)
    plant.advance(100e-9, Controls(coarse=8, fine=round(params.code_for(8, 4e9)), trim=17))
    rise = plant.time_of(16 * math.ceil((plant.phase_at(60e-9) - 8) / 16) + 8)

    # within 3 ps of the centre the last decision is repeated, from a late start
    errors = (-4e-12, 2e-12, 4e-12, -2e-12, -4e-12)
    references = [rise - params.threshold_s - error for error in errors]
    assert [plant.decide(reference) for reference in references] == [1, 1, 0, 0, 1]
    assert plant.phase_error_s(references[1]) == pytest.approx(2e-12, abs=1e-15)
