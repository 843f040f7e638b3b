import numpy as np
import pytest

from benches.quad import PHASES, quadrature_error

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
