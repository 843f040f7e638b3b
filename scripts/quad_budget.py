"""Sensitivity table of the quadrature: the quad bench with one device moved by one mismatch term at a time.

Outside CI. Every kit device of the divider, the bias, the converters, the phase buffers and their loads is run
with its length 2 nm longer, and with its threshold moved by its sigma, on the kit's corner without mismatch.
Resistors and capacitors are moved by their sigma. The table's root sum of squares per spacing is compared with
the spread of a signoff run over seeds (--check).
"""

import argparse
import csv
import multiprocessing
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import quad  # noqa: E402
from konquad import spice  # noqa: E402
from scripts import quad_shares  # noqa: E402

# the kit's mismatch figures (sg13g2_moslv_mismatch.lib, capacitors_mod_mismatch.lib)
LENGTH_STEP = 2e-9
THRESHOLD_SIGMA = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
CAPACITANCE_SIGMA = 0.01
MOS = set(THRESHOLD_SIGMA)
RESISTORS = {"rppd", "rhigh", "rsil"}

# top instances of the quad deck whose devices are tabled, and the stage each belongs to
STAGES = {"div2_scl": "divider", "bias_cgm": "bias", "cml2cmos": "converter", "phase_buf": "phase buffer",
          "lane_sampler": "lane load", "tspc_clkload": "lane load"}
SPACINGS = quad.SPACINGS
LEVELS = ("ck", "divider", "converter")
RUNS = Path("/tmp/konquad-run/quad_budget")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


@dataclass
class Device:
    cell: str
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)

    @property
    def area(self):
        return self.parameters.get("m", 1.0) * self.parameters["w"] * self.parameters["l"] * 1e12


def parse_device(cell, line):
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            try:
                parameters[key.lower()] = value(text)
            except ValueError:
                parameters[key.lower()] = text
    return Device(cell, words[0], positional[:-1], positional[-1].lower(), parameters)


def subcircuits(text):
    """{cell: [lines]} of every subcircuit in a netlist, continuation lines joined."""
    found, cell = {}, None
    for line in quad_shares.joined_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
            found[cell] = [line]
        elif cell is not None:
            found[cell].append(line)
            if words and words[0].lower() == ".ends":
                cell = None
    return found


