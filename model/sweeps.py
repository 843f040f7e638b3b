"""Cold-start and relock sweeps of the logic (rtl/konquad_logic.sv) around the fitted plant."""

import json
import math
import os
import sys
from dataclasses import asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "konquad_logic"
SETUP = "KONQUAD_SWEEPS"

PERIOD = 8e-9
CHUNK = 32
RESET_S = 20e-9

# band-8 lock codes that the cold-start drifts aim at, and relock cases as (return phase, drift step in LSB)
LOCK_CODES = (84, 116, 200, 312, 396, 428)
RELOCK_CASES = ((0.5e-9, 64), (1.5e-9, -64), (2.5e-9, -64), (3.5e-9, 64), (4.5e-9, 32), (5.5e-9, -32),
                (6.5e-9, 0), (7.5e-9, 0))
RELOCK_CODE = 256
# held codes of the further relock chains, reached from the lock at RELOCK_CODE by a slow oscillator drift
EDGE_CODES = (84, 428)
# More cases for those chains, written for the bottom rail and mirrored at the top one. A positive drift moves
# the code the loop needs toward the bottom rail, and each chain's drifts add up to at most 64 LSB either way.
EDGE_CASES = ((3.0e-9, 64), (1.0e-9, -64), (2.0e-9, -64), (5.0e-9, 64), (6.0e-9, 0), (4.0e-9, 32), (7.0e-9, -32),
              (2.5e-9, 0))
# Returns from 3 to 5 ns in 0.25 ns steps, around the half period where the detector's sign also changes. Each
# has a drift toward the rail and one away from it, 64 and 40 LSB at alternate steps. Every other pair of steps
# drifts away first, so that the chain's code and codes on either side of it are held.
HALF_PERIOD_PHASES = tuple(3.0e-9 + 0.25e-9 * step for step in range(9))
HALF_PERIOD_CASES = tuple((phase_s, sign * (1 if step % 4 < 2 else -1) * (64 if step % 2 == 0 else 40))
                          for step, phase_s in enumerate(HALF_PERIOD_PHASES) for sign in (1, -1))
# Held codes of the near-rail chains. The band search leaves a lock's code within about 110 LSB of the middle
# (146 to 366 at tt), the die's temperature moves it by up to 77 LSB more, and 64 LSB of drift in an outage
# then leaves the code the loop needs within a few LSB of a rail.
RAIL_CODES = (70, 442)
# A return toward the rail starts from a held code within this distance of the chain's, or the code is drifted
# back first, as after a relock that left the band.
RAIL_TOLERANCE_LSB = 4
# Their returns, written for the bottom rail and mirrored at the top one: toward the rail at odd half
# nanoseconds and back away at whole ones, so that together they step through the period by 0.5 ns.
RAIL_CASES = tuple(case for step in range(8) for case in ((1e-9 * (step + 0.5), 64), (1e-9 * ((step + 1) % 8), -64)))
# Aimed returns of the chains at held codes 84 and 428, away from the rail and back, each aimed from the last
# one's slew so that the drift carries the phase over the half period in the slew's first cycle. That window is
# one cycle of drift wide, about 10 ps, and no fixed grid of returns finds it at every corner.
CROSSING_DRIFT_LSB = 40
CROSSING_TRIES = 4
OSCILLATOR_HZ = 4.0e9
RAMP_CYCLES_PER_LSB = 64
COLD_LIMIT_CYCLES = 3750
RELOCK_LIMIT_CYCLES = 2500
OUTAGE_CYCLES = 125
HOLD_CYCLES = 256


# figures from the records
def first_lock(records, after_s):
    """Time of the first record at or after after_s with the lock pin high, or None."""
    for record in records:
        if record["time"] >= after_s and record["lock"] == 1:
            return record["time"]
    return None


def held_error(records, from_s, until_s=math.inf):
    """Largest |phase error| from lock to the end of the hold, over edges the reference delivered."""
    errors = [abs(record["phase_error_s"]) for record in records
              if from_s <= record["time"] < until_s and record["reference"]]
    if not errors or not all(math.isfinite(error) for error in errors):
        raise ValueError(f"no finite phase error between {from_s:g} s and {until_s:g} s")
    return max(errors)


def slew_ends(records):
    """|Phase error| at each end of a relock slew, on the first record that has left it."""
    ends = []
    for before, after in zip(records, records[1:]):
        if before["state"] == "slew" and after["state"] != "slew":
            if not math.isfinite(after["phase_error_s"]):
                raise ValueError(f"no finite phase error where the slew ended at {after['time']:g} s")
            ends.append(abs(after["phase_error_s"]))
    return ends


