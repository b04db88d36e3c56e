#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# typical.py  Every bench of the whole LO at the typical corner
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["tune", "chain", "startup", "stress", "powerdown", "wake", "bandswitch", "mc_divider", "phasenoise"]


def main():
    command = ["signoff", "sim", "signoff/lo24.toml", *BENCHES, "--corner", "tt", "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT)
    tables = sorted((ROOT / "build/signoff").glob("lo24.sim.*/spec/table.md"), key=lambda path: path.stat().st_mtime)
    if not tables:
        sys.exit("typical: signoff sim wrote no table")
    print("\nAt tt (2.5 V, 27 C), divider stages extracted and the other blocks schematic; not a sign-off.\n")
    print(tables[-1].read_text())
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
