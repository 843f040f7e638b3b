"""Cases of the logic bench, run by benches/logic.py in Icarus through cocotb."""

import json
import math
import os
from dataclasses import replace

import cocotb
import numpy as np
from cocotb.triggers import Edge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.closed_loop import PERIOD_S, drift, drop_injection, gap, run, shift_reference, stall, write
from model.plant import Params, Plant
from model.sweeps import (CROSSING_TRIES, aim_crossing, held_error, move_held_code, relock, slew_ends,
                          slew_start)

RESULTS = os.environ.get("KONQUAD_LOGIC_RESULTS", "logic_results.jsonl")
SEED = 1
TARGET_HZ = 4.0e9

# register addresses
PROPORTIONAL, INTEGRAL_ACQUISITION, INTEGRAL_INTERMEDIATE, INTEGRAL_TRACKING, HANDOFF = 1, 2, 3, 4, 5
STATUS, WINDOW = 9, 13
LSB_HZ = 137e3

# limits of the cases, in reference cycles and seconds
COLD_START_CYCLES = 2500
RELOCK_TIMEOUT_CYCLES = 1000
RELOCK_BUDGET_S = 4e-6
HOLD_CYCLES = 128
HELD_ERROR_S = 10e-12


def check(case, name, passed, detail=""):
    with open(RESULTS, "a") as results:
        results.write(json.dumps({"case": case, "check": name, "passed": bool(passed), "detail": detail}) + "\n")


def plant_for(lock_code=None, params=None, seed=SEED):
    """A typical plant, with drift_hz moving the tuning so that the coarse search's band locks near lock_code."""
    params = params or Params()
    plant = Plant(params, seed=seed)
    if lock_code is not None:
        band = 8
        plant.drift_hz = TARGET_HZ - params.frequency(band, lock_code, 0)
    return plant


async def reset(dut, plant, reference=True, cycles=4):
    dut.ref_clk.value = 0
    dut.fb_clk.value = 0
    dut.count.value = 0
    dut.bb_early.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    dut.rst_n.value = 0
    await Timer(1, "ns")
    plant.now = get_sim_time("ps") * 1e-12
    events = [] if reference else [gap(0, cycles)]
    records = await run(dut, plant, cycles, events)
    dut.rst_n.value = 1
    return records


async def until(dut, plant, condition, limit, events=None):
    """Runs until condition(record) holds or limit cycles pass. Returns the records and the index, or None."""
    records = []
    for index in range(limit):
        record = (await run(dut, plant, 1, events if index == 0 else None))[0]
        records.append(record)
        if condition(record):
            return records, index
    return records, None


def largest_error(records):
    errors = [abs(record["phase_error_s"]) for record in records if not math.isnan(record["phase_error_s"])]
    return max(errors) if errors else math.inf


def unknown_outputs(dut):
    names = ["reg_rdata", "lock", "lol", "cal_done", "cal_fail", "lor", "coarse", "fine_t", "trim", "osc_en",
             "bias_en"]
    return [name for name in names if not getattr(dut, name).value.is_resolvable]


async def cold_start(dut, case, lock_code):
    plant = plant_for(lock_code)
    await reset(dut, plant)
    records, locked_at = await until(dut, plant, lambda record: record["lock"] == 1, COLD_START_CYCLES)
    check(case, "locks within 20 us", locked_at is not None,
          f"lock at {(locked_at + 1) * PERIOD_S * 1e6:.2f} us, code {records[-1]['code']}" if locked_at is not None
          else f"state {records[-1]['state']}")
    last = records[-1]
    check(case, "calibration done without failure", last["cal_done"] == 1 and last["cal_fail"] == 0)
    free = plant.params.free_running_hz
    best_trim = min(range(len(free)), key=lambda trim: abs(free[trim] - TARGET_HZ / 2))
    check(case, "trim nearest to half the target", abs(last["trim"] - best_trim) <= 1,
          f"trim {last['trim']}, nearest {best_trim}")
    if locked_at is None:
        return plant, records
    held = await run(dut, plant, HOLD_CYCLES)
    check(case, "lock held", all(record["lock"] == 1 for record in held))
    error = largest_error(held)
    check(case, "held phase error under 10 ps", error < HELD_ERROR_S, f"{error * 1e12:.2f} ps")
    return plant, records + held


async def register(dut, plant, address):
    """Register value read in the next cycle, from the combinational read port."""
    events = [(0, lambda loop: setattr(loop.dut.reg_addr, "value", address))]
    await run(dut, plant, 1, events)
    value = dut.reg_rdata.value
    return int(value) if value.is_resolvable else None


