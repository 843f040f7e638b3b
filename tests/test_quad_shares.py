import pytest

from scripts import quad_shares

NETLIST = """* two cells
.subckt conv vdd vss inp inn out
XM1 a inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 b inn tail vss sg13_lv_nmos
+ w=2u l=0.13u ng=1 m=1
XR1 vdd a vss rppd w=1u l=4u m=1 b=0
Cw0 a b 1f
.ends
.subckt buf vdd vss in out
X0 vss in out vss sg13_lv_nmos w=3u l=0.13u m=1
Xinner vdd vss in out conv
.ends buf
"""


def flagged(text):
    return [line.split()[0] for line in text.splitlines() if line.endswith("mm_ok=0")]


def test_a_cell_keeps_its_own_mismatch_only():
    assert flagged(quad_shares.without_mismatch(NETLIST, quad_shares.parse_group("conv"))) == ["X0"]
    assert flagged(quad_shares.without_mismatch(NETLIST, quad_shares.parse_group("buf"))) == ["XM1", "XM2", "XR1"]


def test_devices_of_a_cell_and_joined_lines():
    text = quad_shares.without_mismatch(NETLIST, quad_shares.parse_group("conv:XM2+buf"))
    assert flagged(text) == ["XM1", "XR1"]
    assert "XM2 b inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1" in text
    assert "Xinner vdd vss in out conv" in text and "Cw0 a b 1f" in text


def test_all_leaves_the_netlist_alone():
    assert quad_shares.without_mismatch(NETLIST, quad_shares.parse_group("all")) == NETLIST


def test_bad_input_fails():
    with pytest.raises(ValueError):
        quad_shares.parse_group("conv:XM1+")
    with pytest.raises(ValueError):
        quad_shares.without_mismatch("XM1 a b c d sg13_lv_nmos w=1u l=0.13u\n", None or {"conv": None})


def test_header_has_the_seed_and_mismatch_sections():
    header = quad_shares.mismatch_header(quad_shares.spice.CORNERS["ss_hot"], 7)
    assert ".option seed=7" in header and "mos_ss_mismatch" in header and "res_wcs_mismatch" in header
    assert ".temp 125" in header


def test_a_cell_netlist_replaced(tmp_path):
    path = tmp_path / "cml2cmos.spice"
    path.write_text(".subckt cml2cmos a\n.ends\n")
    paths = quad_shares.cell_paths(False, {"cml2cmos": path})
    assert path.resolve() in paths and len(paths) == len(quad_shares.quad.CELLS)
    with pytest.raises(ValueError):
        quad_shares.cell_paths(False, {"cml2cmos_other": path})
    with pytest.raises(ValueError):
        quad_shares.cell_paths(False, {"cml2cmos": tmp_path / "missing.spice"})
