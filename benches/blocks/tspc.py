import itertools
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from konquad import measure, spice, waves  # noqa: E402

FREQUENCY = 2.0e9
BITS = 8
RUNS = Path(tempfile.gettempdir()) / "konquad-run" / "tspc"
SWEEP_GHZ = (2.5, 3.0, 3.25, 3.5)


def default_cells():
    return spice.bench_cells(["tspc_div16", "tspc_clkload"])


def successor(state):
    """Next state of the counter as drawn, stage 5 taking majority(count4, count0, count5)."""
    following = [1 - state[-1]] + list(state[:-1])
    following[5] = int(state[4] + state[0] + state[5] >= 2)
    return tuple(following)


def legal_states():
    state, states = (0,) * BITS, []
    for _ in range(2 * BITS):
        states.append(state)
        state = (1 - state[-1],) + state[:-1]
    return states


def clocks_to_recover(state, limit=100):
    legal = set(legal_states())
    for count in range(limit):
        if state in legal:
            return count
        state = successor(state)
    return None


def worst_illegal_state():
    """The start state that takes longest to enter the legal cycle, and the bound over every start state."""
    recovery = {state: clocks_to_recover(state) for state in itertools.product((0, 1), repeat=BITS)}
    if None in recovery.values():
        raise RuntimeError("an illegal state never reaches the legal cycle")
    state = max(recovery, key=recovery.get)
    return state, recovery[state]