async def locked_plant(dut, case, lock_code=300):
    plant = plant_for(lock_code)
    await reset(dut, plant)
    records, locked_at = await until(dut, plant, lambda record: record["lock"] == 1, COLD_START_CYCLES)
    check(case, "first lock", locked_at is not None, f"state {records[-1]['state']}")
    return plant, locked_at is not None


async def outage_and_return(dut, plant, cycles, delay_s=0.0, drift_step_hz=0.0, runts=(), limit=RELOCK_TIMEOUT_CYCLES):
    """A reference outage of this many cycles, with oscillator drift in it and the reference back delay_s late.
    Returns the records of the outage and of the relock, and the cycle from the return at which lock came."""
    outage = await run(dut, plant, cycles, [gap(0, cycles, runts), drift(0, plant.drift_hz + drift_step_hz)])
    events = [shift_reference(0, delay_s)] if delay_s else None
    records, locked_at = await until(dut, plant, lambda record: record["lock"] == 1, limit, events)
    return outage, records, locked_at


# cold start over the lock codes
@cocotb.test()
async def cold_start_low(dut):
    await cold_start(dut, "cold start, low lock code", 130)


@cocotb.test()
async def cold_start_middle(dut):
    await cold_start(dut, "cold start, middle lock code", 300)


@cocotb.test()
async def cold_start_high(dut):
    await cold_start(dut, "cold start, high lock code", 380)


# start from reset (S5) and the reset test
@cocotb.test()
async def reset_state(dut):
    case = "reset"
    plant = plant_for(300)
    records = await reset(dut, plant, reference=False, cycles=8)
    missing = unknown_outputs(dut)
    check(case, "unknown outputs", not missing, str(len(missing)))
    check(case, "bias_en high and trim at 1 in reset", dut.bias_en.value == 1 and int(dut.trim.value) == 1)
    check(case, "lor asserted in reset without reference", dut.lor.value == 1 and dut.lock.value == 0)

    # released without a reference
    records = await run(dut, plant, 40, [gap(0, 40)])
    missing = unknown_outputs(dut)
    check(case, "unknown outputs", not missing, str(len(missing)))
    check(case, "lor held and lock low without reference", all(record["lor"] == 1 and record["lock"] == 0
                                                                   for record in records))
    check(case, "divider runs at the reset trim", plant.rate() > 1e9, f"{plant.rate() / 1e9:.3f} GHz")

    # reference back
    records, started = await until(dut, plant, lambda record: record["state"] == "trim", 400)
    missing = unknown_outputs(dut)
    check(case, "unknown outputs", not missing, str(len(missing)))
    check(case, "lor falls and the sequence starts", started is not None and records[-1]["lor"] == 0)

    # reset again with the reference running
    dut.rst_n.value = 0
    await run(dut, plant, 4)
    missing = unknown_outputs(dut)
    check(case, "unknown outputs", not missing, str(len(missing)))
    dut.rst_n.value = 1
    await run(dut, plant, 20)
    missing = unknown_outputs(dut)
    check(case, "unknown outputs", not missing, str(len(missing)))


# relock over return phases with drift (S2, L2, L3)
@cocotb.test()
async def relock_sweep(dut):
    case = "relock"
    plant, locked = await locked_plant(dut, case)
    if not locked:
        return
    await run(dut, plant, HOLD_CYCLES)

    # each positive drift is followed by the same negative one, so the held code comes back to the middle
    for delay_ns in (0.5, 2.0, 4.0, 6.0, 7.5):
        for drift_lsb in (0, 64, -64, 30, -30):
            name = f"return {delay_ns} ns late, drift {drift_lsb} LSB"
            before = (await run(dut, plant, 1))[0]
            outage, records, locked_at = await outage_and_return(dut, plant, 32, delay_ns * 1e-9,
                                                                 drift_lsb * LSB_HZ)
            relocked_from_held = all(record["state"] not in ("coarse", "bias", "trim", "wait_reference")
                                     for record in records)
            check(case, f"{name}: relocks from the held codes before the relock timeout",
                  locked_at is not None and relocked_from_held,
                  f"lock {(locked_at + 1) * PERIOD_S * 1e6:.2f} us after the return" if locked_at is not None
                  else f"state {records[-1]['state']}")
            spent = (locked_at + 1) * PERIOD_S if locked_at is not None else None
            check(case, f"{name}: relocks within 4 us of the return", spent is not None and spent <= RELOCK_BUDGET_S,
                  f"{spent * 1e6:.2f} us" if spent is not None else "no lock")
            check(case, f"{name}: band and trim kept", records[-1]["coarse"] == before["coarse"]
                  and records[-1]["trim"] == before["trim"])
            if locked_at is not None:
                held = await run(dut, plant, 64)
                error = largest_error(held)
                check(case, f"{name}: held phase error under 10 ps", error < HELD_ERROR_S, f"{error * 1e12:.2f} ps")
            else:
                await until(dut, plant, lambda record: record["lock"] == 1, COLD_START_CYCLES)


