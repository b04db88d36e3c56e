#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_post.py  Settling time and seed phase of the wake-up runs
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lo24 import measure                           # noqa: E402
from lo24.waves import WaveformError, read_wrdata  # noqa: E402

T_ENABLE = 0.3e-9
WINDOW = 3e-9
T_PHASE = 10e-9

# Settled means the divided frequency within 0.1% of the separately settled
# run, over 8 divided cycles, and every cycle at 90% of its settled swing
REL_TOL = 1e-3
CYCLES = 8
SWING_SHARE = 0.9
SWING_FLOOR = 0.3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        reference = read_wrdata(folder / "reference.txt")
        start = reference.time[-1] - WINDOW
        ref_div = reference.diff("v(div_p)", "v(div_n)")
        f_div = measure.frequency(reference.time, ref_div, start=start)
        full_swing = max(SWING_FLOOR, SWING_SHARE * measure.swing_pp(reference.time, ref_div, start=start))

        # Settling from the +1 mV run, which lasts past the limit; the
        # phase of both runs at one instant, to show that the seed sets it
        phases, seeds = {}, {}
        for name in ("plus", "minus"):
            waves = read_wrdata(folder / f"{name}.txt")
            tank = waves.diff("v(xlo.tank_p)", "v(xlo.tank_n)")
            if name == "plus":
                div = waves.diff("v(div_p)", "v(div_n)")
                settle = measure.settle_time(waves.time, div, f_div, REL_TOL, full_swing, start=T_ENABLE, window=CYCLES)
            f_tank = measure.frequency(waves.time, tank, start=T_PHASE - 1e-9, stop=T_PHASE)
            phases[name] = measure.phase_deg(waves.time, tank, f_tank, T_PHASE)
            just_after = (waves.time > T_ENABLE) & (waves.time < T_ENABLE + 45e-12)
            seeds[name] = float(tank[just_after][np.argmax(np.abs(tank[just_after]))]) * 1e3
    except (WaveformError, measure.MeasureError) as error:
        sys.exit(f"startup_post: {error}")

    print(f"f_div_settled_ghz = {f_div / 1e9:.5f}")
    print(f"full_swing_mv = {full_swing * 1e3:.1f}")
    for name in ("plus", "minus"):
        print(f"seed_{name}_mv = {seeds[name]:.3f}")
    if settle is None:
        print("# the wake-up run had not settled by its end")
        print("settle_ns = nan")
    else:
        print(f"settle_ns = {settle * 1e9:.3f}")
    apart = measure.phase_apart_deg(phases["plus"], phases["minus"])
    print(f"vco_phase_apart_deg = {apart:.1f}")
    print(f"phases_opposite = {int(apart > 150)}")


if __name__ == "__main__":
    main()