def half_period_crossings(records, beyond_s=3e-9):
    """Changes of the phase error's sign within a slew from beyond beyond_s on one side to beyond it on the
    other, where the phase passes half a period from lock. A slew turned to the far rail passes that point by
    design and is not counted."""
    crossings = 0
    for before, after in zip(records, records[1:]):
        if before["state"] == after["state"] == "slew" and not (before["far_rail"] or after["far_rail"]):
            first, second = before["phase_error_s"], after["phase_error_s"]
            if not (math.isfinite(first) and math.isfinite(second)):
                raise ValueError(f"no finite phase error in the slew at {after['time']:g} s")
            crossings += abs(first) > beyond_s and abs(second) > beyond_s and first * second < 0
    return crossings


def slew_start(records):
    """Phase error at the first record of the first slew, or None without a slew."""
    for record in records:
        if record["state"] == "slew":
            if not math.isfinite(record["phase_error_s"]):
                raise ValueError(f"no finite phase error where the slew started at {record['time']:g} s")
            return record["phase_error_s"]
    return None


def aim_crossing(phase_s, start_s, drift_lsb, lsb):
    """Return phase for the next relock with this drift, from the last one's return phase and the phase error at
    its slew's start. The aim is half a cycle of drift short of the half period, on the side that the drift moves
    the error away from. The start error moves back by as much as the return phase moves on."""
    if not (math.isfinite(phase_s) and math.isfinite(start_s)):
        raise ValueError(f"return phase {phase_s!r} or start error {start_s!r} is not a number")
    if drift_lsb == 0 or not lsb > 0:
        raise ValueError(f"a drift of {drift_lsb} LSB of {lsb} Hz carries no phase")
    travel = abs(drift_lsb) * lsb / OSCILLATOR_HZ * PERIOD
    aim = (PERIOD - travel) / 2 * (1 if drift_lsb < 0 else -1)
    step = (start_s - aim + PERIOD / 2) % PERIOD - PERIOD / 2
    return (phase_s + step) % PERIOD


def state_changes(records, from_s=0.0):
    """(time in us, state, gear) at each change of the sequencer's state or the filter's gear."""
    changes, last = [], None
    for record in records:
        if record["time"] < from_s:
            continue
        now = (record["state"], record["gear"])
        if now != last:
            changes.append((round(record["time"] * 1e6, 3), *now))
            last = now
    return changes


def near_rail(cases):
    """The relock cases of the near-rail chains, their cold starts left out."""
    prefixes = tuple(f"relock_code{code}_" for code in RAIL_CODES)
    return [case for case in cases if case["name"].startswith(prefixes)]


def restarts(case):
    """Whether a relock case's states after the return include the coarse search."""
    return any(state == "coarse" for _, state, _ in case.get("states", []))


def worst(cases, key):
    """The case with the largest value of key, and the names of cases that have none."""
    missing = [case["name"] for case in cases if case.get(key) is None]
    valued = [case for case in cases if case.get(key) is not None]
    if not valued:
        return None, missing
    return max(valued, key=lambda case: case[key]), missing


def worst_time(cases, key, limit_s):
    """Largest time over the cases, a case that never locked counting at the run limit, and those names."""
    if not cases:
        raise ValueError(f"no cases for {key}")
    worst_case, missing = worst(cases, key)
    values = ([worst_case[key]] if worst_case else []) + ([limit_s] if missing else [])
    return max(values), missing


def drift_for_code(params, code, band=8, target_hz=4.0e9):
    """Oscillator offset that puts the 4.0 GHz lock at this fine code of the band."""
    return target_hz - params.frequency(band, code, 0)


def lsb_hz(params, band=8, code=256):
    return params.frequency(band, code + 1, 0) - params.frequency(band, code, 0)


def relock_cases(code):
    """Relock cases of the chain at this held code: RAIL_CASES facing the nearer rail at a near-rail code, and
    otherwise the common ones, then EDGE_CASES and HALF_PERIOD_CASES facing the nearer rail."""
    if code == RELOCK_CODE:
        return RELOCK_CASES
    common, facing = ((), RAIL_CASES) if code in RAIL_CODES else (RELOCK_CASES, EDGE_CASES + HALF_PERIOD_CASES)
    if code < RELOCK_CODE:
        return common + facing
    return common + tuple(((PERIOD - phase_s) % PERIOD, -drift_lsb) for phase_s, drift_lsb in facing)


def ramp(start_hz, end_hz, cycles):
    """A per-cycle event that moves the oscillator drift in a straight line over this many cycles."""
    if cycles < 1:
        raise ValueError(f"a ramp needs at least one cycle, not {cycles}")

    def action(loop):
        loop.plant.drift_hz = start_hz + (end_hz - start_hz) * min(1.0, (loop.cycle + 1) / cycles)
    return action


