"""The whole logic (rtl/konquad_logic.sv) in Icarus through cocotb, with its loops closed around the plant."""

import math
from dataclasses import dataclass, field, replace

from model.plant import Controls

PERIOD_S = 8e-9
# count[7:0] is set this long before the reference edge that samples it
COUNT_LEAD_S = 20e-12
# outputs are read this long after the edge that moves them
READ_DELAY_S = 1e-12

STATES = ("wait_reference", "bias", "trim", "start", "coarse", "check_low", "check_high", "acquire", "slew",
          "track", "locked", "fail")


@dataclass
class Loop:
    """What an event can change. cycle counts from the start of the present run() call, absolute from the
    harness's first cycle."""
    cycle: int = 0
    absolute: int = 0
    gap_until: int = 0
    edge_shift_s: float = 0.0
    runts: list = field(default_factory=list)
    inject: bool = True
    stall: bool = False
    writes: list = field(default_factory=list)
    records: list = field(default_factory=list)
    plant: object = None
    dut: object = None


def gap(start, cycles, runts=()):
    """The reference stops low for this many cycles from start. runts are high pulses (cycle from the start
    of the gap, delay_s after the missing edge, width_s)."""
    def action(loop):
        loop.gap_until = loop.absolute + cycles
        loop.runts += [(loop.absolute + cycle, delay, width) for cycle, delay, width in runts]
    return (start, action)


def shift_reference(cycle, delay_s):
    """The reference edges from this cycle on come delay_s later, as after an outage of a source that returns
    with another phase."""
    def action(loop):
        loop.edge_shift_s += delay_s
    return (cycle, action)


def drift(cycle, hz):
    def action(loop):
        loop.plant.drift_hz = hz
    return (cycle, action)


def write(cycle, address, data):
    def action(loop):
        loop.writes.append((address, data))
    return (cycle, action)


def drop_injection(cycle):
    def action(loop):
        loop.inject = False
    return (cycle, action)


def stall(cycle):
    def action(loop):
        loop.stall = True
    return (cycle, action)


def level(handle):
    """The signal's unsigned value, or None while any of its bits is unknown."""
    # The bit string is read first, because building cocotb's per-bit values took half of every cycle.
    value = handle.value
    text = str(value)
    if text and not text.strip("01"):
        return int(text, 2)
    return int(value) if value.is_resolvable else None


def drive(handle, value):
    """Writes the value at once. A scheduled write costs the simulator a read-write wake-up in every time step
    that has one, and the logic samples its inputs only at clock edges that no write here shares."""
    from cocotb.handle import Immediate

    handle.value = Immediate(value)


def decode_fine(fine_t):
    """Fine code from the 46 thermometer lines, 31 of 16 LSB below 15 of 1 LSB."""
    return 16 * bin(fine_t & (1 << 31) - 1).count("1") + bin(fine_t >> 31 & (1 << 15) - 1).count("1")


def controls_from(outputs, controls):
    """The plant's controls from the logic's outputs (coarse, fine_t, trim, osc_en and bias_en handles), or None
    while any of them is unknown."""
    values = [level(handle) for handle in outputs]
    if None in values:
        return None
    coarse, fine_t, trim, osc_en, bias_en = values
    return replace(controls, coarse=coarse, fine=decode_fine(fine_t), trim=trim, osc_en=bool(osc_en),
                   bias_en=bool(bias_en))


