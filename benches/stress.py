#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stress.py  HBT collector-emitter and lv oxide stress of the whole LO
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lo24.netlist import NetlistError, devices, read_subcircuits  # noqa: E402
from lo24.waves import WaveformError, read_wrdata                 # noqa: E402

HBT = ("npn13g2",)
LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Only the LO is judged; the PLL input model is the bench's load
TOP = [("xlo", ["vcc", "0", "vt", "band", "enable", "iref", "vco_p", "vco_n", "div_p", "div_n"], "lo24")]

# Enable low, a rising edge, the LO running, a falling edge and the ring-down
T_RISE, T_FALL, T_STOP = 1e-9, 9e-9, 11e-9
ON_WINDOW = (6e-9, 9e-9)

DECK = """* stress of the whole LO
.include {header}
.include {netlist}
.include {root}/spice/lo24.spice
.include {root}/benches/pll_input.spice

vcc     vcc      0 {vdd}
vref    vrefsup  0 {vdd}
* reference with 10 MOhm output resistance
iref    vrefsup  iref 100u
rref    vrefsup  iref 10meg
vpll    vccpll   0 {vdd}
venable en_src   0 pwl(0 0 {t_rise} 0 {t_rise_end} {vdd} {t_fall} {vdd} {t_fall_end} 0)
renable en_src   enable 1k
vband   band_src 0 {band_volts}
rband   band_src band 1k
vtune   tune_src 0 {vtune}
rtune   tune_src vt 1k

xlo  vcc 0 vt band enable iref vco_p vco_n div_p div_n lo24
xpll vccpll 0 div_p div_n pll_input

.options method=gear maxord=2
.save {saves}

.control
set wr_singlescale
set wr_vecnames
tran 1p {t_stop}
wrdata stress.txt {saves}
.endc
.end
"""


def fail(text):
    sys.exit(f"stress: {text}")


def main():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        vdd = float(environment["SIGNOFF_VDD"])
        band = int(float(environment.get("SIGNOFF_BAND", "0")))
        vtune = float(environment.get("SIGNOFF_VTUNE", "1.25"))
    except (KeyError, ValueError) as error:
        fail(f"signoff environment incomplete: {error}")

    try:
        cells = read_subcircuits([netlist, ROOT / "spice/lo24.spice", ROOT / "benches/pll_input.spice"])
        hbts = devices(cells, TOP, HBT)
        mos = devices(cells, TOP, LV_MOS)
    except NetlistError as error:
        fail(str(error))
    if not hbts:
        fail("no npn13G2 found in the netlist")

    nodes = sorted({node for _, _, names in hbts + mos for node in names if node != "0"})
    saves = " ".join(f"v({node})" for node in nodes)
    deck = DECK.format(header=header, netlist=netlist, root=ROOT, vdd=vdd, band_volts=band * vdd, vtune=vtune,
                       t_rise=T_RISE, t_rise_end=T_RISE + 50e-12, t_fall=T_FALL, t_fall_end=T_FALL + 50e-12,
                       t_stop=T_STOP, saves=saves)
    (folder / "stress.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "stress.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see stress.log")

    try:
        waves = read_wrdata(folder / "stress.txt")
    except WaveformError as error:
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
        mean_on = float(np.trapezoid(vce[on], time[on]) / (time[on][-1] - time[on][0]))
        dc_off = float(vce[0])
        worst_on = max(worst_on, (mean_on, name))
        worst_off = max(worst_off, (dc_off, name))

    # lv oxide: gate against source, drain and bulk over the whole run
    worst_oxide = (0.0, "")
    for name, _, (drain, gate, source, bulk) in mos:
        for other in (drain, source, bulk):
            peak = float(np.max(np.abs(volts(gate) - volts(other))))
            worst_oxide = max(worst_oxide, (peak, name))

    print(f"vce_on_max_v = {worst_on[0]:.4f}")
    print(f"vce_off_max_v = {worst_off[0]:.4f}")
    print(f"vce_max_v = {max(worst_on[0], worst_off[0]):.4f}")
    print(f"oxide_max_v = {worst_oxide[0]:.4f}")
    print(f"hbt_count = {len(hbts)}")
    print(f"lv_mos_count = {len(mos)}")
    print(f"# worst enabled HBT {worst_on[1]}, worst power-down HBT {worst_off[1]}, worst lv oxide {worst_oxide[1]}")


if __name__ == "__main__":
    main()
