#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Fit, compile and check the Verilog-A model
# ------------------------------------------------------------------------------
# The transistor runs are those of the tune bench at 13 tuning points in each
# band: the VCO with its bias, buffer and the extracted div1 as load, from a
# settled start. One wake-up of the whole LO gives the model its envelope,
# pin levels, supply currents and the charge that a wake returns to vtune.
# The tank law is fitted on every other tuning point, and the compiled model
# is simulated at all of them.
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lo24 import loop_filter as lo24_loop_filter, measure, tuning  # noqa: E402
from lo24.bench import BenchError, Conditions, run_ngspice_all, tank_inductance  # noqa: E402
from lo24.waves import WaveformError, read_wrdata          # noqa: E402

TUNE = [round(0.5 + 0.125 * step, 3) for step in range(13)]
FITTED = TUNE[::2]
BANDS = (0, 1)
WORKERS = 4

# Points run 1.2 ns from the settled start and are read over the last
# 0.6 ns, 14 cycles.
POINT_STOP = 1.2e-9
POINT_WINDOW = 0.6e-9

# Wake-up from power-down with the start-up bench's 1 mV seed
T_ENABLE = 0.3e-9
WAKE_STOP = 14e-9
SETTLED_WINDOW = 2e-9
SEED_AMPS = 0.5e-3 * 0.35e-12 / 2e-12

# Pin resistances of the model: the buffer's emitter followers as div1's
# bench drives it, and the driver's load resistors
R_VCO = 39.0
R_DIV = 100.0

# The vtune pin is read through the loop filter. Its capacitance comes from an
# AC point at each awake transistor point and at the sleep operating point of
# the wake-up, and the charge of a wake from the filter's capacitors before
# enable and over the last nanosecond of the wake-up.
PIN_HZ = 1e6
V_WAKE = 1.25
HELD_WINDOW = 1e-9

# Supplies, reference and controls of the transistor points and of the model,
# the band and tuning voltage set by alterparam
SOURCES = """.param band_bit=0 tune_v=0.5

vcc     vcc      0 {vdd}
vref    vrefsup  0 {vdd}
iref    vrefsup  iref 100u
rref    vrefsup  iref 10meg
venable en_src   0 {enable}
renable en_src   enable 1k
vband   band_src 0 {{band_bit*{vdd}}}
rband   band_src band 1k
vtune   tune_src 0 dc {{tune_v}} ac 1
xfilter tune_src vt 0 loop_filter
"""

POINT_HEAD = """* tuning points of the VCO, worker {worker}
.include {header}
.include {netlist}
.include {root}/spice/lo24_wires.spice
.include {root}/benches/lo_input.spice
.include {root}/benches/loop_filter.spice

vlo     vcclo    0 {vdd}
{sources}
xctrl   vcc 0 enable band en enb bank                  lo24_ctrl
xbias   vcc 0 en enb iref vbn vg vrep1 vrep2 vbt       lo24_bias
xvco    vcc 0 en enb vbt vg vt bank tank_p tank_n      lo24_vco
xbuffer vcc 0 en enb vbn tank_p tank_n vco_p vco_n clk_p clk_n lo24_buffer
xdiv1   vcc 0 en enb vrep1 clk_p clk_n half_p half_n   lo24_div1
xwires  0 tank_p tank_n vco_p vco_n clk_p clk_n half_p half_n 0 0 0 0 vbn vrep1 vrep2 lo24_wires
xload   vcclo 0 vco_p vco_n lo_input

* Settled start, as in the tune bench: 16 mA through the inductor at the
* operating point, released within 2 ps
iseed   tank_n   tank_p pwl(0 16m 2p 0)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
"""

PIN = """alterparam band_bit = {band}
alterparam tune_v = {vtune}
reset
save v(vt)
ac lin 1 {hertz} {hertz}
wrdata {name} v(vt)
destroy all
"""

POINT = """alterparam band_bit = {band}
alterparam tune_v = {vtune}
reset
save v(vco_p) v(vco_n)
tran {step} {stop} 0 {step}
wrdata {name} v(vco_p) v(vco_n)
destroy all
"""