async def locked_at_code(dut, case, code):
    """A locked plant whose held code has drifted to code, or None where lock failed or was lost on the way."""
    plant, locked = await locked_plant(dut, case)
    if not locked:
        return None
    band = (await run(dut, plant, 1))[0]["coarse"]
    moved, kept = await move_held_code(dut, plant, plant.params, band, code)
    check(case, f"lock held while the code drifts to {code}", kept and abs(moved[-1]["code"] - code) <= 2,
          f"code {moved[-1]['code']}")
    return plant if kept else None


async def relock_checked(dut, plant, case, delay_s, prefix=""):
    """An outage with 64 LSB of drift toward the bottom rail and the reference back delay_s late, checked for a
    relock from the held codes within 4 us. Returns the records of the relock and the cycle at which lock came."""
    outage, records, locked_at = await outage_and_return(dut, plant, 32, delay_s, 64 * LSB_HZ)
    relocked_from_held = all(record["state"] not in ("coarse", "bias", "trim", "wait_reference")
                             for record in records)
    spent = (locked_at + 1) * PERIOD_S if locked_at is not None else None
    check(case, f"{prefix}relocks from the held codes before the relock timeout",
          locked_at is not None and relocked_from_held, f"state {records[-1]['state']}")
    check(case, f"{prefix}relocks within 4 us of the return", spent is not None and spent <= RELOCK_BUDGET_S,
          f"{spent * 1e6:.2f} us" if spent is not None else "no lock")
    return records, locked_at


# relock from a held code near the bottom rail, where the code the loop needs lies within the acquisition
# step of the rail (L1)
@cocotb.test()
async def relock_near_rail(dut):
    case = "relock near the bottom rail"
    plant = await locked_at_code(dut, case, 84)
    if plant is None:
        return

    records, locked_at = await relock_checked(dut, plant, case, 0.5e-9, "64 LSB of drift: ")
    check(case, "64 LSB of drift: code within 32 LSB of the rail", records[-1]["code"] < 32,
          f"code {records[-1]['code']}")
    if locked_at is not None:
        error = largest_error(await run(dut, plant, 64))
        check(case, "64 LSB of drift: held phase error under 10 ps", error < HELD_ERROR_S, f"{error * 1e12:.2f} ps")


# relock from held code 70, where 64 LSB of drift leaves the code that the loop needs a few LSB from the rail,
# below the intermediate step
@cocotb.test()
async def relock_at_the_rail(dut):
    case = "relock a few LSB from the bottom rail"
    plant = await locked_at_code(dut, case, 70)
    if plant is None:
        return

    records, locked_at = await relock_checked(dut, plant, case, 0.5e-9)
    check(case, "code within 16 LSB of the rail", records[-1]["code"] < 16, f"code {records[-1]['code']}")
    if locked_at is not None:
        error = largest_error(await run(dut, plant, 64))
        check(case, "held phase error under 10 ps", error < HELD_ERROR_S, f"{error * 1e12:.2f} ps")


# The same held code with the reference back 3 ns late, so the slew starts about 3.8 ns early. Toward the rail
# it would take about 6 us, and the relock must turn away from the rail and slip a cycle.
@cocotb.test()
async def relock_near_rail_half_period(dut):
    case = "relock near the bottom rail, return near the half period"
    plant = await locked_at_code(dut, case, 84)
    if plant is None:
        return

    records, locked_at = await relock_checked(dut, plant, case, 3.0e-9)
    slewing = [record for record in records if record["state"] == "slew"]
    check(case, "the slew leaves the rail", any(record["code"] > 255 for record in slewing),
          f"largest slew code {max((record['code'] for record in slewing), default=None)}")
    if locked_at is not None:
        error = largest_error(await run(dut, plant, 64))
        check(case, "held phase error under 10 ps", error < HELD_ERROR_S, f"{error * 1e12:.2f} ps")


