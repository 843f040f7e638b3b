"""Coarse band overlap, with the divider as the tank load.

The overlap of bands k and k + 1 is f(k, 511) - f(k + 1, 0), taken as a share of the wider of the two bands'
spans from fine code 0 to 511. overlap_pct is the smallest over the 15 pairs.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.blocks import osc  # noqa: E402
from konquad import spice  # noqa: E402

# Overlap is a difference of neighbouring bands, so the common offset of a short settle cancels. After 1.5 ns
# the band ends read about 5 MHz (0.15 %) below the osc bench, and the overlap differs from 2 ns runs by 0.3 points.
SETTLE = 1.5e-9
MEASURE = 1.5e-9
LEAST_CYCLES = 5


def sweep(corner, folder, cells=None, settle=SETTLE, measure=MEASURE, sessions=osc.PARALLEL):
    """Band ends as two arrays of Hz (fine code 0, fine code 511), band 0 first."""
    points = [(band, code, 0) for band in range(osc.BANDS) for code in (0, osc.FINE_MAX)]
    results = osc.run_sessions(points, cells, corner, folder, settle=settle, measure=measure, sessions=sessions)
    short = [point for point, result in zip(points, results) if result["cycles"] < LEAST_CYCLES]
    if short:
        band, code, _ = short[0]
        raise spice.SimulationError(f"band {band} at fine code {code} oscillated for too few cycles to time")
    frequencies = np.array([result["freq_hz"] for result in results]).reshape(osc.BANDS, 2)
    return frequencies[:, 0], frequencies[:, 1]


def figures(low, high):
    """The smallest overlap and its pair's lower band, the largest band step and the narrowest span."""
    overlaps = osc.band_overlaps(low, high)
    worst = int(np.argmin(overlaps))
    return {
        "overlap_pct": overlaps[worst],
        "worst_pair_low_band": worst,
        "band_step_max_mhz": np.max(np.diff(low)) / 1e6,
        "span_min_mhz": np.min(np.asarray(high) - np.asarray(low)) / 1e6,
    }


def main():
    corner = spice.corner_from_environment("tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", f"/tmp/konquad-run/bands/{corner.name}"))
    for name, value in figures(*sweep(corner, folder)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