# Wake-up transient after the whole-LO head of lo24/bench.py
WAKE = """
iseed_p 0 xlo.tank_p pwl(0 0 {t_enable} 0 {seed_on} {seed} {seed_hold} {seed} {seed_off} 0)
iseed_n xlo.tank_n 0 pwl(0 0 {t_enable} 0 {seed_on} {seed} {seed_hold} {seed} {seed_off} 0)

.options method=trap
.control
set wr_singlescale
set wr_vecnames
set num_threads=1
save v(vco_p) v(vco_n) v(div_p) v(div_n) v(iref) i(vcc) v(vt) v(xfilter.zero)
ac lin 1 {hertz} {hertz}
wrdata pin_sleep.txt v(vt)
destroy all
tran 1p {stop} 0 1p
wrdata wake.txt v(vco_p) v(vco_n) v(div_p) v(div_n) v(iref) i(vcc) v(vt) v(xfilter.zero)
.endc
.end
"""

MODEL_HEAD = """* {title}
.control
pre_osdi {osdi}
set num_threads=1
.endc
.include {card}
.include {root}/benches/loop_filter.spice

{sources}nlo     vcc 0 vt band enable iref vco_p vco_n div_p div_n divq_p divq_n lo24_model

.control
set wr_singlescale
set wr_vecnames
"""


# The model's own wake-up after MODEL_HEAD, with its pin read in sleep first
MODEL_WAKE = """alterparam band_bit = 0
alterparam tune_v = {vtune}
reset
save v(vt) v(xfilter.zero)
ac lin 1 {hertz} {hertz}
wrdata model_pin_sleep.txt v(vt)
destroy all
tran 1p {stop} 0 1p
wrdata model_wake.txt v(vt) v(xfilter.zero)
.endc
.end
"""


class ModelError(Exception):
    pass


def fail(text):
    sys.exit(f"model: {text}")


# ==============================================================================
# Simulations
# ==============================================================================

def point_name(band, vtune):
    return f"point_b{band}_v{vtune:.3f}.txt"


def pin_name(band, vtune):
    return f"pin_b{band}_v{vtune:.3f}.txt"


def transistor_runs(conditions):
    folder = conditions.folder
    points = [(band, vtune) for band in BANDS for vtune in TUNE]
    fields = dict(header=conditions.header, netlist=conditions.netlist, root=ROOT, vdd=conditions.vdd)
    decks = {}
    for worker in range(WORKERS):
        text = POINT_HEAD.format(worker=worker, sources=SOURCES.format(vdd=conditions.vdd, enable=conditions.vdd),
                                 **fields)
        for band, vtune in points[worker::WORKERS]:
            text += PIN.format(band=band, vtune=vtune, hertz=PIN_HZ, name=pin_name(band, vtune))
            text += POINT.format(band=band, vtune=vtune, step="0.5p", stop=POINT_STOP, name=point_name(band, vtune))
        decks[f"points{worker}"] = text + ".endc\n.end\n"

    enable = f"pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 50e-12} {conditions.vdd})"
    decks["wake"] = conditions.head("wake-up of the whole LO", enable=enable, band=0, vtune=V_WAKE) + WAKE.format(
        t_enable=T_ENABLE, seed=SEED_AMPS, seed_on=T_ENABLE + 0.5e-12, seed_hold=T_ENABLE + 2e-12,
        seed_off=T_ENABLE + 2.5e-12, stop=WAKE_STOP, hertz=PIN_HZ)
    run_ngspice_all(folder, decks)


def point_frequency(path):
    waves = read_wrdata(path)
    start_time = waves.time[-1] - POINT_WINDOW
    return measure.frequency(waves.time, waves.diff("v(vco_p)", "v(vco_n)"), start=start_time)


# ==============================================================================
# Tank law
# ==============================================================================

def tank_law(vtune, c_min, c_var, v_mid, v_width):
    return c_min + c_var * 0.5 * (1 - np.tanh((vtune - v_mid) / v_width))


