"""Divider bench: div2_scl fed from the tank's impedance, loaded by four cml2cmos converters."""

import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from konquad import measure, spice, waves  # noqa: E402

RUNS = Path(tempfile.gettempdir()) / "konquad-run" / "div"
TARGET = 2.0e9

# tank seen from the divider, each side to its common mode: half the 1.0 nH coil, twice the
# 1.6 pF tank capacitance and half of the 250 ohm differential parallel loss
TANK_HENRY = 0.5e-9
TANK_FARAD = 3.2e-12
TANK_OHMS = 125.0

# running oscillator: 0.8 V differential peak (0.4 V a side) behind 125 ohm a side, which is
# the tank's own resistance at resonance. The coil's 2.5 ohm of series loss is not a source impedance.
DRIVE_PEAK = 0.4
DRIVE_OHMS = 125.0
INPUT_CYCLES = 96

# converter inputs as the IP wires them
CONVERTERS = (("ck0", "ip", "in"), ("ck90", "qp", "qn"), ("ck180", "in", "ip"), ("ck270", "qn", "qp"))



def default_cells():
    return spice.bench_cells(["bias_cgm", "div2_scl", "cml2cmos", "tspc_clkload"])



def trim_sources(code, vdd_name="{vdd}"):
    return [f"vtrim{bit} trim{bit} 0 {vdd_name if code >> bit & 1 else 0}" for bit in range(5)]


def common(cells, corner, code):
    """Bias, divider, loads and supplies shared by both decks."""
    cells = list(cells or default_cells())
    lines = [spice.header(corner)] + [f".include {path}" for path in cells]

    lines += ["vsupply vdd 0 {vdd}", "vdivider vddd 0 {vdd}", "vloads vddl 0 {vdd}"]
    lines.append("xbias vdd 0 vdd vbn vbp bias_cgm")
    lines += trim_sources(code)
    lines.append("xdiv vddd 0 vbn vbp ckp ckn trim0 trim1 trim2 trim3 trim4 ip in qp qn div2_scl")

    for name, plus, minus in CONVERTERS:
        lines.append(f"x{name} vddl 0 vbn {plus} {minus} {name} t{name} cml2cmos")
        lines.append(f"xclock{name} vddl 0 t{name} tspc_clkload")
    return lines


