from pathlib import Path

import pytest

from benches import divhold
from konquad import spice

CASES = Path(__file__).parent / "cases"
NETLISTS = spice.ROOT / "build" / "netlists"
LOCKED = {"locked": True, "frequency": 2.0e9, "spacing": 125e-12}
SLIPPED = {"locked": False, "frequency": 1.93e9, "spacing": float("nan")}


def runs(*states):
    return dict(zip(divhold.INPUTS, states))


def test_all_held_counts_none():
    assert divhold.unlocked_inputs(runs(LOCKED, LOCKED, LOCKED)) == 0


@pytest.mark.parametrize("states, count", [((SLIPPED, LOCKED, LOCKED), 1), ((LOCKED, LOCKED, SLIPPED), 1),
                                           ((SLIPPED, LOCKED, SLIPPED), 2), ((SLIPPED, SLIPPED, SLIPPED), 3)])
def test_each_slipped_input_counts(states, count):
    assert divhold.unlocked_inputs(runs(*states)) == count


def test_order_of_runs_does_not_matter():
    given = runs(SLIPPED, LOCKED, LOCKED)
    assert divhold.unlocked_inputs(dict(reversed(list(given.items())))) == 1


def test_missing_input_fails():
    given = runs(LOCKED, LOCKED, LOCKED)
    del given[divhold.INPUTS[1]]
    with pytest.raises(ValueError, match="4 GHz"):
        divhold.unlocked_inputs(given)


@pytest.mark.parametrize("state", [{}, {"locked": float("nan")}, {"locked": 1}])
def test_garbled_lock_state_fails(state):
    with pytest.raises(ValueError, match="lock state"):
        divhold.unlocked_inputs(runs(LOCKED, state, LOCKED))


def test_subcircuits_are_found_in_any_case():
    found = divhold.subcircuits([CASES / "divhold_divider.spice"])
    assert found == {"div2_scl": CASES / "divhold_divider.spice", "phase_buf": CASES / "divhold_divider.spice"}


def test_subcircuit_defined_twice_fails():
    with pytest.raises(ValueError, match="bias_cgm"):
        divhold.subcircuits([CASES / "divhold_twice.spice", NETLISTS / "bias_cgm.spice"])
    with pytest.raises(ValueError, match="bias_cgm"):
        divhold.subcircuits([NETLISTS / "bias_cgm.spice", CASES / "divhold_twice.spice"])


def test_missing_netlist_fails():
    with pytest.raises(ValueError, match="no netlist"):
        divhold.subcircuits([CASES / "divhold_absent.spice"])


def test_configuration_netlist_takes_the_place_of_its_cells():
    files = divhold.cell_files(CASES / "divhold_divider.spice")
    assert files[0] == CASES / "divhold_divider.spice"
    assert not any(path.name in ("div2_scl.spice", "phase_buf.spice") for path in files)
    assert set(divhold.subcircuits(files)) == set(divhold.SUBCIRCUITS)


def test_cell_missing_from_the_configuration_fails():
    with pytest.raises(ValueError, match="phase_buf"):
        divhold.cell_files(CASES / "divhold_no_buffer.spice")


def test_cell_given_twice_fails():
    with pytest.raises(ValueError, match="defined in"):
        divhold.cell_files(CASES / "divhold_twice.spice")


def test_loads_drop_the_wire_estimate():
    lines = divhold.div.common(["cells.spice"], spice.CORNERS["tt"], 11, divhold.loads())
    assert not any(line.startswith("xwire") for line in lines)
    assert sum(line.endswith(" phase_buf") for line in lines) == 4
    assert sum(line.endswith(" lane_sampler") for line in lines) == 4
    # each buffer takes its converter's output
    for name, _, _ in divhold.div.CONVERTERS:
        assert f"x{name} vddl 0 vbp" in "\n".join(lines)
        assert f"xbuf{name} vddb 0 {name} lane{name} phase_buf" in lines