# Held code 84 again, with the return made as in the model bench's relock chains, 4.1 ns late with 40 LSB of
# drift away from the rail (R13). Then returns away from the rail and back, each aimed from the last one's slew
# so that the drift carries the phase over the half period in the slew's first cycle, where the change of
# decision must not end the slew.
@cocotb.test()
async def relock_near_rail_crossing(dut):
    case = "relock near the bottom rail, crossing the half period"
    plant = await locked_at_code(dut, case, 84)
    if plant is None:
        return

    name = "return 4.1 ns, drift -40 LSB"
    found, records = await relock(dut, plant, name, 4.1e-9, -40)
    relocked_from_held = all(record["state"] not in ("coarse", "bias", "trim", "wait_reference")
                             for record in records)
    spent = found["relock_time_s"]
    check(case, f"{name}: relocks from the held codes before the relock timeout",
          spent is not None and relocked_from_held, f"states {found['states']}")
    check(case, f"{name}: relocks within 4 us of the return", spent is not None and spent <= RELOCK_BUDGET_S,
          f"{spent * 1e6:.2f} us" if spent is not None else "no lock")
    ends = slew_ends(records)
    check(case, f"{name}: the slew ends within 1 ns of the lock point", len(ends) == 1 and ends[0] < 1e-9,
          ", ".join(f"{end * 1e12:.0f} ps" for end in ends) or "no end")
    if spent is None:
        return
    error = held_error(records, found["lock_s"])
    check(case, f"{name}: held phase error under 10 ps", error < HELD_ERROR_S, f"{error * 1e12:.2f} ps")

    # aimed returns, back toward the rail first
    phases = {40: 3.9e-9, -40: 4.1e-9}
    start = slew_start(records)
    if start is not None:
        phases[-40] = aim_crossing(4.1e-9, start, -40, LSB_HZ)
    series = []
    for attempt in range(CROSSING_TRIES):
        for drift_lsb in (40, -40):
            found, records = await relock(dut, plant, f"{phases[drift_lsb] * 1e9:.3f} ns, {drift_lsb:+d} LSB",
                                          phases[drift_lsb], drift_lsb)
            found["slew_ends_s"] = slew_ends(records)
            series.append(found)
            if found["relock_time_s"] is None:
                break
            start = slew_start(records)
            if start is not None:
                phases[drift_lsb] = aim_crossing(phases[drift_lsb], start, drift_lsb, LSB_HZ)
        if series[-1]["relock_time_s"] is None:
            break
    name = f"{len(series)} aimed returns"
    slowest = max(series, key=lambda found: found["relock_time_s"] or math.inf)
    check(case, f"{name}: every return relocks within 4 us",
          all(found["relock_time_s"] is not None and found["relock_time_s"] <= RELOCK_BUDGET_S for found in series),
          f"slowest {slowest['name']}: " + (f"{slowest['relock_time_s'] * 1e6:.2f} us" if slowest["relock_time_s"]
                                            else "no lock"))
    missed = [found["name"] for found in series if len(found["slew_ends_s"]) != 1 or found["slew_ends_s"][0] >= 1e-9]
    check(case, f"{name}: every slew ends within 1 ns of the lock point", not missed, ", ".join(missed))
    crossed = [found["name"] for found in series if found["half_period_crossings"]]
    check(case, f"{name}: the drift carries a slew over the half period", crossed, ", ".join(crossed) or "none")
    worst_held = max((found["held_error_s"] for found in series if found["held_error_s"] is not None), default=math.inf)
    check(case, f"{name}: held phase error under 10 ps", worst_held < HELD_ERROR_S, f"{worst_held * 1e12:.2f} ps")


# a reference gap inside each calibration step (DR8)
async def gap_in_step(dut, step):
    case = f"gap in {step}"
    plant = plant_for(300)
    await reset(dut, plant)
    records, found = await until(dut, plant, lambda record: record["state"] == step, COLD_START_CYCLES)
    if found is None:
        check(case, "step reached", False)
        return
    await run(dut, plant, 20)
    outage = await run(dut, plant, 24, [gap(0, 24)])
    records, locked_at = await until(dut, plant, lambda record: record["lock"] == 1, COLD_START_CYCLES)
    states = [record["state"] for record in records]
    restarted = "wait_reference" in states and "bias" in states and "slew" not in states
    check(case, "sequence restarts at bias settle", restarted)
    check(case, "no calibration failure", all(record["cal_fail"] == 0 for record in records))
    check(case, "locks after the gap", locked_at is not None, f"state {records[-1]['state']}")
    check(case, "band and trim as without the gap", records[-1]["coarse"] == 8 and records[-1]["trim"] == 17,
          f"band {records[-1]['coarse']}, trim {records[-1]['trim']}")