def fit_band(vtune, capacitance):
    """Least-squares tanh law; c_min and c_var are linear for a given centre and width."""
    vtune, capacitance = np.asarray(vtune), np.asarray(capacitance)

    def solve(v_mid, v_width):
        shape = 0.5 * (1 - np.tanh((vtune - v_mid) / v_width))
        matrix = np.column_stack([np.ones_like(vtune), shape])
        (c_min, c_var), *_ = np.linalg.lstsq(matrix, capacitance, rcond=None)
        error = np.sum(((matrix @ [c_min, c_var]) / capacitance - 1) ** 2)
        return error, c_min, c_var

    # Coarse grid, then three refinements around the best centre and width.
    # A negative width is a law that rises with vtune.
    centres = np.linspace(-1.0, 3.5, 46)
    widths = np.concatenate([-np.geomspace(5, 0.1, 24), np.geomspace(0.1, 5, 24)])
    best = None
    for _ in range(4):
        for v_mid in centres:
            for v_width in widths:
                error, c_min, c_var = solve(v_mid, v_width)
                if c_var >= 0 and c_min > 0 and (best is None or error < best[0]):
                    best = (error, c_min, c_var, v_mid, v_width)
        if best is None:
            raise ModelError("no tanh law with positive capacitances fits the points")
        step_mid = (centres[1] - centres[0]) * 2
        step_width = abs(best[4]) * 0.3
        centres = np.linspace(best[3] - step_mid, best[3] + step_mid, 21)
        widths = np.linspace(best[4] - step_width, best[4] + step_width, 21)
        widths = widths[np.abs(widths) > 1e-3]
    _, c_min, c_var, v_mid, v_width = best
    return {"c_min": c_min, "c_var": c_var, "v_mid": v_mid, "v_width": v_width}


def fit_tank(points, inductance):
    law = {}
    for band in BANDS:
        vtune = [value for value in FITTED]
        hertz = np.array([points[(band, value)] for value in vtune])
        law[band] = fit_band(vtune, 1 / ((2 * math.pi * hertz) ** 2 * inductance))
    return law


# ==============================================================================
# Wake-up
# ==============================================================================

def wake_figures(path, vdd):
    waves = read_wrdata(path)
    time = waves.time
    if time[-1] < WAKE_STOP * 0.99:
        raise ModelError(f"{path.name}: wake run ends at {time[-1] * 1e9:.2f} ns")
    settled = time >= time[-1] - SETTLED_WINDOW
    vco = waves.diff("v(vco_p)", "v(vco_n)")
    divided = waves.diff("v(div_p)", "v(div_n)")

    vco_pp = measure.swing_pp(time, vco, start=time[-1] - SETTLED_WINDOW)
    div_pp = measure.swing_pp(time, divided, start=time[-1] - SETTLED_WINDOW)
    vco_cm = float(np.mean((waves["v(vco_p)"] + waves["v(vco_n)"])[settled]) / 2)
    div_cm = float(np.mean((waves["v(div_p)"] + waves["v(div_n)"])[settled]) / 2)

    # Envelope of the VCO output, cycle by cycle
    edges = measure.crossings(time, vco, "rise", level=0.0, band=0.02 * vco_pp)
    if len(edges) < 20:
        raise ModelError(f"{path.name}: the VCO output has {len(edges)} cycles after the wake")
    peaks = np.array([np.ptp(vco[(time >= first) & (time < second)]) for first, second in zip(edges, edges[1:])])
    middles = (edges[:-1] + edges[1:]) / 2
    share = peaks / vco_pp
    t10, t50, t90 = (float(np.interp(level, np.maximum.accumulate(share), middles)) for level in (0.1, 0.5, 0.9))

    # Frequency cycle by cycle from the 90% point on, against the settled
    # frequency, fitted with one exponential that starts at half amplitude
    periods = np.diff(edges)
    f_settled = measure.frequency(time, vco, start=time[-1] - SETTLED_WINDOW)
    keep = middles >= t90
    since = (middles[keep] - t50) * 1e9
    offset = 1 / periods[keep] / f_settled - 1
    df_wake, t_wake = 0.0, 1.0
    best = np.sum(offset ** 2)
    for tau in np.geomspace(0.2, 50, 120):
        shape = np.exp(-since / tau)
        gain = float(np.dot(offset, shape) / np.dot(shape, shape))
        error = np.sum((offset - gain * shape) ** 2)
        if error < best:
            best, df_wake, t_wake = error, gain, tau

    current = -waves["i(vcc)"]
    return {"t_start": (t50 - T_ENABLE) * 1e9, "t_rise": (t90 - t10) * 1e9 / (2 * math.atanh(0.8)),
            "df_wake": df_wake, "t_wake": t_wake,
            "vco_cm": vco_cm, "vco_pp": vco_pp, "div_cm": div_cm, "div_pp": div_pp,
            "i_run": float(np.mean(current[settled])), "i_sleep": float(current[0]),
            "r_iref": float(np.mean(waves["v(iref)"][settled])) / 100e-6}


# ==============================================================================
# vtune pin
# ==============================================================================

