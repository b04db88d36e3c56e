#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phasenoise.py  Leeson estimate of the LO phase noise at 1 MHz
# ------------------------------------------------------------------------------
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so this is an estimate: noise densities from .noise at the
# operating point, the carrier from a transient, and Leeson's formula.
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lo24 import measure                                    # noqa: E402
from lo24.bench import BenchError, Conditions, run_ngspice, run_ngspice_all, tank_inductance  # noqa: E402
from lo24.netlist import NetlistError                       # noqa: E402
from lo24.waves import WaveformError, read_wrdata           # noqa: E402

TARGET_HZ = 24.125e9
OFFSET_HZ = 1e6
TANK_Q = 15.0
TRIM_STEPS = 10
TRIM_TOL = 5e-4
SLOPE_STEP = 0.02
BOLTZMANN = 1.380649e-23

# Trapezoidal rule at 0.5 ps, which reads the tank 0.05% low (Gear 0.22%)
TRANSIENT = """
ikick_p xlo.tank_p 0 pwl(0 0 5p 2m 20p 2m 25p 0)
ikick_n 0 xlo.tank_n pwl(0 0 5p 2m 20p 2m 25p 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 3n
wrdata {name}.txt v(xlo.tank_p) v(xlo.tank_n) v({vsd})
.endc
.end
"""

# Each varactor sees its own gate against vsd, and each side moves half the
# tank, so the FM input is the mean of the two gate-to-vsd voltages. The
# controlled sources are noiseless and only form that mean for .noise.
NOISE = """
itest xlo.tank_p xlo.tank_n dc 0 ac 1
ehalf_p fm_half 0   {gate_p} {vsd} 0.5
ehalf_n fm_mean fm_half {gate_n} {vsd} 0.5
.control
set num_threads=1
noise v(xlo.tank_p, xlo.tank_n) itest lin 1 {f0} {f0}
print inoise_spectrum
noise v(fm_mean) vtune lin 1 {offset} {offset}
print onoise_spectrum
.endc
.end
"""


def fail(text):
    sys.exit(f"phasenoise: {text}")


def ngspice(folder, name, text):
    try:
        return run_ngspice(folder, name, text)
    except BenchError as error:
        fail(str(error))


