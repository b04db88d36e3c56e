#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply_ramp.py  Rise time of the vcc rating from ramp runs
# ------------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
import textwrap
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lo24.bench import BenchError, printed  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
RISES_NS = [10, 20, 25, 30, 35, 40, 50, 60]
VDD = 2.75
BAND = 0
VTUNE = 2.0
LIMITS = ROOT / "signoff/lo24.limits.toml"
FIGURES = ("rise_ns", "oxide_max_v", "oxide_peak_ns", "oxide_final_v", "tank_swing_max_v", "tank_swing_final_v")


class RampError(Exception):
    pass


def oxide_limit():
    try:
        specs = tomllib.loads(LIMITS.read_text())["spec"]
        return float(next(spec["max"] for spec in specs if spec["name"] == "lv_oxide"))
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError, ValueError) as error:
        raise RampError(f"{LIMITS}: no max of row lv_oxide ({error})") from None


# ==============================================================================
# Runs
# ==============================================================================

def sweep(out, cores):
    """One signoff sim a corner, each in its own folder."""
    for corner in CORNERS:
        command = ["signoff", "sim", "signoff/lo24.toml", "supply_ramp", "--corner", corner,
                   "--at", f"vdd={VDD}", "--at", f"band={BAND}", "--at", f"vtune={VTUNE}",
                   "--at", "rise_ns=" + ",".join(str(value) for value in RISES_NS),
                   "--out", str(out / corner), "-j", str(cores)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out / f"{corner}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RampError(f"signoff sim failed at {corner}; see {out / corner}.log")


def read_run(path):
    """Figures that one run of the bench printed."""
    try:
        return printed(path, FIGURES)
    except BenchError as error:
        raise RampError(str(error)) from None


def read_corner(folder, corner):
    """{rise_ns: figures} of one corner, every ramp time present once."""
    runs = {}
    for path in sorted((folder / "spec/supply_ramp").glob("*/command.log")):
        figures = read_run(path)
        rise = round(figures["rise_ns"], 3)
        if rise in runs:
            raise RampError(f"{folder}: two runs of {rise:g} ns")
        runs[rise] = figures
    missing = [rise for rise in RISES_NS if rise not in runs]
    if missing:
        raise RampError(f"{corner}: no run of {', '.join(f'{rise} ns' for rise in missing)} in {folder}")
    return runs


# ==============================================================================
# Rating
# ==============================================================================

def shortest_rise(results, limit):
    """Shortest ramp time from which every longer one holds at every corner, or None."""
    holding = None
    for rise in sorted(RISES_NS, reverse=True):
        if all(results[corner][rise]["oxide_max_v"] <= limit for corner in CORNERS):
            holding = rise
        else:
            break
    return holding


def extracted_cells(out):
    """Cells that the runs simulated as extracted layout, from their netlists."""
    found = set()
    for path in out.glob("*/spec/supply_ramp/*/cells.spice"):
        found.update(re.findall(r"(?m)^\*\s+(\S+), extracted", path.read_text(errors="replace")))
    return sorted(found)


def paragraph(text):
    """Text wrapped at 76 columns, never between a number and its unit."""
    joined = re.sub(r"(\d) (ns|V|kOhm|uA)\b", "\\1\0\\2", text)
    return textwrap.fill(joined, 76, break_on_hyphens=False).replace("\0", " ")


def verdict(results, limit, rating):
    if rating is None:
        return "No ramp time of this grid holds lv_oxide at every corner."
    if rating == min(RISES_NS):
        return f"Every ramp time of this grid holds lv_oxide at every corner, the shortest being {rating} ns."
    shorter = max(rise for rise in RISES_NS if rise < rating)
    failing = [corner for corner in CORNERS if results[corner][shorter]["oxide_max_v"] > limit]
    text = (f"A ramp of {rating} ns or longer holds lv_oxide at every corner, and a ramp of {shorter} ns "
            f"fails it at {', '.join(failing)}.")
    again = [rise for rise in RISES_NS if rise < shorter
             and all(results[corner][rise]["oxide_max_v"] <= limit for corner in CORNERS)]
    if len(again) == 1:
        text += f" The shorter ramp of {again[0]} ns holds at every corner again"
    elif again:
        text += (f" The shorter ramps of {', '.join(str(rise) for rise in again[:-1])} and {again[-1]} ns hold "
                 "at every corner again")
    if again:
        text += ", so the peak does not fall steadily with the ramp time."
    return text


def report(results, limit, rating, path, run, extracted=()):
    names = f"{', '.join(extracted[:-1])} and {extracted[-1]}" if len(extracted) > 1 else "".join(extracted)
    drawn = (f", with {names} simulated as extracted layout with their MOS fingers merged and the other blocks "
             "as schematics") if extracted else ", all blocks as schematics"
    lines = [f"<!-- Generated by scripts/supply_ramp.py (make supply-ramp) on {run}. -->",
             "",
             "# lo24 supply ramp record",
             "",
             paragraph(f"At each corner, with the rails at {VDD} V in place of the corner's own, every rail of "
                       f"the whole LO rises linearly from 0 V to {VDD} V with no initial condition, "
                       "and the reference current into iref rises with them to 100 uA. Enable is tied to the rail "
                       f"through its 1 kOhm, band is {BAND} through its 1 kOhm, and the loop filter holds vtune at "
                       f"{VTUNE} V. Each run is benches/supply_ramp.py under signoff sim{drawn}."),
             "",
             paragraph("The table gives the largest lv oxide voltage of each run in volts, against the "
                       f"{limit} V of row lv_oxide."),
             "",
             "| Corner | " + " | ".join(f"{rise} ns" for rise in RISES_NS) + " |",
             "|---|" + "---|" * len(RISES_NS)]
    for corner in CORNERS:
        cells = [f"{results[corner][rise]['oxide_max_v']:.3f}" for rise in RISES_NS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", paragraph(verdict(results, limit, rating)), "",
              paragraph("The peak time, the settled oxide voltage over the last 2 ns and the differential tank "
                        "swing of each run are listed below."), "",
              "| Corner | Ramp (ns) | Oxide peak at (ns) | Settled oxide (V) | Largest tank swing (V pp) "
              "| Settled tank swing (V pp) |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for rise in RISES_NS:
            figures = results[corner][rise]
            lines.append(f"| {corner} | {rise} | {figures['oxide_peak_ns']:.2f} | {figures['oxide_final_v']:.3f} "
                         f"| {figures['tank_swing_max_v']:.3f} | {figures['tank_swing_final_v']:.3f} |")
    path.write_text("\n".join(lines) + "\n")


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "no commit"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return head + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="lv oxide stress of the whole LO from a vcc ramp at every corner")
    parser.add_argument("--out", default="build/supply_ramp", help="folder for the runs")
    parser.add_argument("--cores", type=int, default=len(RISES_NS))
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    parser.add_argument("--report", default="doc/supply_ramp.md")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    try:
        limit = oxide_limit()
        if not arguments.reuse:
            out.mkdir(parents=True, exist_ok=True)
            (out / "commit").write_text(commit() + "\n")
            sweep(out, arguments.cores)
        if not (out / "commit").is_file():
            raise RampError(f"{out} holds no record of the commit it ran")
        results = {corner: read_corner(out / corner, corner) for corner in CORNERS}
    except RampError as error:
        sys.exit(f"supply_ramp: {error}")
    rating = shortest_rise(results, limit)
    date = datetime.fromtimestamp((out / "commit").stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
    run = f"{date}, commit {(out / 'commit').read_text().strip()}, runs in {arguments.out}"
    report(results, limit, rating, ROOT / arguments.report, run, extracted_cells(out))
    print(f"shortest ramp holding lv_oxide: {rating} ns" if rating else "no ramp of the grid holds lv_oxide")


if __name__ == "__main__":
    main()