@cocotb.test()
async def gap_in_bias(dut):
    await gap_in_step(dut, "bias")


@cocotb.test()
async def gap_in_trim(dut):
    await gap_in_step(dut, "trim")


@cocotb.test()
async def gap_in_start(dut):
    await gap_in_step(dut, "start")


@cocotb.test()
async def gap_in_coarse(dut):
    await gap_in_step(dut, "coarse")


@cocotb.test()
async def gap_in_band_check(dut):
    await gap_in_step(dut, "check_low")
    await gap_in_step(dut, "check_high")


# outage after lock, and the lock pin through it (DR7, L4, L8)
@cocotb.test()
async def outage(dut):
    case = "outage"
    plant, locked = await locked_plant(dut, case)
    if not locked:
        return
    await run(dut, plant, 64)
    await write_and_run(dut, plant, STATUS, 1 << 2)
    before = (await run(dut, plant, 1))[0]

    # every change of the lock pin from the start of the outage
    rises = []

    async def watch():
        while True:
            await Edge(dut.lock)
            await ReadOnly()
            if dut.lock.value == 1:
                state = dut.sequencer.state.value
                rises.append((get_sim_time("ps"), int(state) if state.is_resolvable else None))

    watcher = cocotb.start_soon(watch())
    outage, records, locked_at = await outage_and_return(dut, plant, 100, 3e-9)
    watcher.cancel()
    lor_at = next((index for index, record in enumerate(outage) if record["lor"] == 1), None)
    check(case, "lor asserted within 8 cycles of the outage", lor_at is not None and lor_at <= 8, f"cycle {lor_at}")
    check(case, "lock low through the outage", lor_at is not None and all(record["lock"] == 0
                                                                            for record in outage[lor_at:]))
    frozen = all(record["code"] == before["code"] and record["coarse"] == before["coarse"]
                 and record["trim"] == before["trim"] for record in outage)
    check(case, "codes frozen through the outage", frozen)
    sticky = await register(dut, plant, STATUS)
    check(case, "sticky lor set", sticky is not None and sticky >> 2 & 1 == 1, f"status {sticky}")
    check(case, "relocks after the outage", locked_at is not None)
    check(case, "lock pin rises once, at the new lock", len(rises) == 1 and rises[0][1] == 10, str(rises))


async def write_and_run(dut, plant, address, data, cycles=2):
    return await run(dut, plant, cycles, [write(0, address, data)])


# runt pulses while the reference is away and on its return (DR11, S3)
@cocotb.test()
async def runt_on_return(dut):
    case = "runt"
    plant, locked = await locked_plant(dut, case)
    if not locked:
        return
    await run(dut, plant, 64)
    gated = []

    async def watch():
        while True:
            await RisingEdge(dut.clk)
            gated.append(get_sim_time("ps"))

    runts = [(12, 1e-9, 150e-12), (20, 3e-9, 300e-12), (31, 7.0e-9, 200e-12), (39, 7.8e-9, 100e-12)]
    before = (await run(dut, plant, 1))[0]
    watcher = cocotb.start_soon(watch())
    outage = await run(dut, plant, 40, [gap(0, 40, runts)])
    watcher.cancel()
    lor_at = next((index for index, record in enumerate(outage) if record["lor"] == 1), None)
    late = [time for time in gated if lor_at is not None and time > outage[lor_at]["time"] * 1e12]
    check(case, "no gated clock edge after lor", lor_at is not None and not late, f"{len(late)} edges")
    check(case, "codes unchanged by the runts", all(record["code"] == before["code"] for record in outage))
    records, locked_at = await until(dut, plant, lambda record: record["lock"] == 1, RELOCK_TIMEOUT_CYCLES)
    check(case, "relocks after the runts", locked_at is not None)


# calibrations that can't succeed (DR9, DR10, L7)
@cocotb.test()
async def stalled_count(dut):
    case = "stalled count"
    plant = plant_for(300)
    await reset(dut, plant)
    records, found = await until(dut, plant, lambda record: record["state"] == "trim", COLD_START_CYCLES)
    records, failed = await until(dut, plant, lambda record: record["cal_fail"] == 1, 1000, [stall(0)])
    check(case, "cal_fail set", failed is not None, f"state {records[-1]['state']}")
    trims = {record["trim"] for record in records if record["state"] == "trim"}
    check(case, "cal_fail after the first trial", trims == {1}, f"trims {sorted(trims)}")
    after = await run(dut, plant, 200)
    check(case, "loop left open", all(record["code"] == after[0]["code"] and record["lock"] == 0
                                      and record["state"] == "fail" for record in after))


