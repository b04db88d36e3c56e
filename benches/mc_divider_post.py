#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mc_divider_post.py  Divide-by-four check of one mismatch sample
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lo24.measure import (MeasureError, crossings, cycles_per_period, divided_correctly,  # noqa: E402
                          phase_against_deg, quadrature_skew_deg, source_division, swing_pp)
from lo24.waves import WaveformError, read_wrdata  # noqa: E402

MODULUS = 4
RATIO_TOLERANCE = 0.0025
MIN_SWING = 0.300
SETTLE = 2e-9


def fail(message):
    print(f"mc_divider_post: {message}", file=sys.stderr)
    sys.exit(1)


# ==============================================================================
# Waveforms
# ==============================================================================

def load(folder):
    waves = read_wrdata(folder / "mc_divider.txt")
    time = waves.time
    clock = waves.diff("v(src_p)", "v(src_n)")
    divided = waves.diff("v(div_p)", "v(div_n)")
    if time[-1] - time[0] < 2 * SETTLE:
        raise WaveformError(f"run covers {(time[-1] - time[0]) * 1e9:.2f} ns, too short to judge")
    return waves, time, clock, divided


# ==============================================================================
# Judgement
# ==============================================================================
# The clock is the source ahead of the 39 Ohm resistors. A divided output that
# is flat or has no whole cycle is a sample that fails, not a broken run, so
# only the source must be readable here.

def judge(time, clock, divided):
    start = time[0] + SETTLE
    try:
        ratio, _, every_cycle = source_division(time, clock, divided, MODULUS, start=start)
    except MeasureError as error:
        raise WaveformError(f"{error} (src_p, src_n)") from error

    try:
        swing = swing_pp(time, divided, start=start)
    except MeasureError:
        window = divided[time >= start]
        return 0, float(window.max() - window.min()), 0.0
    if not math.isfinite(ratio):
        return 0, swing, 0.0

    exact = abs(ratio / MODULUS - 1) <= RATIO_TOLERANCE
    divides = int(every_cycle and exact and swing >= MIN_SWING)
    return divides, swing, ratio


def quadrature(time, divided, quad, divides):
    """Q against I, signed error from 90 degrees; a sample that does not divide has none."""
    if not divides:
        return float("nan")
    try:
        return quadrature_skew_deg(phase_against_deg(time, quad, divided, start=time[0] + SETTLE))
    except MeasureError:
        return float("nan")


def lock_time(time, clock, divided):
    """End of the last cycle that did not span four clock cycles, from 0.5 ns on."""
    try:
        cycles = cycles_per_period(time, clock, divided, start=0.5e-9)
        edges = crossings(time, divided, start=0.5e-9)
    except MeasureError:
        return float("nan")
    wrong = [index for index, ok in enumerate(divided_correctly(cycles, MODULUS)) if not ok]
    return float(edges[wrong[-1] + 1]) if wrong else float(edges[0])


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves, time, clock, divided = load(folder)
        divides, swing, ratio = judge(time, clock, divided)
        iq_skew = quadrature(time, divided, waves.diff("v(divq_p)", "v(divq_n)"), divides)
    except WaveformError as error:
        fail(str(error))
    print(f"divides = {divides}")
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"ratio = {ratio:.4f}")
    print(f"lock_ns = {lock_time(time, clock, divided) * 1e9:.3f}")
    for name, value in (("iq_skew_deg", iq_skew), ("iq_error_deg", abs(iq_skew))):
        print(f"{name} = {value:.3f}" if math.isfinite(value) else f"{name} = nan")


if __name__ == "__main__":
    main()
