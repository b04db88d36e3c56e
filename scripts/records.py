#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py  Long records of the Verilog-A model
# ------------------------------------------------------------------------------
import argparse
import datetime
import fcntl
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path
from time import perf_counter

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lo24 import measure, tuning                    # noqa: E402
from lo24.waves import WaveformError, read_wrdata   # noqa: E402

CORNERS     = ("tt", "slow_cold", "fast_hot")
BUILD       = ROOT / "build/records"
DOC         = ROOT / "doc"
REPORT      = "records.md"
LIMITS      = ROOT / "signoff/lo24.limits.toml"
MODEL_FILES = ("lo24_model.mod", "transistor.csv", "model.csv")
COLOURS     = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
PHASE       = "nlo#phase"
AGE         = "nlo#age"
ENABLE      = "v(enable)"

# Duty-cycled record
SEED          = 24125
WAKES         = 1000
AWAKE         = 60e-9
SLEEP_MIN     = 20e-9
SLEEP_MAX     = 5e-6
EDGE          = 50e-12
DELAY         = 40e-9        # the start-up budget
WINDOW        = 2e-9
TOLERANCE     = 1e-3         # the start-up bench's frequency tolerance
RECORD_BAND   = 0
WAKE_MAX_STEP = 2e-9

# The last wake of the record is long and gives the settled frequency. It
# must last at least REFERENCE_MIN for the measurement to accept it.
REFERENCE_MIN    = 150e-9
REFERENCE_MARGIN = 1e-9

# Each end of a window needs a sample within this share of the window
SAMPLE_SHARE = 0.1

# Tuning curves
CURVE_POINTS   = 121
CURVE_MAX_STEP = 0.25e-9
AGREEMENT      = 0.5e-2      # the specification's model agreement limit


class RecordError(Exception):
    pass


FAILURES = (RecordError, WaveformError, measure.MeasureError, tuning.TuningError)


# ==============================================================================
# Measurement
# ==============================================================================

