import numpy as np
import pytest

from benches.quad import PHASES, duties, quadrature_error

PERIOD = 500e-12


def edges(offsets, cycles=8):
    """Rising edges of the four phases, each a quarter period after the one before plus its own offset."""
    start = np.arange(cycles) * PERIOD
    return {phase: start + number * PERIOD / 4 + offsets.get(phase, 0.0) for number, phase in enumerate(PHASES)}


def test_ideal_quadrature_has_no_error():
    spacings, error = quadrature_error(edges({}), PERIOD)
    assert error == pytest.approx(0.0, abs=1e-18)
    assert all(spacing == pytest.approx(125e-12) for spacing in spacings.values())


def test_a_late_phase_shows_on_both_of_its_spacings():
    spacings, error = quadrature_error(edges({90: 2e-12}), PERIOD)
    assert spacings[(0, 90)] == pytest.approx(127e-12)
    assert spacings[(90, 180)] == pytest.approx(123e-12)
    assert spacings[(270, 0)] == pytest.approx(125e-12)
    assert error == pytest.approx(2e-12)


@pytest.mark.parametrize("offsets, worst", [({90: 1e-12, 270: -3e-12}, 3e-12), ({90: -3e-12, 270: 1e-12}, 3e-12),
                                            ({0: 0.5e-12, 180: 1.5e-12}, 1.5e-12),
                                            ({0: 1.5e-12, 180: 0.5e-12}, 1.5e-12)])
def test_the_worst_spacing_is_found_in_either_order(offsets, worst):
    assert quadrature_error(edges(offsets), PERIOD)[1] == pytest.approx(worst)


def test_swapped_phases_are_not_quadrature():
    swapped = edges({})
    swapped[90], swapped[270] = swapped[270], swapped[90]
    assert quadrature_error(swapped, PERIOD)[1] == pytest.approx(250e-12)


@pytest.mark.parametrize("change", ["missing", "short", "nan", "gap"])
def test_garbled_edges_fail(change):
    rises = edges({})
    if change == "missing":
        del rises[180]
    elif change == "short":
        rises[180] = rises[180][:1]
    elif change == "nan":
        rises[180][3] = np.nan
    else:
        rises[180] = np.delete(rises[180], 4)
    with pytest.raises(ValueError):
        quadrature_error(rises, PERIOD)


def falls_after(rises, high):
    return {phase: np.asarray(times) + high.get(phase, PERIOD / 2) for phase, times in rises.items()}


def test_duty_of_each_phase():
    rises = edges({})
    found, worst = duties(rises, falls_after(rises, {90: 0.3 * PERIOD}))
    assert found[90] == pytest.approx(0.3)
    assert found[0] == pytest.approx(0.5)
    assert worst == pytest.approx(0.3)


@pytest.mark.parametrize("high, worst", [({0: 0.45 * PERIOD, 180: 0.58 * PERIOD}, 0.58),
                                         ({0: 0.58 * PERIOD, 180: 0.45 * PERIOD}, 0.58),
                                         ({90: 0.44 * PERIOD, 270: 0.53 * PERIOD}, 0.44)])
def test_the_duty_farthest_from_half_in_either_order(high, worst):
    rises = edges({})
    assert duties(rises, falls_after(rises, high))[1] == pytest.approx(worst)


def test_missing_falls_fail():
    rises = edges({})
    falls = falls_after(rises, {})
    del falls[270]
    with pytest.raises(ValueError):
        duties(rises, falls)
    with pytest.raises(ValueError):
        duties(rises, {phase: np.array([]) for phase in PHASES})
