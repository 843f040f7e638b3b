"""Each block's shortest bench at the range crossings that the CI corners leave out, outside CI."""

import argparse
import csv
import sys
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bands, quad  # noqa: E402
from benches.blocks import bbpd, clockpath, div, osc, tspc  # noqa: E402
from konquad import spice  # noqa: E402

Corner = spice.Corner
CROSSINGS = {
    "ss_cold_low": Corner("ss_cold_low", "ss", 1.14, -40, "wcs", "wcs", "wcs"),
    "ss_cold_high": Corner("ss_cold_high", "ss", 1.26, -40, "wcs", "wcs", "wcs"),
    "ff_hot_low": Corner("ff_hot_low", "ff", 1.14, 125, "bcs", "bcs", "bcs"),
    "ff_hot_high": Corner("ff_hot_high", "ff", 1.26, 125, "bcs", "bcs", "bcs"),
    "ss_hot_bcs": Corner("ss_hot_bcs", "ss", 1.14, 125, "bcs", "bcs", "bcs"),
    "ff_cold_wcs": Corner("ff_cold_wcs", "ff", 1.26, -40, "wcs", "wcs", "wcs"),
}
RUNS = Path("/tmp/konquad-run/crossings")
LIMITS = ROOT / "signoff" / "konquad.limits.toml"


def limit(name, bound, path=LIMITS):
    """The min or max of a spec row of the locked limits."""
    with open(path, "rb") as handle:
        rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    if bound not in rows.get(name, {}):
        raise KeyError(f"{Path(path).name} gives no {bound} for {name}")
    return float(rows[name][bound])


def oscillator(corner, folder):
    cells = osc.default_cells()
    points = {"low": (0, 0), "high": (osc.BANDS - 1, osc.FINE_MAX), "below_top": (osc.BANDS - 1, osc.FINE_MAX - 1)}
    found = {name: osc.run(cells, corner, band, code, folder=folder / name)["freq_hz"]
             for name, (band, code) in points.items()}
    return {
        "osc_f_min_ghz": found["low"] / 1e9,
        "osc_f_max_ghz": found["high"] / 1e9,
        "osc_top_step_khz": (found["high"] - found["below_top"]) / 1e3,
    }


def oscillator_misses(figures):
    """The oscillator's row: the range of the specification at both ends, and the top fine step."""
    misses = []
    highest_low, lowest_high = limit("osc_low", "max"), limit("osc_high", "min")
    largest_step = limit("osc_fine_step", "max")
    if figures["osc_f_min_ghz"] > highest_low:
        misses.append(f"band 0 at fine code 0 runs at {figures['osc_f_min_ghz']:.4g} GHz, above {highest_low:g} GHz")
    if figures["osc_f_max_ghz"] < lowest_high:
        misses.append(f"band 15 at fine code 511 runs at {figures['osc_f_max_ghz']:.4g} GHz, below {lowest_high:g} GHz")
    if figures["osc_top_step_khz"] > largest_step:
        misses.append(f"the top fine step is {figures['osc_top_step_khz']:.4g} kHz, above {largest_step:g} kHz")
    return misses


def band_overlap(corner, folder):
    low, high = bands.sweep(corner, folder / "bands", sessions=1)
    return {f"bands_{name}": value for name, value in bands.figures(low, high).items()}


def band_misses(figures):
    """The overlap of every pair of adjacent bands, judged at its smallest."""
    least = limit("osc_overlap", "min")
    if figures["bands_overlap_pct"] >= least:
        return []
    pair = int(figures["bands_worst_pair_low_band"])
    return [f"bands {pair} and {pair + 1} overlap by {figures['bands_overlap_pct']:.4g} %, under {least:g} %"]


def divider(corner, folder):
    failed = 0
    try:
        code, measured = div.find_trim(None, corner, folder=folder / "trim")
    except div.SearchFailed as failure:
        print(f"{corner.name} divider: {failure}")
        code, measured, failed = failure.code, failure.measured, 1
    driven = div.driven(None, corner, code, 4.0e9, folder / "driven")
    return {
        "div_trim": code,
        "div_cal_fail": failed,
        "div_free_ghz": measured[code] / 1e9,
        "div_slowest_searched_ghz": min(measured.values()) / 1e9,
        "div_locked_4ghz": int(driven["locked"]),
    }


