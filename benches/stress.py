#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stress.py  HBT collector-emitter and lv oxide stress of the whole LO
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lo24.bench import LV_MOS, BenchError, Conditions, run_ngspice, transient  # noqa: E402
from lo24.measure import MeasureError, oxide_stress, time_average              # noqa: E402
from lo24.netlist import NetlistError                                          # noqa: E402
from lo24.waves import WaveformError, read_wrdata                              # noqa: E402

HBT = ("npn13g2",)

# Enable low, a rising edge, the LO running, a falling edge and the ring-down
T_RISE, T_FALL, T_STOP = 1e-9, 9e-9, 11e-9
ON_WINDOW = (6e-9, 9e-9)


def fail(text):
    sys.exit(f"stress: {text}")


def main():
    try:
        conditions = Conditions()
        hbts = conditions.devices(HBT)
        mos = conditions.devices(LV_MOS)
    except (BenchError, NetlistError) as error:
        fail(str(error))
    if not hbts:
        fail("no npn13G2 found in the netlist")

    nodes = sorted({node for _, _, names in hbts + mos for node in names if node != "0"})
    saves = " ".join(f"v({node})" for node in nodes)
    vdd, folder = conditions.vdd, conditions.folder
    enable = f"pwl(0 0 {T_RISE} 0 {T_RISE + 50e-12} {vdd} {T_FALL} {vdd} {T_FALL + 50e-12} 0)"
    deck = conditions.head("stress of the whole LO", enable=enable) + transient("stress", saves, T_STOP)
    try:
        run_ngspice(folder, "stress", deck)
        waves = read_wrdata(folder / "stress.txt")
    except (BenchError, WaveformError) as error:
        fail(str(error))

    def volts(node):
        return np.zeros_like(waves.time) if node == "0" else waves[f"v({node})"]

    time = waves.time
    off = time < T_RISE * 0.9
    on = (time >= ON_WINDOW[0]) & (time <= ON_WINDOW[1])
    if off.sum() < 2 or on.sum() < 10:
        fail("the run is too short for its windows")

    # DC Vce: the operating point with enable low, the time average with it high
    worst_on, worst_off = (0.0, ""), (0.0, "")
    for name, _, (collector, _, emitter, _) in hbts:
        vce = volts(collector) - volts(emitter)
        mean_on = time_average(time, vce, *ON_WINDOW)
        dc_off = float(vce[0])
        worst_on = max(worst_on, (mean_on, name))
        worst_off = max(worst_off, (dc_off, name))

    # lv oxide: gate against source, drain and bulk over the whole run
    try:
        oxide, oxide_device = oxide_stress(volts, mos)
    except MeasureError as error:
        fail(str(error))
    worst_oxide = (float(oxide.max()), oxide_device)

    print(f"vce_on_max_v = {worst_on[0]:.4f}")
    print(f"vce_off_max_v = {worst_off[0]:.4f}")
    print(f"vce_max_v = {max(worst_on[0], worst_off[0]):.4f}")
    print(f"oxide_max_v = {worst_oxide[0]:.4f}")
    print(f"hbt_count = {len(hbts)}")
    print(f"lv_mos_count = {len(mos)}")
    print(f"# worst enabled HBT {worst_on[1]}, worst power-down HBT {worst_off[1]}, worst lv oxide {worst_oxide[1]}")


if __name__ == "__main__":
    main()