# the cocotb side
async def reset(dut):
    """Holds rst_n low with every input at rest, releases it, and returns the release time."""
    from cocotb.triggers import Timer
    from cocotb.utils import get_sim_time

    for name, value in (("rst_n", 0), ("ref_clk", 0), ("fb_clk", 0), ("bb_early", 0), ("count", 0),
                        ("reg_we", 0), ("reg_addr", 0), ("reg_wdata", 0)):
        getattr(dut, name).value = value
    await Timer(round(RESET_S * 1e12), "ps")
    dut.rst_n.value = 1
    return get_sim_time("ps") * 1e-12


async def until_lock(dut, plant, start_s, limit, records):
    from model import closed_loop

    while len(records) < limit:
        records += await closed_loop.run(dut, plant, CHUNK)
        if first_lock(records, start_s) is not None:
            return first_lock(records, start_s)
        # a failed calibration leaves the loop open until the next reset
        if records[-1]["cal_fail"] == 1:
            return None
    return None


async def cold_start(dut, params, name, drift_hz, seed):
    from model import closed_loop
    from model.plant import Plant

    plant = Plant(params, seed=seed, drift_hz=drift_hz)
    release = await reset(dut)
    records = []
    locked = await until_lock(dut, plant, release, COLD_LIMIT_CYCLES, records)
    case = {"name": name, "drift_hz": drift_hz, "release_s": release, "lock_s": locked, "lock_time_s": None,
            "held_error_s": None, "cycles": len(records), "cal_fail": records[-1]["cal_fail"]}
    if locked is not None:
        records += await closed_loop.run(dut, plant, HOLD_CYCLES)
        case["lock_time_s"] = locked - release
        case["held_error_s"] = held_error(records, locked)
        case["lock_code"] = records[-1]["code"]
        case["lock_band"] = records[-1]["coarse"]
    case["states"] = state_changes(records, release)
    return case, plant, records


async def move_held_code(dut, plant, params, band, code):
    """Drifts the oscillator slowly enough for the tracking loop to follow until band holds the lock at code.
    Returns the records and whether lock held all the way."""
    from model import closed_loop

    held = plant.drift_hz
    target = drift_for_code(params, code, band)
    cycles = max(1, round(abs(target - held) / lsb_hz(params, band, code) * RAMP_CYCLES_PER_LSB))
    records = await closed_loop.run(dut, plant, cycles + HOLD_CYCLES, events=[ramp(held, target, cycles)])
    return records, all(record["lock"] == 1 for record in records)


async def relock_chain(dut, params, seed, code=RELOCK_CODE):
    """One cold start, then each relock case in turn from the lock that the one before left. A chain at
    another code drifts the held code there first, and a near-rail chain drifts it back before each return
    toward the rail that would start elsewhere."""
    suffix = "" if code == RELOCK_CODE else f"_code{code}"
    first, plant, records = await cold_start(dut, params, "relock_start" + suffix,
                                             drift_for_code(params, RELOCK_CODE), seed)
    cases = [first]
    if first["lock_s"] is None:
        return cases
    if code != RELOCK_CODE:
        moved, kept = await move_held_code(dut, plant, params, records[-1]["coarse"], code)
        if not kept:
            cases.append({"name": f"relock{suffix}_drift", "relock_time_s": None, "held_error_s": None,
                          "states": state_changes(moved, moved[0]["time"])})
            return cases
        first["held_code"] = moved[-1]["code"]
        records = moved
    toward = 1 if code < RELOCK_CODE else -1
    for phase_s, drift_lsb in relock_cases(code):
        name = f"relock{suffix}_{1e9 * phase_s:.2f}ns_{drift_lsb:+d}lsb"
        if code in RAIL_CODES and drift_lsb * toward > 0 and abs(records[-1]["code"] - code) > RAIL_TOLERANCE_LSB:
            moved, kept = await move_held_code(dut, plant, params, records[-1]["coarse"], code)
            if not kept:
                cases.append({"name": f"{name}_drift", "relock_time_s": None, "held_error_s": None,
                              "states": state_changes(moved, moved[0]["time"])})
                return cases
        case, records = await relock(dut, plant, name, phase_s, drift_lsb)
        cases.append(case)
        if case["lock_s"] is None:
            return cases
    if code == RELOCK_CODE or code in RAIL_CODES:
        return cases

    # aimed returns, away from the rail first
    # The first aims lie 0.1 ns past the half period, about what 40 LSB of drift moves the phase while the
    # clock gate opens.
    away = -CROSSING_DRIFT_LSB if code < RELOCK_CODE else CROSSING_DRIFT_LSB
    phases = {drift_lsb: PERIOD / 2 + (0.1e-9 if drift_lsb < 0 else -0.1e-9) for drift_lsb in (away, -away)}
    for attempt in range(CROSSING_TRIES):
        for drift_lsb in (away, -away):
            phase_s = phases[drift_lsb]
            case, records = await relock(dut, plant, f"relock{suffix}_aimed{attempt}_{1e9 * phase_s:.3f}ns_"
                                         f"{drift_lsb:+d}lsb", phase_s, drift_lsb)
            cases.append(case)
            if case["lock_s"] is None:
                return cases
            start = slew_start(records)
            if start is not None:
                phases[drift_lsb] = aim_crossing(phase_s, start, drift_lsb, lsb_hz(params))
    return cases


