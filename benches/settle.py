"""Settling bench: the loop with the behavioural oscillator and dividers fitted at this corner, the transistor
reference buffer and detector, and the loop filter's RTL in d_cosim.

Run by signoff as command bench `settle` at every corner, or by hand: python3 benches/settle.py [--cycles N].
"""

import argparse
import concurrent.futures
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from benches.blocks import div, osc  # noqa: E402
from konquad import measure, spice, waves  # noqa: E402

CYCLES = 120
# The start is placed against a nominal detector threshold, and the error is then measured against the
# threshold that the run's own decisions bracket, so the aim leaves room for the threshold's spread.
START_ERROR = 60e-12
LEAST_START_ERROR = 40e-12
NOMINAL_THRESHOLD = 28e-12
FREQUENCY_ERROR_LSB = -4
# The intermediate gear keeps its integral gain of 1/4 LSB, and the handoff its 16-cycle stretches (64 cycles
# in all), as on a cold start.
PLUSARGS = {"kp_mid": 16, "ki_mid": 8, "hand_log2": 4}
# the divider's bias nodes recover from its start, and its period still moves by 2e-4 after 3.5 ns and by 5e-5
# after 7 ns at the fixed trim
CHAIN_CYCLES = 56
JOHNSON_ONES = 5


def fit_oscillator(files, corner, folder):
    """dco_behav's parameters from the oscillator bench: band step, fine slope and the proportional step,
    pinned to the frequency measured at the chosen code. The delay chain runs beside the proportional step."""
    cells = [*files, ROOT / "spice" / "dco.spice"]
    # the code is pinned to the frequency measured at it, which takes up the short runs' absolute error
    band, code, frequency, runs = osc.find_code(cells, corner, folder=folder / "search", **osc.SHORT)
    ends = loop.fine_ends(runs, band, "settle")
    middle = {run["deck"]: run["freq_hz"] for run in runs if run["deck"].endswith("_c256_p0")}
    low, high = middle.get(f"{corner.name}_b0_c256_p0"), middle.get(f"{corner.name}_b15_c256_p0")
    if low is None or high is None:
        raise SystemExit("settle: the oscillator search ran no band ends")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chain = pool.submit(chain_delay, files, corner, folder / "chain")
        prop = osc.run(cells, corner, band, code, prop=1, folder=folder / "prop", **osc.SHORT)["freq_hz"]
        delays = chain.result()

    fine_step = (ends[511] - ends[0]) / 511
    band_step = (high - low) / 15
    return band, code, {"f_base": frequency - band * band_step - code * fine_step, "k_band": band_step,
                        "k_fine": fine_step, "k_prop": frequency - prop}, delays


