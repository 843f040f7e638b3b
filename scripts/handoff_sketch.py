"""Noiseless phase-domain sketch of the handoff to tracking.

python3 scripts/handoff_sketch.py prints, for each schedule, the largest phase error and the largest net drift over
the last 16 cycles of runs started at the shift with a phase error of up to 15 ps and a code error of up to 3 LSB.
"""

import math

import numpy as np

PS_PER_LSB = 0.27
PROP_LSB = 0.5
TRACKING_KI = 1 / 32
HELD = 16


def schedule(kp_start, ki_start, stretch):
    """(kp, ki, cycles) stages of kq_handoff: both halve every stretch until kp is 0 and ki is the tracking gain."""
    stages, stage = [], 0
    while kp_start >> stage or ki_start / 2 ** stage > TRACKING_KI:
        stages.append((kp_start >> stage, max(ki_start / 2 ** stage, TRACKING_KI), stretch))
        stage += 1
    return stages


def run(phase_ps, code_error, fraction, stages, cycles, latency, memory_ps=0.0):
    """Phase error at each reference edge. The code that holds the frequency sits fraction above an integer, the
    applied code is the integrator's integer part plus the step, and it reaches the oscillator latency cycles after
    the decision, while dco_prop follows the decision at once. Within memory_ps about the threshold the detector
    repeats its last decision."""
    integrator = fraction + code_error
    pending = [math.floor(integrator)] * latency
    record = []
    gains = [(kp, ki) for kp, ki, length in stages for _ in range(length)]
    late = 1
    for cycle in range(cycles):
        late = 1 if phase_ps > -late * memory_ps / 2 else -1
        record.append(phase_ps)
        phase_ps -= PS_PER_LSB * (pending[0] - fraction + PROP_LSB * late)
        kp, ki = gains[cycle] if cycle < len(gains) else (0, TRACKING_KI)
        integrator += ki * late
        pending = pending[1:] + [math.floor(integrator) + kp * late]
    return np.array(record)


def worst(stages, phase_span=15.0, code_span=3.0, points=9, memory_ps=0.0):
    cycles = sum(length for _, _, length in stages) + 2 * HELD
    hold = drift = 0.0
    for phase in np.linspace(-phase_span, phase_span, points):
        for code_error in np.linspace(-code_span, code_span, points):
            for fraction in np.linspace(0, 0.9, 10):
                for latency in (1, 2):
                    tail = run(phase, code_error, fraction, stages, cycles, latency, memory_ps)[-HELD:]
                    hold = max(hold, float(np.max(np.abs(tail))))
                    drift = max(drift, abs(float(tail[-1] - tail[0])))
    return hold, drift


def main():
    schedules = {
        "integral ramp alone, 1/8 to 1/32, 32-cycle stretch": [(0, 1 / 8, 32), (0, 1 / 16, 32)],
        "integral ramp alone, 1/8 to 1/32, 8-cycle stretch": [(0, 1 / 8, 8), (0, 1 / 16, 8)],
        "kp 4 and 1/2 halved, 16-cycle stretch (product)": schedule(4, 1 / 2, 16),
        "kp 4 and 1/2 halved, 8-cycle stretch (loop bench)": schedule(4, 1 / 2, 8),
    }
    for name, stages in schedules.items():
        hold, drift = worst(stages)
        print(f"{name}: {sum(s[2] for s in stages)} cycles, hold {hold:.2f} ps, drift {drift:.2f} ps")
    hold, drift = worst(schedule(4, 1 / 2, 8), phase_span=5.0, code_span=2.0)
    print(f"loop bench stretch from the bench's shift (5 ps, 2 LSB): hold {hold:.2f} ps, drift {drift:.2f} ps")

    # the bbpd bench's threshold differs by about 4.8 ps after an early and after a late decision
    for memory in (3.0, 4.8):
        hold, drift = worst(schedule(4, 1 / 2, 16), memory_ps=memory)
        print(f"product schedule, detector memory {memory} ps: hold {hold:.2f} ps, drift {drift:.2f} ps")


if __name__ == "__main__":
    main()
