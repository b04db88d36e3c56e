#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phasenoise.py  Leeson estimate of the LO phase noise at 1 MHz
# ------------------------------------------------------------------------------
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so this is an estimate: noise densities from .noise at the
# operating point, the carrier from a transient, and Leeson's formula.
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lo24 import measure                                          # noqa: E402
from lo24.netlist import NetlistError, devices, read_subcircuits  # noqa: E402
from lo24.waves import WaveformError, read_wrdata                 # noqa: E402

TARGET_HZ = 24.125e9
OFFSET_HZ = 1e6
TANK_Q = 15.0
BOLTZMANN = 1.380649e-23
TOP = [("xlo", ["vcc", "0", "vt", "band", "enable", "iref", "vco_p", "vco_n", "div_p", "div_n"], "lo24"),
       ("xpll", ["vcc", "0", "div_p", "div_n"], "pll_input")]

CIRCUIT = """* phase noise of the LO
.include {header}
.include {netlist}
.include {root}/spice/lo24.spice
.include {root}/benches/pll_input.spice

vcc     vcc      0 {vdd}
vref    vrefsup  0 {vdd}
* reference with 10 MOhm output resistance
iref    vrefsup  iref 100u
rref    vrefsup  iref 10meg
venable enable   0 {vdd}
vband   band     0 {band_volts}
vtune   vt       0 dc {vtune} ac 1

xlo  vcc 0 vt band enable iref vco_p vco_n div_p div_n lo24
xpll vcc 0 div_p div_n pll_input
"""

TRANSIENT = """
ikick_p xlo.tank_p 0 pwl(0 0 5p 2m 20p 2m 25p 0)
ikick_n 0 xlo.tank_n pwl(0 0 5p 2m 20p 2m 25p 0)
.options method=gear maxord=2
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 3n
wrdata tran.txt v(xlo.tank_p) v(xlo.tank_n) v({vsd})
.endc
.end
"""

NOISE = """
itest xlo.tank_p xlo.tank_n dc 0 ac 1
.control
noise v(xlo.tank_p, xlo.tank_n) itest lin 1 {f0} {f0}
print inoise_spectrum
noise v({vsd}, {vg}) vtune lin 1 {offset} {offset}
print onoise_spectrum
.endc
.end
"""


def fail(text):
    sys.exit(f"phasenoise: {text}")


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", done.stdout + done.stderr):
        fail(f"ngspice failed in {name}; see {name}.log")
    return done.stdout


def tank_inductance():
    """Differential inductance of the lumped tank model, the sum of its halves."""
    text = (ROOT / "spice/lo24_ind.spice").read_text()
    halves = re.findall(r"(?im)^l\w*\s+\S+\s+\S+\s+([\d.]+)p\s*$", text)
    if len(halves) != 2:
        fail("spice/lo24_ind.spice does not hold two inductor halves in pH")
    return sum(float(value) for value in halves) * 1e-12


def printed(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == name and words[1] == "=":
            return float(words[2])
    fail(f"ngspice printed no {name}")


def main():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        vdd = float(environment["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        fail(f"signoff environment incomplete: {error}")

    try:
        cells = read_subcircuits([netlist, ROOT / "spice/lo24.spice", ROOT / "benches/pll_input.spice"])
        varactors = [found for found in devices(cells, TOP, ("sg13_lv_nmos",)) if found[0].startswith("xlo.xvco.")]
    except NetlistError as error:
        fail(str(error))
    if not varactors:
        fail("no varactor found in lo24_vco")
    vsd = varactors[0][2][2]

    def oscillate(band, vtune):
        text = CIRCUIT.format(header=header, netlist=netlist, root=ROOT, vdd=vdd, band_volts=band * vdd, vtune=vtune)
        ngspice(folder, "tran", text + TRANSIENT.format(vsd=vsd))
        waves = read_wrdata(folder / "tran.txt")
        tank = waves.diff("v(xlo.tank_p)", "v(xlo.tank_n)")
        start = waves.time[-1] - 1.5e-9
        # amplitude is the differential peak, half the smallest peak-to-peak
        return (measure.frequency(waves.time, tank, start=start), measure.swing_pp(waves.time, tank, start=start) / 2,
                float(waves[f"v({vsd})"][0]))

    # Trim search: the band whose range holds the target, then secant steps
    try:
        ends = {band: (oscillate(band, 0.5), oscillate(band, 2.0)) for band in (1, 0)}
        band = next((band for band, (low, high) in ends.items() if low[0] <= TARGET_HZ <= high[0]), None)
        if band is None:
            fail(f"no range holds {TARGET_HZ / 1e9} GHz")
        (tune_a, (f_a, _, sd_a)), (tune_b, (f_b, _, sd_b)) = (0.5, ends[band][0]), (2.0, ends[band][1])
        for _ in range(6):
            tune = tune_a + (TARGET_HZ - f_a) * (tune_b - tune_a) / (f_b - f_a)
            f_new, amplitude, sd_new = oscillate(band, tune)
            if abs(f_new / TARGET_HZ - 1) < 5e-4:
                break
            (tune_a, f_a, sd_a), (tune_b, f_b, sd_b) = (tune_b, f_b, sd_b), (tune, f_new, sd_new)
        else:
            fail("trim search did not reach the target within 0.05%")
        slope = (f_new - f_a) / (tune - tune_a) if tune != tune_a else (f_b - f_a) / (tune_b - tune_a)
        follower = (sd_new - sd_a) / (tune - tune_a) if tune != tune_a else 1.0
    except (WaveformError, measure.MeasureError) as error:
        fail(str(error))

    text = CIRCUIT.format(header=header, netlist=netlist, root=ROOT, vdd=vdd, band_volts=band * vdd, vtune=tune)
    out = ngspice(folder, "noise", text + NOISE.format(vsd=vsd, vg="xlo.vg", f0=f_new, offset=OFFSET_HZ))
    current_density = printed(out, "inoise_spectrum")
    varactor_density = printed(out, "onoise_spectrum")

    # Leeson: tank resistance from the tank Q, noise factor from the current
    # noise that .noise refers to the tank, carrier power from the amplitude
    inductance = tank_inductance()
    r_parallel = TANK_Q * 2 * math.pi * f_new * inductance
    temperature = float(environment.get("SIGNOFF_TEMP", "27")) + 273.15
    noise_factor = current_density ** 2 * r_parallel / (4 * BOLTZMANN * temperature)
    power = amplitude ** 2 / (2 * r_parallel)
    leeson = 2 * noise_factor * BOLTZMANN * temperature / power * (f_new / (2 * TANK_Q * OFFSET_HZ)) ** 2

    # FM from low-frequency noise across the varactors (follower, vg line)
    k_sd = abs(slope / follower) if follower else abs(slope)
    fm = (k_sd * varactor_density) ** 2 / (2 * OFFSET_HZ ** 2)

    print(f"trim_band = {band}")
    print(f"trim_vtune_v = {tune:.4f}")
    print(f"f_trim_ghz = {f_new / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {slope / 1e6:.1f}")
    print(f"amplitude_v = {amplitude:.4f}")
    print(f"noise_factor = {noise_factor:.3f}")
    print(f"l_leeson_dbc = {10 * math.log10(leeson):.2f}")
    print(f"l_fm_dbc = {10 * math.log10(fm):.2f}")
    print(f"l_1mhz_dbc = {10 * math.log10(leeson + fm):.2f}")


if __name__ == "__main__":
    main()
