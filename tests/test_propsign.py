import pytest

from benches.blocks import propsign
from konquad.spice import CORNERS


@pytest.mark.parametrize("early, late, wrong", [(4.0e9, 4.0e9 + 137e3, 0), (4.0e9 + 137e3, 4.0e9, 1),
                                                (4.0e9, 4.0e9 + 12e3, 1), (4.0e9, 4.0e9, 1)])
def test_late_must_raise_the_frequency(early, late, wrong):
    figures = propsign.judge((early, 0.0, 0.02), (late, 1.18, 1.2))
    assert figures["prop_wrong_sign"] == wrong
    assert figures["prop_step_khz"] == pytest.approx((late - early) / 1e3)
    assert figures["prop_early_level_v"] == 0.0 and figures["prop_late_level_v"] == 1.2


def test_both_runs_on_one_fixed_grid():
    early = propsign.deck([], CORNERS["tt"], True).splitlines()
    late = propsign.deck([], CORNERS["tt"], False).splitlines()
    run = [line for line in early if line.startswith("tran ")]
    assert run == [line for line in late if line.startswith("tran ")] and len(run) == 1
    words = run[0].split()
    assert words[1] == words[4] == "5e-12"
    assert any("trtol=1000" in line for line in early if line.startswith(".option"))
    assert [line for line in early if line.startswith("vfb")] != [line for line in late if line.startswith("vfb")]
