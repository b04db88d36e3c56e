#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lo24_driver_post.py  Ratio, swing and current of the output driver
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lo24.measure import MeasureError, source_division, swing_pp, time_average  # noqa: E402
from lo24.waves import WaveformError, read_wrdata                              # noqa: E402

# The driver repeats its input, so each output cycle spans one source cycle
MODULUS = 1

# The coupling capacitors start charged from the operating point, so half a
# nanosecond covers the settling of the input and the figures come from the
# rest of the run.
SETTLE = 0.5e-9


def fail(message):
    print(f"lo24_driver_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = read_wrdata(folder / "driver.txt")
        time = waves.time
        if time[-1] - time[0] < 3 * SETTLE:
            raise WaveformError(f"run covers {(time[-1] - time[0]) * 1e9:.2f} ns, too short to judge")
        start = time[0] + SETTLE
        source = waves.diff("v(src_p)", "v(src_n)")
        output = waves.diff("v(div_p)", "v(div_n)")
        supply = waves["i(vdut)"]
        try:
            ratio, _, every_cycle = source_division(time, source, output, MODULUS, start=start)
        except MeasureError as error:
            raise WaveformError(f"{error} (src_p, src_n)") from error
        try:
            swing = swing_pp(time, output, start=start)
        except MeasureError:
            window = output[time >= start]
            swing = float(window.max() - window.min())
        # the source delivers current into vdut, so the driver draws -i
        current = -time_average(time, supply, start=start)
        tail = time_average(time, waves["v(xdut.tail)"], start=start)
        base = time_average(time, waves["v(xdut.vb)"], start=start)
        bias = time_average(time, waves["v(vbn)"], start=start)
    except (WaveformError, MeasureError) as error:
        fail(str(error))

    print(f"ratio = {ratio:.4f}" if math.isfinite(ratio) else "ratio = nan")
    print(f"every_cycle = {int(every_cycle)}")
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"idd_ma = {current * 1e3:.3f}")
    print(f"tail_v = {tail:.3f}")
    print(f"vb_v = {base:.3f}")
    print(f"vbn_v = {bias:.3f}")


if __name__ == "__main__":
    main()
