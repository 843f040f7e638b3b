import csv

import numpy as np
import pytest

from scripts import quad_budget

NETLIST = """* one cell
.subckt conv vdd vss inp inn out
XM1 a inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 out a vdd vdd sg13_lv_pmos
+ w=8u l=0.2u ng=2 m=4
XR1 vdd a vss rppd w=1u l=4.1u m=1 b=0
XC1 a out cap_cmim w=7u l=7u m=1
Cw0 a vss 1f
.ends
"""

DECK = """* bench
.include cells.spice
xbias vdd 0 vdd vbn vbp bias_cgm
xck0 vdd 0 inp inn out conv
.tran 1p 1n
.end
"""


def devices():
    lines = quad_budget.subcircuits(NETLIST)["conv"]
    return {device.name: device for device in quad_budget.kit_devices("conv", lines)}, lines


def test_numbers_with_scale_suffixes():
    assert quad_budget.value("0.13u") == pytest.approx(0.13e-6)
    assert quad_budget.value("6.5u") == pytest.approx(6.5e-6)
    assert quad_budget.value("1.1e-13") == pytest.approx(1.1e-13)
    assert quad_budget.value("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        quad_budget.value("u0.13")


def test_kit_devices_and_their_area():
    found, _ = devices()
    assert sorted(found) == ["XC1", "XM1", "XM2", "XR1"]
    assert found["XM2"].nodes == ["out", "a", "vdd", "vdd"]
    assert found["XM2"].area == pytest.approx(4 * 8 * 0.2)


def test_length_is_two_nm_longer():
    found, _ = devices()
    line = "XM1 a inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1"
    moved = quad_budget.perturbed(found["XM1"], line, "length", 2e-9)
    assert moved == ["XM1 a inp tail vss sg13_lv_nmos w=2u l=1.32e-07 ng=1 m=1"]


def test_threshold_source_weakens_either_kind():
    found, _ = devices()
    nmos = quad_budget.perturbed(found["XM1"], "XM1 a inp tail vss sg13_lv_nmos w=2u l=0.13u", "threshold", 0.004)
    assert nmos == ["XM1 a vt_XM1 tail vss sg13_lv_nmos w=2u l=0.13u", "vvt_XM1 inp vt_XM1 0.004"]
    pmos = quad_budget.perturbed(found["XM2"], "XM2 out a vdd vdd sg13_lv_pmos w=8u l=0.2u", "threshold", 0.002)
    assert pmos == ["XM2 out vt_XM2 vdd vdd sg13_lv_pmos w=8u l=0.2u", "vvt_XM2 vt_XM2 a 0.002"]


def test_resistor_and_capacitor_terms():
    found, _ = devices()
    moved = quad_budget.perturbed(found["XR1"], "XR1 vdd a vss rppd w=1u l=4.1u m=1 b=0", "resistance", 30)
    assert moved == ["XR1 vdd dr_XR1 vss rppd w=1u l=4.1u m=1 b=0", "rdr_XR1 dr_XR1 a 30"]
    moved = quad_budget.perturbed(found["XC1"], "XC1 a out cap_cmim w=7u l=7u m=1", "capacitance", 0.01)
    assert moved == ["XC1 a out cap_cmim w=7.07e-06 l=7u m=1"]
    with pytest.raises(ValueError):
        quad_budget.perturbed(found["XC1"], "XC1 a out cap_cmim w=7u l=7u m=1", "width", 0.01)


def test_threshold_sigma_falls_with_area(monkeypatch):
    monkeypatch.setattr(quad_budget, "schematic_names", lambda cell: {})
    found, lines = devices()
    cases = quad_budget.cases(DECK.replace(" conv", " cml2cmos"),
                              {"cml2cmos": lines, "bias_cgm": [".subckt bias_cgm a", ".ends"]},
                              {("rppd", 1e-6, 4.1e-6, 0.0): (1000.0, 0.01)})
    by_name = {(case.device, case.term): case for case in cases if case.instance == "xck0"}
    assert by_name[("XM1", "threshold")].size == pytest.approx(3.9e-3 / np.sqrt(2 * 0.13))
    assert by_name[("XM2", "threshold")].size == pytest.approx(2.2e-3 / np.sqrt(4 * 8 * 0.2))
    assert by_name[("XR1", "resistance")].size == pytest.approx(10.0)
    assert by_name[("XC1", "capacitance")].size == pytest.approx(0.01 / 7)


def test_only_the_named_instance_runs_the_moved_copy():
    _, lines = devices()
    deck = DECK.replace("xbias vdd 0 vdd vbn vbp bias_cgm", "xck90 vdd 0 inn inp out2 conv")
    case = quad_budget.Case("xck90", "conv", "XM1", "XM1", "sg13_lv_nmos", "length", 2e-9, "2 nm")
    text = quad_budget.edited(deck, {"conv": lines}, case)
    assert "xck0 vdd 0 inp inn out conv" in text and "xck90 vdd 0 inn inp out2 conv_moved" in text
    assert ".subckt conv_moved vdd vss inp inn out" in text and "l=1.32e-07" in text
    assert text.index(".include cells.spice") < text.index(".subckt conv_moved")
    with pytest.raises(ValueError):
        quad_budget.edited(deck, {"conv": lines}, quad_budget.Case("xck45", "conv", "XM1", "XM1", "sg13_lv_nmos",
                                                                     "length", 2e-9, "2 nm"))


def write_table(path, rows):
    columns = [f"{level}_{first}_{second}_ps" for level in quad_budget.LEVELS for first, second in quad_budget.SPACINGS]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["instance", "device", "term", "sigma", "stage"] + columns)
        writer.writeheader()
        for number, values in enumerate(rows):
            row = {"instance": f"x{number}", "device": "XM1", "term": "length", "sigma": "2 nm", "stage": "divider"}
            row.update({column: values[index % 4] for index, column in enumerate(columns)})
            writer.writerow(row)


