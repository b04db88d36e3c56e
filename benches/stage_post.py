#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stage_post.py  Ratio, swing and current of one divider stage
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lo24.measure import MeasureError, source_division, swing_pp, time_average  # noqa: E402
from lo24.waves import WaveformError, read_wrdata                              # noqa: E402

MODULUS = 2

# The stage starts from a set slave, so half a nanosecond covers its settling
# at the top input frequency; the figures come from the rest of the run.
SETTLE = 0.5e-9

# A stage with a quadrature output has its master followers on the Q ports
MASTERS = (("v(xdut.mout_p)", "v(xdut.mout_n)"), ("v(qout_p)", "v(qout_n)"))


def fail(message):
    print(f"stage_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = read_wrdata(folder / "stage.txt")
        time = waves.time
        if time[-1] - time[0] < 3 * SETTLE:
            raise WaveformError(f"run covers {(time[-1] - time[0]) * 1e9:.2f} ns, too short to judge")
        start = time[0] + SETTLE
        source = waves.diff("v(src_p)", "v(src_n)")
        slave = waves.diff("v(out_p)", "v(out_n)")
        pairs = [pair for pair in MASTERS if all(name in waves.vectors for name in pair)]
        if not pairs:
            raise WaveformError("no master output pair (xdut.mout or qout) in stage.txt")
        master = waves.diff(*pairs[0])
        supply = waves["i(vdut)"]
        try:
            ratio, _, every_cycle = source_division(time, source, slave, MODULUS, start=start)
        except MeasureError as error:
            raise WaveformError(f"{error} (src_p, src_n)") from error
        swings = {}
        for name, value in (("out", slave), ("master", master)):
            try:
                swings[name] = swing_pp(time, value, start=start)
            except MeasureError:
                window = value[time >= start]
                swings[name] = float(window.max() - window.min())
        # the source delivers current into vdut, so the stage draws -i
        current = -time_average(time, supply, start=start)
    except (WaveformError, MeasureError) as error:
        fail(str(error))

    print(f"ratio = {ratio:.4f}" if math.isfinite(ratio) else "ratio = nan")
    print(f"every_cycle = {int(every_cycle)}")
    print(f"swing_out_mv = {swings['out'] * 1e3:.1f}")
    print(f"swing_master_mv = {swings['master'] * 1e3:.1f}")
    print(f"swing_mv = {min(swings.values()) * 1e3:.1f}")
    print(f"idd_ma = {current * 1e3:.3f}")


if __name__ == "__main__":
    main()
