"""Model bench: fit the plant at the corner, then drive the logic through the cold-start and relock sweeps."""

import json
import os
import resource
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# this file's own folder would shadow the model package with this script, whatever else is on the path
HERE = Path(__file__).resolve().parent
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]

from konquad import spice  # noqa: E402
from benches.model_runs import fit  # noqa: E402
from model.sweeps import (COLD_LIMIT_CYCLES, PERIOD, RELOCK_LIMIT_CYCLES, near_rail, restarts,  # noqa: E402
                          run_sweeps, worst, worst_time)


def describe(case):
    words = [case["name"]]
    if case.get("lock_s") is None:
        words.append("never locked" + (", cal_fail set" if case.get("cal_fail") else ""))
    else:
        spent = case.get("lock_time_s") if "lock_time_s" in case else case.get("relock_time_s")
        words.append(f"lock after {spent * 1e6:.3f} us, held error {case['held_error_s'] * 1e12:.3f} ps")
        if "lock_code" in case:
            words.append(f"band {case['lock_band']} code {case['lock_code']}")
        if "held_code" in case:
            words.append(f"held code {case['held_code']}")
    if case.get("slew_end_error_s") is not None:
        words.append(f"slew ended {case['slew_end_error_s'] * 1e12:.0f} ps from lock")
    if case.get("half_period_crossings"):
        words.append(f"{case['half_period_crossings']} half-period crossings in the slew")
    path = ", ".join(f"{state}/{gear} at {time:.2f}" for time, state, gear in case.get("states", []))
    return "# " + "; ".join(words) + (f" ({path} us)" if path else "")


def main():
    began = clock.time()
    corner = spice.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", f"/tmp/konquad-run/model_{corner.name}"))
    params = fit(corner, None, folder / "fit")

    print(f"# corner {corner.name}, model fitted to schematic block runs")
    lsb = params.frequency(8, 257, 0) - params.frequency(8, 256, 0)
    print(f"fit_f_min_ghz = {params.frequency(0, 0, 0) / 1e9:.5g}")
    print(f"fit_f_max_ghz = {params.frequency(15, 511, 0) / 1e9:.5g}")
    print(f"fit_lsb_khz = {lsb / 1e3:.4g}")
    print(f"fit_prop_khz = {(params.frequency(8, 256, 0) - params.frequency(8, 256, 1)) / 1e3:.4g}")
    print(f"fit_trim = {params.calibrated_trim}")
    print(f"fit_free_running_ghz = {params.free_running_hz[params.calibrated_trim] / 1e9:.5g}")
    print(f"fit_lock_half_range_mhz = {params.lock_half_range_hz / 1e6:.4g}")
    print(f"fit_lock_center_offset_mhz = {params.lock_center_offset_hz / 1e6:.3f}")
    held = json.loads((folder / "fit" / "fit.json").read_text())["lock_bounds_held_hz"]
    if held:
        bounds = " and ".join(f"{bound / 1e9:.4g}" for bound in held)
        print(f"# the divider held lock at the search bound {bounds} GHz, so fit_lock_half_range_mhz is a lower bound")
    print(f"fit_lock_bounds_held = {len(held)}")
    print(f"fit_threshold_ps = {params.threshold_s * 1e12:.4g}")
    print(f"fit_decision_delay_cycles = {params.decision_delay_cycles}")
    print(f"fit_polarity = {params.polarity}")

    cases = run_sweeps(params, folder / "sweeps")
    for case in cases:
        print(describe(case))
    cold = [case for case in cases if case["name"].startswith(("cold", "relock_start"))]
    relock = [case for case in cases if case["name"].startswith("relock_") and not case["name"].startswith("relock_start")]
    if not relock:
        relock = [{"name": "relock_start", "relock_time_s": None}]

    # a case that never locks counts at its run limit, which lies beyond either row
    lock_time, cold_missing = worst_time(cold, "lock_time_s", COLD_LIMIT_CYCLES * PERIOD)
    relock_time, relock_missing = worst_time(relock, "relock_time_s", RELOCK_LIMIT_CYCLES * PERIOD)
    print(f"lock_time_us = {lock_time * 1e6:.4g}")
    print(f"relock_time_us = {relock_time * 1e6:.4g}")
    rail = near_rail(relock)
    if not rail:
        rail = [{"name": "relock_near_rail", "relock_time_s": None}]
    rail_time, _ = worst_time(rail, "relock_time_s", RELOCK_LIMIT_CYCLES * PERIOD)
    print(f"relock_near_rail_us = {rail_time * 1e6:.4g}")
    restarted = [case["name"] for case in relock if restarts(case)]
    print(f"relock_restarts = {len(restarted)}")
    if restarted:
        print(f"# relocks that restarted the coarse search: {', '.join(restarted)}")
    slowest, _ = worst(relock, "relock_time_s")
    if slowest is not None and "phase_s" in slowest:
        print(f"# slowest relock {slowest['name']}: return {slowest['phase_s'] * 1e9:.2f} ns, drift "
              f"{slowest['drift_lsb']:+d} LSB, held code {slowest['held_code']}")
    crossed = sum(1 for case in relock if case.get("half_period_crossings"))
    print(f"# {crossed} of {len(relock)} relock slews crossed the half period without a turn to the far rail")
    held, _ = worst(cases, "held_error_s")
    if held is not None:
        print(f"held_error_ps = {held['held_error_s'] * 1e12:.4g}")
    missing = sorted(set(cold_missing + relock_missing))
    print(f"cases = {len(cases)}")
    print(f"unlocked_cases = {len(missing)}")
    if missing:
        print(f"# never locked within the run limit: {', '.join(missing)}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(clock.time() - began) / 60:.2f}")


if __name__ == "__main__":
    main()
