#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# char_npn.py  fT against collector current of npn13G2
# ------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "char" / "npn_ft.spice"
OSDI = ["psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"]
BIAS = re.compile(r"^bias\s+(\S+)\s+(\S+)\s*$")
TRANSIT = re.compile(r"^transit\s+(\S+)\s+(\S+)\s*$")


def fail(message):
    print(f"char_npn: {message}", file=sys.stderr)
    sys.exit(1)


# ==============================================================================
# Deck and run
# ==============================================================================

def write_run(out, kit, vce, temp):
    models = Path(kit) / "libs.tech" / "ngspice" / "models"
    header = [
        "* npn13G2 transit frequency",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".temp {temp}",
        f".param vce={vce}",
    ]
    body = DECK.read_text().splitlines()[1:]
    (out / "run.sp").write_text("\n".join(header + body) + "\n")

    osdi = Path(kit) / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    (out / ".spiceinit").write_text("\n".join(init) + "\n")


def run(out):
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True,
                              text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"ngspice did not run: {error}")
    (out / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}, see {out / 'run.log'}")
    return done.stdout


# ==============================================================================
# Parse
# ==============================================================================

def parse(text):
    current, transit = {}, {}
    for line in text.splitlines():
        for pattern, table in ((BIAS, current), (TRANSIT, transit)):
            found = pattern.match(line.strip())
            if found:
                try:
                    table[round(float(found.group(1)), 4)] = float(found.group(2))
                except ValueError:
                    fail(f"garbled line from ngspice: {line.strip()}")
    points = sorted((current[vbe], transit[vbe], vbe) for vbe in current if vbe in transit)
    if len(points) < 5:
        fail(f"ngspice printed {len(points)} sweep points, at least 5 are needed")
    if any(not (ic > 0 and ft > 0) for ic, ft, _ in points):
        fail("a sweep point has a collector current or fT that is not positive")
    return points


def main():
    parser = argparse.ArgumentParser(description="fT against collector current of npn13G2")
    parser.add_argument("--out", default="build/char", help="run folder")
    parser.add_argument("--vce", type=float, default=1.2, help="collector-emitter voltage (V)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature (C)")
    args = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (kit / "libs.tech").is_dir():
        fail(f"no IHP SG13G2 kit under {kit}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    write_run(out, kit, args.vce, args.temp)
    points = parse(run(out))

    print(f"npn13G2 Nx=1, tt, Vce {args.vce:.2f} V, {args.temp:.0f} C")
    print(f"{'Vbe (V)':>8} {'Ic (mA)':>9} {'fT (GHz)':>9}")
    for ic, ft, vbe in points:
        print(f"{vbe:8.3f} {ic * 1e3:9.3f} {ft / 1e9:9.1f}")
    ic, ft, vbe = max(points, key=lambda point: point[1])
    print(f"peak_ft_ghz = {ft / 1e9:.1f}")
    print(f"peak_ft_ma = {ic * 1e3:.2f}")


if __name__ == "__main__":
    main()