def loop_filter(path=lo24_loop_filter.DECK):
    """Hold resistor, pin capacitor and zero branch of the loop filter deck."""
    try:
        return lo24_loop_filter.elements(path)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error


def pin_capacitance(path, network, hertz=PIN_HZ):
    """Capacitance of the LO's vtune pin from v(vt) of a 1 V AC source behind the loop filter."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: AC result is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[1]) != 3 or [word.lower() for word in lines[0]] != ["frequency", "v(vt)", "v(vt)"]:
        raise WaveformError(f"{path}: expected a header and one point of frequency, real and imaginary v(vt)")
    values = [lo24_loop_filter.spice_number(word) for word in lines[1]]
    if None in values or not all(math.isfinite(value) for value in values):
        raise WaveformError(f"{path}: the AC point is garbled: {' '.join(lines[1])[:80]}")
    frequency, real, imaginary = values
    if abs(frequency / hertz - 1) > 1e-6:
        raise ModelError(f"{path}: AC point at {frequency:g} Hz, not {hertz:g} Hz")
    omega = 2 * math.pi * hertz
    pin = complex(real, imaginary)
    if abs(pin) == 0:
        raise ModelError(f"{path}: v(vt) is zero")
    drawn = (1 - pin) / network["rhold"]
    filtered = pin * (1j * omega * network["cpin"] + 1 / (network["rzero"] + 1 / (1j * omega * network["czero"])))
    capacitance = ((drawn - filtered) / pin).imag / omega
    if capacitance <= 0:
        raise ModelError(f"{path}: the vtune pin reads {capacitance * 1e15:.2f} fF, not a capacitance")
    return capacitance


def held_charge(waves, network, t_enable, t_held=None):
    """Charge that a wake leaves on the loop filter's capacitors, from before enable to t_held."""
    t_held = waves.time[-1] if t_held is None else t_held
    return lo24_loop_filter.held(waves, network, t_enable, t_held, HELD_WINDOW)[1]


def fit_pin(awake, asleep, charge):
    """Pin capacitance of each state and the charge of a wake at V_WAKE."""
    awake = np.asarray(list(awake), float)
    if len(awake) == 0 or not np.all(awake > 0) or asleep <= 0:
        raise ModelError("the vtune pin has no positive capacitance to fit")
    return {"c_pin_run": float(np.mean(awake)), "c_pin_sleep": float(asleep), "q_wake": float(charge),
            "v_wake": V_WAKE}


# ==============================================================================
# Model
# ==============================================================================

def model_card(path, inductance, law, wake, pin):
    values = {"l_tank": inductance, "r_vco": R_VCO, "r_div": R_DIV}
    for band in BANDS:
        values.update({f"{key}_{band}": value for key, value in law[band].items()})
    values.update(wake)
    values.update(pin)
    lines = [f"+ {name:<10} = {value:.8g}" for name, value in values.items()]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    path.write_text(f"* lo24 model card of corner {corner}, written by benches/model.py\n"
                    ".model lo24_model lo24 (\n" + "\n".join(lines) + "\n+ )\n")
    return values


def model_runs(conditions, card, wake):
    folder = conditions.folder
    osdi = folder / "lo24.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/lo24.va"), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise ModelError("openvaf did not compile model/lo24.va; see openvaf.log")

    # Each point runs until the wake offset has decayed to a part in 10^7
    settle = wake["t_start"] + 4 * wake["t_rise"] + max(16 * wake["t_wake"], 1.0)
    stop = (settle + 1.0) * 1e-9
    sources = SOURCES.format(vdd=conditions.vdd, enable=conditions.vdd)
    text = MODEL_HEAD.format(title="the model at the tuning points", osdi=osdi, card=card, root=ROOT, sources=sources)
    text += PIN.format(band=0, vtune=V_WAKE, hertz=PIN_HZ, name="model_pin_run.txt")
    for band in BANDS:
        for vtune in TUNE:
            text += POINT.format(band=band, vtune=vtune, step="1p", stop=stop, name="model_" + point_name(band, vtune))
    enable = f"pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 50e-12} {conditions.vdd})"
    sources = SOURCES.format(vdd=conditions.vdd, enable=enable)
    waking = (MODEL_HEAD.format(title="the model's vtune pin over a wake-up", osdi=osdi, card=card, root=ROOT,
                                sources=sources)
              + MODEL_WAKE.format(vtune=V_WAKE, hertz=PIN_HZ, stop=WAKE_STOP))
    run_ngspice_all(folder, {"model": text + ".endc\n.end\n", "model_wake": waking})
    return {(band, vtune): point_frequency(folder / ("model_" + point_name(band, vtune)))
            for band in BANDS for vtune in TUNE}


