"""signoff run, whole, on each configuration in signoff/, then the pending list."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    configurations = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not configurations:
        sys.exit("signoff_all: signoff/ holds no configuration")
    failed = []
    for path in configurations:
        name = path.relative_to(ROOT)
        print(f"signoff run {name}", flush=True)
        if subprocess.run(["signoff", "run", str(name)], cwd=ROOT).returncode != 0:
            failed.append(str(name))
    print("\nsignoff/pending:", flush=True)
    print((ROOT / "signoff" / "pending").read_text(), flush=True)
    if failed:
        sys.exit(f"signoff_all: {', '.join(failed)} ended SIGNOFF FAIL or ERROR")


if __name__ == "__main__":
    main()
