"""Quadrature bench: the driven divider, its four converters, tspc_div16, phase buffers and lane samplers."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.blocks import div  # noqa: E402
from konquad import measure, spice, waves  # noqa: E402

INPUT = 4.0e9
PERIOD = 2 / INPUT
PHASES = (0, 90, 180, 270)
# The operating point is solved with the divider's outputs held near vdd, and their release at the start kicks
# the converters' AC-coupled input gates. Without mismatch the four spacings come within 0.1 ps of their values
# at 40 ns by 5, 6 and 4 ns at tt, ss_hot and ff_cold, so the edges are taken from those times, and from 6 ns at
# any other corner.
SETTLES = {"tt": 5e-9, "ss_hot": 6e-9, "ff_cold": 4e-9}
SETTLE = 6e-9
# each phase's rising edge to the next phase's
SPACINGS = tuple(zip(PHASES, PHASES[1:] + PHASES[:1]))
MEASURED_CYCLES = 4
BITS = 8
VECTORS = [f"v(ck{phase})" for phase in PHASES] + [f"v(cmos{phase})" for phase in PHASES] + \
    [f"v({name})" for name in ("ip", "in", "qp", "qn")] + ["v(count7)", "i(vdivider)", "i(vpath)"]

LANES = ROOT / "benches/lane_sampler.spice"


CELLS = ["bias_cgm", "div2_scl", "cml2cmos", "tspc_div16", "tspc_clkload", "phase_buf"]


def default_cells():
    return spice.bench_cells(CELLS)


def deck(cells=None, corner=spice.CORNERS["tt"], code=div.FIXED_TRIM, peak=div.DRIVE_PEAK, output="waves.txt", lanes=LANES):
    cells = [str(path) for path in (cells or default_cells())] + [str(lanes)]
    stop = settle_time(corner) + MEASURED_CYCLES * PERIOD
    step = 1 / (50 * INPUT)

    lines = ["* konquad quadrature at the lane samplers", spice.header(corner)]
    lines += [f".include {path}" for path in cells]
    lines += ["vdivider vddd 0 {vdd}", "vpath vddp 0 {vdd}", "vlanes vddl 0 {vdd}"]
    lines.append("xbias vddp 0 vddp vbn vbp bias_cgm")
    lines += div.trim_sources(code)
    lines += div.drive_sources(INPUT, peak)
    lines.append("xdiv vddd 0 vbn vbp ckp ckn trim0 trim1 trim2 trim3 trim4 ip in qp qn div2_scl")

    # converters and their clock loads, wired as in konquad_analog
    for phase, (_, plus, minus) in zip(PHASES, div.CONVERTERS):
        lines.append(f"xck{phase} vddp 0 vbp {plus} {minus} cmos{phase} tclk{phase} cml2cmos")
        lines.append(f"xbuf{phase} vddp 0 cmos{phase} ck{phase} phase_buf")
        lines.append(f"xlane{phase} vddl 0 ck{phase} lane_sampler")
        if phase:
            lines.append(f"xload{phase} vddp 0 tclk{phase} tspc_clkload")
    lines.append("xtspc vddp 0 tclk0 " + " ".join(f"count{bit}" for bit in range(BITS)) + " tspc_div16")
    lines.append("xwirefb count7 0 cparasitic c=15f")

    # the chain's dynamic nodes have no DC state, so it starts in a legal Johnson state
    high, low, middle = corner.vdd, corner.vdd - 0.3, corner.vdd - 0.15
    initial = [f"v(ip)={high}", f"v(in)={low}", f"v(qp)={middle}", f"v(qn)={middle}"]
    initial += [f"v(count{bit})=0" for bit in range(BITS)] + [f"v(xtspc.xff{bit}.qb)={high}" for bit in range(BITS)]

    vectors = VECTORS
    lines += [".ic " + " ".join(initial), ".option method=trap", f".tran {step} {stop} 0 {step}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(vectors)}", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def settle_time(corner):
    return SETTLES.get(corner.name, SETTLE)


def quadrature_error(rises, period):
    """Spacings from each phase's rising edges to the next phase's, and the largest error from a quarter period.

    rises maps 0, 90, 180 and 270 to edge times in s. Returns ({(phase, next): spacing}, error), in s.
    """
    missing = [phase for phase in PHASES if phase not in rises]
    if missing:
        raise ValueError(f"no edges for phase {missing[0]}")
    spacings = {}
    for phase, following in SPACINGS:
        first, second = (np.asarray(rises[key], dtype=float) for key in (phase, following))
        if first.size < 2 or second.size < 2 or not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
            raise ValueError(f"ck{phase} and ck{following} need two or more finite edges each")
        delays = measure.edge_delays(first, second)
        if np.any(delays >= period):
            raise ValueError(f"ck{following} misses an edge after ck{phase}")
        spacings[(phase, following)] = float(np.mean(delays))
    error = max(abs(spacing - period / 4) for spacing in spacings.values())
    return spacings, error


def duties(rises, falls):
    """Each phase's duty cycle as a fraction, and the one farthest from a half."""
    found = {}
    for phase in PHASES:
        if phase not in rises or phase not in falls:
            raise ValueError(f"no edges for phase {phase}")
        found[phase] = measure.duty_cycle(np.asarray(rises[phase], dtype=float), np.asarray(falls[phase], dtype=float))
    worst = max(found.values(), key=lambda duty: abs(duty - 0.5))
    return found, worst


