"""Quadrature error by stage: the quad bench over fixed seeds with mismatch left on in one group of devices only.

Outside CI. A group is a cell (cml2cmos), some of its devices (cml2cmos:XM1,XM2) or several of
either joined by '+'. Every kit device outside the
group gets mm_ok=0. Its random draws are still taken but scaled to zero, so each seed keeps the draws that the whole
run gives it only while the device count is unchanged.
"""

import argparse
import csv
import multiprocessing
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import quad  # noqa: E402
from konquad import spice  # noqa: E402

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "rhigh", "cap_cmim"}
STAGES = ("all", "div2_scl", "cml2cmos", "phase_buf", "lane_sampler", "tspc_div16+tspc_clkload")
RUNS = Path("/tmp/konquad-run/quad_shares")
FIGURES = ("quad_error", "divider_quad_error", "converter_quad_error") + \
    tuple(f"spacing_{first}_{second}" for first, second in quad.SPACINGS)


def parse_group(text):
    """'cell' or 'cell:DEV,DEV' joined by '+', to {cell: devices or None}. 'all' keeps every device's mismatch."""
    if text == "all":
        return None
    group = {}
    for part in text.split("+"):
        cell, _, devices = part.partition(":")
        if not cell or not cell.replace("_", "").isalnum():
            raise ValueError(f"bad group {text!r}")
        group[cell] = {name.lower() for name in devices.split(",")} if devices else None
    return group


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def without_mismatch(text, group):
    """The netlist with mm_ok=0 on every kit device outside group."""
    if group is None:
        return text
    out, cell = [], None
    for line in joined_lines(text):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered and lowered[0] == ".subckt":
            if len(words) < 2:
                raise ValueError(f"unnamed subcircuit: {line!r}")
            cell = words[1]
        elif lowered and lowered[0] == ".ends":
            cell = None
        elif lowered and lowered[0].startswith("x"):
            models = [word for word in lowered[1:] if "=" not in word]
            if models and models[-1] in KIT_DEVICES:
                if cell is None:
                    raise ValueError(f"kit device outside a subcircuit: {line!r}")
                keep = cell in group and (group[cell] is None or lowered[0] in group[cell])
                if not keep:
                    line += " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n"


def mismatch_header(corner, seed):
    models = spice.pdk_root() / spice.KIT / "libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}_mismatch"), ("MOShv", f"mos_{corner.process}_mismatch"),
                ("RES", f"res_{corner.res}_mismatch"), ("CAP", f"cap_{corner.cap}_mismatch"),
                ("HBT", f"hbt_{corner.hbt}_mismatch"), ("DIO", f"dio_{diode}")]
    lines = [f"* {corner.name} seed {seed}"] + [f".lib {models}/corner{part}.lib {name}" for part, name in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed}", f".temp {corner.temp}",
              f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def cell_paths(schematic, replaced=None):
    """The quad bench's cell netlists, with any of them replaced by {cell: path}."""
    if not schematic:
        paths = quad.default_cells()
    else:
        paths = [ROOT / "build/netlists" / f"{name}.spice" for name in quad.CELLS]
        missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
        if missing:
            raise spice.SimulationError(f"no netlist {', '.join(missing)}; run make netlists")
    named = {path.stem: Path(path) for path in paths}
    for name, path in (replaced or {}).items():
        if name not in named:
            raise ValueError(f"{name} is not a cell of the quad bench")
        if not Path(path).is_file():
            raise ValueError(f"no netlist {path}")
        named[name] = Path(path).resolve()
    return list(named.values())


def one_run(job):
    name, group, seed, corner, folder, paths, code = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(mismatch_header(corner, seed))
    cells = folder / "cells.spice"
    cells.write_text("".join(without_mismatch(path.read_text(), group) for path in paths))
    lanes = folder / "lane_sampler.spice"
    lanes.write_text(without_mismatch(quad.LANES.read_text(), group))
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    found = quad.run([cells], corner, code=code, folder=folder / "quad", lanes=lanes)
    figures = {key: found[key] for key in ("quad_error", "divider_quad_error", "converter_quad_error")}
    figures.update({f"spacing_{first}_{second}": found["spacings"][(first, second)] for first, second in quad.SPACINGS})
    return name, seed, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--groups", nargs="+", default=list(STAGES))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=RUNS)
    parser.add_argument("--schematic", action="store_true", help="drawn cells from their schematics")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME=PATH",
                        help="a cell's netlist in place of the built one")
    parser.add_argument("--code", type=int, default=quad.div.FIXED_TRIM, help="the divider's trim code")
    arguments = parser.parse_args()
    if arguments.seeds < 1 or arguments.jobs < 1:
        parser.error("--seeds and --jobs must be at least 1")
    corner = spice.CORNERS[arguments.corner]
    groups = {text: parse_group(text) for text in arguments.groups}
    if any("=" not in item for item in arguments.cell):
        parser.error("--cell takes NAME=PATH")
    paths = cell_paths(arguments.schematic, dict(item.split("=", 1) for item in arguments.cell))

    jobs = [(text, group, seed, corner, arguments.out / corner.name / text.replace(":", "_").replace(",", "_") /
             f"seed{seed}", paths, arguments.code) for text, group in groups.items() for seed in range(1, arguments.seeds + 1)]
    with multiprocessing.get_context("fork").Pool(arguments.jobs) as pool:
        results = pool.map(one_run, jobs, chunksize=1)

    arguments.out.mkdir(parents=True, exist_ok=True)
    table = arguments.out / f"shares_{corner.name}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "seed"] + [f"{key}_ps" for key in FIGURES])
        for name, seed, found in results:
            writer.writerow([name, seed] + [f"{1e12 * found[key]:.4f}" for key in FIGURES])
    view = "schematic" if arguments.schematic else "extracted divider and phase buffers"
    print(f"# corner {corner.name}, {view}, seeds 1 to {arguments.seeds}, each group alone with mismatch, table {table}")
    for name in groups:
        errors = np.array([1e12 * found["quad_error"] for group, _, found in results if group == name])
        worst = int(np.argmax(errors))
        print(f"{name:40s} worst {errors[worst]:6.2f} ps (seed {worst + 1})  median {np.median(errors):5.2f}  "
              f"rms {np.sqrt(np.mean(errors ** 2)):5.2f}")
        spread = [np.std([1e12 * found[f"spacing_{first}_{second}"] for group, _, found in results if group == name],
                         ddof=1) if arguments.seeds > 1 else float("nan") for first, second in quad.SPACINGS]
        print(f"{'':40s} spacing sigma " + " ".join(f"{value:5.2f}" for value in spread) + " ps")


if __name__ == "__main__":
    main()