def test_root_sum_of_squares_per_spacing(tmp_path):
    write_table(tmp_path / "table.csv", [(3, 0, 0, -3), (4, 1, 0, -5)])
    rows = quad_budget.read_table(tmp_path / "table.csv")
    assert quad_budget.root_sum_squares(rows) == pytest.approx([5, 1, 0, np.sqrt(34)])


def test_a_row_without_a_figure_fails(tmp_path):
    write_table(tmp_path / "table.csv", [(3, "", 0, -3)])
    with pytest.raises(ValueError):
        quad_budget.root_sum_squares(quad_budget.read_table(tmp_path / "table.csv"))
    (tmp_path / "empty.csv").write_text("instance,device\n")
    with pytest.raises(ValueError):
        quad_budget.read_table(tmp_path / "empty.csv")


def write_samples(folder, spacings):
    for number, values in enumerate(spacings, 1):
        sample = folder / "spec/quad" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        lines = [f"spacing_{first}_{second}_ps = {value}" for (first, second), value in zip(quad_budget.SPACINGS,
                                                                                            values)]
        (sample / "command.log").write_text("# corner tt\n" + "\n".join(lines) + "\nquad_error_ps = 1\n")


def test_check_compares_the_table_with_the_samples(tmp_path, capsys):
    write_table(tmp_path / "table.csv", [(2, 2, 2, 2)])
    # samples with a spacing sigma of exactly 2 ps and of 1 ps on the last spacing
    write_samples(tmp_path / "run", [(123, 123, 123, 124), (127, 127, 127, 126)])
    measured = np.std(quad_budget.sample_spacings(tmp_path / "run"), axis=0, ddof=1)
    assert measured[:3] == pytest.approx(2 * np.sqrt(2)) and measured[3] == pytest.approx(np.sqrt(2))
    assert quad_budget.check(tmp_path / "table.csv", tmp_path / "run") == 1
    assert "ratio 1.414" in capsys.readouterr().out


def test_check_passes_within_a_quarter(tmp_path):
    write_table(tmp_path / "table.csv", [(2.5, 2.5, 2.5, 2.5)])
    write_samples(tmp_path / "run", [(123, 123, 123, 123), (127, 127, 127, 127)])
    assert quad_budget.check(tmp_path / "table.csv", tmp_path / "run") == 0


def test_samples_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ValueError):
        quad_budget.sample_spacings(tmp_path)
    write_samples(tmp_path / "run", [(123, 123, 123, 124)])
    log = tmp_path / "run/spec/quad/tt_sample_1/command.log"
    log.write_text(log.read_text().replace("spacing_90_180_ps = 123", "spacing_90_180_ps = nan?"))
    with pytest.raises(ValueError):
        quad_budget.sample_spacings(tmp_path / "run")


def test_one_tabled_path_stands_for_four(tmp_path):
    write_table(tmp_path / "table.csv", [(1, 0, 0, 0), (0, 0, 0, 0)])
    rows = quad_budget.read_table(tmp_path / "table.csv")
    rows[0]["instance"], rows[1]["instance"] = "xdiv", "xck0"
    # the divider moves 0-90 by 1 ps and ck0's path by 2 ps, which enters two spacings of four paths
    for spacing in ("0_90", "270_0"):
        rows[1][f"ck_{spacing}_ps"] = "-2" if spacing == "0_90" else "2"
    assert quad_budget.predicted_sigma(rows) == pytest.approx(np.sqrt([1 + 8, 8, 8, 8]))
    rows.append(dict(rows[1], instance="xck90"))
    assert quad_budget.predicted_sigma(rows) == pytest.approx(quad_budget.root_sum_squares(rows))


def test_resistor_spread_from_an_operating_point(tmp_path):
    (tmp_path / "op.txt").write_text("v(r0_0) v(r0_1) v(r0_2)\n 9.9e-04 1.0e-03 1.01e-03\n")
    voltage = quad_budget.operating_point(tmp_path / "op.txt")
    mean, sigma = quad_budget.spread([voltage[f"v(r0_{copy})"] / 1e-6 for copy in range(3)])
    assert mean == pytest.approx(1000.0) and sigma == pytest.approx(0.01)


def test_operating_point_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        quad_budget.operating_point(tmp_path / "op.txt")
    (tmp_path / "op.txt").write_text("v(a) v(b)\n 1.0 nan?\n")
    with pytest.raises(ValueError):
        quad_budget.operating_point(tmp_path / "op.txt")
    (tmp_path / "op.txt").write_text("v(a) v(b)\n 1.0\n")
    with pytest.raises(ValueError):
        quad_budget.operating_point(tmp_path / "op.txt")
    with pytest.raises(ValueError):
        quad_budget.spread([1000.0])
    with pytest.raises(ValueError):
        quad_budget.spread([1000.0, -5.0])


def test_check_fails_on_the_first_spacing_as_on_the_last(tmp_path):
    write_table(tmp_path / "table.csv", [(2, 2, 2, 2)])
    write_samples(tmp_path / "run", [(124, 123, 123, 123), (126, 127, 127, 127)])
    assert quad_budget.check(tmp_path / "table.csv", tmp_path / "run") == 1
