"""Phase-domain plant: oscillator, injection-locked divide-by-2, TSPC divide-by-16 and the StrongARM detector."""

import math
from dataclasses import dataclass, field

import numpy as np

BANDS = 16
FINE_MAX = 511
TRIMS = 32
COUNT_STATES = 16
HISTORY_S = 40e-9


def inverse_square(frequency_hz):
    return 1.0 / frequency_hz ** 2


def divider_sweep(low_hz=1.37e9, middle_hz=2.003e9, high_hz=2.54e9, middle_trim=17):
    """Free-running divider frequencies over the trims, straight between the measured ends and middle."""
    trims = np.arange(TRIMS)
    return tuple(float(value) for value in np.interp(trims, [0, middle_trim, TRIMS - 1], [low_hz, middle_hz, high_hz]))


# release 0.1 tuning at tt: band 0 fine 0 at 3.685 GHz, band 15 fine 511 at 4.336 GHz, 137 kHz a code
# and a 139.4 kHz proportional step at 4.0 GHz
_LSB_AT_4GHZ = 2 * 137e3 / 4e9 ** 3
_PROP_AT_4GHZ = 2 * 139.4e3 / 4e9 ** 3
_BAND_AT_TT = (inverse_square(3.685e9) - inverse_square(4.336e9) - FINE_MAX * _LSB_AT_4GHZ) / (BANDS - 1)


@dataclass
class Params:
    corner: str = "tt"

    # oscillator, 1/f^2 linear in the switched capacitance
    inverse_square_base: float = inverse_square(3.685e9)
    inverse_square_band: float = _BAND_AT_TT
    inverse_square_code: float = _LSB_AT_4GHZ
    inverse_square_prop: float = _PROP_AT_4GHZ

    # divider, free-running output by trim and the Adler half-range at the output
    free_running_hz: tuple = field(default_factory=divider_sweep)
    lock_half_range_hz: float = 250e6
    # centre of the lock range less the free-running frequency, at the output
    lock_center_offset_hz: float = 0.0
    calibrated_trim: int = 17

    # detector, whose threshold lies hysteresis_s / 2 after threshold_s after an early decision and as far before
    # it after a late one
    threshold_s: float = 28e-12
    hysteresis_s: float = 0.0
    aperture_s: float = 0.0
    # bb_early as the logic samples it: the StrongARM decision this many reference cycles back, and its sign
    decision_delay_cycles: int = 0
    polarity: int = 1
    # bb_prop against bb_early: 1 when bb_prop is high with bb_early, as built
    prop_polarity: int = 1
    reference_period_s: float = 8e-9

    # white frequency noise of the oscillator as rms jitter accumulated over one reference period
    oscillator_jitter_s: float = 0.0

    def frequency(self, band, code, prop):
        if not 0 <= band < BANDS or not 0 <= code <= FINE_MAX:
            raise ValueError(f"band {band} or fine code {code} out of range")
        value = (self.inverse_square_base - band * self.inverse_square_band - code * self.inverse_square_code
                 + prop * self.inverse_square_prop)
        if value <= 0:
            raise ValueError(f"band {band} code {code} gives no real frequency")
        return 1.0 / math.sqrt(value)

    def code_for(self, band, frequency_hz, prop=0):
        """Fine code (real valued) that gives this oscillator frequency in this band."""
        return (self.inverse_square_base - band * self.inverse_square_band + prop * self.inverse_square_prop
                - inverse_square(frequency_hz)) / self.inverse_square_code


@dataclass
class Controls:
    coarse: int = 8
    fine: int = 256
    trim: int = 16
    osc_en: bool = True
    bias_en: bool = True
    prop: int = 0
    inject: bool = True


def johnson(position):
    """count[7:0] after this many divider cycles from the all-zero state, count0 taking ~count7."""
    step = position % COUNT_STATES
    if step <= 8:
        return (1 << step) - 1
    return (0xFF << (step - 8)) & 0xFF