def phase_frequency(time, phase, centre, window=WINDOW):
    """Frequency in Hz as the slope of a phase record in cycles across a window."""
    time, phase = np.asarray(time, float), np.asarray(phase, float)
    if time.ndim != 1 or time.shape != phase.shape:
        raise RecordError("time and phase differ in shape")
    if len(time) < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase))):
        raise RecordError("phase record is too short or holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time does not increase in the phase record")
    if not window > 0:
        raise RecordError(f"window of {window} s is not positive")
    ends = np.array([centre - window / 2, centre + window / 2])
    if ends[0] < time[0] or ends[1] > time[-1]:
        raise RecordError(f"window {ends[0] * 1e9:.3f} to {ends[1] * 1e9:.3f} ns lies outside the record "
                          f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")

    # Interpolation across a coarse step would average the slope over more
    # than the window, so each end needs a sample close by
    for end in ends:
        after = min(int(np.searchsorted(time, end)), len(time) - 1)
        nearest = min(abs(time[after] - end), abs(time[max(after - 1, 0)] - end))
        if nearest > window * SAMPLE_SHARE:
            raise RecordError(f"the record has no sample within {window * SAMPLE_SHARE * 1e9:.3f} ns of "
                              f"{end * 1e9:.3f} ns, the end of a window")

    first, last = np.interp(ends, time, phase)
    return float((last - first) / window)


def wake_edges(time, enable):
    """Rising enable crossings, the fall after each, and the sleep before each.

    The level is half the enable swing. A record must start asleep, and one
    that ends awake gives its last wake a fall at the end of the record.
    """
    time, enable = np.asarray(time, float), np.asarray(enable, float)
    if enable.ndim != 1 or time.shape != enable.shape or len(time) < 3:
        raise RecordError("enable record is too short or differs from time in shape")
    if not np.all(np.isfinite(enable)):
        raise RecordError("enable record holds a value that is not finite")
    level = (enable.max() + enable.min()) / 2
    if enable.max() - enable.min() < 0.5:
        raise RecordError(f"enable swings {enable.max() - enable.min():.3f} V, so it never switches")
    if enable[0] > level:
        raise RecordError("enable starts high, so the first sleep has no start")
    rises = measure.crossings(time, enable, "rise", level=level)
    falls = measure.crossings(time, enable, "fall", level=level)
    if len(rises) == 0:
        raise RecordError("enable never rises")

    if len(falls) == len(rises) - 1:
        falls = np.append(falls, time[-1])
    if len(falls) != len(rises) or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise RecordError(f"enable has {len(rises)} rising and {len(falls)} falling crossings that do not alternate")
    sleeps = rises - np.concatenate([[time[0]], falls[:-1]])
    return rises, falls, sleeps


def wake_errors(time, phase, rises, falls, settled_hz, delay=DELAY, window=WINDOW):
    """Relative frequency error of each wake at delay after its enable edge."""
    if not (math.isfinite(settled_hz) and settled_hz > 0):
        raise RecordError(f"settled frequency {settled_hz} is not a finite positive value")
    errors = []
    for rise, fall in zip(rises, falls):
        if rise + delay + window / 2 > fall:
            raise RecordError(f"the wake at {rise * 1e9:.3f} ns lasts {(fall - rise) * 1e9:.3f} ns, "
                              f"shorter than the delay and half the window")
        errors.append(phase_frequency(time, phase, rise + delay, window) / settled_hz - 1)
    return np.array(errors)


def worst_wake(errors, sleeps, tolerance=TOLERANCE):
    """Distribution of the wake errors and the wake with the largest error."""
    errors, sleeps = np.asarray(errors, float), np.asarray(sleeps, float)
    if len(errors) == 0 or errors.shape != sleeps.shape:
        raise RecordError("no wake errors, or not one sleep for each")
    worst = int(np.argmax(np.abs(errors)))
    return {"wakes": len(errors), "max_abs": float(np.abs(errors).max()), "mean": float(errors.mean()),
            "spread": float(np.ptp(errors)), "worst": worst, "worst_error": float(errors[worst]),
            "worst_sleep": float(sleeps[worst]), "over": int(np.sum(np.abs(errors) > tolerance))}


def left_at_wake(time, value, rises):
    """Largest magnitude of a state just ahead of the enable edges."""
    return float(np.abs(np.interp(np.asarray(rises) - EDGE, time, value)).max())


def measure_record(path, delay=DELAY, window=WINDOW):
    """Errors of every wake but the last, which gives the settled frequency."""
    waves = read_wrdata(path)
    time, phase = waves.time, waves[PHASE]
    rises, falls, sleeps = wake_edges(time, waves[ENABLE])
    if len(rises) < 2:
        raise RecordError(f"{path}: {len(rises)} wake, a record needs its wakes and a reference wake")
    if falls[-1] - rises[-1] < REFERENCE_MIN:
        raise RecordError(f"{path}: the reference wake lasts {(falls[-1] - rises[-1]) * 1e9:.3f} ns, "
                          f"at least {REFERENCE_MIN * 1e9:.0f} ns are needed")
    settled_hz = phase_frequency(time, phase, falls[-1] - REFERENCE_MARGIN - window / 2, window)
    errors = wake_errors(time, phase, rises[:-1], falls[:-1], settled_hz, delay, window)
    return {"settled_hz": settled_hz, "errors": errors, "sleeps": sleeps[:-1], "rises": rises[:-1],
            "samples": len(time), "phase_left": left_at_wake(time, phase, rises),
            "age_left": left_at_wake(time, waves[AGE], rises), **worst_wake(errors, sleeps[:-1])}


# ==============================================================================
# Model card and bench
# ==============================================================================

def corner_vdd(corner):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    if corner not in corners:
        raise RecordError(f"corner {corner} is not in {LIMITS.name}")
    return float(corners[corner]["vdd"])


def bench_folder(build, corner):
    return build / "model" / corner / "spec" / "model" / corner


def bench_inputs():
    """Files that the model bench's card follows, with the drawn cells that lo24.toml names."""
    patterns = ["model/lo24.va", "benches/model.py", "lo24/*.py", "signoff/lo24.toml", "signoff/lo24.limits.toml",
                "spice/*.spice", "build/xschem/*.spice"]
    config = tomllib.loads((ROOT / "signoff/lo24.toml").read_text())
    patterns += [cell[key] for cell in config.get("cell", []) for key in ("layout", "schematic") if key in cell]
    return [path for pattern in patterns for path in ROOT.glob(pattern)]


def bench_lock(build):
    (build / "model").mkdir(parents=True, exist_ok=True)
    lock = open(build / "model" / "bench.lock", "w")
    fcntl.flock(lock, fcntl.LOCK_EX)
    return lock


def run_model_bench(build, corner):
    """The model bench at one corner. It starts five ngspice processes, so
    callers hold the bench lock and run one corner at a time."""
    stamp = build / "model" / f"{corner}.mod"
    stamp.unlink(missing_ok=True)
    started, epoch = perf_counter(), datetime.datetime.now().timestamp()
    command = ["signoff", "sim", "signoff/lo24.toml", "model", "--corner", corner,
               "--out", str(build / "model" / corner), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = perf_counter() - started
    (build / "model" / f"{corner}.log").write_text(done.stdout + done.stderr)
    print(done.stdout.strip())
    folder = bench_folder(build, corner)
    missing = [name for name in MODEL_FILES if not (folder / name).is_file()]
    if missing:
        raise RecordError(f"the model bench at {corner} wrote no {', '.join(missing)} "
                          f"(exit {done.returncode}); see {build / 'model' / f'{corner}.log'}")

    # The card is dated from the start of the run, so that an input edited
    # during the run makes it stale
    stamp.write_text((folder / "lo24_model.mod").read_text())
    os.utime(stamp, (epoch, epoch))
    print(f"model bench at {corner}: {seconds:.0f} s")


def model_folder(build, corner):
    """The bench's output at a corner, after running the bench if it is missing or stale."""
    stamp = build / "model" / f"{corner}.mod"
    with bench_lock(build):
        if not stamp.is_file() or any(path.stat().st_mtime > stamp.stat().st_mtime for path in bench_inputs()):
            run_model_bench(build, corner)
    return bench_folder(build, corner), datetime.datetime.fromtimestamp(stamp.stat().st_mtime)


def read_card(path):
    """Parameters of a card written by the model bench."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: model card is missing")
    text = path.read_text(errors="replace")
    if not re.search(r"(?im)^\.model\s+lo24_model\s+lo24\s*\(", text):
        raise RecordError(f"{path}: no .model lo24_model lo24 card")
    values = {}
    for name, value in re.findall(r"(?m)^\+\s*(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise RecordError(f"{path}: parameter {name} is garbled: {value[:40]!r}") from None
    for name in ("t_start", "t_rise", "t_wake"):
        if name not in values:
            raise RecordError(f"{path}: the card has no {name}")
    return text, values


def quiet_card(source, target):
    """A copy of the card whose outputs rest at their common mode."""
    text, values = read_card(source)
    closing = text.rstrip().rfind("+ )")
    if closing < 0:
        raise RecordError(f"{source}: the card does not end with '+ )'")
    target.write_text(text[:closing] + "+ waveforms  = 0\n" + text[closing:])
    return values


def settle_time(values):
    """Wake to a settled frequency, as the model bench waits before its points."""
    return (values["t_start"] + 4 * values["t_rise"] + max(16 * values["t_wake"], 1.0)) * 1e-9


def compile_model(folder):
    osdi = folder / "lo24.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/lo24.va"), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise RecordError(f"openvaf did not compile model/lo24.va; see {folder / 'openvaf.log'}")
    return osdi


def run_ngspice(folder, name, text):
    """One ngspice run on one thread; wall and CPU seconds."""
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = perf_counter()
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = (folder / f"{name}.log").read_text(errors="replace").splitlines()
    if code != 0 or any(line.lstrip().startswith("Error") for line in lines):
        raise RecordError(f"ngspice failed in {name}; see {folder / f'{name}.log'}")
    return wall, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


HEAD = """* {title}
.control
pre_osdi {osdi}
set num_threads=1
.endc
.include {card}

.param band_bit={band} tune_v={vtune}
vcc     vcc      0 {vdd}
vref    vrefsup  0 {vdd}
iref    vrefsup  iref 100u
rref    vrefsup  iref 10meg
venable en_src   0 {enable}
renable en_src   enable 1k
vband   band_src 0 {{band_bit*{vdd}}}
rband   band_src band 1k
vtune   tune_src 0 {{tune_v}}
rtune   tune_src vt 1k
nlo     vcc 0 vt band enable iref vco_p vco_n div_p div_n divq_p divq_n lo24_model

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
* wrdata writes 8 digits unless told otherwise, which leaves the time of the
* edge steps a millisecond into a record out of order
set numdgt=15
"""


# ==============================================================================
# Duty-cycled record
# ==============================================================================

def draw_sleeps(count):
    rng = np.random.default_rng(SEED)
    return np.exp(rng.uniform(math.log(SLEEP_MIN), math.log(SLEEP_MAX), count))


def enable_pwl(sleeps, reference, vdd):
    """Enable pulses after each sleep, in whole picoseconds, the last one long.

    Sleep and wake lengths run between the middles of the enable edges, as
    the measurement takes them.

    Each wake carries breakpoints at the ends and middle of its measurement
    window, and the last one at those of its reference window too, so the
    phase is sampled there whatever step the run takes.
    """
    edge = round(EDGE * 1e12)
    half = round(WINDOW * 1e12 / 2)
    points = [(0, 0.0)]
    fall = -edge // 2
    for index, sleep in enumerate(sleeps):
        rise = fall + round(sleep * 1e12)
        last = index == len(sleeps) - 1
        awake = round((reference if last else AWAKE) * 1e12)
        middles = [rise + edge // 2 + round(DELAY * 1e12)]
        if last:
            middles.append(rise + awake + edge // 2 - round(REFERENCE_MARGIN * 1e12) - half)
        points += [(rise, 0.0), (rise + edge, vdd)]
        points += [(middle + shift, vdd) for middle in middles for shift in (-half, 0, half)]
        fall = rise + awake
        points += [(fall, vdd), (fall + edge, 0.0)]
    lines = [f"+ {stamp}p {level:g}" for stamp, level in points]
    return "pwl(\n" + "\n".join(lines) + "\n+ )", (fall + edge + 10_000) * 1e-12


def steepest(points, band):
    """vtune and slope where a band's transistor curve is steepest."""
    vtune, hertz = tuning.curve(points, band)
    slope = tuning.kvco(vtune, hertz)
    index = int(np.argmax(np.abs(slope)))
    return float(vtune[index]), float(slope[index])


def wake_record(build, corner):
    source, bench_date = model_folder(build, corner)
    folder = build / "wakes" / corner
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd(corner)
    values = quiet_card(source / "lo24_model.mod", folder / "lo24_quiet.mod")
    vtune, kvco = steepest(tuning.read_points(source / "transistor.csv"), RECORD_BAND)
    reference = max(200e-9, 2 * settle_time(values))

    sleeps = draw_sleeps(WAKES + 1)
    pwl, stop = enable_pwl(sleeps, reference, vdd)
    (folder / "wakes.txt").unlink(missing_ok=True)
    text = HEAD.format(title=f"duty-cycled record of the lo24 model, {corner}", osdi=compile_model(folder),
                       card=folder / "lo24_quiet.mod", band=RECORD_BAND, vtune=vtune, vdd=vdd, enable=pwl)
    text += (f"save {ENABLE} {PHASE} {AGE}\n"
             f"tran 1n {stop:.6e} 0 {WAKE_MAX_STEP:.3e}\n"
             f"wrdata wakes.txt {ENABLE} {PHASE} {AGE}\n.endc\n.end\n")
    wall, cpu = run_ngspice(folder, "wakes", text)

    result = measure_record(folder / "wakes.txt")
    if result["wakes"] != WAKES or not np.allclose(result["sleeps"], sleeps[:-1], rtol=0, atol=2e-12):
        raise RecordError(f"{corner}: the enable record holds {result['wakes']} wakes whose sleeps "
                          f"differ from the {WAKES} drawn")
    result.update(corner=corner, vtune=vtune, kvco=kvco, wall=wall, cpu=cpu, stop=stop, reference=reference,
                  bench_date=bench_date, card=values)
    return result


def wake_plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for result in results:
        axes.semilogx(result["sleeps"] * 1e9, result["errors"] * 1e6, ".", markersize=3,
                      color=COLOURS[result["corner"]], label=f"{result['corner']}, vtune {result['vtune']:.3f} V")
    axes.set_xlabel("sleep before the wake (ns)")
    axes.set_ylabel("frequency error 40 ns after enable (ppm)")
    axes.set_title(f"lo24 model, band {RECORD_BAND}, {WAKES} wakes of 60 ns (tolerance 1000 ppm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ==============================================================================
# Tuning curves
# ==============================================================================

def curve_grid():
    return [round(0.5 + 1.5 * step / (CURVE_POINTS - 1), 4) for step in range(CURVE_POINTS)]


def curve_name(band, vtune):
    return f"curve_b{band}_v{vtune:.4f}.txt"


def curve_record(build, corner):
    """The model at every grid point, one transient a point from enable."""
    source, bench_date = model_folder(build, corner)
    folder = build / "curves" / corner
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd(corner)
    values = quiet_card(source / "lo24_model.mod", folder / "lo24_quiet.mod")
    stop = settle_time(values) + WINDOW

    for old in folder.glob("curve_b*.txt"):
        old.unlink()
    text = HEAD.format(title=f"tuning curves of the lo24 model, {corner}", osdi=compile_model(folder),
                       card=folder / "lo24_quiet.mod", band=0, vtune=0.5, vdd=vdd, enable=vdd)
    for band in tuning.BANDS:
        for vtune in curve_grid():
            text += (f"alterparam band_bit = {band}\nalterparam tune_v = {vtune}\nreset\nsave {PHASE}\n"
                     f"tran 0.1n {stop:.6e} 0 {CURVE_MAX_STEP:.3e}\n"
                     f"wrdata {curve_name(band, vtune)} {PHASE}\ndestroy all\n")
    wall, cpu = run_ngspice(folder, "curves", text + ".endc\n.end\n")

    modelled = {}
    for band in tuning.BANDS:
        for vtune in curve_grid():
            waves = read_wrdata(folder / curve_name(band, vtune))
            if waves.time[-1] < stop * (1 - 1e-6):
                raise RecordError(f"{corner}: the point at band {band}, {vtune} V ends at {waves.time[-1] * 1e9:.3f} ns")
            modelled[(band, vtune)] = phase_frequency(waves.time, waves[PHASE], waves.time[-1] - WINDOW / 2)
    tuning.write_points(folder / "curve.csv", modelled)

    transistor = tuning.read_points(source / "transistor.csv")
    bench_model = tuning.read_points(source / "model.csv")
    return {"corner": corner, "points": modelled, "transistor": transistor, "wall": wall, "cpu": cpu,
            "bench_date": bench_date, **curve_figures(modelled, transistor, bench_model)}


def compare(curve, points):
    """Largest relative difference of the curve from points on its grid, and where."""
    worst = None
    for (band, vtune), hertz in points.items():
        key = (band, round(vtune, 4))
        if key not in curve:
            raise RecordError(f"the curve has no point at band {band}, {vtune} V")
        error = curve[key] / hertz - 1
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, band, vtune)
    if worst is None:
        raise RecordError("no points to compare the curve with")
    return worst


def curve_figures(curve, transistor, bench_model):
    figures = {}
    for band in tuning.BANDS:
        vtune, hertz = tuning.curve(curve, band)
        slope = tuning.kvco(vtune, hertz)
        peak = int(np.argmax(np.abs(slope)))
        own = {key: value for key, value in transistor.items() if key[0] == band}
        error, _, at = compare(curve, own)
        check, _, _ = compare(curve, {key: value for key, value in bench_model.items() if key[0] == band})
        figures[band] = {"low": float(hertz.min()), "high": float(hertz.max()), "error": error, "error_at": at,
                         "kvco_peak": float(slope[peak]), "kvco_peak_at": float(vtune[peak]),
                         "kvco_min": float(np.abs(slope).min()), "bench_model": check,
                         "monotonic": bool(np.all(slope > 0) or np.all(slope < 0))}
    return {"bands": figures}


def curve_plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for result in results:
        colour = COLOURS[result["corner"]]
        for band, style in zip(tuning.BANDS, ("-", "--")):
            vtune, hertz = tuning.curve(result["points"], band)
            upper.plot(vtune, hertz / 1e9, style, color=colour, linewidth=1,
                       label=f"{result['corner']}, band {band}")
            lower.plot(vtune, tuning.kvco(vtune, hertz) / 1e9, style, color=colour, linewidth=1)
            measured_v, measured_hz = tuning.curve(result["transistor"], band)
            upper.plot(measured_v, measured_hz / 1e9, "o", color=colour, markersize=3, markerfacecolor="none")
    upper.axhspan(24.0, 24.25, color="grey", alpha=0.2)
    upper.set_ylabel("frequency (GHz)")
    upper.set_title("lo24 model (lines) and transistor points (circles)")
    upper.legend(loc="upper left", fontsize=7, ncol=2)
    lower.set_ylabel("Kvco (GHz/V)")
    lower.set_xlabel("vtune (V)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ==============================================================================
# Report
# ==============================================================================

FIRST_LINE = ("This file is generated by scripts/records.py (`make records-wakes` and `make records-curves`), "
              "which rewrites its own section on every run, so edit the script rather than this file.")

TITLE = """
# lo24 model records

These records run the Verilog-A model of the LO (model/lo24.va) for longer,
or on a finer grid, than a sign-off run allows. At each corner the model card
is the one that the model bench fits to its own transistor runs at that
corner, and the script reruns the bench whenever the card is older than the
model, the bench or the netlists. Every figure comes from the model, except
the transistor points that the curves are compared with.
"""


def wrap(text):
    """Fill every prose paragraph to 78 columns; tables, headings and pictures stay."""
    blocks = []
    for block in text.strip().split("\n\n"):
        if block.lstrip().startswith(("|", "#", "!")):
            blocks.append(block.strip())
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), 78))
    return "\n\n".join(blocks) + "\n"