def model_pin(folder, network):
    """Pin capacitance of each state and the charge of a wake, as the compiled model gives them."""
    waves = read_wrdata(folder / "model_wake.txt")
    return {"c_pin_run": pin_capacitance(folder / "model_pin_run.txt", network),
            "c_pin_sleep": pin_capacitance(folder / "model_pin_sleep.txt", network),
            "q_wake": held_charge(waves, network, T_ENABLE)}


# ==============================================================================
# Figures
# ==============================================================================

def main():
    try:
        conditions = Conditions()
        inductance = tank_inductance()
        transistor_runs(conditions)
        folder = conditions.folder
        points = {(band, vtune): point_frequency(folder / point_name(band, vtune)) for band in BANDS for vtune in TUNE}
        tuning.write_points(folder / "transistor.csv", points)
        law = fit_tank(points, inductance)
        wake = wake_figures(folder / "wake.txt", conditions.vdd)
        network = loop_filter()
        pin = fit_pin((pin_capacitance(folder / pin_name(band, vtune), network) for band in BANDS for vtune in TUNE),
                      pin_capacitance(folder / "pin_sleep.txt", network),
                      held_charge(read_wrdata(folder / "wake.txt"), network, T_ENABLE))
        card = folder / "lo24_model.mod"
        model_card(card, inductance, law, wake, pin)
        modelled = model_runs(conditions, card, wake)
        modelled_pin = model_pin(folder, network)
        tuning.write_points(folder / "model.csv", modelled)
        measured = tuning.figures(points)
        predicted = tuning.figures(modelled)
    except (BenchError, ModelError, WaveformError, measure.MeasureError, tuning.TuningError) as error:
        fail(str(error))

    errors = {point: abs(modelled[point] / points[point] - 1) * 100 for point in points}
    unfitted = [error for (band, vtune), error in errors.items() if vtune not in FITTED]

    print(f"error_pct = {max(errors.values()):.4f}")
    print(f"error_unfitted_pct = {max(unfitted):.4f}")
    print(f"f_low_ghz = {predicted['f_low'] / 1e9:.4f}")
    print(f"f_high_ghz = {predicted['f_high'] / 1e9:.4f}")
    print(f"overlap_mhz = {predicted['overlap'] / 1e6:.1f}")
    print(f"transistor_f_low_ghz = {measured['f_low'] / 1e9:.4f}")
    print(f"transistor_f_high_ghz = {measured['f_high'] / 1e9:.4f}")
    for band in BANDS:
        print(f"kvco_min_b{band}_mhz_per_v = {measured[f'kvco_min_b{band}'] / 1e6:.1f}")
        print(f"kvco_max_b{band}_mhz_per_v = {measured[f'kvco_max_b{band}'] / 1e6:.1f}")
        print(f"c_min_b{band}_ff = {law[band]['c_min'] * 1e15:.3f}")
        print(f"c_var_b{band}_ff = {law[band]['c_var'] * 1e15:.3f}")
        print(f"v_mid_b{band}_v = {law[band]['v_mid']:.4f}")
        print(f"v_width_b{band}_v = {law[band]['v_width']:.4f}")
    print(f"t_start_ns = {wake['t_start']:.3f}")
    print(f"t_rise_ns = {wake['t_rise']:.3f}")
    print(f"df_wake_ppm = {wake['df_wake'] * 1e6:.1f}")
    print(f"t_wake_ns = {wake['t_wake']:.3f}")
    print(f"i_run_ma = {wake['i_run'] * 1e3:.3f}")
    print(f"c_pin_run_ff = {pin['c_pin_run'] * 1e15:.2f}")
    print(f"c_pin_sleep_ff = {pin['c_pin_sleep'] * 1e15:.2f}")
    print(f"q_wake_fc = {pin['q_wake'] * 1e15:.2f}")
    print(f"model_c_pin_run_ff = {modelled_pin['c_pin_run'] * 1e15:.2f}")
    print(f"model_c_pin_sleep_ff = {modelled_pin['c_pin_sleep'] * 1e15:.2f}")
    print(f"model_q_wake_fc = {modelled_pin['q_wake'] * 1e15:.2f}")


if __name__ == "__main__":
    main()