def finish(lines, corner, stop, step, vectors, output):
    # unequal start on the outputs so the loop leaves its balanced point at once
    high, low, middle = corner.vdd, corner.vdd - 0.3, corner.vdd - 0.15
    lines += [f".ic v(ip)={high} v(in)={low} v(qp)={middle} v(qn)={middle}",
              ".option method=trap", f".tran {step} {stop} 0 {step}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def free_running_deck(cells=None, corner=spice.CORNERS["tt"], code=16, stop=8e-9, step=5e-12, output="waves.txt"):
    """Oscillator stopped: the clock nodes sit on the tank at its common mode."""
    lines = ["* konquad divider, free-running"] + common(cells, corner, code)
    lines += ["vcommon tankcm 0 {vdd/2}"]
    for side in ("ckp", "ckn"):
        lines += [f"l{side} {side} tankcm {TANK_HENRY}", f"c{side} {side} tankcm {TANK_FARAD}",
                  f"r{side} {side} tankcm {TANK_OHMS}"]
    return finish(lines, corner, stop, step, ["v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vdivider)"], output)


def driven_deck(cells=None, corner=spice.CORNERS["tt"], code=16, frequency=4.0e9, peak=DRIVE_PEAK,
                stop=None, step=None, output="waves.txt"):
    """Oscillator running: a differential sine behind the tank's resistance, 1 ns amplitude ramp."""
    step = step or 1 / (50 * frequency)
    stop = stop or INPUT_CYCLES / frequency
    lines = ["* konquad divider, driven"] + common(cells, corner, code)
    for side, sign in (("ckp", 1), ("ckn", -1)):
        lines.append(f"bdrive{side} src{side} 0 v={{vdd/2}} + {sign * peak}*min(time/1n, 1)*sin(2*pi*{frequency}*time)")
        lines.append(f"r{side} src{side} {side} {DRIVE_OHMS}")
    return finish(lines, corner, stop, step, ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(ckp)", "v(ckn)", "i(vdivider)"],
                  output)


def free_running(cells=None, corner=spice.CORNERS["tt"], code=16, folder=None, stop=8e-9):
    """Free-running frequency of I (Hz), its swing and the divider's power. 0 Hz if it does not oscillate."""
    folder = Path(folder or RUNS / f"free_{corner.name}_{code}")
    spice.run(free_running_deck(cells, corner, code, stop), folder)
    time, node = waves.read(folder / "waves.txt", ["v(ip)", "v(in)", "i(vdivider)"])
    start = stop / 2
    edges = measure.differential_crossings(time, node["v(ip)"], node["v(in)"], "rise")
    edges = edges[edges >= start]
    swing = node["v(ip)"][time >= start]
    result = {"frequency": 0.0, "swing": swing.max() - swing.min(), "common_mode": (swing.max() + swing.min()) / 2,
              "power": measure.average_power(time, node["i(vdivider)"], corner.vdd, start, time[-1])}
    if edges.size >= 4:
        result["frequency"] = measure.frequency(edges)
    return result


def driven(cells=None, corner=spice.CORNERS["tt"], code=16, frequency=4.0e9, folder=None, peak=DRIVE_PEAK):
    """Whether I follows the input at half its frequency over the last third of the run, and the I to Q spacing."""
    folder = Path(folder or RUNS / f"driven_{corner.name}_{code}_{frequency / 1e6:.0f}")
    stop = INPUT_CYCLES / frequency
    spice.run(driven_deck(cells, corner, code, frequency, peak, stop), folder)
    time, node = waves.read(folder / "waves.txt", ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(ckp)", "i(vdivider)"])
    start = stop * 2 / 3
    period = 2 / frequency
    i_edges = measure.differential_crossings(time, node["v(ip)"], node["v(in)"], "rise")
    q_edges = measure.differential_crossings(time, node["v(qp)"], node["v(qn)"], "rise")
    i_edges, q_edges = i_edges[i_edges >= start], q_edges[q_edges >= start]
    result = {"locked": False, "spacing": float("nan"), "phase_drift": float("nan"),
              "power": measure.average_power(time, node["i(vdivider)"], corner.vdd, start, time[-1])}
    window = time >= start
    for name in ("ip", "ckp"):
        signal = node[f"v({name})"][window]
        result[f"{name}_swing"] = signal.max() - signal.min()
        result[f"{name}_common_mode"] = (signal.max() + signal.min()) / 2
    expected = (stop - start) / period
    if i_edges.size < 0.8 * expected or q_edges.size < 2:
        return result

    # phase of each I edge against the input, in output cycles
    phase = np.unwrap(2 * np.pi * i_edges / period) / (2 * np.pi)
    result["phase_drift"] = phase.max() - phase.min()
    result["frequency"] = measure.frequency(i_edges)
    in_step = abs(result["frequency"] * period - 1) < 1e-3
    result["locked"] = bool(in_step and result["phase_drift"] < 0.02)

    result["spacing"] = float(np.mean(measure.edge_delays(i_edges, q_edges)))
    result["quadrature_error"] = result["spacing"] - period / 4
    return result


def find_trim(cells=None, corner=spice.CORNERS["tt"], target=TARGET, folder=None):
    """The calibration's successive approximation: keep a bit while the divider is still below target,
    then take the nearer of the last two codes. Five runs. Returns (code, {code: frequency})."""
    folder = Path(folder or RUNS / f"trim_{corner.name}")
    measured = {}
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        measured[trial] = free_running(cells, corner, trial, folder / f"code{trial}")["frequency"]
        if measured[trial] <= target:
            code = trial
    candidates = [candidate for candidate in (code, code + 1) if candidate in measured]
    best = min(candidates, key=lambda candidate: abs(measured[candidate] - target))
    return best, measured


def lock_range(cells=None, corner=spice.CORNERS["tt"], code=16, center=4.0e9, low=2.0e9, high=8.0e9, steps=3,
               peak=DRIVE_PEAK, folder=None):
    """Lowest and highest input frequency held at this trim, by bisection between center (must lock)
    and the two bounds. Returns (lowest, highest, runs); a bound that locks is returned as is."""
    folder = Path(folder or RUNS / f"lock_{corner.name}_{code}_{1e3 * peak:.0f}mv")
    runs = {}

    def holds(frequency):
        runs[frequency] = driven(cells, corner, code, frequency, folder / f"f{frequency / 1e6:.0f}", peak)
        return runs[frequency]["locked"]

    if not holds(center):
        return float("nan"), float("nan"), runs
    edges = []
    for bound in (low, high):
        inside, outside = center, bound
        if holds(bound):
            edges.append(bound)
            continue
        for _ in range(steps):
            middle = (inside + outside) / 2
            if holds(middle):
                inside = middle
            else:
                outside = middle
        edges.append(inside)
    return edges[0], edges[1], runs


def main():
    corner = spice.corner_from_environment()
    print(f"# corner {corner.name}, schematic, outputs loaded by cml2cmos")
    for code in (0, 8, 16, 24, 31):
        found = free_running(corner=corner, code=code)
        print(f"free_ghz_trim{code} = {found['frequency'] / 1e9:.4g}")
        if code == 16:
            print(f"free_swing_mv_trim16 = {1e3 * found['swing']:.4g}")

    code, measured = find_trim(corner=corner)
    print(f"trim = {code}")
    print(f"free_ghz = {measured[code] / 1e9:.4g}")

    lowest, highest, runs = lock_range(corner=corner, code=code)
    # an edge equal to its search bound means the divider still held there
    print(f"# drive {2 * DRIVE_PEAK} V differential peak behind {DRIVE_OHMS:.0f} ohm a side, search 2 to 8 GHz")
    print(f"lock_min_ghz = {lowest / 1e9:.4g}")
    print(f"lock_max_ghz = {highest / 1e9:.4g}")
    nominal = runs[4.0e9]
    print(f"quadrature_error_ps = {1e12 * nominal['quadrature_error']:.3g}")
    print(f"output_common_mode_mv = {1e3 * nominal['ip_common_mode']:.4g}")
    print(f"output_swing_mv = {1e3 * nominal['ip_swing']:.4g}")
    print(f"power_mw = {1e3 * nominal['power']:.4g}")


if __name__ == "__main__":
    main()
