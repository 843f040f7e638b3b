"""Clock path bench: four cml2cmos converters from quadrature 2 GHz sines, each with its phase_buf and lane sampler."""

import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from konquad import measure, spice, waves  # noqa: E402

FREQUENCY = 2.0e9
PHASES = (0, 90, 180, 270)
RUNS = Path(tempfile.gettempdir()) / "konquad-run"
# the drawn divider's outputs at tt (quad bench): 0.09 to 1.12 V a side, about 1 mA a side into its loads
COMMON_MODE = 0.6
SWING = 1.0
SOURCE_OHMS = 1000.0
# The source's amplitude ramp and the converters' coupled inputs settle slowly at ss_cold_low: spacing error
# 3.83 ps measured from 3 ns, 0.15 ps from 6 ns, 0.006 ps from 12 ns and 0.005 ps from 24 ns.
SETTLE_CYCLES = 24
NODES = [f"p{phase}" for phase in PHASES] + [f"ck{phase}" for phase in PHASES] + ["iconv", "ibuf"]
VECTORS = [f"v(p{phase})" for phase in PHASES] + [f"v(ck{phase})" for phase in PHASES] + ["i(vconv)", "i(vbuf)"]


def default_cells():
    return spice.bench_cells(["bias_cgm", "cml2cmos", "phase_buf", "tspc_clkload"])


def deck(cells=None, corner=spice.CORNERS["tt"], common_mode=COMMON_MODE, swing=SWING, source_ohms=SOURCE_OHMS,
         settle_cycles=SETTLE_CYCLES, cycles=4, ramp_cycles=2, step=2e-12, output="waves.txt"):
    """swing is peak to peak on each side at the source. Mismatch-free: the header holds no mismatch cards."""
    cells = list(cells or default_cells())
    sampler = str(ROOT / "benches/lane_sampler.spice")
    if not any(".subckt lane_sampler" in Path(path).read_text().lower() for path in cells):
        cells.append(sampler)
    stop = (settle_cycles + cycles) / FREQUENCY

    lines = ["* konquad clock path, four phases", spice.header(corner)]
    lines += [f".include {path}" for path in cells]

    # supplies, split for power
    lines += ["vconv vddc 0 {vdd}", "vbuf vddb 0 {vdd}", "vload vddl 0 {vdd}", "vground vss 0 0"]

    lines.append("xbias vddl vss vddl vbn vbp bias_cgm")

    # divider outputs through their load resistance and 30 um of route
    # the amplitude grows over the first cycles, as a starting divider's does, so that every
    # converter's coupling capacitor charges from the same common mode
    ramp = ramp_cycles / FREQUENCY
    for phase in PHASES:
        wave = f"{common_mode} + {swing / 2} * min(1, time / {ramp}) * sin({2 * np.pi * FREQUENCY} * time - {np.radians(phase)})"
        lines.append(f"bsrc{phase} src{phase} vss v = {{{wave}}}")
        lines.append(f"rsrc{phase} src{phase} p{phase} {source_ohms}")
        lines.append(f"xroute{phase} p{phase} vss cparasitic c=6f")

    # four paths, each with the tspc clock load on its clock inverter
    for phase in PHASES:
        opposite = (phase + 180) % 360
        lines.append(f"xconv{phase} vddc vss vbp p{phase} p{opposite} c{phase} t{phase} cml2cmos")
        lines.append(f"xtclk{phase} vddl vss t{phase} tspc_clkload")
        lines.append(f"xbuf{phase} vddb vss c{phase} ck{phase} phase_buf")
        lines.append(f"xlane{phase} vddl vss ck{phase} lane_sampler")

    lines += [".option method=trap", f".tran {step / 2} {stop} 0 {step}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(VECTORS)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def after(edges, start):
    return edges[edges >= start]


def figures(table, vdd, start):
    time = table[:, 0]
    node = {name: table[:, column + 1] for column, name in enumerate(NODES)}
    period = 1 / FREQUENCY
    result = {}

    rise = {}
    for phase in PHASES:
        opposite = (phase + 180) % 360
        clock = node[f"ck{phase}"]
        inputs = after(measure.differential_crossings(time, node[f"p{phase}"], node[f"p{opposite}"], "rise"),
                       start - period)
        ups = after(measure.crossings(time, clock, vdd / 2, "rise"), start)
        downs = after(measure.crossings(time, clock, vdd / 2, "fall"), start)
        if min(len(ups), len(downs)) < 2:
            raise spice.SimulationError(f"ck{phase} does not toggle")
        rise[phase] = ups
        result[f"delay_ck{phase}_ps"] = 1e12 * np.mean(measure.edge_delays(inputs, ups))
        result[f"duty_ck{phase}_pct"] = 100 * measure.duty_cycle(ups, downs)

        low, high = 0.2 * vdd, 0.8 * vdd
        for edge, first, last in (("rise", low, high), ("fall", high, low)):
            starts = after(measure.crossings(time, clock, first, edge), start)
            ends = after(measure.crossings(time, clock, last, edge), start)
            result[f"{edge}_ck{phase}_ps"] = 1e12 * np.mean(measure.edge_delays(starts, ends))

    spacings = []
    for number, phase in enumerate(PHASES):
        following = PHASES[(number + 1) % 4]
        spacing = 1e12 * np.mean(measure.edge_delays(rise[phase], rise[following]))
        result[f"spacing_{phase}_{following}_ps"] = spacing
        spacings.append(spacing)
    result["quad_error_ps"] = max(abs(spacing - 1e12 * period / 4) for spacing in spacings)

    stop = start + np.floor((time[-1] - start) * FREQUENCY) * period
    for name in ("conv", "buf"):
        power = measure.average_power(time, node[f"i{name}"], vdd, start, stop)
        result[f"power_{'cml2cmos' if name == 'conv' else 'phase_buf'}_mw"] = 1e3 * power / 4
    result["power_path_mw"] = 4 * (result["power_cml2cmos_mw"] + result["power_phase_buf_mw"])

    swing = node["p0"][(time >= start) & (time <= stop)]
    result["input_swing_mv"] = 1e3 * (swing.max() - swing.min())
    result["input_common_mode_mv"] = 1e3 * (swing.max() + swing.min()) / 2
    return result


def run(cells=None, corner=spice.CORNERS["tt"], common_mode=COMMON_MODE, swing=SWING, folder=None, **options):
    folder = Path(folder or RUNS / "clockpath" / f"{corner.name}_cm{int(1e3 * common_mode)}_sw{int(1e3 * swing)}")
    settle = options.get("settle_cycles", SETTLE_CYCLES)
    spice.run(deck(cells, corner, common_mode, swing, **options), folder)
    time, vectors = waves.read(folder / "waves.txt", VECTORS)
    table = np.column_stack([time] + [vectors[name] for name in VECTORS])
    return figures(table, corner.vdd, settle / FREQUENCY)


def main():
    corner = spice.corner_from_environment()
    for common_mode, swing in ((COMMON_MODE, 0.7), (COMMON_MODE, SWING), (COMMON_MODE, 1.1)):
        found = run(corner=corner, common_mode=common_mode, swing=swing)
        print(f"corner = {corner.name}")
        print(f"source_common_mode_v = {common_mode}")
        print(f"source_swing_v = {swing}")
        for name, value in found.items():
            print(f"{name} = {value:.4g}")
        print()


if __name__ == "__main__":
    main()
