#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lo24_buffer_post.py  Swing, follower current and div1 ratio of the buffer
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lo24.measure import MeasureError, source_division, swing_pp, time_average  # noqa: E402
from lo24.waves import WaveformError, read_wrdata                              # noqa: E402

MODULUS = 2

# Clock rectification in div1 pulls its replica line vrep1 down by about
# 30 mV over the first 3 ns, and the follower's smallest current rises by
# 0.3 mA with it, so only the last 1.5 ns of the run is judged.
SETTLE = 2.5e-9


def fail(message):
    print(f"lo24_buffer_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = read_wrdata(folder / "buffer.txt")
        time = waves.time
        if time[-1] - time[0] < 1.5 * SETTLE:
            raise WaveformError(f"run covers {(time[-1] - time[0]) * 1e9:.2f} ns, too short to judge")
        start = time[0] + SETTLE
        keep = time >= start
        source = waves.diff("v(src_p)", "v(src_n)")
        vco = waves.diff("v(vco_p)", "v(vco_n)")
        clock = waves.diff("v(clk_p)", "v(clk_n)")
        half = waves.diff("v(half_p)", "v(half_n)")

        # ie flows into the emitter, so the follower's own current is -ie. The
        # pin pair is xqf and the div1 pair xqfd.
        pins = [-waves[f"@q.xdut.xqf_{side}.qnpn13g2[ie]"][keep] for side in "pn"]
        clocks = [-waves[f"@q.xdut.xqfd_{side}.qnpn13g2[ie]"][keep] for side in "pn"]
        pin_min = min(float(current.min()) for current in pins)
        clock_min = min(float(current.min()) for current in clocks)
        follower_mean = min(time_average(time[keep], current) for current in pins + clocks)

        swing = swing_pp(time, vco, start=start)
        clock_swing = swing_pp(time, clock, start=start)
        level = time_average(time, (waves["v(vco_p)"] + waves["v(vco_n)"]) / 2, start=start)
        try:
            ratio, _, every_cycle = source_division(time, source, half, MODULUS, start=start)
        except MeasureError as error:
            raise WaveformError(f"{error} (src_p, src_n)") from error

        # the source delivers current into vdut, so the buffer draws -i
        current = -time_average(time, waves["i(vdut)"], start=start)
    except (WaveformError, MeasureError) as error:
        fail(str(error))

    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"vco_level_v = {level:.4f}")
    print(f"clk_swing_mv = {clock_swing * 1e3:.1f}")
    print(f"imin_ma = {min(pin_min, clock_min) * 1e3:.4f}")
    print(f"pin_imin_ma = {pin_min * 1e3:.4f}")
    print(f"div1_imin_ma = {clock_min * 1e3:.4f}")
    print(f"imean_ma = {follower_mean * 1e3:.3f}")
    print(f"div1_ratio = {ratio:.4f}" if math.isfinite(ratio) else "div1_ratio = nan")
    print(f"every_cycle = {int(every_cycle)}")
    print(f"idd_ma = {current * 1e3:.3f}")


if __name__ == "__main__":
    main()
