"""Install the Python packages that the project imports, where they are missing."""

import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IMPORTS = {"numpy": "numpy", "scipy": "scipy", "matplotlib": "matplotlib", "pytest": "pytest", "cocotb": "cocotb",
           "klayout": "klayout"}


def main():
    wanted = [line.strip() for line in (ROOT / "requirements.txt").read_text().splitlines() if line.strip()]
    missing = [name for name in wanted if importlib.util.find_spec(IMPORTS.get(name, name)) is None]
    if missing:
        subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", *missing], check=True)
    for tool in ("ngspice", "xschem", "magic", "iverilog", "signoff"):
        if subprocess.run(["sh", "-c", f"command -v {tool}"], capture_output=True).returncode != 0:
            sys.exit(f"setup: {tool} is not on PATH")


if __name__ == "__main__":
    main()