@cocotb.test()
async def slow_divider(dut):
    case = "divider at 1.15 GHz"
    params = replace(Params(), free_running_hz=tuple(1.15e9 + 1e6 * trim for trim in range(32)))
    plant = plant_for(300, params)
    await reset(dut, plant)
    records, failed = await until(dut, plant, lambda record: record["cal_fail"] == 1, COLD_START_CYCLES)
    after_reset = [record for record in records if record["state"] not in ("bias", "wait_reference")]
    check(case, "lor low at 72 MHz fb_clk", after_reset and all(record["lor"] == 0 for record in after_reset))
    check(case, "trim search ends at code 31 with cal_fail", failed is not None and records[-1]["trim"] == 31,
          f"trim {records[-1]['trim']}, state {records[-1]['state']}")
    window = await register(dut, plant, WINDOW)
    check(case, "last window not void", window is not None and window >> 15 == 0, f"window {window}")


@cocotb.test()
async def fast_divider(dut):
    case = "divider too fast at code 0"
    params = replace(Params(), free_running_hz=tuple(2.3e9 + 5e6 * trim for trim in range(32)))
    plant = plant_for(300, params)
    await reset(dut, plant)
    records, failed = await until(dut, plant, lambda record: record["cal_fail"] == 1, COLD_START_CYCLES)
    trims = [record["trim"] for record in records if record["state"] == "trim"]
    check(case, "code 0 measured before cal_fail", failed is not None and trims and trims[-1] == 0,
          f"last trim {trims[-1] if trims else None}")


async def trim_search(dut, free_running_hz):
    """Runs from reset to the end of the trim search. Returns the trims measured, the trim left and cal_fail."""
    params = replace(Params(), free_running_hz=tuple(free_running_hz))
    plant = plant_for(300, params)
    await reset(dut, plant)
    await until(dut, plant, lambda record: record["state"] == "trim", COLD_START_CYCLES)
    records, ended = await until(dut, plant, lambda record: record["state"] != "trim", COLD_START_CYCLES)
    trims = [record["trim"] for record in records if record["state"] == "trim"]
    return trims, records[-1]["trim"], records[-1]["cal_fail"], ended is not None


# search ends, reached or short of the target
@cocotb.test()
async def trim_bracket_at_zero(dut):
    case = "trim step from 1.849 to 2.028 GHz at codes 0 and 1"
    trims, trim, failed, ended = await trim_search(dut, [1.849e9] + [2.028e9 + 25e6 * code for code in range(31)])
    check(case, "code 0 measured", 0 in trims, f"trims {sorted(set(trims))}")
    check(case, "search ends at trim 1 without cal_fail", ended and trim == 1 and failed == 0,
          f"trim {trim}, cal_fail {failed}")


@cocotb.test()
async def trim_top_within_count(dut):
    case = "code 31 at 1.998 GHz"
    trims, trim, failed, ended = await trim_search(dut, [1.6e9 + 0.398e9 * code / 31 for code in range(32)])
    check(case, "search ends at trim 31 without cal_fail", ended and trim == 31 and failed == 0,
          f"trim {trim}, cal_fail {failed}")


@cocotb.test()
async def trim_bottom_within_count(dut):
    case = "code 0 at 2.002 GHz"
    trims, trim, failed, ended = await trim_search(dut, [2.002e9 + 20e6 * code for code in range(32)])
    check(case, "search ends at trim 0 without cal_fail", ended and trim == 0 and failed == 0,
          f"trim {trim}, cal_fail {failed}")


@cocotb.test()
async def trim_top_short(dut):
    case = "code 31 at 1.988 GHz"
    trims, trim, failed, ended = await trim_search(dut, [1.6e9 + 0.388e9 * code / 31 for code in range(32)])
    check(case, "search ends at trim 31 with cal_fail", ended and trim == 31 and failed == 1,
          f"trim {trim}, cal_fail {failed}")


# The trim search must stay at or below the first code over the target, because a fast corner's divider
# aliases above 2.8 GHz at the upper codes.
def divider_table(points):
    """Free-running frequency at every trim, straight between the (trim, Hz) points."""
    trims, values = zip(*points)
    return [float(value) for value in np.interp(range(32), trims, values)]