def printed(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == name and words[1] == "=":
            return float(words[2])
    fail(f"ngspice printed no {name}")


def main():
    try:
        conditions = Conditions()
        varactors = [found for found in conditions.devices(("sg13_lv_nmos",)) if found[0].startswith("xlo.xvco.")]
    except (BenchError, NetlistError) as error:
        fail(str(error))
    if not varactors:
        fail("no varactor found in lo24_vco")
    vsd = varactors[0][2][2]
    gates = sorted({found[2][1] for found in varactors if found[2][0] == vsd})
    if len(gates) != 2:
        fail(f"expected the two varactor gates on {vsd}, found {gates}")
    folder = conditions.folder

    def oscillate_all(points):
        """Frequency, amplitude and vsd at each (band, vtune), the runs side by side."""
        decks = {f"tran{index}": conditions.head("phase noise of the LO", band=band, vtune=vtune)
                 + TRANSIENT.format(vsd=vsd, name=f"tran{index}") for index, (band, vtune) in enumerate(points)}
        try:
            run_ngspice_all(folder, decks)
        except BenchError as error:
            fail(str(error))
        found = []
        for name in decks:
            waves = read_wrdata(folder / f"{name}.txt")
            tank = waves.diff("v(xlo.tank_p)", "v(xlo.tank_n)")
            start = waves.time[-1] - 1.5e-9
            # amplitude is the differential peak, half the smallest peak-to-peak
            found.append((measure.frequency(waves.time, tank, start=start),
                          measure.swing_pp(waves.time, tank, start=start) / 2, float(waves[f"v({vsd})"][0])))
        return found

    def oscillate(band, vtune):
        return oscillate_all([(band, vtune)])[0]

    # Trim search: the band whose range holds the target, then regula falsi
    # (Illinois) steps, which keep the target bracketed on the curved ends
    # of a range where plain secant steps overshoot
    try:
        found = oscillate_all([(1, 0.5), (1, 2.0), (0, 0.5), (0, 2.0)])
        ends = {1: (found[0], found[1]), 0: (found[2], found[3])}
        band = next((band for band, (low, high) in ends.items() if low[0] <= TARGET_HZ <= high[0]), None)
        if band is None:
            fail(f"no range holds {TARGET_HZ / 1e9} GHz")
        low, high = [0.5, ends[band][0][0] - TARGET_HZ], [2.0, ends[band][1][0] - TARGET_HZ]
        kept = None
        for _ in range(TRIM_STEPS):
            tune = low[0] - low[1] * (high[0] - low[0]) / (high[1] - low[1])
            f_new, amplitude, _ = oscillate(band, tune)
            error = f_new - TARGET_HZ
            if abs(error) < TRIM_TOL * TARGET_HZ:
                break
            side = low if error < 0 else high
            other = high if side is low else low
            side[:] = [tune, error]
            if kept is side:
                other[1] /= 2
            kept = side
        else:
            fail(f"trim search did not reach the target within {TRIM_TOL:.2%}")

        # local slopes from a step either side of the trim point
        (f_down, _, sd_down), (f_up, _, sd_up) = oscillate_all([(band, tune - SLOPE_STEP), (band, tune + SLOPE_STEP)])
        slope = (f_up - f_down) / (2 * SLOPE_STEP)
        follower = (sd_up - sd_down) / (2 * SLOPE_STEP)
    except (WaveformError, measure.MeasureError) as error:
        fail(str(error))

    # The tuning source is noiseless here: the loop filter that drives vtune
    # belongs to the PLL, whose own budget carries its noise.
    text = conditions.head("phase noise of the LO", band=band, vtune=tune, quiet_tune=True)
    out = ngspice(folder, "noise", text + NOISE.format(vsd=vsd, gate_p=gates[0], gate_n=gates[1], f0=f_new, offset=OFFSET_HZ))
    current_density = printed(out, "inoise_spectrum")
    varactor_density = printed(out, "onoise_spectrum")

    # Leeson: tank resistance from the tank Q, noise factor from the current
    # noise that .noise refers to the tank, carrier power from the amplitude
    try:
        inductance = tank_inductance()
    except BenchError as error:
        fail(str(error))
    r_parallel = TANK_Q * 2 * math.pi * f_new * inductance
    temperature = conditions.temp + 273.15
    noise_factor = current_density ** 2 * r_parallel / (4 * BOLTZMANN * temperature)
    power = amplitude ** 2 / (2 * r_parallel)
    leeson = 2 * noise_factor * BOLTZMANN * temperature / power * (f_new / (2 * TANK_Q * OFFSET_HZ)) ** 2

    # FM from low-frequency noise across the varactors (follower, gate feed)
    if follower < 0.1:
        fail(f"vsd follows vtune with a gain of {follower:.3f} at the trim point")
    k_sd = abs(slope / follower)
    fm = (k_sd * varactor_density) ** 2 / (2 * OFFSET_HZ ** 2)

    print(f"trim_band = {band}")
    print(f"trim_vtune_v = {tune:.4f}")
    print(f"f_trim_ghz = {f_new / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {slope / 1e6:.1f}")
    print(f"follower_gain = {follower:.3f}")
    print(f"amplitude_v = {amplitude:.4f}")
    print(f"noise_factor = {noise_factor:.3f}")
    print(f"l_leeson_dbc = {10 * math.log10(leeson):.2f}")
    print(f"l_fm_dbc = {10 * math.log10(fm):.2f}")
    print(f"l_1mhz_dbc = {10 * math.log10(leeson + fm):.2f}")


if __name__ == "__main__":
    main()
