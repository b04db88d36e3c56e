#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tune_post.py  Range ends, tank swing and stress of the tune runs
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lo24 import measure, tuning              # noqa: E402
from lo24.waves import WaveformError, read_wrdata  # noqa: E402

POINTS = {(0, 0.5): "tune_b0_v0.5.txt", (0, 2.0): "tune_b0_v2.0.txt",
          (1, 0.5): "tune_b1_v0.5.txt", (1, 2.0): "tune_b1_v2.0.txt"}

# Every figure is taken over the last nanosecond, after the seed has settled.
WINDOW = 1e-9

# A tank outside these bounds has not oscillated as an LC tank at all.
PLAUSIBLE_HZ = (15e9, 35e9)
SMALLEST_SWING = 0.05


class TuneError(Exception):
    pass


# ==============================================================================
# One range end
# ==============================================================================

def range_end(path):
    waves = read_wrdata(path)
    start = waves.time[-1] - WINDOW
    if waves.time[0] > start - WINDOW:
        raise TuneError(f"{path.name}: run is shorter than twice the window")
    keep = waves.time >= start

    hertz = measure.frequency(waves.time, waves.diff("v(tank_p)", "v(tank_n)"), start=start)
    if not PLAUSIBLE_HZ[0] < hertz < PLAUSIBLE_HZ[1]:
        raise TuneError(f"{path.name}: tank frequency {hertz / 1e9:.3f} GHz is not a 24 GHz tank")

    swings = [np.ptp(waves[f"v(tank_{side})"][keep]) / 2 for side in "pn"]
    if min(swings) < SMALLEST_SWING:
        raise TuneError(f"{path.name}: tank swing {min(swings) * 1e3:.1f} mV, the VCO did not oscillate")

    # Tuning varactors sit between gate and vsd, the fixed ones between gate
    # and ground, and both have their bulk on ground.
    vsd = waves["v(xvco.vsd)"][keep]
    gates = [waves[f"v(xvco.gate_{side})"][keep] for side in "pn"]
    oxide = max(max(np.abs(gate - vsd).max(), np.abs(gate).max()) for gate in gates)

    # ie flows into the emitter, so the follower's own current is -ie. The
    # pin pair is xqf and the div1 pair xqfd.
    followers = [-waves[f"@q.xbuffer.{name}_{side}.qnpn13g2[ie]"][keep] for name in ("xqf", "xqfd") for side in "pn"]

    # The tail's collector rides on the core emitters, its base on vbt. Each
    # core collector is its own tank side, its base the cross-coupled node.
    tail_vcb = waves.diff("v(xvco.tail)", "v(vbt)")
    core_vbc = max(float((waves[f"v(xvco.base_{side})"] - waves[f"v(tank_{side})"])[keep].max()) for side in "pn")

    vco = waves.diff("v(vco_p)", "v(vco_n)")
    return {"hertz": hertz, "swing_min": min(swings), "swing_max": max(swings),
            "gate_peak": max(gate.max() for gate in gates), "oxide": oxide,
            "follower_min": min(current.min() for current in followers),
            "vco_pp": measure.swing_pp(waves.time, vco, start=start),
            "tail_vcb_mean": measure.time_average(waves.time, tail_vcb, start=start),
            "tail_vcb_min": float(tail_vcb[keep].min()),
            "core_vbc_max": core_vbc}


def checked_end(path):
    try:
        return range_end(path)
    except measure.MeasureError as error:
        raise TuneError(f"{path.name}: {error}") from error


# ==============================================================================
# Figures
# ==============================================================================

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ends = {point: checked_end(folder / name) for point, name in POINTS.items()}
        ranges = {band: tuple(sorted(ends[(band, tune)]["hertz"] for tune in (0.5, 2.0))) for band in tuning.BANDS}
        covered = tuning.coverage(ranges)
    except (WaveformError, measure.MeasureError, tuning.TuningError, TuneError) as error:
        sys.exit(f"tune_post: {error}")

    for (band, tune), end in ends.items():
        print(f"f_b{band}_v{tune * 10:02.0f}_ghz = {end['hertz'] / 1e9:.4f}")
    print(f"f_low_ghz = {covered['f_low'] / 1e9:.4f}")
    print(f"f_high_ghz = {covered['f_high'] / 1e9:.4f}")
    print(f"overlap_mhz = {covered['overlap'] / 1e6:.1f}")
    print(f"tank_amp_min_v = {min(end['swing_min'] for end in ends.values()):.4f}")
    print(f"tank_amp_max_v = {max(end['swing_max'] for end in ends.values()):.4f}")
    print(f"vg_peak_v = {max(end['gate_peak'] for end in ends.values()):.4f}")
    print(f"oxide_peak_v = {max(end['oxide'] for end in ends.values()):.4f}")
    print(f"buffer_imin_ma = {min(end['follower_min'] for end in ends.values()) * 1e3:.4f}")
    print(f"tail_vcb_mean_v = {min(end['tail_vcb_mean'] for end in ends.values()):.4f}")
    print(f"tail_vcb_min_v = {min(end['tail_vcb_min'] for end in ends.values()):.4f}")
    print(f"core_vbc_max_v = {max(end['core_vbc_max'] for end in ends.values()):.4f}")
    print(f"vco_swing_min_mv = {min(end['vco_pp'] for end in ends.values()) * 1e3:.1f}")


if __name__ == "__main__":
    main()
