import pytest

from konquad.extracted import NetlistError, merge_parallel, number

FINGERS = """* two fingers sharing their source, and a lone device
.subckt pair a b g vss
X0 a g s vss sg13_lv_nmos ad=1p pd=4u as=0.5p ps=2u w=1u l=6.5u
X1 s g a vss sg13_lv_nmos ad=0.5p pd=2u as=1p ps=4u w=1u l=6.5u
X2 b g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=6.5u
C0 a vss 1f
.ends pair
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def value(line, key):
    return number(next(word.split("=")[1] for word in line.split() if word.startswith(key + "=")))


def test_swapped_fingers_join_with_their_totals():
    merged = devices(merge_parallel(FINGERS))
    assert set(merged) == {"X0", "X2"}
    joined = merged["X0"]
    assert value(joined, "m") == 2
    # a carries 1p from each finger, s carries 0.5p from each
    assert value(joined, "ad") == pytest.approx(1e-12)
    assert value(joined, "as") == pytest.approx(0.5e-12)
    assert value(joined, "pd") == pytest.approx(4e-6)
    assert value(merged["X2"], "m") == 1


def test_order_of_the_fingers_does_not_matter():
    lines = FINGERS.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    first, second = devices(merge_parallel(FINGERS)), devices(merge_parallel(swapped))
    assert value(first["X0"], "m") == value(second["X1"], "m") == 2
    # X1 comes first now, with its drain on s
    assert value(second["X1"], "ad") == pytest.approx(0.5e-12)
    assert value(second["X1"], "as") == pytest.approx(1e-12)


def test_other_gate_width_or_length_stays_apart():
    for change in ("X1 s h a vss", "w=2u", "l=0.13u"):
        text = FINGERS.replace("X1 s g a vss", change) if change.startswith("X1") else \
            FINGERS.replace("X1 s g a vss sg13_lv_nmos ad=0.5p pd=2u as=1p ps=4u w=1u l=6.5u",
                            "X1 s g a vss sg13_lv_nmos ad=0.5p pd=2u as=1p ps=4u " +
                            ("w=2u l=6.5u" if change == "w=2u" else "w=1u l=0.13u"))
        assert len(devices(merge_parallel(text))) == 3


def test_multipliers_add_up():
    text = FINGERS.replace("w=1u l=6.5u\nX1", "w=1u l=6.5u m=3\nX1")
    joined = devices(merge_parallel(text))["X0"]
    assert value(joined, "m") == 4
    assert value(joined, "ad") == pytest.approx((3 * 1e-12 + 1e-12) / 4)


def test_capacitors_and_continuations_kept():
    text = FINGERS.replace("C0 a vss 1f", "C0 a vss\n+ 1f")
    assert "C0 a vss 1f" in merge_parallel(text)


@pytest.mark.parametrize("text", ["X0 a g s vss sg13_lv_nmos w=1u l=1u\n",
                                  ".subckt x a\nX0 a g s vss sg13_lv_nmos l=1u\n.ends\n",
                                  ".subckt x a\nX0 a g s vss sg13_lv_nmos w=1q l=1u\n.ends\n",
                                  "+ 1f\n.subckt x a\n.ends\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        merge_parallel(text)