class Harness:
    """Reference, feedback and count drive for one dut and plant, kept across calls of run()."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.controls = Controls(coarse=8, fine=256, trim=16, osc_en=False, bias_en=True, prop=0)
        self.next_edge_s = None
        self.cycle = 0
        self.loop = Loop(plant=plant, dut=dut)
        # handles looked up once, because every lookup walks the hierarchy again
        self.outputs = [dut.coarse, dut.fine_t, dut.trim, dut.osc_en, dut.bias_en]
        self.watched = [dut.sequencer.state, dut.filter.gear, dut.filter.integrator, dut.lock, dut.lol, dut.lor,
                        dut.cal_done, dut.cal_fail, dut.sequencer.valid, dut.far_rail]

    async def wait_until(self, time_s):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time

        delay = round(time_s * 1e12) - get_sim_time("ps")
        if delay > 0:
            await Timer(delay, "ps")

    def applied(self):
        if self.loop.inject or not self.controls.inject:
            return self.controls
        return replace(self.controls, inject=False)

    async def play(self, transitions, until_s, extra=()):
        """Plays fb_clk transitions and the extra (time_s, callable) actions on the dut in time order, then
        waits until until_s."""
        actions = [(time, lambda level=level: self.set_fb(level)) for time, level in transitions]
        actions += list(extra)
        for time, action in sorted(actions, key=lambda item: item[0]):
            await self.wait_until(time)
            action()
        await self.wait_until(until_s)

    async def advance(self, until_s, extra=()):
        """Runs the plant to until_s with the present controls and plays its fb_clk transitions and the extra
        (time_s, callable) actions on the dut in time order."""
        await self.play(self.plant.advance(until_s, self.applied()), until_s, extra)

    def set_fb(self, value):
        if not self.loop.stall:
            drive(self.dut.fb_clk, value)

    async def cycle_once(self, edge_s):
        dut, loop, plant = self.dut, self.loop, self.plant
        half = PERIOD_S / 2

        reference = self.cycle >= loop.gap_until
        runts = [(edge_s + delay, width) for cycle, delay, width in loop.runts if cycle == self.cycle]

        # count as it stands just before the edge, register write held across it
        # Both are driven at once, ahead of the fb_clk transitions before the edge, because the logic samples
        # them only at the edge. That saves a simulator wake-up a cycle.
        transitions = plant.advance(edge_s - COUNT_LEAD_S, self.applied())
        count = plant.count()
        transitions += plant.advance(edge_s, self.applied())
        if not loop.stall:
            drive(dut.count, count)
        writing = bool(loop.writes)
        if writing:
            address, data = loop.writes.pop(0)
            drive(dut.reg_addr, address)
            drive(dut.reg_wdata, data)
            drive(dut.reg_we, 1)

        # rising edge, then the new codes reach the plant
        await self.play(transitions, edge_s)
        if reference:
            drive(dut.ref_clk, 1)
        await self.advance(edge_s + READ_DELAY_S)
        controls = controls_from(self.outputs, self.controls)
        unknown = controls is None
        if controls is not None:
            self.controls = controls

        # falling edge, retime flop drives bb_early and bb_prop
        extra = []
        for start, width in runts:
            extra.append((start, lambda: drive(dut.ref_clk, 1)))
            extra.append((start + width, lambda: drive(dut.ref_clk, 0)))
        await self.advance(edge_s + half, extra)
        decision = None
        if reference:
            decision = plant.decide(edge_s)
            drive(dut.bb_early, decision)
            self.controls = replace(self.controls, prop=decision)
            drive(dut.ref_clk, 0)
        if writing:
            drive(dut.reg_we, 0)

        try:
            error = plant.phase_error_s(edge_s)
        except (ValueError, ZeroDivisionError, OverflowError):
            error = math.nan
        return self.record(edge_s, error, decision, unknown, reference)

    def record(self, edge_s, error, decision, unknown, reference):
        state, gear, integrator, lock, lol, lor, cal_done, cal_fail, valid, far_rail = (level(handle)
                                                                                      for handle in self.watched)
        return {
            "cycle": self.cycle, "time": edge_s, "phase_error_s": error, "decision": decision,
            "code": self.controls.fine, "coarse": self.controls.coarse, "trim": self.controls.trim,
            "osc_en": self.controls.osc_en, "bias_en": self.controls.bias_en,
            "gear": gear, "integrator": integrator, "lock": lock, "lol": lol, "lor": lor,
            "cal_done": cal_done, "cal_fail": cal_fail, "valid": valid, "far_rail": far_rail,
            "state": STATES[state] if state is not None and state < len(STATES) else None,
            "reference": reference, "unknown": unknown,
        }


_harnesses = {}


def harness(dut, plant):
    key = (id(dut), id(plant))
    if key not in _harnesses:
        _harnesses[key] = Harness(dut, plant)
    return _harnesses[key]


async def run(dut, plant, cycles: int, events=None, log=None) -> list:
    """Runs cycles reference cycles from where the last call on this dut and plant stopped. events holds
    callables, called with the Loop at every cycle, and (cycle, callable) items, called once at that cycle of
    this call. log, when given, is called with each cycle's record. Gaps, runts and the other Loop fields
    carry over to later calls."""
    from cocotb.utils import get_sim_time

    bench = harness(dut, plant)
    loop = bench.loop
    timed, every = [], []
    for event in events or []:
        if callable(event):
            every.append(event)
        else:
            cycle, action = event
            if not callable(action) or cycle < 0:
                raise ValueError(f"bad event {event!r}")
            timed.append((cycle, action))

    if bench.next_edge_s is None:
        start = get_sim_time("ps") * 1e-12
        if plant.now < start:
            plant.advance(start, replace(bench.controls, inject=False, osc_en=False))
        bench.next_edge_s = max(start, plant.now) + PERIOD_S

    records = []
    for index in range(cycles):
        loop.cycle = index
        loop.absolute = bench.cycle
        for cycle, action in timed:
            if cycle == index:
                action(loop)
        for action in every:
            action(loop)
        bench.next_edge_s += loop.edge_shift_s
        loop.edge_shift_s = 0.0
        record = await bench.cycle_once(bench.next_edge_s)
        bench.next_edge_s += PERIOD_S
        bench.cycle += 1
        records.append(record)
        loop.records.append(record)
        if log is not None:
            log(record)
    return records