def divider_misses(figures):
    """The divider's row: the trim search ends without cal_fail, and the divider holds 4.0 GHz at its code."""
    misses = []
    if figures["div_cal_fail"]:
        misses.append(f"the trim search sets cal_fail at code {figures['div_trim']:.0f}, which runs at "
                      f"{figures['div_free_ghz']:.4g} GHz")
    if not figures["div_locked_4ghz"]:
        misses.append(f"the divider does not hold 4.0 GHz at code {figures['div_trim']:.0f}")
    return misses


def detector(corner, folder):
    shift = -bbpd.run_calibration(None, corner, folder / "calibration")
    centre, width = bbpd.run_aperture(None, corner, folder / "aperture", shift)
    return {"bbpd_aperture_ps": 1e12 * centre, "bbpd_bracket_ps": 1e12 * width}


def chain(corner, folder):
    found = tspc.run_sequence(None, corner, folder / "sequence")
    return {key: found[key] for key in ("sequence_errors", "fb_mhz", "fb_duty_pct", "glitch_mv")}


def clock_path(corner, folder):
    found = clockpath.run(None, corner, folder=folder / "clockpath")
    return {key: found[key] for key in ("quad_error_ps", "duty_ck0_pct", "delay_ck0_ps")}


def quadrature(corner, folder):
    found = quad.run(None, corner, folder=folder / "quad")
    result = {"quad_error_ps": 1e12 * found["quad_error"], "divider_quad_error_ps": 1e12 * found["divider_quad_error"]}
    result.update({f"duty_ck{phase}_pct": 100 * duty for phase, duty in found["duty"].items()})
    return result


BLOCKS = {"oscillator": oscillator, "bands": band_overlap, "divider": divider, "detector": detector, "tspc": chain,
          "clockpath": clock_path, "quad": quadrature}
ROWS = {"oscillator": oscillator_misses, "bands": band_misses, "divider": divider_misses}


def job(corner, block):
    folder = RUNS / corner.name / block
    try:
        return corner.name, block, BLOCKS[block](corner, folder), ""
    except Exception as error:  # a block that stops working is a result here, not the end of the sweep
        traceback.print_exc()
        return corner.name, block, {}, f"{type(error).__name__}: {error}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CROSSINGS), action="append", help="default: every crossing")
    parser.add_argument("--block", choices=sorted(BLOCKS), action="append", help="default: every block")
    parser.add_argument("--table", type=Path, default=RUNS / "crossings.csv")
    arguments = parser.parse_args()
    corners = [CROSSINGS[name] for name in arguments.corner or CROSSINGS]
    blocks = arguments.block or list(BLOCKS)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda pair: job(*pair), [(corner, block) for corner in corners for block in blocks]))

    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    missed = {(name, block): ROWS[block](figures) for name, block, figures, error in results
              if block in ROWS and not error}
    with open(arguments.table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "block", "figure", "value", "error"])
        for name, block, figures, error in results:
            for figure, value in figures.items():
                writer.writerow([name, block, figure, f"{value:.6g}", ""])
            if error:
                writer.writerow([name, block, "", "", error])
            for miss in missed.get((name, block), []):
                writer.writerow([name, block, "miss", "", miss])
    for name, block, figures, error in results:
        shown = ", ".join(f"{figure} = {value:.4g}" for figure, value in figures.items())
        print(f"{name} {block}: {shown or 'failed: ' + error}")
        for miss in missed.get((name, block), []):
            print(f"{name} {block}: missed, {miss}")
    failed = [f"{name} {block}" for name, block, _, error in results if error]
    if failed:
        sys.exit(f"crossings: no result for {', '.join(failed)}")
    missing = [f"{name} {block}" for (name, block), misses in missed.items() if misses]
    if missing:
        sys.exit(f"crossings: missed at {', '.join(missing)}")


if __name__ == "__main__":
    main()