def section(key, text):
    return f"<!-- {key} -->\n{text.strip()}\n<!-- end {key} -->\n"


def write_report(doc, key, text):
    """Replace one record's section of the report and keep the other."""
    path = doc / REPORT
    with open(path, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        sections = {}
        if path.stat().st_size:
            for name, body in re.findall(r"(?s)<!-- (\w+) -->\n(.*?)<!-- end \1 -->", path.read_text()):
                sections[name] = body
        sections[key] = wrap(text)
        order = [name for name in ("wakes", "curves") if name in sections]
        path.write_text(FIRST_LINE + "\n" + TITLE + "\n" + "\n".join(section(name, sections[name]) for name in order))


def bench_netlist(build, corners):
    """What the model bench simulated as schematics, from its own summary line."""
    if not corners:
        return ""
    found = set()
    for corner in corners:
        log = build / "model" / f"{corner}.log"
        match = re.search(r"Schematic of ([\w, ]+);", log.read_text(errors="replace")) if log.is_file() else None
        found.add(match.group(1) if match else None)
    if None in found or len(found) != 1:
        return "The bench logs do not show one common netlist for these corners."
    cells = found.pop().split(", ")
    listed = ", ".join(cells[:-1]) + " and " + cells[-1] if len(cells) > 1 else cells[0]
    return f"The bench simulated {listed} as schematics and every other cell of its netlist as extracted layout."


def failure_text(failures):
    if not failures:
        return "No run of this record failed.\n"
    lines = ["The runs below failed and give no figure.\n", "| Corner | Failure |", "|---|---|"]
    lines += [f"| {corner} | {str(error).replace(str(ROOT) + '/', '').replace('|', '/')} |" for corner, error in failures]
    return "\n".join(lines) + "\n"


def table(results, rows):
    lines = ["| Figure | " + " | ".join(result["corner"] for result in results) + " |",
             "|---|" + "---|" * len(results)]
    lines += [f"| {name} | " + " | ".join(cell(result) for result in results) + " |" for name, cell in rows]
    return "\n".join(lines) + "\n"


def wake_report(results, failures, picture, build, command_line):
    today = datetime.date.today().isoformat()
    lines = [f"""
## 1 Duty-cycled record

The LO is woken {WAKES} times in band {RECORD_BAND} for {AWAKE * 1e9:.0f} ns each. The enable edge
rises in {EDGE * 1e12:.0f} ps through 1 kOhm, as in the benches. The sleep before each wake
is drawn log-uniform between {SLEEP_MIN * 1e9:.0f} ns and {SLEEP_MAX * 1e6:.0f} us by numpy's default_rng with seed
{SEED}, so every corner sees the same pattern. vtune is held at the
transistor point of band {RECORD_BAND} where the curve is steepest, since an offset in
vtune costs the most frequency there.

The frequency of a wake is the slope of the model's phase over {WINDOW * 1e9:.0f} ns centred
{DELAY * 1e9:.0f} ns after the enable edge, which is the start-up budget. Its error is taken
against the settled frequency, the slope over the last {WINDOW * 1e9:.0f} ns of a final wake
of at least 200 ns in the same run. A wake misses when its error exceeds the
start-up bench's tolerance of {TOLERANCE * 100:.1f} %. The phase and age that the model
still holds {EDGE * 1e12:.0f} ps ahead of the middle of each enable edge show whether its
states have returned to zero asleep. The model runs with waveforms=0 in one ngspice
process on one thread, with the trapezoidal rule and a largest step of
{WAKE_MAX_STEP * 1e9:.0f} ns. Breakpoints in the enable source place time points at the ends of
every window.

The record was made by `{command_line}` on {today}.
{bench_netlist(build, [result["corner"] for result in results])}
{"The results at each corner are listed below." if results else "No corner gave a result."}
"""]
    if results:
        lines.append(table(results, [
            ("model bench run", lambda r: r["bench_date"].strftime("%Y-%m-%d %H:%M")),
            ("df_wake of the card (ppm)", lambda r: f"{r['card'].get('df_wake', float('nan')) * 1e6:.0f}"),
            ("t_wake of the card (ns)", lambda r: f"{r['card']['t_wake']:.3f}"),
            ("vtune (V)", lambda r: f"{r['vtune']:.3f}"),
            ("transistor Kvco there (MHz/V)", lambda r: f"{r['kvco'] / 1e6:.0f}"),
            ("settled frequency (GHz)", lambda r: f"{r['settled_hz'] / 1e9:.5f}"),
            ("wakes", lambda r: f"{r['wakes']}"),
            ("largest error (ppm)", lambda r: f"{r['max_abs'] * 1e6:.3g}"),
            ("mean error (ppm)", lambda r: f"{r['mean'] * 1e6:.3g}"),
            ("spread of the error (ppm)", lambda r: f"{r['spread'] * 1e6:.3g}"),
            ("worst wake, counted from 1", lambda r: f"{r['worst'] + 1}"),
            ("error of the worst wake (ppm)", lambda r: f"{r['worst_error'] * 1e6:.3g}"),
            ("sleep before the worst wake (ns)", lambda r: f"{r['worst_sleep'] * 1e9:.1f}"),
            ("largest phase left at a wake (cycles)", lambda r: f"{r['phase_left']:.2g}"),
            ("largest age left at a wake (ns)", lambda r: f"{r['age_left']:.2g}"),
            (f"wakes over {TOLERANCE * 100:.1f} %", lambda r: f"{r['over']}"),
            ("simulated time (us)", lambda r: f"{r['stop'] * 1e6:.1f}"),
            ("time points", lambda r: f"{r['samples']}"),
            ("ngspice wall time (s)", lambda r: f"{r['wall']:.1f}"),
            ("ngspice CPU time (s)", lambda r: f"{r['cpu']:.1f}"),
        ]))
        over = [f"{result['over']} at {result['corner']}" for result in results if result["over"]]
        largest = max(result["max_abs"] for result in results)
        lines.append(f"Every wake is within the tolerance, and the largest error at any corner is "
                     f"{largest * 1e6:.3g} ppm.\n" if not over else f"Wakes over the tolerance: {', '.join(over)}.\n")
        lines.append(f"![Frequency error of each wake against the sleep before it]({picture})\n")
    lines.append(failure_text(failures))
    return "\n".join(lines)


def curve_report(results, failures, picture, build, command_line):
    today = datetime.date.today().isoformat()
    lines = [f"""
## 2 Tuning curves

The model's tuning curve is taken at {CURVE_POINTS} points from 0.5 to 2.0 V, {1.5 / (CURVE_POINTS - 1) * 1e3:.1f} mV apart,
in each band. Each point is a transient of its own from enable at a fixed
vtune. It lasts as long as the model bench waits for the model's wake-up
offset to decay (t_start + 4 t_rise + 16 t_wake), plus {WINDOW * 1e9:.0f} ns, and its
frequency is the phase slope over those last {WINDOW * 1e9:.0f} ns. A point
per run is used rather than a slow vtune ramp, because the slope over a
window of a ramp averages the curve where it bends most, and the phase
integration error grows while vtune moves. All points of a corner run in one
ngspice process with waveforms=0, the trapezoidal rule and a largest step of
{CURVE_MAX_STEP * 1e12:.0f} ps.

The model is compared with the thirteen transistor points of the model bench
in each band, of which every other one was not fitted, and held to the
specification's model agreement of {AGREEMENT * 100:.1f} %. Kvco is the slope of the model's
curve from lo24/tuning.py. The last column compares the phase-slope curve
with the model bench's own runs of the model, which count zero crossings of
the 24 GHz output.

The record was made by `{command_line}` on {today}.
{bench_netlist(build, [result["corner"] for result in results])}
{"The results are listed below." if results else "No corner gave a result."}
"""]
    if results:
        lines.append("| Corner | Band | Range (GHz) | Largest error (%) | At (V) | Peak Kvco (MHz/V) | At (V) "
                     "| Smallest Kvco (MHz/V) | Monotonic | Against the bench's model (ppm) |")
        lines.append("|---|---|---|---|---|---|---|---|---|---|")
        for result in results:
            for band, figures in result["bands"].items():
                lines.append(f"| {result['corner']} | {band} | {figures['low'] / 1e9:.3f} to {figures['high'] / 1e9:.3f} "
                             f"| {figures['error'] * 100:+.4f} | {figures['error_at']:.3f} "
                             f"| {figures['kvco_peak'] / 1e6:.0f} | {figures['kvco_peak_at']:.4f} "
                             f"| {figures['kvco_min'] / 1e6:.1f} | {'yes' if figures['monotonic'] else 'no'} "
                             f"| {figures['bench_model'] * 1e6:+.2f} |")
        lines.append("")
        misses = [f"{result['corner']} band {band}" for result in results
                  for band, figures in result["bands"].items() if abs(figures["error"]) > AGREEMENT]
        lines.append("Every transistor point is within the model agreement limit.\n" if not misses else
                     f"Bands beyond the model agreement limit: {', '.join(misses)}.\n")
        lines.append("The model bench runs and the ngspice run times of the curves are listed below.\n")
        lines.append("| Corner | Model bench run | Wall (s) | CPU (s) |")
        lines.append("|---|---|---|---|")
        lines += [f"| {result['corner']} | {result['bench_date'].strftime('%Y-%m-%d %H:%M')} "
                  f"| {result['wall']:.1f} | {result['cpu']:.1f} |" for result in results]
        lines.append("")
        lines.append(f"![Tuning curves and Kvco of both bands at every corner]({picture})\n")
    lines.append(failure_text(failures))
    return "\n".join(lines)


# ==============================================================================
# Commands
# ==============================================================================

def corner_list(text):
    corners = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in corners if name not in CORNERS]
    if not corners or unknown:
        raise RecordError(f"corners are {', '.join(CORNERS)}, not {text!r}")
    return corners


