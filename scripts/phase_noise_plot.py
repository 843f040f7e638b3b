"""Phase noise at ck0 by source at tt, from the jitter bench's model estimate, as doc/phase_noise_tt.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from scipy.signal import welch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import jitter  # noqa: E402
from konquad import spice  # noqa: E402
from model import noise  # noqa: E402

CK0 = 2e9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="/tmp/konquad-run/phase_noise")
    parser.add_argument("--image", default=str(ROOT / "doc" / "phase_noise_tt.png"))
    arguments = parser.parse_args()
    figures, grid, spectra, run, white, flicker = jitter.estimate(spice.CORNERS["tt"], Path(arguments.folder))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=120)
    axes.semilogx(grid, noise.phase_noise_dbc(grid, noise.free_running_psd(grid, white, flicker), CK0), color="0.6",
                  lw=1, ls="--", label="oscillator free-running")
    for name, psd in spectra.items():
        axes.semilogx(grid, noise.phase_noise_dbc(grid, psd, CK0), lw=1, label=name)
    frequency, psd = welch(run["output"], fs=1 / run["period"], window="hann", nperseg=jitter.SEGMENT,
                           detrend="linear")
    keep = frequency >= jitter.LOW
    axes.semilogx(frequency[keep], noise.phase_noise_dbc(frequency[keep], psd[keep], CK0), color="k", lw=0.6,
                  alpha=0.7, label="noisy tracking run")
    axes.axvspan(jitter.LOW, jitter.HIGH, color="tab:green", alpha=0.06)
    axes.set_xlim(jitter.LOW, grid[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset from 2 GHz (Hz)")
    axes.set_ylabel("L(f) at ck0 (dBc/Hz)")
    axes.set_title(f"ck0 phase noise at tt, model estimate from simulated sensitivities and device noise\n"
                   f"rj {figures['rj_ps']:.2f} ps rms (10 kHz to 40 MHz), tracking bandwidth "
                   f"{figures['bandwidth_mhz']:.1f} MHz", fontsize=8)
    axes.grid(True, which="both", lw=0.3, alpha=0.5)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(arguments.image)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
