#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_post.py  Settling time and seed phase of the wake-up runs
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lo24 import loop_filter, measure              # noqa: E402
from lo24.waves import WaveformError, read_wrdata  # noqa: E402

T_ENABLE = 0.3e-9
T_PHASE = 8e-9
MODULUS = 4

# Settled means the divided frequency within 0.1% of the settled frequency,
# over 8 divided cycles, and every cycle at 90% of its settled swing
REL_TOL = 1e-3
CYCLES = 8
SWING_SHARE = 0.9
SWING_FLOOR = 0.3

# The settled frequency is the last 3 ns of the wake-up run itself. It counts
# only if that window reads within a tenth of the tolerance of the same window
# 10 ns earlier and divides the VCO by four, so a run still drifting at its
# end, or one that woke into a wrong state, is never judged against itself.
WINDOW = 3e-9
DRIFT_SPAN = 10e-9
DRIFT_TOL = 1e-4

# The tank of each run must have grown to half the settled swing by T_PHASE
GROWN_SHARE = 0.5

# The held tuning node is read over the 1 ns before 40 ns after enable, which
# averages out the ripple that the varactors put on the pin, against its mean
# over the sleep before enable.
T_HELD = 40e-9
HELD_WINDOW = 1e-9


def fail(message):
    print(f"startup_post: {message}", file=sys.stderr)
    sys.exit(1)


# ==============================================================================
# Settled reference
# ==============================================================================

def reference(waves):
    """Divided frequency, full swing and drift at the end of the wake-up run."""
    time = waves.time
    end = time[-1]
    if end < 40e-9 + T_ENABLE:
        raise WaveformError(f"{waves.path}: the run ends at {end * 1e9:.2f} ns, before the 40 ns limit")
    divided = waves.diff("v(div_p)", "v(div_n)")
    vco = waves.diff("v(vco_p)", "v(vco_n)")
    start = end - WINDOW
    f_div = measure.frequency(time, divided, start=start)
    f_early = measure.frequency(time, divided, start=start - DRIFT_SPAN, stop=end - DRIFT_SPAN)
    swing = measure.swing_pp(time, divided, start=start)
    return {
        "f_div": f_div,
        "drift": f_div / f_early - 1,
        "ratio": measure.ratio(time, vco, divided, start=start),
        "divides": measure.divides(time, vco, divided, MODULUS, start=start),
        "full_swing": max(SWING_FLOOR, SWING_SHARE * swing),
    }


# ==============================================================================
# Seed and phase
# ==============================================================================

def seed_and_phase(waves, settled_tank_pp):
    """Tank seed just after enable and VCO phase at T_PHASE, or None if not grown."""
    time = waves.time
    tank = waves.diff("v(xlo.tank_p)", "v(xlo.tank_n)")
    just_after = (time > T_ENABLE) & (time < T_ENABLE + 45e-12)
    seed = float(tank[just_after][np.argmax(np.abs(tank[just_after]))])
    last = (time >= T_PHASE - 1e-9) & (time <= T_PHASE)
    if np.ptp(tank[last]) < GROWN_SHARE * settled_tank_pp:
        return seed, None
    f_tank = measure.frequency(time, tank, start=T_PHASE - 1e-9, stop=T_PHASE)
    return seed, measure.phase_deg(time, tank, f_tank, T_PHASE)


# ==============================================================================
# Held tuning node
# ==============================================================================

def filter_capacitors(path=loop_filter.DECK):
    """Capacitance of the loop filter's pin and zero, in farads, from its deck."""
    network = loop_filter.elements(path)
    return network["cpin"], network["czero"]


def held_shift(waves, capacitors):
    """Move of the loop filter's pin and the charge it stored, 40 ns after enable."""
    c_pin, c_zero = capacitors
    return loop_filter.held(waves, {"cpin": c_pin, "czero": c_zero}, T_ENABLE, T_ENABLE + T_HELD, HELD_WINDOW)


# ==============================================================================
# Supply
# ==============================================================================

def supply(waves):
    """Largest supply current after enable and the running current at the end, in amperes."""
    time = waves.time
    drawn = -waves["i(vcc)"]
    after = drawn[time > T_ENABLE]
    if len(after) == 0:
        raise WaveformError(f"{waves.path}: no samples after enable")
    return float(after.max()), measure.time_average(time, drawn, start=time[-1] - WINDOW)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        plus = read_wrdata(folder / "plus.txt")
        minus = read_wrdata(folder / "minus.txt")
        if minus.time[-1] < T_PHASE + 0.5e-9:
            raise WaveformError(f"{minus.path}: the run ends at {minus.time[-1] * 1e9:.2f} ns, before the phase is read")
        try:
            settled = reference(plus)
            tank = plus.diff("v(xlo.tank_p)", "v(xlo.tank_n)")
            settled_tank_pp = measure.swing_pp(plus.time, tank, start=plus.time[-1] - WINDOW)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"the wake-up run has no settled oscillation at its end: {error}") from error

        divided = plus.diff("v(div_p)", "v(div_n)")
        settle = measure.settle_time(plus.time, divided, settled["f_div"], REL_TOL, settled["full_swing"],
                                     start=T_ENABLE, window=CYCLES)
        shift, charge = held_shift(plus, filter_capacitors())
        inrush, running = supply(plus)
        seeds, phases = {}, {}
        for name, waves in (("plus", plus), ("minus", minus)):
            seeds[name], phases[name] = seed_and_phase(waves, settled_tank_pp)
    except (WaveformError, measure.MeasureError) as error:
        fail(str(error))

    print(f"f_div_settled_ghz = {settled['f_div'] / 1e9:.5f}")
    print(f"settled_drift_pct = {settled['drift'] * 1e2:.4f}")
    print(f"settled_ratio = {settled['ratio']:.4f}")
    print(f"full_swing_mv = {settled['full_swing'] * 1e3:.1f}")
    for name in ("plus", "minus"):
        print(f"seed_{name}_mv = {seeds[name] * 1e3:.3f}")
    print(f"vtune_shift_mv = {shift * 1e3:.3f}")
    print(f"vtune_shift_abs_mv = {abs(shift) * 1e3:.3f}")
    print(f"wake_charge_fc = {charge * 1e15:.1f}")
    print(f"inrush_ma = {inrush * 1e3:.2f}")
    print(f"running_ma = {running * 1e3:.2f}")

    reason = None
    if not settled["divides"]:
        reason = "the end of the wake-up run does not divide the VCO by four"
    elif abs(settled["drift"]) > DRIFT_TOL:
        reason = "the wake-up run still drifts at its end, so it has no settled frequency"
    elif settle is None:
        reason = "the wake-up run had not settled by its end"
    if reason:
        print(f"# {reason}")
        print("settle_ns = nan")
    else:
        print(f"settle_ns = {settle * 1e9:.3f}")

    if None in phases.values():
        print(f"# a tank had not grown to {GROWN_SHARE:.0%} of its settled swing by {T_PHASE * 1e9:.1f} ns")
        print("phases_opposite = 0")
    else:
        apart = measure.phase_apart_deg(phases["plus"], phases["minus"])
        print(f"vco_phase_apart_deg = {apart:.1f}")
        print(f"phases_opposite = {int(apart > 150)}")


if __name__ == "__main__":
    main()