class Plant:
    """The divider's output phase is counted in its own cycles (one count of the Johnson chain each), so fb_clk
    rises where the phase crosses 8 mod 16 and falls where it crosses 0 mod 16."""

    def __init__(self, params: Params, seed: int = 1, drift_hz: float = 0.0):
        self.params = params
        self.drift_hz = drift_hz
        self.random = np.random.default_rng(seed)
        self.now = 0.0
        self.start_s = 0.0
        self.phase = 0.0
        self.controls = Controls()
        self.early = 0
        self.locked = False
        self.adler_offset = 0.0
        # (start, stop, phase at start, rate) of each advance, kept for HISTORY_S
        self.segments = []

    # rates
    def oscillator_hz(self, controls):
        if not (controls.bias_en and controls.osc_en):
            return 0.0
        prop = controls.prop if self.params.prop_polarity > 0 else 1 - controls.prop
        return self.params.frequency(controls.coarse, controls.fine, prop) + self.drift_hz

    def divider_state(self, controls):
        """Output rate in Hz, whether injection holds it, and the detuning (half the input less free-running)."""
        if not controls.bias_en:
            return 0.0, False, 0.0
        if not 0 <= controls.trim < TRIMS:
            raise ValueError(f"trim {controls.trim} outside 0..{TRIMS - 1}")
        free = self.params.free_running_hz[controls.trim]
        oscillator = self.oscillator_hz(controls)
        if oscillator > 0 and controls.inject:
            detuning = oscillator / 2 - free - self.params.lock_center_offset_hz
            if abs(detuning) <= self.params.lock_half_range_hz:
                return oscillator / 2, True, detuning
        return free, False, 0.0

    def adler_phase(self, detuning):
        """Output phase lag in divider cycles: the input's phase against the output's second harmonic is
        asin(detuning / half-range), half of it at the output."""
        return -math.asin(detuning / self.params.lock_half_range_hz) / (4 * math.pi)

    # integration
    def advance(self, until_s, controls):
        """Returns the fb_clk transitions in (now, until_s]. A step of the divider's lock phase at a change of
        controls shows at now, because the Adler settling (about a nanosecond) is not modelled."""
        if until_s < self.now:
            raise ValueError(f"advance to {until_s} is before the plant time {self.now}")
        start_level = self.fb_level(self.now) if self.segments else self._level(self.phase)
        rate, locked, detuning = self.divider_state(controls)
        offset = self.adler_phase(detuning) if locked else 0.0
        if locked and self.locked:
            self.phase += offset - self.adler_offset
        self.locked, self.adler_offset = locked, offset
        self.controls = controls

        duration = until_s - self.now
        if rate > 0 and self.params.oscillator_jitter_s > 0 and duration > 0:
            # white frequency noise, variance growing with time
            sigma = self.params.oscillator_jitter_s * math.sqrt(duration / self.params.reference_period_s)
            rate = rate * (1 + self.random.normal(0.0, sigma) / duration)

        transitions = []
        level = self._level(self.phase)
        if level != start_level and duration >= 0:
            transitions.append((self.now, level))
        if rate > 0 and duration > 0:
            end_phase = self.phase + rate * duration
            first = math.floor(self.phase / 8) + 1
            for index in range(first, math.floor(end_phase / 8) + 1):
                time = self.now + (8 * index - self.phase) / rate
                if time > until_s:
                    break
                transitions.append((time, int(index % 2 == 1)))
        else:
            end_phase = self.phase
        if duration > 0:
            self.segments.append((self.now, until_s, self.phase, rate))
        self.phase = end_phase
        self.now = until_s
        horizon = self.now - HISTORY_S
        while len(self.segments) > 1 and self.segments[0][1] < horizon:
            self.segments.pop(0)
        return transitions

    @staticmethod
    def _level(phase):
        return int(math.floor(phase) % COUNT_STATES >= 8)

    def rate(self):
        return self.segments[-1][3] if self.segments else self.divider_state(self.controls)[0]

    def phase_at(self, at_s):
        """Divider phase at a past time from the kept segments, or ahead of now with the present controls."""
        if at_s >= self.now:
            return self.phase + self.rate() * (at_s - self.now)
        for start, stop, phase, rate in reversed(self.segments):
            if start <= at_s:
                return phase + rate * (min(at_s, stop) - start)
        if self.segments and self.segments[0][0] == self.start_s:
            # before the plant started, the first segment's rate is taken back
            start, _, phase, rate = self.segments[0]
            return phase + rate * (at_s - start)
        raise ValueError(f"time {at_s} is older than the plant keeps")

    def time_of(self, phase):
        """Time at which the divider phase reaches this value, from the kept segments or ahead of now."""
        if phase >= self.phase:
            rate = self.rate()
            return self.now + (phase - self.phase) / rate if rate > 0 else math.inf
        for start, stop, start_phase, rate in reversed(self.segments):
            if start_phase <= phase:
                return start + (phase - start_phase) / rate if rate > 0 else start
        raise ValueError(f"phase {phase} is older than the plant keeps")

    # outputs
    def count(self):
        return johnson(math.floor(self.phase))

    def fb_level(self, at_s):
        return self._level(self.phase_at(at_s))

    def decide(self, ref_edge_s):
        delay = self.params.decision_delay_cycles * self.params.reference_period_s
        threshold = ref_edge_s + self.params.threshold_s - delay + self.params.hysteresis_s * (self.early - 0.5)
        if self.params.aperture_s > 0:
            threshold += self.random.normal(0.0, self.params.aperture_s)
        self.early = self.fb_level(threshold)
        return self.early if self.params.polarity > 0 else 1 - self.early

    def phase_error_s(self, ref_edge_s):
        threshold = ref_edge_s + self.params.threshold_s
        phase = self.phase_at(threshold)
        nearest = 16 * round((phase - 8) / 16) + 8
        return self.time_of(nearest) - threshold