def run_corners(record, build, corners):
    results, failures = [], []
    for corner in corners:
        try:
            results.append(record(build, corner))
        except FAILURES as error:
            failures.append((corner, error))
            print(f"records: {corner}: {error}", file=sys.stderr)
    return results, failures


def command_model(arguments):
    with bench_lock(arguments.build):
        run_model_bench(arguments.build, arguments.corner)
    return 0


def command_wakes(arguments):
    corners = corner_list(arguments.corner)
    results, failures = run_corners(wake_record, arguments.build, corners)
    picture = "record_wakes.png"
    if results:
        wake_plot(results, arguments.doc / picture)
    else:
        (arguments.doc / picture).unlink(missing_ok=True)
    write_report(arguments.doc, "wakes", wake_report(results, failures, picture, arguments.build, arguments.command_line))
    for result in results:
        print(f"{result['corner']}: vtune {result['vtune']:.3f} V, {result['wakes']} wakes, "
              f"largest error {result['max_abs'] * 1e6:.4g} ppm, mean {result['mean'] * 1e6:.4g} ppm, "
              f"worst wake {result['worst'] + 1} after {result['worst_sleep'] * 1e9:.1f} ns of sleep, "
              f"{result['over']} over {TOLERANCE * 100:.1f} %, ngspice {result['wall']:.1f} s")
    missed = failures or any(result["over"] for result in results)
    return 1 if missed else 0