def run(cells=None, corner=spice.CORNERS["tt"], code=div.FIXED_TRIM, folder=None, lanes=LANES, edit=None):
    """The quad bench's figures. edit, where given, takes the deck's text and returns the text that is run."""
    folder = Path(folder or div.RUNS.parent / "quad" / corner.name)
    text = deck(cells, corner, code, lanes=lanes)
    settle = settle_time(corner)
    spice.run(edit(text) if edit else text, folder)
    time, node = waves.read(folder / "waves.txt", VECTORS)
    stop = time[-1]
    rises, falls = {}, {}
    for phase in PHASES:
        edges = measure.crossings(time, node[f"v(ck{phase})"], corner.vdd / 2, "rise")
        rises[phase] = edges[edges >= settle]
        edges = measure.crossings(time, node[f"v(ck{phase})"], corner.vdd / 2, "fall")
        falls[phase] = edges[edges >= settle]
    spacings, error = quadrature_error(rises, PERIOD)
    duty, worst_duty = duties(rises, falls)

    # the same spacings at the divider's and the converters' outputs, to tell the stages apart
    outputs, converted = {}, {}
    for phase, (_, plus, minus) in zip(PHASES, div.CONVERTERS):
        edges = measure.differential_crossings(time, node[f"v({plus})"], node[f"v({minus})"], "rise")
        outputs[phase] = edges[edges >= settle - PERIOD]
        edges = measure.crossings(time, node[f"v(cmos{phase})"], corner.vdd / 2, "rise")
        converted[phase] = edges[edges >= settle - PERIOD]
    divider_spacings, divider_error = quadrature_error(outputs, PERIOD)
    converter_spacings, converter_error = quadrature_error(converted, PERIOD)

    # ck0 must follow the input at 2 GHz, and the chain must count
    frequency = measure.frequency(rises[0])
    if abs(frequency * PERIOD - 1) > div.FREQUENCY_TOLERANCE:
        raise spice.SimulationError(f"ck0 runs at {frequency / 1e9:.4g} GHz, not locked to {INPUT / 2e9:g} GHz")
    # from the all-zero state count7 rises after eight clocks
    if measure.crossings(time, node["v(count7)"], corner.vdd / 2, "rise").size < 1:
        raise spice.SimulationError("tspc_div16 does not count")
    return {"spacings": spacings, "quad_error": error, "duty": duty, "worst_duty": worst_duty, "divider_quad_error": divider_error,
            "converter_quad_error": converter_error, "divider_spacings": divider_spacings,
            "converter_spacings": converter_spacings,
            "divider_power": measure.average_power(time, node["i(vdivider)"], corner.vdd, settle, stop),
            "path_power": measure.average_power(time, node["i(vpath)"], corner.vdd, settle, stop)}


def main():
    corner = spice.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", div.RUNS.parent / "quad")) / "runs"
    found = run(default_cells(), corner, div.FIXED_TRIM, folder / "quad")

    view = "cells as signoff gives them" if os.environ.get("SIGNOFF_NETLIST") else \
        "divider and phase buffers extracted (make layout), the other cells schematic"
    print(f"# corner {corner.name}, seed {os.environ.get('SIGNOFF_SEED', 'none')}, {view}, trim {div.FIXED_TRIM}")
    for (phase, following), spacing in found["spacings"].items():
        print(f"spacing_{phase}_{following}_ps = {1e12 * spacing:.4f}")
    print(f"quad_error_ps = {1e12 * found['quad_error']:.4f}")
    for phase, duty in found["duty"].items():
        print(f"duty_ck{phase}_pct = {100 * duty:.2f}")
    print(f"divider_quad_error_ps = {1e12 * found['divider_quad_error']:.4f}")
    print(f"converter_quad_error_ps = {1e12 * found['converter_quad_error']:.4f}")
    print(f"divider_power_mw = {1e3 * found['divider_power']:.4g}")
    print(f"path_power_mw = {1e3 * found['path_power']:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