def deck(cells=None, corner=spice.CORNERS["tt"], frequency=FREQUENCY, cycles=40, start=None, edge=30e-12,
         output="waves.txt"):
    """start is the counter state at t = 0 (count0 first); all zeros when not given."""
    cells = list(cells or default_cells())
    start = start or (0,) * BITS
    period = 1 / frequency
    step = period / 50

    lines = ["* konquad tspc divide-by-16", spice.header(corner)]
    lines += [f".include {path}" for path in cells]
    lines.append(f".include {spice.stdcells()}")
    lines += ["vdiv vddd 0 {vdd}", "vdrive vdda 0 {vdd}", "vground vss 0 0"]

    # clock source, 50 ohm, two kit inverters to each load
    lines.append(f"vclk src vss pulse(0 {{vdd}} {period / 2} {edge} {edge} {period / 2 - edge} {period})")
    lines.append("rclk src clkin 50")
    for name, load in (("div", "clk"), ("dummy", "clkd")):
        lines.append(f"x{name}1 {name}n clkin vdda vss sg13g2_inv_2")
        lines.append(f"x{name}2 {load} {name}n vdda vss sg13g2_inv_8")

    lines.append("xdiv vddd vss clk " + " ".join(f"count{i}" for i in range(BITS)) + " tspc_div16")
    lines.append("xdummy vddd vss clkd tspc_clkload")

    # synchroniser inputs of the logic, and fb_clk to the detector
    for i in range(BITS):
        cell = "sg13g2_inv_2" if i == BITS - 1 else "sg13g2_inv_1"
        lines.append(f"xload{i} sink{i} count{i} vdda vss {cell}")
        lines.append(f"xwire{i} count{i} vss cparasitic c={'10f' if i == BITS - 1 else '5f'}")

    initial = []
    for i, bit in enumerate(start):
        initial.append(f"v(count{i})={corner.vdd if bit else 0}")
        initial.append(f"v(xdiv.xff{i}.qb)={0 if bit else corner.vdd}")
    lines.append(".ic " + " ".join(initial))

    vectors = " ".join(["v(clk)", "v(clkd)"] + [f"v(count{i})" for i in range(BITS)] + ["i(vdiv)"])
    lines += [".option method=trap", f".tran {step / 2} {cycles * period + period / 2} 0 {step}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def states(time, clock, counts, vdd):
    """The counter state after each rising clock edge, read just before the next one."""
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    sampled = [tuple(measure.decision(time, count, edge - 5e-12, vdd)[0] for count in counts) for edge in edges[1:]]
    return edges, sampled


def simulate(cells, corner, folder, **options):
    folder = Path(folder)
    spice.run(deck(cells, corner, **options), folder)
    counts = [f"v(count{i})" for i in range(BITS)]
    time, vectors = waves.read(folder / "waves.txt", ["v(clk)", "v(clkd)"] + counts + ["i(vdiv)"])
    return time, vectors["v(clk)"], vectors["v(clkd)"], [vectors[name] for name in counts], -vectors["i(vdiv)"]


def run_sequence(cells=None, corner=spice.CORNERS["tt"], folder=RUNS / "sequence", cycles=40):
    """Legal start: Johnson sequence, count7 frequency and duty, power, and the skew of the clock load copy."""
    time, clock, dummy, counts, current = simulate(cells, corner, folder, cycles=cycles)
    vdd = corner.vdd
    edges, sampled = states(time, clock, counts, vdd)
    legal = legal_states()
    position = legal.index(sampled[0]) if sampled[0] in legal else None
    errors = 0
    for k, state in enumerate(sampled):
        if position is None or state != legal[(position + k) % len(legal)]:
            errors += 1
    changes = [sum(a != b for a, b in zip(first, second)) for first, second in zip(sampled, sampled[1:])]

    settle = edges[2]
    ups = measure.crossings(time, counts[-1], vdd / 2, "rise")
    downs = measure.crossings(time, counts[-1], vdd / 2, "fall")
    ups, downs = ups[ups > settle], downs[downs > settle]
    power = measure.average_power(time, -current, vdd, ups[0], ups[-1])

    # stray excursion of a count bit away from its own edges
    glitch = 0.0
    for count in counts:
        moving = np.concatenate([measure.crossings(time, count, vdd / 2, edge) for edge in measure.EDGES])
        distance = np.min(np.abs(time[:, None] - moving[None, :]), axis=1) if len(moving) else np.inf
        quiet = (time > settle) & (distance > 150e-12)
        level = np.where(count > vdd / 2, vdd, 0.0)
        glitch = max(glitch, float(np.max(np.abs(count - level)[quiet])))

    skews = []
    for edge in measure.EDGES:
        div_edges = measure.crossings(time, clock, vdd / 2, edge)
        dummy_edges = measure.crossings(time, dummy, vdd / 2, edge)
        count = min(len(div_edges), len(dummy_edges))
        skews.append(np.mean(div_edges[2:count] - dummy_edges[2:count]))

    return {
        "sequence_errors": errors,
        "bits_changed_max": max(changes),
        "bits_changed_min": min(changes),
        "fb_mhz": 1e-6 * measure.frequency(ups),
        "fb_duty_pct": 100 * measure.duty_cycle(ups, downs),
        "power_mw": 1e3 * power,
        "glitch_mv": 1e3 * glitch,
        "clkload_skew_rise_ps": 1e12 * skews[0],
        "clkload_skew_fall_ps": 1e12 * skews[1],
    }


def run_recovery(cells=None, corner=spice.CORNERS["tt"], folder=RUNS / "recovery"):
    """Start from the illegal state that the counter's own logic takes longest to clear."""
    state, bound = worst_illegal_state()
    time, clock, _, counts, _ = simulate(cells, corner, folder, cycles=bound + 2 * len(legal_states()) + 2, start=state)
    _, sampled = states(time, clock, counts, corner.vdd)
    legal = legal_states()
    first = next((k for k, found in enumerate(sampled) if found in legal), None)
    stays = first is not None and all(
        found == legal[(legal.index(sampled[first]) + k) % len(legal)] for k, found in enumerate(sampled[first:]))
    return {
        "start_state": int("".join(str(bit) for bit in reversed(state)), 2),
        "recovery_clocks": first + 1 if first is not None else -1,
        "recovery_bound_clocks": bound,
        "recovery_holds": int(stays),
    }


def divides(cells, corner, frequency, folder):
    time, clock, _, counts, _ = simulate(cells, corner, folder, frequency=frequency, cycles=36)
    _, sampled = states(time, clock, counts, corner.vdd)
    legal = legal_states()
    if sampled[2] not in legal:
        return False
    position = legal.index(sampled[2])
    return all(state == legal[(position + k) % len(legal)] for k, state in enumerate(sampled[2:]))


def run_sweep(cells=None, corner=spice.CORNERS["tt"], folder=RUNS / "sweep", frequencies=SWEEP_GHZ):
    """Highest clock of the list that still divides, two runs at a time."""
    with ThreadPoolExecutor(2) as pool:
        passed = list(pool.map(lambda ghz: divides(cells, corner, ghz * 1e9, Path(folder) / f"{ghz:g}ghz"), frequencies))
    working = [ghz for ghz, ok in zip(frequencies, passed) if ok]
    return {"f_max_ghz": max(working) if working else 0.0,
            "f_fail_ghz": min((ghz for ghz, ok in zip(frequencies, passed) if not ok), default=0.0)}


def main():
    corner = spice.corner_from_environment("tt")
    results = {}
    with ThreadPoolExecutor(2) as pool:
        sequence = pool.submit(run_sequence, None, corner)
        recovery = pool.submit(run_recovery, None, corner)
        results.update(sequence.result())
        results.update(recovery.result())
    results.update(run_sweep(None, corner))
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