@cocotb.test()
async def trim_ff_cold(dut):
    case = "ff_cold divider, 1.849 GHz at trim 0 to 4.192 GHz at trim 31"
    table = divider_table([(0, 1.849e9), (1, 2.028e9), (16, 3.18e9), (31, 4.192e9)])
    trims, trim, failed, ended = await trim_search(dut, table)
    check(case, "search ends at trim 1 without cal_fail", ended and trim == 1 and failed == 0,
          f"trim {trim}, cal_fail {failed}")
    check(case, "no trial above trim 1", trims and max(trims) <= 1, f"trims {sorted(set(trims))}")


@cocotb.test()
async def trim_ss_hot(dut):
    case = "ss_hot divider, 1.242 GHz at trim 0 to 2.165 GHz at trim 31"
    table = divider_table([(0, 1.242e9), (24, 1.988e9), (31, 2.165e9)])
    trims, trim, failed, ended = await trim_search(dut, table)
    check(case, "search ends at trim 24 or 25 without cal_fail", ended and trim in (24, 25) and failed == 0,
          f"trim {trim}, cal_fail {failed}")


@cocotb.test()
async def trim_fast_above_target(dut):
    case = "divider at 3.6 GHz from trim 5 up"
    table = [1.85e9, 1.9e9, 1.95e9, 1.99e9, 2.03e9] + [3.6e9] * 27
    trims, trim, failed, ended = await trim_search(dut, table)
    check(case, "search ends at trim 3 without cal_fail", ended and trim == 3 and failed == 0,
          f"trim {trim}, cal_fail {failed}")
    check(case, "no trial above trim 4", trims and max(trims) <= 4, f"trims {sorted(set(trims))}")


async def coarse_search(dut, drift_hz):
    """Runs from reset to the end of the coarse search. Returns the bands measured, the band left and cal_fail."""
    plant = Plant(Params(), seed=SEED, drift_hz=drift_hz)
    await reset(dut, plant)
    await until(dut, plant, lambda record: record["state"] == "coarse", COLD_START_CYCLES)
    records, ended = await until(dut, plant, lambda record: record["state"] != "coarse", COLD_START_CYCLES)
    bands = [record["coarse"] for record in records if record["state"] == "coarse"]
    return bands, records[-1]["coarse"], records[-1]["cal_fail"], ended is not None


@cocotb.test()
async def coarse_top_short(dut):
    case = "band 15 at 20 MHz below the target"
    drift = TARGET_HZ - 20e6 - Params().frequency(15, 256, 0)
    bands, band, failed, ended = await coarse_search(dut, drift)
    check(case, "search ends at band 15 with cal_fail", ended and band == 15 and failed == 1,
          f"band {band}, cal_fail {failed}")


@cocotb.test()
async def coarse_bottom_short(dut):
    case = "band 0 at 20 MHz above the target"
    drift = TARGET_HZ + 20e6 - Params().frequency(0, 256, 0)
    bands, band, failed, ended = await coarse_search(dut, drift)
    check(case, "band 0 measured before cal_fail", ended and bands and bands[-1] == 0 and failed == 1,
          f"last band {bands[-1] if bands else None}, cal_fail {failed}")


@cocotb.test()
async def divider_not_following(dut):
    case = "divider not following the oscillator"
    plant = plant_for(300)
    await reset(dut, plant)
    records, failed = await until(dut, plant, lambda record: record["cal_fail"] == 1, COLD_START_CYCLES,
                                  [drop_injection(0)])
    states = [record["state"] for record in records]
    check(case, "band check sets cal_fail", failed is not None and "check_high" in states
          and records[-2]["state"] == "check_high", f"state {records[-1]['state']}")
    after = await run(dut, plant, 100)
    check(case, "loop left open", all(record["state"] == "fail" and record["code"] == after[0]["code"]
                                      for record in after))


