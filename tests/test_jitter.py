from pathlib import Path

import numpy as np
import pytest

from model import noise

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12
FS = 1e-15


def close(value, rel=1e-6):
    # the figures here are far below pytest.approx's own absolute tolerance, so only the relative one applies
    return pytest.approx(value, rel=rel, abs=0)


def crossings(count, shifts=None):
    """Rising and falling zero crossings of a 4 GHz tank, each moved by the shift in force at its time."""
    rises = PERIOD * np.arange(count) + 13e-12
    falls = rises + PERIOD / 2
    if shifts is not None:
        rises, falls = rises + shifts(rises), falls + shifts(falls)
    return rises, falls


# impulse sensitivity

def test_cycle_phase_of_known_times():
    rises, _ = crossings(10)
    phases = noise.cycle_phase(rises, rises[3] + np.array([0.1, 0.45, 0.9]) * PERIOD)
    assert np.allclose(phases, [0.1, 0.45, 0.9])
    with pytest.raises(ValueError):
        noise.cycle_phase(rises, [rises[-1] + PERIOD])


def test_kick_shifts_recover_known_response():
    kicks = 13e-12 + PERIOD * np.array([10.3, 14.1, 18.6])
    truth = np.array([40 * FS, -90 * FS, 15 * FS])

    # each kick's shift builds up over about a cycle, as the tank's amplitude recovers
    def shifts(times):
        total = np.zeros_like(times)
        for kick, value in zip(kicks, truth):
            after = times > kick
            total[after] += value * (1 - np.exp(-(times[after] - kick) / (0.3 * PERIOD)))
        return total

    found, settling = noise.kick_shifts(crossings(30), crossings(30, shifts), kicks, 13e-12 + 27 * PERIOD)
    assert np.allclose(found, truth, atol=1.5 * FS)
    assert settling < 2 * FS


def test_kick_shifts_reject_bad_runs():
    kicks = 13e-12 + PERIOD * np.array([10.3, 14.1])
    twin = crossings(30)
    short = (twin[0][:-1], twin[1][:-1])
    with pytest.raises(ValueError, match="crossings"):
        noise.kick_shifts(twin, short, kicks, 13e-12 + 27 * PERIOD)
    slipped = crossings(30, lambda times: np.where(times > kicks[0], 0.3 * PERIOD, 0.0))
    with pytest.raises(ValueError, match="slipped"):
        noise.kick_shifts(twin, slipped, kicks, 13e-12 + 27 * PERIOD)
    with pytest.raises(ValueError, match="two cycles"):
        noise.kick_shifts(twin, twin, kicks, kicks[-1] + PERIOD)


def test_fit_isf_recovers_a_known_function():
    truth = np.array([-3.0, 10.0, 5.0, 2.0, -0.5])
    phases = np.mod(0.618034 * np.arange(20), 1)
    values = noise.isf(truth, phases)
    assert np.allclose(noise.fit_isf(phases, values, 2), truth)
    with pytest.raises(ValueError):
        noise.fit_isf(phases[:5], values[:5], 2)
    with pytest.raises(ValueError):
        noise.fit_isf(phases, np.where(phases > 0.5, np.nan, values), 2)


# cyclostationary noise

def test_white_rate_counts_correlated_tank_noise():
    points = 8
    sensitivity = np.tile([2.0, -2.0], (points, 1))

    # a current from p to n: into p, out of n, so the two holders see fully anticorrelated noise
    anticorrelated = np.tile([[1e-22, -1e-22], [-1e-22, 1e-22]], (points, 1, 1))
    independent = np.tile([[1e-22, 0.0], [0.0, 1e-22]], (points, 1, 1))
    assert noise.white_rate(sensitivity, anticorrelated) == close(16e-22)
    assert noise.white_rate(sensitivity, independent) == close(8e-22)
    with pytest.raises(ValueError):
        noise.white_rate(sensitivity, independent[:, :1, :1])


