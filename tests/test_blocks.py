import pytest

from benches.blocks.osc import fine_thermometer


@pytest.mark.parametrize("code, coarse, fine", [
    (0, 0, 0), (15, 0, 15), (16, 1, 0), (17, 1, 1), (255, 15, 15), (496, 31, 0), (511, 31, 15),
])
def test_fine_thermometer(code, coarse, fine):
    expected = [1] * coarse + [0] * (31 - coarse) + [1] * fine + [0] * (15 - fine)
    assert fine_thermometer(code) == expected


@pytest.mark.parametrize("code", [-1, 512, 1 << 16])
def test_fine_code_out_of_range(code):
    with pytest.raises(ValueError, match="outside"):
        fine_thermometer(code)
