"""Hold bench: the divider with its phase buffers and lane samplers, driven near 4 GHz at its own trim."""

import math
import os
import re
import resource
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.blocks import div  # noqa: E402
from konquad import spice  # noqa: E402

RUNS = Path(tempfile.gettempdir()) / "konquad-run" / "divhold"
INPUTS = (3.90e9, 4.00e9, 4.10e9)

# div2_scl and phase_buf come from the configuration under signoff, the rest always from make
OWN_CELLS = ("div2_scl", "phase_buf")
OTHER_CELLS = ("bias_cgm", "cml2cmos", "tspc_clkload")
LANE_SAMPLER = ROOT / "benches" / "lane_sampler.spice"
SUBCIRCUITS = OWN_CELLS + OTHER_CELLS + ("lane_sampler",)

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def subcircuits(files):
    """Map each subcircuit defined in files to its file. A name defined twice is an error, because ngspice
    keeps the first copy and only warns, which could put a schematic in place of an extracted cell."""
    found = {}
    for path in map(Path, files):
        if not path.is_file():
            raise ValueError(f"no netlist {path}")
        for name in SUBCKT.findall(path.read_text()):
            name = name.lower()
            if name in found:
                raise ValueError(f"subcircuit {name} is defined in {found[name]} and again in {path}")
            found[name] = path
    return found


def cell_files(given=None):
    """Netlists for the deck: the configuration's one under signoff and the others from make."""
    if given:
        files = [Path(given).resolve()] + spice.cell_netlists(OTHER_CELLS)
    else:
        files = spice.cell_netlists(OTHER_CELLS + OWN_CELLS)
    files.append(LANE_SAMPLER)
    missing = [name for name in SUBCIRCUITS if name not in subcircuits(files)]
    if missing:
        raise ValueError(f"no subcircuit {', '.join(missing)} in {', '.join(map(str, files))}")
    return files


def loads():
    """Each converter into a phase buffer and the buffer into a lane sampler. No wire estimate goes on the
    divider's outputs, because the drawn layout holds that route."""
    lines = ["vbuffers vddb 0 {vdd}", "vsamplers vdds 0 {vdd}"]
    for name, _, _ in div.CONVERTERS:
        lines.append(f"xbuf{name} vddb 0 {name} lane{name} phase_buf")
        lines.append(f"xsampler{name} vdds 0 lane{name} lane_sampler")
    return lines


def unlocked_inputs(runs, inputs=INPUTS):
    """Number of inputs at which the divider did not hold lock. runs maps each input frequency to the result of
    div.driven, whose 'locked' must be a bool."""
    missing = [frequency for frequency in inputs if frequency not in runs]
    if missing:
        raise ValueError(f"no driven run at {missing[0] / 1e9:g} GHz")
    count = 0
    for frequency in inputs:
        locked = runs[frequency].get("locked")
        if not isinstance(locked, bool):
            raise ValueError(f"no lock state at {frequency / 1e9:g} GHz")
        count += not locked
    return count


def label(frequency):
    return f"{frequency / 1e6:.0f}"


def main():
    corner = spice.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", RUNS)) / "runs"
    given = os.environ.get("SIGNOFF_NETLIST")
    files = cell_files(given)
    extra = loads()
    found = subcircuits(files)
    print(f"# corner {corner.name}, div2_scl from {found['div2_scl']}, phase_buf from {found['phase_buf']}")

    # free-running search with the injection off
    code, measured = div.find_trim(files, corner, folder=folder / "trim", loads=extra)
    free = measured[code]
    print("# search " + ", ".join(f"code {key} {value / 1e9:.4g} GHz" for key, value in measured.items()))
    if not free > 0:
        sys.exit(f"divhold: the divider does not oscillate at trim {code} with the injection off")
    print(f"trim = {code}")
    print(f"free_ghz = {free / 1e9:.4g}")

    # driven through the tank's impedance
    def hold(frequency):
        return div.driven(files, corner, code, frequency, folder / f"f{label(frequency)}", loads=extra)

    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(INPUTS, pool.map(hold, INPUTS)))
    print(f"# drive {2 * div.DRIVE_PEAK} V differential peak behind {div.DRIVE_OHMS:.0f} ohm a side")
    for frequency in INPUTS:
        run = runs[frequency]
        print(f"locked_{label(frequency)} = {int(run['locked'])}")
        if math.isfinite(run["frequency"]):
            print(f"output_ghz_{label(frequency)} = {run['frequency'] / 1e9:.5g}")
        else:
            print(f"# no output frequency at {frequency / 1e9:g} GHz: too few edges in the last third")
        if run["locked"]:
            if not math.isfinite(run["spacing"]):
                sys.exit(f"divhold: Q does not follow I at {frequency / 1e9:g} GHz")
            print(f"spacing_{label(frequency)}_ps = {1e12 * run['spacing']:.6g}")
    print(f"unlocked_inputs = {unlocked_inputs(runs)}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu {usage.ru_utime + usage.ru_stime:.1f} s in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, spice.SimulationError) as error:
        sys.exit(f"divhold: {error}")