# LOR during a repeated coarse search (S6), and the relock timeout followed by a LOR (L6)
@cocotb.test()
async def lor_in_repeated_search(dut):
    case = "lor in a repeated search"
    plant, locked = await locked_plant(dut, case)
    if not locked:
        return
    await run(dut, plant, 64)

    # a 45 MHz drift puts the fine code on a rail, so the coarse search runs again
    records, searching = await until(dut, plant, lambda record: record["state"] == "coarse", 2000,
                                     [drift(0, plant.drift_hz + 45e6)])
    check(case, "loss of lock starts a coarse search", searching is not None and records[-1]["valid"] == 0)
    await run(dut, plant, 100)
    outage = await run(dut, plant, 30, [gap(0, 30)])
    records, locked_at = await until(dut, plant, lambda record: record["lock"] == 1, COLD_START_CYCLES)
    states = [record["state"] for record in records]
    check(case, "calibration restarts on return", "slew" not in states and "bias" in states)
    expected = min(range(16), key=lambda band: abs(plant.params.frequency(band, 256, 0) + plant.drift_hz - TARGET_HZ))
    check(case, "lock in the band that the drift needs", locked_at is not None and records[-1]["coarse"] == expected,
          f"band {records[-1]['coarse']}, expected {expected}")


@cocotb.test()
async def relock_timeout(dut):
    case = "relock timeout"
    plant, locked = await locked_plant(dut, case)
    if not locked:
        return
    await run(dut, plant, 64)

    # the divider drops out of injection in the outage, so no relock window passes its count
    trim = int(dut.trim.value)
    free = list(plant.params.free_running_hz)
    free[trim] = 2.031e9
    plant.params = replace(plant.params, free_running_hz=tuple(free))
    outage = await run(dut, plant, 30, [gap(0, 30), drop_injection(0)])
    records, searching = await until(dut, plant, lambda record: record["state"] == "coarse", 1500)
    slewed = [index for index, record in enumerate(records) if record["state"] == "slew"]
    check(case, "relock times out into a coarse search", searching is not None and slewed
          and 950 <= searching - slewed[0] <= 1050, f"{searching - slewed[0] if slewed and searching else None}")
    check(case, "coarse search clears the valid flag", records[-1]["valid"] == 0)
    await run(dut, plant, 50)
    outage = await run(dut, plant, 30, [gap(0, 30)])
    records = await run(dut, plant, 200)
    states = [record["state"] for record in records]
    check(case, "lor after the timeout restarts the calibration", "slew" not in states and "wait_reference" in states)


# divider drop-out in tracking (S1)
@cocotb.test()
async def divider_drop_out(dut):
    case = "divider drop-out"
    plant, locked = await locked_plant(dut, case)
    if not locked:
        return
    await run(dut, plant, 64)
    trim = int(dut.trim.value)
    free = list(plant.params.free_running_hz)
    free[trim] = 2.031e9
    plant.params = replace(plant.params, free_running_hz=tuple(free))
    records, lost = await until(dut, plant, lambda record: record["lol"] == 1, 400, [drop_injection(0)])
    check(case, "loss of lock within 4 windows", lost is not None and records[-1]["lock"] == 0,
          f"after {lost} cycles" if lost is not None else "never")
    check(case, "valid flag cleared", records[-1]["valid"] == 0)


# register writes while tracking
@cocotb.test()
async def register_writes(dut):
    case = "register writes"
    plant, locked = await locked_plant(dut, case)
    if not locked:
        return
    writes = [(PROPORTIONAL, 16 << 8 | 64), (INTEGRAL_ACQUISITION, 128), (INTEGRAL_INTERMEDIATE, 8),
              (INTEGRAL_TRACKING, 2), (HANDOFF, 4 << 12 | 4 << 8 | 16)]
    records = []
    for address, data in writes:
        records += await write_and_run(dut, plant, address, data)
        value = await register(dut, plant, address)
        check(case, f"read back of register {address}", value == data, f"{value} against {data}")
    records += await run(dut, plant, 256)
    records += await write_and_run(dut, plant, INTEGRAL_TRACKING, 1, 256)
    check(case, "lock held through the writes", all(record["lock"] == 1 for record in records))
    error = largest_error(records)
    check(case, "phase error under 10 ps through the writes", error < HELD_ERROR_S, f"{error * 1e12:.2f} ps")


# a 1.5 LSB frequency step in tracking (L5)
@cocotb.test()
async def small_step(dut):
    case = "1.5 LSB step"
    plant, locked = await locked_plant(dut, case)
    if not locked:
        return
    await run(dut, plant, 64)
    records, dropped = await until(dut, plant, lambda record: record["lock"] == 0, 400,
                                   [drift(0, plant.drift_hz + 1.5 * LSB_HZ)])
    check(case, "lock dropped", dropped is not None)
    records, locked_at = await until(dut, plant, lambda record: record["lock"] == 1, RELOCK_TIMEOUT_CYCLES)
    states = [record["state"] for record in records]
    check(case, "relocks from the held codes", locked_at is not None and "coarse" not in states
          and "slew" in states, f"states {sorted(set(states))}")
