from pathlib import Path

import pytest

from cocotb.types import Logic, LogicArray

from benches.logic import figures, read_checks
from model.closed_loop import controls_from, decode_fine, level
from model.plant import Controls

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_of_known_checks():
    checks = read_checks(CASES / "logic_checks_good.jsonl")
    failed, unknown = figures(checks, tests=20, errors=0)
    assert unknown == 4
    assert failed == ["outage: lock low through the outage", "runt: no gated clock edge after lor (2 edges)"]


def test_case_stopped_on_error_is_a_failure():
    checks = read_checks(CASES / "logic_checks_good.jsonl")
    failed, _ = figures(checks, tests=20, errors=1)
    assert len(failed) == 3 and "1 of 20 cases" in failed[-1]


def test_missing_reset_test_fails():
    checks = read_checks(CASES / "logic_checks_no_reset.jsonl")
    with pytest.raises(ValueError, match="reset"):
        figures(checks, tests=1, errors=0)
    assert figures(checks, tests=1, errors=0, reset_expected=False) == ([], 0)


@pytest.mark.parametrize("name", ["logic_checks_garbled.jsonl", "wrdata_empty.txt", "no_such_file.jsonl"])
def test_bad_checks_fail(name):
    with pytest.raises(ValueError):
        read_checks(CASES / name)


def thermometer(code):
    lines = [int(code >> 4 > index) for index in range(31)] + [int(code & 15 > index) for index in range(15)]
    return sum(line << index for index, line in enumerate(lines))


@pytest.mark.parametrize("code", [0, 1, 15, 16, 17, 255, 256, 300, 496, 511])
def test_decode_fine(code):
    assert decode_fine(thermometer(code)) == code


def test_decode_fine_weights():
    # one 16-LSB line against one 1-LSB line, in both orders of significance
    assert decode_fine(1) == 16
    assert decode_fine(1 << 31) == 1
    assert decode_fine((1 << 46) - 1) == 511


class Handle:
    def __init__(self, text):
        self.value = Logic(text) if len(text) == 1 else LogicArray(text)


def test_level_of_known_values():
    assert level(Handle("0101")) == 5
    assert level(Handle("1010")) == 10
    assert level(Handle("1")) == 1 and level(Handle("0")) == 0
    # weak levels resolve as cocotb resolves them
    assert level(Handle("0H01")) == 5 and level(Handle("0L01")) == 1


@pytest.mark.parametrize("text", ["01X1", "ZZZZ", "X", "Z", "U1"])
def test_level_of_unknown_values(text):
    assert level(Handle(text)) is None


def test_controls_from_outputs():
    outputs = [Handle("1000"), Handle(f"{thermometer(300):046b}"), Handle("10001"), Handle("1"), Handle("0")]
    found = controls_from(outputs, Controls(prop=1))
    assert (found.coarse, found.fine, found.trim, found.osc_en, found.bias_en, found.prop) == (8, 300, 17, True,
                                                                                               False, 1)
    outputs[1] = Handle("X" + f"{thermometer(300):046b}"[1:])
    assert controls_from(outputs, Controls()) is None