def chain_deck(files, corner, trim):
    """The divider driven through the tank's impedance, the four converters, and the divide-by-16 on ck0's
    clock. The chain starts five counts into its sequence, so count7 rises on the third clock edge, once the
    converters' self-bias has come up (about 4 ns at ss_hot)."""
    lines = ["* konquad clock chain delay"] + div.common(files, corner, trim)
    chain = f"xtspc vddl 0 tck0 {loop.COUNT} tspc_div16"
    lines = [chain if line == "xclockck0 vddl 0 tck0 tspc_clkload" else line for line in lines]
    if chain not in lines:
        raise SystemExit("settle: the divider bench no longer loads ck0's converter with tspc_clkload")
    lines.append("xwire_fb count7 0 cparasitic c=15f")
    frequency = loop.TARGET
    lines += div.drive_sources(frequency, div.DRIVE_PEAK)
    initial = [f"v(count{bit})={{{'vdd' if bit < JOHNSON_ONES else 0}}}" for bit in range(8)]
    initial += [f"v(xtspc.xff{bit}.qb)={{{0 if bit < JOHNSON_ONES else 'vdd'}}}" for bit in range(8)]
    stop = CHAIN_CYCLES / frequency
    vectors = "v(ckp) v(ckn) v(ip) v(in) v(tck0) v(count7)"
    lines += [".ic v(ip)={vdd} v(in)={vdd-0.3} v(qp)={vdd-0.15} v(qn)={vdd-0.15} " + " ".join(initial),
              ".option method=trap", f".tran 5p {stop:.4e} 0 5p", ".control", "run", "set wr_singlescale",
              "set wr_vecnames", f"wrdata chain.txt {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_delay(files, corner, folder, trim=div.FIXED_TRIM):
    """Delays from the tank's rising crossing through the divider to ck0's converter clock, and from that clock
    to count7, in s. The divider must follow the drive at half its frequency."""
    spice.run(chain_deck(files, corner, trim), folder, "chain")
    time, node = waves.read(folder / "chain.txt", ["v(ckp)", "v(ckn)", "v(ip)", "v(in)", "v(tck0)", "v(count7)"])
    tank = measure.differential_crossings(time, node["v(ckp)"], node["v(ckn)"], "rise")
    divided = measure.differential_crossings(time, node["v(ip)"], node["v(in)"], "rise")
    clock = measure.crossings(time, node["v(tck0)"], corner.vdd / 2, "rise")
    feedback = measure.crossings(time, node["v(count7)"], corner.vdd / 2, "rise")
    if feedback.size == 0:
        raise SystemExit(f"settle: count7 did not rise in the chain run; see {folder}")
    late = divided[divided > CHAIN_CYCLES / loop.TARGET / 2]
    if late.size < 3 or abs(measure.frequency(late) * 2 / loop.TARGET - 1) > 1e-3:
        raise SystemExit(f"settle: the divider did not follow the drive at trim {trim}; see {folder}")
    divider = np.mean(measure.edge_delays(tank, divided[divided > 1e-9]))
    converter = np.mean(measure.edge_delays(divided, clock[-3:]))
    counter = np.mean(measure.edge_delays(clock, feedback[:1]))
    return float(divider + converter), float(counter)


def presets(files, corner, folder):
    """The detector variant of the loop deck, tuned to this corner's block runs, started off frequency."""
    band, code, oscillator, (divider, counter) = fit_oscillator(files, corner, folder)

    # tspc_behav places count7 in oscillator cycles after the phase that dco_behav integrates
    tuning = {"dco": oscillator, "tspc": {"offset": (divider + counter) * loop.TARGET}}
    preset = {"variant": "detector", "window_log2": 3, "max_step": 20e-12, "threshold": NOMINAL_THRESHOLD,
              "band": band, "fine": code + FREQUENCY_ERROR_LSB, "trim": 16, "lsb": oscillator["k_fine"],
              "tuning": tuning, "plusargs": PLUSARGS}
    figures = {"band": band, "fine_code": code, "f_base_ghz": oscillator["f_base"] / 1e9,
               "band_step_mhz": oscillator["k_band"] / 1e6, "fine_step_khz": oscillator["k_fine"] / 1e3,
               "prop_step_khz": oscillator["k_prop"] / 1e3, "divider_delay_ps": divider * 1e12,
               "counter_delay_ps": counter * 1e12}
    return preset, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles of the closed loop")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "/tmp/konquad-run/settle"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    corner = spice.corner_from_environment()
    files = loop.cell_files("detector")

    preset, figures = presets(files, corner, folder)
    first_edge, _ = loop.first_reference_edge(files, corner, preset, folder, START_ERROR)
    stop = first_edge + (arguments.cycles - 0.5) * loop.REFERENCE_PERIOD + 0.2e-9
    time, vectors = loop.simulate(files, corner, preset, folder / "closed", first_edge, stop)

    part = loop.analog(preset["variant"], preset["tuning"])
    rows = loop.filter_log(folder / "closed" / "filter.log")
    ref, errors, early, (threshold, contradicting, bracket) = loop.phase_record(time, vectors, rows, part, corner.vdd)
    gears = [row[4] for row in rows]
    tracking = next((index for index, gear in enumerate(gears) if gear == loop.GEARS["tracking"]), None)
    start_error = errors[0] - threshold

    for index, (edge, error) in enumerate(zip(ref, errors)):
        decision = early[index] if index < len(early) else "-"
        print(f"cycle {index:2d} at {edge * 1e9:7.2f} ns: phase error {(error - threshold) * 1e12:+8.2f} ps, "
              f"decision {decision}, code {rows[index][2]}, integrator {rows[index][3]:.3f}, gear {gears[index]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"start_error_ps = {start_error * 1e12:.3f}")
    print(f"start_code_error_lsb = {FREQUENCY_ERROR_LSB}")
    print(f"static_offset_ps = {threshold * 1e12:.3f}")
    print(f"threshold_bracket_ps = {bracket * 1e12:.3f}")
    print(f"contradicting_decisions = {contradicting}")
    print(f"reference_cycles = {len(ref)}")
    print(f"tracking_from_cycle = {tracking if tracking is not None else -1}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print(f"closed_cpu_minutes = {spice.cpu_seconds(folder / 'closed') / 60:.2f}")

    if abs(start_error) < LEAST_START_ERROR:
        raise SystemExit(f"settle: the start error was {start_error * 1e12:.1f} ps, under {LEAST_START_ERROR * 1e12:.0f} ps")
    if tracking is None:
        raise SystemExit("settle: the loop never shifted to tracking")
    settled = loop.handoff_end(tracking, preset)
    print(f"handoff_end_cycle = {settled}")
    if settled > len(ref) - loop.HELD_CYCLES:
        raise SystemExit(f"settle: the handoff ended at cycle {settled}, so the last {loop.HELD_CYCLES} cycles "
                         f"of {len(ref)} are not all at the tracking gain")
    print(f"hold_error_ps = {measure.hold_error(errors, loop.HELD_CYCLES, threshold) * 1e12:.3f}")
    print(f"settled_drift_ps = {measure.settled_drift(errors, loop.HELD_CYCLES) * 1e12:.3f}")


if __name__ == "__main__":
    main()