def test_flicker_rate_weights_modulation_by_sensitivity():
    phases = np.arange(16) / 16
    sensitivity = np.column_stack([np.cos(2 * np.pi * phases)])
    # noise only where the sensitivity is positive: the mean of h sqrt(F) is 1/pi of the peak
    flicker = np.column_stack([np.where(np.cos(2 * np.pi * phases) > 0, 4e-15, 0.0)])
    expected = np.mean(np.clip(np.cos(2 * np.pi * phases), 0, None)) ** 2 * 4e-15
    assert noise.flicker_rate(sensitivity, flicker) == close(expected)
    assert noise.flicker_rate(sensitivity, np.full_like(flicker, 4e-15)) == pytest.approx(0.0, abs=1e-30)
    with pytest.raises(ValueError):
        noise.flicker_rate(sensitivity, -flicker)


def test_phase_noise_of_a_known_oscillator():
    # white rate W gives L(f) = f0^2 W / (2 f^2)
    white, carrier = 1.0e-19, 4e9
    level = noise.phase_noise_dbc(1e6, noise.free_running_psd(1e6, white, 0.0), carrier)
    assert level == close(10 * np.log10(carrier ** 2 * white / 2 / 1e6 ** 2))
    flicker = 1e-13
    corner = noise.free_running_psd(flicker / white, white, flicker)
    assert corner == close(2 * noise.free_running_psd(flicker / white, white, 0.0))


def test_reference_floor_in_time():
    # -150 dBc/Hz at 125 MHz, white to Nyquist, is 0.45 ps rms an edge
    psd = noise.timing_psd_from_dbc(-150.0, 125e6)
    assert np.sqrt(psd * 125e6 / 2) == close(450e-15, rel=0.01)
    assert noise.phase_noise_dbc(1e3, psd, 125e6) == close(-150.0)


# integration

def test_integrate_inverse_square_spectrum():
    frequency = np.geomspace(1e3, 1e9, 61)
    psd = 1e-20 / frequency ** 2
    expected = np.sqrt(1e-20 * (1 / 1e4 - 1 / 4e7))
    assert noise.integrate(frequency, psd, 1e4, 4e7) == close(expected, rel=1e-3)
    with pytest.raises(ValueError, match="outside"):
        noise.integrate(frequency, psd, 1e2, 4e7)
    with pytest.raises(ValueError):
        noise.integrate(frequency, np.where(frequency > 1e6, 0.0, psd), 1e4, 4e7)
    with pytest.raises(ValueError):
        noise.integrate(frequency[::-1], psd, 1e4, 4e7)


def test_band_rms_of_white_noise_and_tones():
    rate, sigma = 125e6, 1e-12
    samples = np.random.default_rng(1).normal(0, sigma, 2 ** 16)
    inside = noise.band_rms(samples, rate, 10e3, 40e6, 2 ** 14)
    assert inside == close(sigma * np.sqrt((40e6 - 10e3) / (rate / 2)), rel=0.05)

    # a tone counts only inside the band
    time = np.arange(2 ** 16) / rate
    tone = 2e-12 * np.sin(2 * np.pi * 20e6 * time)
    assert noise.band_rms(tone, rate, 10e3, 40e6, 2 ** 14) == close(2e-12 / np.sqrt(2), rel=0.05)
    assert noise.band_rms(tone, rate, 25e6, 40e6, 2 ** 14) < 0.05e-12
    with pytest.raises(ValueError, match="resolves"):
        noise.band_rms(samples, rate, 10e3, 40e6, 2 ** 8)
    with pytest.raises(ValueError):
        noise.band_rms(np.append(samples, np.nan), rate, 10e3, 40e6, 2 ** 14)


def test_stage_edge_noise_of_a_known_stage():
    # 1e-22 A^2/Hz gathered over 40 ps is 4.5e-17 C rms, 45 fs against 1 mA
    jitter, flicker = noise.stage_edge_noise(1e-22, 0.0, 1e-3, 40e-12)
    assert jitter == close(np.sqrt(1e-22 * 40e-12 / 2) / 1e-3)
    assert jitter == close(44.7e-15, rel=0.01)
    assert noise.stage_edge_noise(0.0, 1e-15, 1e-3, 40e-12)[1] == close(1e-15 * (40e-12 / 1e-3) ** 2)
    assert noise.stage_edge_noise(1e-22, 0.0, 2e-3, 40e-12)[0] == close(jitter / 2)
    with pytest.raises(ValueError):
        noise.stage_edge_noise(1e-22, 0.0, 0.0, 40e-12)


