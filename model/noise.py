"""Noise of the phase-domain model: impulse sensitivity from charge kicks, cyclostationary device noise, edge noise
of the clock path, and spectra of the timing error. Times in s, charges in C, one-sided spectra."""

import numpy as np


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError(f"{name}: need at least 2 edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edges must be strictly increasing")
    return edges


def cycle_phase(rises, times):
    """Position of each time in its cycle, 0 at the rising edge before it and 1 at the next."""
    rises = _edges(rises, "rises")
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= rises.size - 1):
        raise ValueError("a time lies outside the edges that frame it")
    return (times - rises[index]) / (rises[index + 1] - rises[index])


def kick_shifts(twin, kicked, kicks, end):
    """Timing shift that each kick leaves, from the zero crossings of an unkicked twin run and a kicked run.

    twin and kicked are (rises, falls). The shift of the kicked run's crossings against the twin's is averaged over
    the last cycle before the next kick (before end for the last kick), and each kick is charged with the change
    from the cycle before it. Returns the shifts (positive for a later edge) and the largest change of the shift
    between the last two cycles of a stretch, which shows whether the amplitude had settled.
    """
    crossings = []
    for name, (rises, falls) in (("twin", twin), ("kicked", kicked)):
        merged = np.sort(np.concatenate((_edges(rises, f"{name} rises"), _edges(falls, f"{name} falls"))))
        crossings.append(merged)
    if crossings[0].size != crossings[1].size:
        raise ValueError(f"the runs have {crossings[0].size} and {crossings[1].size} crossings")
    reference, delay = crossings[0], crossings[1] - crossings[0]
    period = 2 * np.median(np.diff(reference))
    if np.max(np.abs(delay)) > period / 4:
        raise ValueError("the kicked run has slipped by more than a quarter cycle against its twin")

    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must be increasing")
    if end <= kicks[-1] + 2 * period or kicks[0] < reference[0] + 2 * period:
        raise ValueError("every kick needs two cycles of crossings on each side")

    def window(stop, cycles=1):
        inside = (reference >= stop - cycles * period) & (reference < stop - (cycles - 1) * period)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no full cycle of crossings before {stop:.4g} s")
        return float(np.mean(delay[inside]))

    stops = np.append(kicks[1:], end)
    before = np.array([window(kick) for kick in kicks])
    after = np.array([window(stop) for stop in stops])
    settling = max(abs(window(stop) - window(stop, 2)) for stop in stops)
    return after - before, settling


def fit_isf(phases, sensitivity, harmonics):
    """Fourier coefficients [a0, a1, b1, ..., an, bn] of the sensitivity against phase (0..1), by least squares."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.shape != sensitivity.shape or phases.ndim != 1:
        raise ValueError("phases and sensitivities must be 1-D of one length")
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} points cannot fit {harmonics} harmonics")
    if np.any(~np.isfinite(sensitivity)):
        raise ValueError("sensitivities must be finite")
    coefficients, *_ = np.linalg.lstsq(_basis(phases, harmonics), sensitivity, rcond=None)
    return coefficients


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.column_stack(columns)


def isf(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    return _basis(phases, (len(coefficients) - 1) // 2) @ np.asarray(coefficients)


def white_rate(sensitivity, white):
    """Cycle mean of h' W h, for sensitivities h[point, node] (s/C) and white cross-spectra W[point, node, node]
    (A^2/Hz) at points spread evenly over the cycle. Gives the white part of the frequency-noise spectrum, in
    (s/s)^2/Hz."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    if white.shape != sensitivity.shape + sensitivity.shape[-1:]:
        raise ValueError(f"white must be {sensitivity.shape + sensitivity.shape[-1:]}, not {white.shape}")
    return float(np.mean(np.einsum("pk,pkl,pl->p", sensitivity, white, sensitivity)))