def kit_devices(cell, lines):
    devices = []
    for line in lines[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        device = parse_device(cell, line)
        if device.model in quad_shares.KIT_DEVICES:
            devices.append(device)
    return devices


def schematic_names(cell):
    """Extracted device -> schematic device name, matched by model and nets (drain and source either way)."""
    path = ROOT / "build/netlists" / f"{cell}.spice"
    if not path.is_file():
        return {}
    found = {}
    for device in kit_devices(cell, subcircuits(path.read_text()).get(cell, [])):
        found.setdefault(net_key(device), []).append(device.name)
    return found


def net_key(device):
    nodes = [node.lower() for node in device.nodes]
    if device.model in MOS:
        return device.model, nodes[1], frozenset((nodes[0], nodes[2])), nodes[3]
    return device.model, frozenset(nodes[:2])


def perturbed(device, line, term, size):
    """The device's line changed by one term of size (m, V, ohm or a fraction), and any lines it needs beside."""
    words = line.split()
    if term == "length":
        words = [f"l={device.parameters['l'] + size:.6g}" if word.lower().startswith("l=") else word for word in words]
        return [" ".join(words)]
    if term == "threshold":
        gate = device.nodes[1]
        moved = f"vt_{device.name}"
        words[2] = moved
        # a longer threshold lowers the NMOS's gate and raises the PMOS's
        source = f"vvt_{device.name} {gate} {moved} {size:.6g}" if device.model == "sg13_lv_nmos" else \
            f"vvt_{device.name} {moved} {gate} {size:.6g}"
        return [" ".join(words), source]
    if term == "resistance":
        end = device.nodes[1]
        moved = f"dr_{device.name}"
        words[2] = moved
        return [" ".join(words), f"rdr_{device.name} {moved} {end} {size:.6g}"]
    if term == "capacitance":
        words = [f"w={device.parameters['w'] * (1 + size):.6g}" if word.lower().startswith("w=") else word
                 for word in words]
        return [" ".join(words)]
    raise ValueError(f"unknown term {term!r}")


def top_instances(deck):
    """(instance, cell) of every deck line that instantiates a tabled cell."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1] in STAGES:
                found.append((words[0], names[-1]))
    return found


def resistances(header, sizes, folder, copies=1):
    """Resistances of copies of each resistor size (model, w, l, b) in one operating point under header."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    lines = ["* resistors", f".include {folder / 'header.spice'}"]
    probes = []
    for number, (model, width, length, bend) in enumerate(sizes):
        for copy in range(copies):
            node = f"r{number}_{copy}"
            lines += [f"i{node} 0 {node} 1u", f"x{node} {node} 0 0 {model} w={width:.6g} l={length:.6g} b={bend:g}"]
            probes.append(f"v({node})")
    lines += [".control", "op", "set wr_vecnames", f"wrdata {folder / 'op.txt'} {' '.join(probes)}", "quit",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder)
    voltage = operating_point(folder / "op.txt")
    return {size: [voltage[f"v(r{number}_{copy})"] / 1e-6 for copy in range(copies)]
            for number, size in enumerate(sizes)}


def resistor_figures(corner, sizes, folder, copies=300):
    """Each resistor size's resistance at the corner without mismatch, and its relative mismatch sigma from one
    run of many copies with mismatch."""
    if not sizes:
        return {}
    nominal = resistances(spice.header(corner), sizes, folder / "nominal")
    spreads = resistances(quad_shares.mismatch_header(corner, 1), sizes, folder / "mismatch", copies)
    return {size: (nominal[size][0], spread(spreads[size])[1]) for size in sizes}


def operating_point(path):
    """{vector: value} from an operating point that wrdata wrote with its vector names."""
    rows = Path(path).read_text().split("\n") if Path(path).is_file() else []
    if len(rows) < 2:
        raise ValueError(f"{path} holds no operating point")
    names = rows[0].split()
    try:
        numbers = [float(word) for word in rows[1].split()]
    except ValueError:
        raise ValueError(f"{path} has a value that is not a number") from None
    if len(names) != len(numbers) or not names:
        raise ValueError(f"{path} has {len(names)} names and {len(numbers)} values")
    return dict(zip(names, numbers))


def spread(resistances):
    """Mean and relative sigma of resistances of one size."""
    values = np.asarray(resistances, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a resistor's spread needs two or more positive resistances")
    return float(np.mean(values)), float(np.std(values, ddof=1) / np.mean(values))


def resistor_size(device):
    return device.model, device.parameters["w"], device.parameters["l"], device.parameters.get("b", 0.0)


@dataclass
class Case:
    instance: str
    cell: str
    device: str
    schematic: str
    model: str
    term: str
    size: float
    sigma_text: str


def cases(deck, netlists, resistors):
    found = []
    for instance, cell in top_instances(deck):
        names = schematic_names(cell)
        for device in kit_devices(cell, netlists[cell]):
            matches = names.get(net_key(device), [])
            schematic = matches[0] if len(matches) == 1 else device.name
            if device.model in MOS:
                sigma = THRESHOLD_SIGMA[device.model] / np.sqrt(device.area)
                found.append(Case(instance, cell, device.name, schematic, device.model, "length", LENGTH_STEP, "2 nm"))
                found.append(Case(instance, cell, device.name, schematic, device.model, "threshold", sigma,
                                  f"{1e3 * sigma:.3g} mV"))
            elif device.model in RESISTORS:
                resistance, relative = resistors[resistor_size(device)]
                found.append(Case(instance, cell, device.name, schematic, device.model, "resistance",
                                  relative * resistance, f"{100 * relative:.3g} %"))
            elif device.model == "cap_cmim":
                sigma = CAPACITANCE_SIGMA / np.sqrt(device.parameters["w"] * device.parameters["l"] * 1e12)
                found.append(Case(instance, cell, device.name, schematic, device.model, "capacitance", sigma,
                                  f"{100 * sigma:.3g} %"))
    return found


def edited(deck, netlists, case):
    """The deck with the case's instance running a copy of its cell that holds the moved device."""
    if case is None:
        return deck
    copy = f"{case.cell}_moved"
    lines = []
    for line in netlists[case.cell]:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = " ".join([words[0], copy] + words[2:])
        elif words and words[0] == case.device:
            device = parse_device(case.cell, line)
            lines += perturbed(device, line, case.term, case.size)
            continue
        lines.append(line)
    out, renamed = [], 0
    for line in deck.splitlines():
        words = line.split()
        if words and words[0] == case.instance and words[-1] == case.cell:
            line = " ".join(words[:-1] + [copy])
            renamed += 1
        out.append(line)
    if renamed != 1:
        raise ValueError(f"{case.instance} of {case.cell} is not in the deck once")
    last = max(number for number, line in enumerate(out) if line.startswith(".include"))
    return "\n".join(out[:last + 1] + lines + out[last + 1:]) + "\n"


def one_run(job):
    key, case, paths, corner, folder, netlists, code = job
    try:
        found = quad.run(paths, corner, code=code, folder=folder, edit=lambda text: edited(text, netlists, case))
    except (spice.SimulationError, ValueError) as error:
        return key, None, str(error)
    return key, {level: found[name] for level, name in zip(LEVELS, ("spacings", "divider_spacings",
                                                                     "converter_spacings"))}, None


def table(arguments, corner):
    replaced = dict(item.split("=", 1) for item in arguments.cell)
    paths = quad_shares.cell_paths(arguments.schematic, {name: Path(path) for name, path in replaced.items()})
    text = "".join(path.read_text() for path in paths) + quad.LANES.read_text()
    netlists = subcircuits(text)
    deck = quad.deck(paths, corner)
    out = arguments.out / corner.name
    sizes = sorted({resistor_size(device) for instance, cell in top_instances(deck)
                    for device in kit_devices(cell, netlists[cell]) if device.model in RESISTORS})
    todo = cases(deck, netlists, resistor_figures(corner, sizes, out / "resistors"))
    if arguments.only:
        todo = [case for case in todo if any(re.fullmatch(pattern, f"{case.instance}.{case.schematic}")
                                             for pattern in arguments.only)]
    jobs = [("nominal", None, paths, corner, out / "nominal", netlists, arguments.code)]
    jobs += [(number, case, paths, corner, out / f"{case.instance}_{case.device}_{case.term}", netlists,
              arguments.code) for number, case in enumerate(todo)]
    with multiprocessing.get_context("fork").Pool(arguments.jobs) as pool:
        results = {key: (found, error) for key, found, error in pool.imap_unordered(one_run, jobs)}
    base, error = results["nominal"]
    if base is None:
        raise spice.SimulationError(f"the nominal run failed: {error}")

    rows = []
    for number, case in enumerate(todo):
        found, error = results[number]
        row = {"instance": case.instance, "cell": case.cell, "stage": STAGES[case.cell], "device": case.schematic,
               "netlist_device": case.device, "model": case.model, "term": case.term, "sigma": case.sigma_text,
               "error": error or ""}
        for level in LEVELS:
            for first, second in SPACINGS:
                row[f"{level}_{first}_{second}_ps"] = "" if found is None else \
                    f"{1e12 * (found[level][(first, second)] - base[level][(first, second)]):.4f}"
        rows.append(row)
    path = arguments.out / f"table_{corner.name}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"# corner {corner.name}: {len(rows)} cases, table {path}")
    print("nominal spacings, ps: " + ", ".join(f"{first}-{second} {1e12 * base['ck'][(first, second)]:.3f}"
                                               for first, second in SPACINGS))
    failed = [row for row in rows if row["error"]]
    for row in failed:
        print(f"FAILED {row['instance']}.{row['device']} {row['term']}: {row['error']}")
    summary(rows)
    return 1 if failed else 0


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def shifts(rows, level="ck"):
    """Each row's four spacing changes in ps, as an array of rows by spacings. A row without figures fails."""
    columns = [f"{level}_{first}_{second}_ps" for first, second in SPACINGS]
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise ValueError(f"the table has no column {missing[0]}")
    try:
        return np.array([[float(row[column]) for column in columns] for row in rows])
    except ValueError as error:
        raise ValueError(f"a row has no figure ({error})") from None


def root_sum_squares(rows, level="ck"):
    return np.sqrt(np.sum(shifts(rows, level) ** 2, axis=0))


def path_of(row):
    """The phase whose path a row's instance belongs to, or None for the divider and bias that all paths share."""
    match = re.fullmatch(r"x(?:ck|buf|lane|load)(\d+)", row["instance"])
    return int(match.group(1)) if match else None


def predicted_sigma(rows):
    """Spacing sigma per spacing. Where only ck0's path is tabled, the other three paths are taken alike."""
    shared = [row for row in rows if path_of(row) is None]
    paths = {path_of(row) for row in rows} - {None}
    variance = root_sum_squares(shared) ** 2 if shared else np.zeros(4)
    if paths == {0}:
        own = shifts([row for row in rows if path_of(row) == 0])[:, 3]
        return np.sqrt(variance + 2 * np.sum(own ** 2))
    return root_sum_squares(rows)


def summary(rows):
    for level in LEVELS:
        print(f"{level:10s} root sum of squares, ps: " +
              " ".join(f"{value:6.3f}" for value in root_sum_squares(rows, level)))
    for key in ("stage", "term"):
        for name in sorted({row[key] for row in rows}):
            part = [row for row in rows if row[key] == name]
            print(f"  {key} {name:14s} " + " ".join(f"{value:6.3f}" for value in root_sum_squares(part)))
    if {path_of(row) for row in rows} - {None} == {0}:
        own = shifts([row for row in rows if path_of(row) == 0])[:, 3]
        print(f"ck0's path alone {np.sqrt(np.sum(own ** 2)):.3f} ps; spacing sigma with four such paths " +
              " ".join(f"{value:.3f}" for value in predicted_sigma(rows)) + " ps")
    moved = shifts(rows)
    share = np.sqrt(np.sum(moved ** 2, axis=1))
    print("largest rows (ps, the four spacings):")
    for index in np.argsort(share)[::-1][:30]:
        row = rows[index]
        print(f"  {row['instance']:8s} {row['device']:6s} {row['term']:11s} {row['sigma']:>9s} " +
              " ".join(f"{value:+7.3f}" for value in moved[index]))


def sample_spacings(folder):
    """Spacings in ps of each sample that a signoff sim run of the quad bench left in folder."""
    logs = sorted(Path(folder).glob("spec/quad/*_sample_*/command.log"))
    if not logs:
        raise ValueError(f"no quad samples under {folder}/spec/quad")
    found = []
    for log in logs:
        figures = dict(re.findall(r"^(spacing_\d+_\d+_ps) = ([-+\d.eE]+)$", log.read_text(), re.M))
        names = [f"spacing_{first}_{second}_ps" for first, second in SPACINGS]
        if any(name not in figures for name in names):
            raise ValueError(f"{log} lacks a spacing")
        found.append([float(figures[name]) for name in names])
    return np.array(found)


def check(table_path, folder):
    """The table's root sum of squares against the samples' sigma per spacing, and the ratio of the two."""
    predicted = root_sum_squares(read_table(table_path))
    samples = sample_spacings(folder)
    measured = np.std(samples, axis=0, ddof=1)
    ratio = predicted / measured
    print(f"# {len(samples)} samples in {folder}, table {table_path}")
    for (first, second), guess, seen, part in zip(SPACINGS, predicted, measured, ratio):
        print(f"spacing {first}-{second}: table {guess:.3f} ps, samples {seen:.3f} ps, ratio {part:.3f}")
    within = bool(np.all(np.abs(ratio - 1) <= 0.25))
    print(f"agreement within 25 %: {'yes' if within else 'no'}")
    return 0 if within else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=RUNS)
    parser.add_argument("--schematic", action="store_true", help="drawn cells from their schematics")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME=PATH",
                        help="a cell's netlist in place of the built one")
    parser.add_argument("--only", nargs="+", help="instance.device patterns (regular expressions)")
    parser.add_argument("--code", type=int, default=quad.div.FIXED_TRIM, help="the divider's trim code")
    parser.add_argument("--check", type=Path, metavar="FOLDER", help="compare the table with a signoff sim run")
    parser.add_argument("--summary", action="store_true", help="print the table already written")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    corner = spice.CORNERS[arguments.corner]
    path = arguments.out / f"table_{corner.name}.csv"
    if arguments.check:
        return check(path, arguments.check)
    if arguments.summary:
        summary(read_table(path))
        return 0
    return table(arguments, corner)


if __name__ == "__main__":
    sys.exit(main())