def command_curves(arguments):
    corners = corner_list(arguments.corner)
    results, failures = run_corners(curve_record, arguments.build, corners)
    picture = "record_curves.png"
    if results:
        curve_plot(results, arguments.doc / picture)
    else:
        (arguments.doc / picture).unlink(missing_ok=True)
    write_report(arguments.doc, "curves", curve_report(results, failures, picture, arguments.build, arguments.command_line))
    for result in results:
        for band, figures in result["bands"].items():
            print(f"{result['corner']} band {band}: {figures['low'] / 1e9:.3f} to {figures['high'] / 1e9:.3f} GHz, "
                  f"largest error {figures['error'] * 100:+.4f} % at {figures['error_at']:.3f} V, "
                  f"peak Kvco {figures['kvco_peak'] / 1e6:.0f} MHz/V at {figures['kvco_peak_at']:.4f} V, "
                  f"against the bench's model {figures['bench_model'] * 1e6:+.2f} ppm")
    missed = failures or any(abs(b["error"]) > AGREEMENT for r in results for b in r["bands"].values())
    return 1 if missed else 0


def command_measure(arguments):
    result = measure_record(arguments.waves, arguments.delay * 1e-9, arguments.window * 1e-9)
    print(f"settled_ghz = {result['settled_hz'] / 1e9:.6f}")
    print(f"wakes = {result['wakes']}")
    print(f"max_error_ppm = {result['max_abs'] * 1e6:.6g}")
    print(f"mean_error_ppm = {result['mean'] * 1e6:.6g}")
    print(f"worst_wake = {result['worst'] + 1}")
    print(f"worst_sleep_ns = {result['worst_sleep'] * 1e9:.3f}")
    print(f"over_tolerance = {result['over']}")
    print(f"phase_left_cycles = {result['phase_left']:.3g}")
    print(f"age_left_ns = {result['age_left']:.3g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records.py")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder of the runs")
    parser.add_argument("--doc", type=Path, default=DOC, help="folder of the report and its pictures")
    commands = parser.add_subparsers(dest="command", required=True)

    model = commands.add_parser("model", help="run the model bench at one corner")
    model.add_argument("--corner", choices=CORNERS, required=True)
    model.set_defaults(run=command_model)

    wakes = commands.add_parser("wakes", help="duty-cycled record")
    wakes.add_argument("--corner", default=",".join(CORNERS))
    wakes.set_defaults(run=command_wakes)

    curves = commands.add_parser("curves", help="fine tuning curves")
    curves.add_argument("--corner", default=",".join(CORNERS))
    curves.set_defaults(run=command_curves)

    again = commands.add_parser("measure", help="measure a written wake record again")
    again.add_argument("waves", type=Path)
    again.add_argument("--delay", type=float, default=DELAY * 1e9, help="ns after enable")
    again.add_argument("--window", type=float, default=WINDOW * 1e9, help="ns")
    again.set_defaults(run=command_measure)

    argv = sys.argv[1:] if argv is None else argv
    arguments = parser.parse_args(argv)
    arguments.command_line = shlex.join(["python3", "scripts/records.py", *argv])
    arguments.build, arguments.doc = arguments.build.resolve(), arguments.doc.resolve()
    try:
        return arguments.run(arguments)
    except FAILURES as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
