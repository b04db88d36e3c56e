#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bandswitch_post.py  Settling, tank swing and bank nodes after a band change
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lo24 import measure                           # noqa: E402
from lo24.waves import WaveformError, read_wrdata  # noqa: E402

# The run from band 0 ends in band 1, and the other way round
RUNS = {"up": "bandswitch_from0.txt", "down": "bandswitch_from1.txt"}
T_SWITCH = 2e-9

# Settled means within 0.1% of the frequency over the last 4 ns, taken over
# 32 tank cycles (eight divided cycles)
FINAL = 4e-9
REL_TOL = 1e-3
CYCLES = 32

# A tank outside these bounds has not oscillated as an LC tank at all
PLAUSIBLE_HZ = (15e9, 35e9)


class BandSwitchError(Exception):
    pass


# ==============================================================================
# One direction
# ==============================================================================

def direction(path):
    waves = read_wrdata(path)
    if waves.time[0] > T_SWITCH / 2:
        raise BandSwitchError(f"{path.name}: run starts after the band input moves")
    try:
        figures = measure.band_change(waves.time, waves["v(tank_p)"], waves["v(tank_n)"],
                                      T_SWITCH, FINAL, REL_TOL, CYCLES)
        nodes = [waves["v(xvco.bank_p)"], waves["v(xvco.bank_n)"]]
        figures["bank_min"] = measure.lowest(waves.time, nodes, start=T_SWITCH)
        figures["bank_max"] = -measure.lowest(waves.time, [-node for node in nodes], start=T_SWITCH)
    except measure.MeasureError as error:
        raise BandSwitchError(f"{path.name}: {error}") from error
    if not PLAUSIBLE_HZ[0] < figures["hertz"] < PLAUSIBLE_HZ[1]:
        raise BandSwitchError(f"{path.name}: final frequency {figures['hertz'] / 1e9:.3f} GHz is not a 24 GHz tank")
    figures["length"] = waves.time[-1] - T_SWITCH
    return figures


# ==============================================================================
# Figures
# ==============================================================================

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runs = {name: direction(folder / file) for name, file in RUNS.items()}
    except (WaveformError, BandSwitchError) as error:
        sys.exit(f"bandswitch_post: {error}")

    print(f"run_after_switch_ns = {min(run['length'] for run in runs.values()) * 1e9:.1f}")
    for name, run in runs.items():
        print(f"f_{name}_ghz = {run['hertz'] / 1e9:.4f}")
        settle = "nan" if run["settle"] is None else f"{run['settle'] * 1e9:.3f}"
        print(f"settle_{name}_ns = {settle}")
        print(f"tank_amp_{name}_v = {run['amplitude']:.4f}")
    print(f"tank_amp_min_v = {min(run['amplitude'] for run in runs.values()):.4f}")
    print(f"bank_min_v = {min(run['bank_min'] for run in runs.values()):.4f}")
    print(f"bank_max_v = {max(run['bank_max'] for run in runs.values()):.4f}")
    if any(run["settle"] is None for run in runs.values()):
        print("# a run had not settled before its final stretch")
        print("settle_ns = nan")
    else:
        print(f"settle_ns = {max(run['settle'] for run in runs.values()) * 1e9:.3f}")


if __name__ == "__main__":
    main()