# loop

def test_detector_gain_of_a_noiseless_sign():
    errors = np.random.default_rng(2).normal(0, 2e-12, 20000)
    early = (errors < 0).astype(int)
    assert noise.detector_gain(errors, early) == close(np.sqrt(2 / np.pi) / 2e-12, rel=0.03)
    with pytest.raises(ValueError, match="sign"):
        noise.detector_gain(errors, 1 - early)
    with pytest.raises(ValueError):
        noise.detector_gain(errors, 2 * early)


def test_tracking_transfer_passes_low_and_tracks_high():
    frequency = np.geomspace(1e3, 62.5e6, 2000)
    reference, oscillator = noise.tracking_transfer(frequency, 1e12, 0.28e-12, 0.28e-12, 1 / 32, 8e-9)
    assert abs(reference[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(oscillator[0]) < 1e-3
    assert np.allclose(reference + oscillator, 1.0)

    # a larger detector gain widens the loop
    narrow = noise.bandwidth(frequency, reference)
    wide = noise.bandwidth(frequency, noise.tracking_transfer(frequency, 2e12, 0.28e-12, 0.28e-12, 1 / 32, 8e-9)[0])
    assert 1e6 < narrow < wide < 30e6


def test_bandwidth_of_a_first_order_response():
    frequency = np.geomspace(1e4, 1e8, 4000)
    assert noise.bandwidth(frequency, 1 / (1 + 1j * frequency / 5e6)) == close(5e6, rel=1e-3)
    with pytest.raises(ValueError):
        noise.bandwidth(frequency, np.ones_like(frequency))


# spectra from ngspice

def test_read_spectrum_squares_the_density():
    frequency, values = noise.read_spectrum(CASES / "spectrum_good.txt")
    assert np.allclose(frequency, [1e3, 1e5])
    assert np.allclose(values, [4e-18, 4e-20], rtol=1e-6, atol=0)


@pytest.mark.parametrize("name", ["spectrum_text.txt", "spectrum_header.txt", "spectrum_backwards.txt",
                                  "spectrum_empty.txt", "spectrum_missing.txt"])
def test_read_spectrum_rejects_garbled_files(name):
    with pytest.raises(ValueError):
        noise.read_spectrum(CASES / name)


# clock path crossings

def trapezoid(time, delay, period, edge, inverted):
    phase = np.mod(time - delay, period)
    level = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return 1.2 * (1 - level if inverted else level)


def test_stage_crossings_walk_each_path():
    from benches import jitter

    time = np.arange(0, 5e-9, 1e-12)
    vectors, expected = {}, {}
    for path, period, anchor in (("ck0", 500e-12, 6), ("fb", 8e-9, 2), ("ref", 8e-9, 1)):
        names = [(name, output) for name, _, output, *_, stage_path in jitter.STAGES if stage_path == path]
        for index, (name, output) in enumerate(names):
            # each stage 20 ps after the one before it, alternating in sense, with its own edge rate
            delay, edge = 1.1e-9 + 20e-12 * index, (30 + 5 * index) * 1e-12
            vectors[f"v({output})"] = trapezoid(time, delay, period, edge, (anchor - index) % 2 == 1)
            expected[name] = (delay + edge / 2, 1.2 / edge)

    found = jitter.stage_crossings(time, vectors, 1.2)
    for name, (first, slope) in expected.items():
        period = 500e-12 if jitter.STAGES[[stage[0] for stage in jitter.STAGES].index(name)][5] == "ck0" else 8e-9
        assert np.mod(found[name]["moment"] - first + period / 4, period / 2) == pytest.approx(period / 4, abs=0.5e-12)
        assert found[name]["slope"] == close(slope, rel=0.02)

    # the last ck0 rise, and each stage just before the one it drives
    assert found["phase_buf output"]["moment"] > 4.5e-9
    assert 0 < found["phase_buf output"]["moment"] - found["phase_buf first"]["moment"] < 250e-12

    vectors["v(cmos0)"] = np.full_like(time, 0.6)
    with pytest.raises(jitter.spice.SimulationError, match="swings"):
        jitter.stage_crossings(time, vectors, 1.2)
