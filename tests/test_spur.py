import numpy as np
import pytest

from model import noise

CARRIER = 4e9
REFERENCE = 125e6


def tank_phase(tones, cycles=17, drift=0.0):
    """Rising crossing times of a 4 GHz carrier phase-modulated by (offset Hz, peak rad) tones, and its phase."""
    count = int(cycles / REFERENCE * CARRIER)
    times = np.arange(count) / CARRIER
    phase = sum(peak * np.sin(2 * np.pi * offset * times + 0.4) for offset, peak in tones) + drift * (times * 1e8) ** 2
    return times - phase / (2 * np.pi * CARRIER), phase


def test_sideband_of_a_known_fm_tone():
    # a 3 mrad tone gives sidebands of 20 log10(0.0015) = -56.5 dBc
    times, phase = tank_phase([(REFERENCE / 4, 3e-3)], drift=0.005)
    offsets, levels, resolution = noise.sidebands(times, phase)
    worst = int(np.argmax(levels))
    assert offsets[worst] == pytest.approx(REFERENCE / 4, abs=resolution)
    assert levels[worst] == pytest.approx(20 * np.log10(1.5e-3), abs=1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_two_unequal_tones(order):
    tones = [(REFERENCE / 4, 1e-3), (REFERENCE / 2, 8e-3)][::order]
    offsets, levels, _ = noise.sidebands(*tank_phase(tones))
    worst = int(np.argmax(levels))
    assert offsets[worst] == pytest.approx(REFERENCE / 2, rel=0.1)
    assert levels[worst] == pytest.approx(20 * np.log10(4e-3), abs=1.0)


def test_sidebands_reject_garbled_records():
    times, phase = tank_phase([(REFERENCE / 4, 1e-3)])
    with pytest.raises(ValueError):
        noise.sidebands(times, np.where(times > times[100], np.nan, phase))
    with pytest.raises(ValueError):
        noise.sidebands(times[::-1], phase)
    with pytest.raises(ValueError):
        noise.sidebands(times[:8], phase[:8])


def test_window_after_the_start():
    from benches import spur

    edges = spur.FIRST_EDGE + spur.PERIOD * np.arange(spur.CYCLES)
    assert edges[-1] - edges[spur.WINDOW_START] == pytest.approx(15 * spur.PERIOD)
    assert edges[spur.WINDOW_START] >= 10e-9 and spur.WINDOW_START >= 1
