"""Fine steps: the top band across the 15-to-16 segment boundary and at its top code, and one code at 4.0 GHz."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.blocks import osc  # noqa: E402
from konquad import spice  # noqa: E402

TARGET = 4.0e9
TOLERANCE = 1.0e6
SPAN = 8
TOP = osc.BANDS - 1
SEARCH_RUNS = 3
LEAST_CYCLES = 12


class Runs:
    """Runs keyed by (band, code), each made once, two at a time."""

    def __init__(self, corner, folder, cells=None):
        self.corner, self.folder, self.cells = corner, folder, cells
        self.frequencies = {}

    def get(self, points):
        new = sorted({point for point in points if point not in self.frequencies})
        results = osc.run_many([(band, code, 0) for band, code in new], self.cells, self.corner, self.folder,
                               settle=osc.SHORT["settle"])
        for point, result in zip(new, results):
            if result["cycles"] < LEAST_CYCLES:
                raise spice.SimulationError(f"band {point[0]} at fine code {point[1]} oscillated for too few cycles")
            self.frequencies[point] = result["freq_hz"]
        return [self.frequencies[point] for point in points]

    def band(self, band):
        return {code: freq for (number, code), freq in self.frequencies.items() if number == band}


def find_target(runs, target=TARGET):
    """Band and code within TOLERANCE of the target, away from the code ends. Returns (band, code)."""
    # 1/f^2 follows the switched capacitance, so it is close to linear in band and in fine code
    top_low, top_high, bottom = [1 / freq ** 2 for freq in runs.get([(TOP, 0), (TOP, osc.FINE_MAX), (0, 0)])]
    per_code = (top_low - top_high) / osc.FINE_MAX
    per_band = (bottom - top_low) / TOP
    wanted = 1 / target ** 2
    middle = osc.FINE_MAX / 2
    band = int(np.clip(round((bottom - middle * per_code - wanted) / per_band), 0, TOP))
    code = int(round((bottom - band * per_band - wanted) / per_code))

    for _ in range(SEARCH_RUNS):
        if code < SPAN and band > 0:
            band, code = band - 1, code + int(round(per_band / per_code))
        elif code > osc.FINE_MAX - SPAN and band < TOP:
            band, code = band + 1, code - int(round(per_band / per_code))
        code = int(np.clip(code, SPAN, osc.FINE_MAX - SPAN))
        freq, = runs.get([(band, code)])
        if abs(freq - target) <= TOLERANCE:
            return band, code
        code += int(round((1 / freq ** 2 - wanted) / per_code))
    raise spice.SimulationError(f"no code within {TOLERANCE / 1e6:g} MHz of {target / 1e9:g} GHz "
                                f"after {SEARCH_RUNS} runs (last band {band}, code {code})")


def measure(corner, folder, cells=None):
    runs = Runs(corner, folder, cells)
    band, code = find_target(runs)
    runs.get([(TOP, 15), (TOP, 16), (TOP, osc.FINE_MAX - 1), (band, code + 1), (band, code - SPAN),
              (band, code + SPAN)])

    top, middle = runs.band(TOP), runs.band(band)
    top_lsb = (top[osc.FINE_MAX] - top[0]) / osc.FINE_MAX
    boundary, top_code = osc.code_steps(top, [(15, 16), (osc.FINE_MAX - 1, osc.FINE_MAX)])
    target_step, span = osc.code_steps(middle, [(code, code + 1), (code - SPAN, code + SPAN)])
    _, largest = osc.largest_step([boundary, top_code, target_step])
    return {
        "step_khz": largest / 1e3,
        "boundary_step_khz": boundary / 1e3,
        "top_step_khz": top_code / 1e3,
        "target_step_khz": target_step / 1e3,
        "lsb_khz": span / (2 * SPAN) / 1e3,
        "top_lsb_khz": top_lsb / 1e3,
        "unit_ratio": osc.unit_ratio(boundary, top_lsb),
        "target_band": band,
        "target_code": code,
        "target_ghz": middle[code] / 1e9,
        "runs": len(runs.frequencies),
    }


def main():
    corner = spice.corner_from_environment("tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", f"/tmp/konquad-run/fine/{corner.name}"))
    for name, value in measure(corner, folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