async def relock(dut, plant, name, phase_s, drift_lsb):
    """An outage after which the divider has moved phase_s of a reference period ahead and the oscillator has
    drifted by drift_lsb (LSB at code 256), then the relock and HOLD_CYCLES of hold. Returns the case and its
    records."""
    from model import closed_loop

    held = plant.drift_hz
    # The harness keeps the reference on its 8 ns grid, so the return phase is made by an oscillator
    # offset held through the outage that moves the divider by phase_s / 8 ns of a feedback period.
    shift = 16 * phase_s / PERIOD
    during = held + 2 * shift / (OUTAGE_CYCLES * PERIOD)
    events = [closed_loop.gap(0, OUTAGE_CYCLES), closed_loop.drift(0, during),
              closed_loop.drift(OUTAGE_CYCLES, held + drift_lsb * lsb_hz(plant.params))]
    records = await closed_loop.run(dut, plant, OUTAGE_CYCLES + 1, events=events)
    returned = records[-1]["time"]
    held_code = records[0]["code"]
    locked = await until_lock(dut, plant, returned, RELOCK_LIMIT_CYCLES + OUTAGE_CYCLES + 1, records)
    case = {"name": name, "phase_s": phase_s, "drift_lsb": drift_lsb, "held_code": held_code,
            "return_s": returned, "lock_s": locked, "relock_time_s": None, "held_error_s": None}
    if locked is not None:
        records += await closed_loop.run(dut, plant, HOLD_CYCLES)
        case["relock_time_s"] = locked - returned
        case["held_error_s"] = held_error(records, locked)
    ends = slew_ends(records)
    case["slew_end_error_s"] = max(ends) if ends else None
    case["half_period_crossings"] = half_period_crossings(records)
    case["states"] = state_changes(records, returned - PERIOD)
    return case, records


async def sweep(dut, setup):
    from model.plant import Params

    fields = dict(setup["params"])
    fields["free_running_hz"] = tuple(fields["free_running_hz"])
    params = Params(**fields)
    cases = []
    for index, code in enumerate(setup["lock_codes"]):
        case, _, _ = await cold_start(dut, params, f"cold_code{code}", drift_for_code(params, code), setup["seed"] + index)
        cases.append(case)
    if setup["relock"]:
        for index, code in enumerate((RELOCK_CODE, *setup["edge_codes"])):
            cases += await relock_chain(dut, params, setup["seed"] + index, code)
    return cases


try:
    import cocotb

    @cocotb.test()
    async def sweeps(dut):
        setup = json.loads(Path(os.environ[SETUP]).read_text())
        cases = await sweep(dut, setup)
        Path(setup["output"]).write_text(json.dumps(cases, indent=1))
except ImportError:
    pass


def run_sweeps(params, folder, lock_codes=LOCK_CODES, relock=True, seed=1, edge_codes=EDGE_CODES + RAIL_CODES):
    """Builds the logic in folder and runs the sweeps in one Icarus process. Returns the case records."""
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup = {"params": asdict(params), "lock_codes": list(lock_codes), "relock": relock, "seed": seed,
             "edge_codes": list(edge_codes), "output": str(folder / "cases.json")}
    (folder / "setup.json").write_text(json.dumps(setup, default=float))
    (folder / "cases.json").unlink(missing_ok=True)

    # the runner hands its own sys.path to the simulator's Python
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder, always=True, timescale=("1ps", "1ps"),
                 log_file=folder / "build.log")
    results = runner.test(test_module="model.sweeps", hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                          extra_env={SETUP: str(folder / "setup.json")}, log_file=folder / "test.log")
    tests, failures = get_results(results)
    if tests != 1 or failures or not (folder / "cases.json").is_file():
        raise RuntimeError(f"the sweeps in {folder} failed, see test.log")
    return json.loads((folder / "cases.json").read_text())
