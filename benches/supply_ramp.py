#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply_ramp.py  lv oxide stress of the whole LO from a vcc ramp
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lo24.bench import LV_MOS, REFERENCE, BenchError, Conditions, run_ngspice, transient  # noqa: E402
from lo24.measure import MeasureError, cycle_swings, oxide_stress                         # noqa: E402
from lo24.netlist import NetlistError                                                     # noqa: E402
from lo24.waves import WaveformError, read_wrdata                                         # noqa: E402

# Every rail rises linearly from 0 V with no initial condition. The rail then
# stays at vdd for AFTER, which holds the start-up overshoot, and the settled
# figures come from the last FINAL of the run. The reference current rises
# with its rail, because 100 uA forced into the unpowered LO leaves no
# operating point at slow_cold.
AFTER = 15e-9
FINAL = 2e-9

# A peak in the last third of the steady rail means the run was too short
LATE_SHARE = 2 / 3


def fail(text):
    sys.exit(f"supply_ramp: {text}")


def rise_time():
    try:
        rise = float(os.environ["SIGNOFF_RISE_NS"]) * 1e-9
    except (KeyError, ValueError):
        fail("give the ramp time as rise_ns (signoff sim ... --at rise_ns=60)")
    if not 0 < rise <= 1e-6:
        fail(f"rise_ns of {rise * 1e9:g} is not a ramp time this bench can run")
    return rise


def main():
    rise = rise_time()
    try:
        conditions = Conditions()
        mos = conditions.devices(LV_MOS)
    except (BenchError, NetlistError) as error:
        fail(str(error))
    if not mos:
        fail("no lv MOS device found in the netlist")

    tank = ["xlo.tank_p", "xlo.tank_n"]
    nodes = sorted({node for _, _, names in mos for node in names if node != "0"} | set(tank))
    saves = " ".join(f"v({node})" for node in nodes)
    t_stop = rise + AFTER
    supply = f"pwl(0 0 {rise:.6g} {conditions.vdd})"
    reference = f"pwl(0 0 {rise:.6g} {REFERENCE})"
    deck = conditions.head("lv oxide of the whole LO from a vcc ramp", supply=supply, reference=reference) \
        + transient("supply_ramp", saves, f"{t_stop:.6g}")
    try:
        run_ngspice(conditions.folder, "supply_ramp", deck)
        waves = read_wrdata(conditions.folder / "supply_ramp.txt")
    except (BenchError, WaveformError) as error:
        fail(str(error))

    def volts(node):
        return np.zeros_like(waves.time) if node == "0" else waves[f"v({node})"]

    time = waves.time
    if time[-1] < t_stop * 0.999:
        fail(f"the run ends at {time[-1] * 1e9:.2f} ns, before {t_stop * 1e9:.2f} ns")
    final = time >= time[-1] - FINAL
    try:
        oxide, device = oxide_stress(volts, mos)
        differential = volts(tank[0]) - volts(tank[1])
        swing_final = float(cycle_swings(time, differential, start=time[-1] - FINAL).max())
        swing_max = float(cycle_swings(time, differential, start=rise / 2).max())
    except MeasureError as error:
        fail(str(error))

    peak_index = int(np.argmax(oxide))
    peak_time = float(time[peak_index])
    if peak_time > rise + LATE_SHARE * AFTER:
        fail(f"the oxide peaks at {peak_time * 1e9:.2f} ns, too late in the run to be sure of the peak")

    print(f"rise_ns = {rise * 1e9:g}")
    print(f"oxide_max_v = {oxide[peak_index]:.4f}")
    print(f"oxide_peak_ns = {peak_time * 1e9:.3f}")
    print(f"oxide_final_v = {float(oxide[final].max()):.4f}")
    print(f"tank_swing_max_v = {swing_max:.4f}")
    print(f"tank_swing_final_v = {swing_final:.4f}")
    print(f"lv_mos_count = {len(mos)}")
    print(f"# ramp of {rise * 1e9:g} ns to {conditions.vdd} V, worst lv oxide {device}")


if __name__ == "__main__":
    main()