def flicker_rate(sensitivity, flicker):
    """Sum over nodes of the squared cycle mean of h sqrt(F), for flicker coefficients F[point, node] (A^2, the
    spectrum being F/f). Each node's flicker is taken as one source modulated along the cycle."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.shape != sensitivity.shape:
        raise ValueError(f"flicker must be {sensitivity.shape}, not {flicker.shape}")
    if np.any(flicker < 0):
        raise ValueError("flicker coefficients must not be negative")
    return float(np.sum(np.mean(sensitivity * np.sqrt(flicker), axis=0) ** 2))


def free_running_psd(frequency, white, flicker):
    """Timing-error spectrum (s^2/Hz) of a free-running oscillator from its white and flicker rates."""
    frequency = np.asarray(frequency, dtype=float)
    return (white + flicker / frequency) / (2 * np.pi * frequency) ** 2


def phase_noise_dbc(frequency, timing_psd, carrier):
    """L(f) in dBc/Hz of a carrier whose edges carry the given timing-error spectrum."""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(timing_psd, dtype=float) / 2)


def timing_psd_from_dbc(level_dbc, carrier):
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10) / (2 * np.pi * carrier) ** 2


def integrate(frequency, psd, low, high):
    """Rms of a one-sided spectrum between low and high, integrated on its log-log interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("frequency and spectrum must be 1-D of one length, at least 2 points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise ValueError("the spectrum must be positive and finite")
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the spectrum's {frequency[0]:g} to {frequency[-1]:g}")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    return float(np.sqrt(np.trapezoid(values, grid)))


def stage_edge_noise(white, flicker, current, window):
    """Timing noise that a switching stage adds to its edges, from the noise current into its output at the
    switching point.

    The stage's current (A) carries the output through its swing in window (s), and the noise charge gathered
    over that window moves the crossing. White noise (A^2/Hz) gives an rms jitter on each edge (s), and flicker
    noise F/f (F in A^2) a timing spectrum F' / f (F' in s^2) that moves every edge alike.
    """
    if current <= 0 or window <= 0 or white < 0 or flicker < 0:
        raise ValueError("current and window must be positive, noise not negative")
    return float(np.sqrt(white * window / 2) / current), float(flicker * (window / current) ** 2)


def read_spectrum(path):
    """Frequencies and squared values of a one-vector wrdata file of a noise plot (frequency and one column)."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read spectrum ({error.strerror})") from None
    if not lines or [name.lower() for name in lines[0]][:1] != ["frequency"] or len(lines[0]) != 2:
        raise ValueError(f"{path}:1: header must be 'frequency' and one vector")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if len(row) != 2 or not np.all(np.isfinite(row)) or row[0] <= 0 or row[1] < 0:
            raise ValueError(f"{path}:{number}: need a positive frequency and a density that is not negative")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies must increase")
    return data[:, 0], data[:, 1] ** 2


def band_rms(samples, rate, low, high, segment):
    """Rms of a uniformly sampled record between low and high, from its Welch spectrum (Hann window, half
    overlap), summed over the bins whose centres lie in the band."""
    from scipy.signal import welch

    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * segment:
        raise ValueError(f"need at least {2 * segment} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples must be finite")
    if not 0 < low < high <= rate / 2:
        raise ValueError(f"band {low:g} to {high:g} Hz must lie inside 0 to {rate / 2:g} Hz")
    if rate / segment > low:
        raise ValueError(f"a {segment}-sample segment resolves only {rate / segment:g} Hz, above {low:g} Hz")
    frequency, psd = welch(samples, fs=rate, window="hann", nperseg=segment, detrend="linear")
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.sum(psd[inside]) * (frequency[1] - frequency[0])))


def detector_gain(errors, decisions):
    """Linear gain (1/s) of the bang-bang detector: the regression of the sign (+1 early) on the phase error."""
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.shape != decisions.shape or errors.ndim != 1 or errors.size < 16:
        raise ValueError("need at least 16 errors and decisions of one length")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    signs = 2 * decisions - 1.0
    deviation = errors - errors.mean()
    gain = -np.mean(signs * deviation) / np.mean(deviation ** 2)
    if not gain > 0:
        raise ValueError("the decisions do not follow the phase error with the loop's sign")
    return float(gain)


def tracking_transfer(frequency, gain, code_step, prop_step, integral, period):
    """Linearised tracking gear: transfer from reference phase to output phase, and from the free-running
    oscillator's phase to the output.

    code_step and prop_step are the timing moved in one reference period by one LSB of fine code and by
    bb_prop high (s). A code change reaches the tank one cycle after the decision, and bb_prop half a cycle after.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period)
    inverse = 1 / z
    loop = (code_step * integral * gain * inverse / (1 - inverse)
            + prop_step * gain * (1 + inverse) / 4)
    denominator = z - 1 + loop
    return loop / denominator, (z - 1) / denominator


def bandwidth(frequency, magnitude):
    """First frequency at which the magnitude falls below 1/sqrt(2) of its low-frequency value, interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if frequency.shape != magnitude.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("need increasing frequencies and one magnitude each")
    level = magnitude[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise ValueError(f"the magnitude stays above -3 dB up to {frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise ValueError("the magnitude starts below its own -3 dB level")
    f0, f1 = frequency[index - 1], frequency[index]
    m0, m1 = magnitude[index - 1], magnitude[index]
    return float(f0 + (level - m0) * (f1 - f0) / (m1 - m0))


def at_fraction(params, band, code, fraction, frequency):
    """Plant parameters moved so that the given frequency lies at code + fraction in the band, with prop low."""
    from dataclasses import replace

    base = 1 / frequency ** 2 + band * params.inverse_square_band + (code + fraction) * params.inverse_square_code
    return replace(params, inverse_square_base=base)


PADDING = 8


def sidebands(times, phase, skip=1):
    """Sidebands of a carrier from its phase deviation (rad) sampled at the given times.

    The phase is resampled on a uniform grid at the mean sample rate, a quadratic trend is removed, and a Hann
    window is applied. The transform is padded eightfold so that a tone between bins keeps its height. Each
    point's phase amplitude a gives a sideband of 20 log10(a / 2) dBc (small-index FM). Returns the frequencies
    and levels above skip bins of the record, and the frequency resolution."""
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if times.shape != phase.shape or times.ndim != 1 or times.size < 16:
        raise ValueError("need at least 16 phase samples with their times")
    if np.any(np.diff(times) <= 0) or not np.all(np.isfinite(phase)):
        raise ValueError("times must increase and the phase must be finite")
    step = (times[-1] - times[0]) / (times.size - 1)
    grid = times[0] + step * np.arange(times.size)
    uniform = np.interp(grid, times, phase)
    position = np.arange(times.size)
    uniform = uniform - np.polyval(np.polyfit(position, uniform, 2), position)
    window = np.hanning(times.size)
    padded = PADDING * times.size
    amplitude = 2 * np.abs(np.fft.rfft(uniform * window, padded)) / window.sum()
    frequency = np.fft.rfftfreq(padded, step)
    keep = slice(PADDING * (skip + 1), None)
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(amplitude[keep] / 2)
    return frequency[keep], levels, 1 / (times[-1] - times[0])
