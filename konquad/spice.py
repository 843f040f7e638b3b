"""ngspice runs for the project's own block benches and scripts."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 25),
    "ss_hot": Corner("ss_hot", "ss", 1.14, 125, "wcs", "wcs", "wcs"),
    "ff_cold": Corner("ff_cold", "ff", 1.26, -40, "bcs", "bcs", "bcs"),
}


# leaf cells as netlisted; dco_varunit and tspc_dff come inside dco_fine and tspc_div16, and must not be
# included a second time because ngspice then drops the m of a subcircuit instance
CELLS = ("bias_cgm", "dco_core", "dco_coarse", "dco_fine", "dco_prop", "div2_scl", "cml2cmos", "phase_buf",
         "tspc_div16", "tspc_clkload", "bbpd", "refbuf")


# cells drawn in Magic, simulated from their extracted netlists
DRAWN = ("div2_scl", "phase_buf")


def cell_netlists(names=CELLS):
    """Each cell's netlist outside signoff: extracted (make layout) where drawn, else the schematic's."""
    paths = [ROOT / "build" / ("layout" if name in DRAWN else "netlists") / f"{name}.spice" for name in names]
    missing = [path.relative_to(ROOT) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"no netlist {', '.join(map(str, missing))}; run make build")
    return paths


def bench_cells(names):
    """signoff's one netlist of every cell under signoff, else these cells' netlists from make."""
    given = os.environ.get("SIGNOFF_NETLIST")
    return [Path(given)] if given else cell_netlists(names)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {KIT}")
    return Path(root)


def kit_file(relative):
    """A file of the kit under PDK_ROOT, such as a tool's set-up file."""
    path = pdk_root() / KIT / relative
    if not path.is_file():
        raise SimulationError(f"PDK_ROOT holds no {KIT}/{relative}")
    return path


def stdcells():
    return pdk_root() / KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def header(corner):
    """Model and corner cards. Under signoff the header that it wrote for this corner is used."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    models = pdk_root() / KIT / "libs.tech/ngspice/models"
    process_dio = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{process_dio}")]
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def corner_from_environment(default="tt"):
    """The corner that signoff names, or the default for a run by hand."""
    name = os.environ.get("SIGNOFF_CORNER", default)
    if name in CORNERS:
        base = CORNERS[name]
    else:
        base = Corner(name, os.environ["SIGNOFF_PROCESS"], 0, 0)
    vdd = float(os.environ.get("SIGNOFF_VDD", base.vdd))
    temp = float(os.environ.get("SIGNOFF_TEMP", base.temp))
    return Corner(base.name, os.environ.get("SIGNOFF_PROCESS", base.process), vdd, temp,
                  os.environ.get("SIGNOFF_RES", base.res), os.environ.get("SIGNOFF_CAP", base.cap),
                  os.environ.get("SIGNOFF_HBT", base.hbt))


def _spiceinit(folder):
    osdi = sorted((pdk_root() / KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters", re.M)


def run(deck, folder, name="run", timeout_cycles=None):
    """Run one deck in its own folder with one thread. Returns the log text; raises on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        _spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["PDK"] = KIT

    # the run's own CPU time, from wait4, goes beside the log for the benches' cost figures
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    (folder / f"{name}.cpu").write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    log = log_path.read_text(errors="replace")
    bad = [match.group(0) for match in ERROR.finditer(log)]
    if process.returncode != 0 or bad:
        line = next((text for text in log.splitlines() if ERROR.search(text)), f"exit code {process.returncode}")
        raise SimulationError(f"ngspice run {folder / name}.sp failed: {line.strip()}")
    return log


def cpu_seconds(folder):
    """CPU seconds of every ngspice run under folder, from the .cpu files that run writes."""
    total = 0.0
    for path in sorted(Path(folder).rglob("*.cpu")):
        text = path.read_text().strip()
        try:
            total += float(text)
        except ValueError:
            raise SimulationError(f"{path}: unreadable CPU time {text!r}") from None
    return total
