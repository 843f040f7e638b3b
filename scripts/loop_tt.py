"""The closed loop on transistors at the typical corner, through signoff's own netlist."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    done = subprocess.run(["signoff", "sim", "signoff/konquad.toml", "loop", "--corner", "tt"], cwd=ROOT)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
