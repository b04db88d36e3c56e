#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py  Datasheet plots and characteristics table of a run
# ------------------------------------------------------------------------------
import argparse
import csv
import datetime
import importlib.util
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt       # noqa: E402
import numpy as np                    # noqa: E402
from matplotlib.lines import Line2D   # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lo24 import tuning                                        # noqa: E402
from lo24.bench import BenchError, printed as printed_figures  # noqa: E402
from lo24.waves import WaveformError, read_wrdata              # noqa: E402

DEFAULT_RUN    = "build/signoff/lo24"
DEFAULT_CONFIG = "signoff/lo24.toml"
DEFAULT_OUT    = "doc"
TYPICAL        = "tt"
VALUES_HEADER  = ["row", "where", "value", "unit", "netlist"]

# Waveform runs shown at tt, where band 1 at mid-range sits in the ISM band
CHAIN_RUN   = "tt_band_1_vtune_1.25"
STARTUP_RUN = "tt_band_1_vtune_1.25"
CHAIN_SPAN  = 1.5e-9

# Nominal conditions where a row runs several at tt. Supply and temperature
# are the corner's own.
NOMINAL = {"vtune": 1.25, "iref_ua": 100.0}

FIGURE_SIZE = (8, 5)
FIGURE_DPI  = 100
FONT_SIZE   = 10
BOX         = {"facecolor": "white", "edgecolor": "none", "alpha": 0.8}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class DatasheetError(Exception):
    pass


@dataclass
class Figure:
    row: str
    where: str
    corner: str
    conditions: dict
    raw: dict
    samples: int
    value: float
    text: str
    unit: str
    netlist: str
    statistic: str = ""


@dataclass
class Line:
    name: str
    limit: str
    low: str = "-"
    typical: str = "-"
    high: str = "-"
    unit: str = ""
    typical_at: str = "-"
    source: str = "not in this run"
    notes: list = field(default_factory=list)


# ==============================================================================
# Configuration
# ==============================================================================

def load_config(path, locked=False):
    """Corners and rows of a configuration, with its included files."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: configuration is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for spec in data.get("spec", []):
        spec["locked"] = locked
    includes = data.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        other = load_config(ROOT / name, locked=True)
        for key in ("corner", "spec", "bench"):
            data[key] = other.get(key, []) + data.get(key, [])
    return data


def corner_settings(config):
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    if TYPICAL not in corners:
        raise DatasheetError(f"the configuration has no {TYPICAL} corner")
    return corners


def spec_rows(config):
    rows = {}
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"a [[spec]] row lacks its name or figure: {spec}")
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "none"


# ==============================================================================
# Values of the run
# ==============================================================================

WHERE = re.compile(r"^(?P<corner>\w+)(?P<conditions>(?: [\w.]+=[^\s,]+)*)"
                   r"(?:, (?P<statistic>mean|sigma/mean|3sigma|sigma) of (?P<samples>\d+) samples"
                   r"| sample (?P<sample>\d+))?$")


def parse_where(where, corners):
    """Corner, conditions, sample count and statistic of a values.csv place."""
    found = WHERE.match(where.strip())
    if not found or found["corner"] not in corners:
        raise DatasheetError(f"place {where!r} is not a known corner with conditions")
    raw = dict(pair.split("=", 1) for pair in found["conditions"].split())
    if found["sample"]:
        raw["sample"] = found["sample"]
    conditions = {}
    for key, text in raw.items():
        try:
            conditions[key] = float(text)
        except ValueError:
            conditions[key] = text
    return found["corner"], conditions, raw, int(found["samples"] or 0), found["statistic"] or ""


def read_values(path, corners):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: values file is missing")
    with open(path, newline="", errors="replace") as handle:
        lines = [fields for fields in csv.reader(handle) if fields]
    if not lines:
        raise DatasheetError(f"{path}: values file is empty")
    if lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is {','.join(lines[0])[:80]!r}, not {','.join(VALUES_HEADER)!r}")
    if len(lines) == 1:
        raise DatasheetError(f"{path}: header and no values")

    figures = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields: {','.join(fields)[:80]!r}")
        row, where, text, unit, netlist = (word.strip() for word in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value {text[:40]!r} is not a number") from None
        if netlist not in ("schematic", "extracted"):
            raise DatasheetError(f"{path}: line {number}: netlist {netlist[:40]!r} is neither schematic nor extracted")
        try:
            corner, conditions, raw, samples, statistic = parse_where(where, corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}: line {number}: {error}") from None
        figures.append(Figure(row, where, corner, conditions, raw, samples, value, text, unit, netlist, statistic))
    return figures


def printed(path, names):
    """Figures that a bench printed as 'name = number' lines."""
    try:
        return printed_figures(path, names)
    except BenchError as error:
        raise DatasheetError(str(error)) from None


def spice_number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not found:
        raise DatasheetError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def deck_parameter(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: deck is missing")
    found = re.findall(rf"(?im)^\.param\s+.*\b{name}\s*=\s*([^\s{{}}]+)", path.read_text(errors="replace"))
    if not found:
        raise DatasheetError(f"{path}: no .param {name}")
    try:
        return spice_number(found[-1])
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {name}: {error}") from None


def run_date(run):
    """Date of the run from its report.json, or None without one."""
    report = Path(run) / "report.json"
    if not report.is_file():
        return None
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report}: {error}") from None
    for key in ("date", "finished", "started"):
        if isinstance(data, dict) and isinstance(data.get(key), str) and data[key][:10]:
            return data[key][:10]
    # Reports of signoff 1.6 carry no date, so the file's own time stands in
    return datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()


# ==============================================================================
# Characteristics
# ==============================================================================

def margin(value, spec):
    """Distance to the nearer limit, negative outside it."""
    sides = []
    if spec.get("min") is not None:
        sides.append(value - spec["min"])
    if spec.get("max") is not None:
        sides.append(spec["max"] - value)
    return min(sides) if sides else 0.0


def typical(figures, spec, corners):
    """The tt figure nearest the nominal condition, and the least margin among equals."""
    at_tt = [figure for figure in figures if figure.corner == TYPICAL and math.isfinite(figure.value)]
    if not at_tt:
        return None
    nominal = dict(NOMINAL, vdd=corners[TYPICAL].get("vdd"), temp=corners[TYPICAL].get("temp"))

    def away(figure):
        return sum(1 for key, value in figure.conditions.items() if key in nominal and value != nominal[key])

    fewest = min(away(figure) for figure in at_tt)
    nearest = [figure for figure in at_tt if away(figure) == fewest]
    return min(nearest, key=lambda figure: (margin(figure.value, spec), figure.where))


CONDITION_WORDS = {"band": "band {}", "vtune": "vtune {} V", "temp": "{} C", "vdd": "{} V", "iref_ua": "iref {} uA"}


def condition_text(figure):
    words = [figure.corner] + [CONDITION_WORDS.get(key, key + " {}").format(text) for key, text in figure.raw.items()]
    if figure.samples:
        words.append(f"{figure.statistic or 'mean'} of {figure.samples} samples")
    return ", ".join(words)


def extracted_cells(folder):
    """Cells that the runs of one bench simulated as extracted layout."""
    cells = set()
    for path in sorted(Path(folder).glob("*/cells.spice")):
        cells.update(re.findall(r"(?m)^\*\s+(\S+), extracted", path.read_text(errors="replace")))
    return sorted(cells)


def source_text(spec, figures, run):
    bench = spec["figure"].split(".")[0]
    kinds = sorted({"extracted layout" if figure.netlist == "extracted" else "schematic" for figure in figures})
    text, drawn = " and ".join(kinds), ""
    if "schematic" in kinds:
        cells = extracted_cells(Path(run) / "spec" / bench)
        drawn = f" ({', '.join(cells)} extracted)" if cells else ""
    if bench == "model":
        return f"model, against {text} transistors{drawn}"
    return text + drawn


def characteristics(figures, specs, corners, run):
    """One line a row, in the order of the configuration."""
    unknown = sorted({figure.row for figure in figures} - set(specs))
    if unknown:
        raise DatasheetError(f"values.csv holds rows with no [[spec]] in the configuration: {', '.join(unknown)}")
    lines = []
    for name, spec in specs.items():
        label = name + (" (stretch)" if spec.get("stretch") else "") + ("" if spec["locked"] else " (own)")
        line = Line(label, limit_text(spec), unit=spec.get("unit", ""))
        mine = [figure for figure in figures if figure.row == name]
        lines.append(line)
        if not mine:
            continue
        units = {figure.unit for figure in mine}
        if len(units) > 1:
            raise DatasheetError(f"row {name} has values in several units: {', '.join(sorted(units))}")
        line.unit = units.pop()
        line.source = source_text(spec, mine, run)
        finite = [figure for figure in mine if math.isfinite(figure.value)]
        if len(finite) < len(mine):
            line.low = line.high = "nan"
            line.notes.append(", ".join(figure.where for figure in mine if figure not in finite))
        else:
            line.low = min(finite, key=lambda figure: figure.value).text
            line.high = max(finite, key=lambda figure: figure.value).text
        best = typical(mine, spec, corners)
        if best is None:
            line.typical_at = f"not run at {TYPICAL}"
        else:
            line.typical, line.typical_at = best.text, condition_text(best)
    return lines


def write_characteristics(path, lines, run, date):
    dated = f", whose report.json was written on {date}" if date else ""
    nominal = ", ".join(CONDITION_WORDS[key].format(f"{value:g}") for key, value in NOMINAL.items())
    text = [
        f"Generated by scripts/datasheet.py from the sign-off run {run}{dated}. Do not edit by hand.",
        "",
        "# lo24 characteristics",
        "",
        "## 1 Characteristics over corners",
        "",
        "Every figure of the run is listed in the table below against its limit, one line a row. Minimum and "
        "maximum are taken over every corner and condition that the row runs. The typical value is the tt "
        f"figure at the nominal condition ({nominal}, the corner's supply and temperature). Where a row "
        "runs at tt only away from nominal, or at several conditions that are equally nominal, it is the one "
        "with the least margin. The source names the netlist of the figure, and the cells in brackets were "
        "simulated as their extracted layout inside a schematic run. Own rows are the project's, the others "
        "the specification's, and a stretch row gates nothing.",
        "",
        "| Row | Limit | Min | Typ | Max | Unit | Typ at | Source |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for line in lines:
        text.append(f"| {line.name} | {line.limit} | {line.low} | {line.typical} | {line.high} | {line.unit} "
                    f"| {line.typical_at} | {line.source} |")
    for line in lines:
        for note in line.notes:
            text.append(f"\nRow {line.name} has no finite value at {note}.")
    Path(path).write_text("\n".join(text) + "\n")
    return text[text.index("| Row | Limit | Min | Typ | Max | Unit | Typ at | Source |"):]


BEGIN = "<!-- characteristics table: generated by scripts/datasheet.py, do not edit -->"
END = "<!-- end of characteristics table -->"
MODEL_BEGIN = "<!-- model parameters: generated by scripts/datasheet.py, do not edit -->"
MODEL_END = "<!-- end of model parameters -->"
MARKERS = ((BEGIN, END, "characteristics"), (MODEL_BEGIN, MODEL_END, "model parameter"))


def datasheet_text(path):
    """The datasheet, which must hold each pair of markers once and in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: datasheet is missing")
    text = path.read_text()
    for begin, end, what in MARKERS:
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"{path}: the {what} markers are missing or out of order")
    return text


def replace_block(text, begin, end, lines):
    head, rest = text.split(begin)
    return head + "\n".join([begin, ""] + lines + ["", end]) + rest.split(end, 1)[1]


def embed(path, table, run, date, parameters=None):
    """Put the tables between the markers of the datasheet, with the run they came from."""
    text = datasheet_text(path)
    dated = f" of {date}" if date else ""
    text = replace_block(text, BEGIN, END, [f"Generated from the sign-off run {run}{dated}.", ""] + table)
    if parameters is not None:
        text = replace_block(text, MODEL_BEGIN, MODEL_END, [f"Generated from the model bench of the sign-off run {run}{dated}.", ""]
                             + parameters)
    Path(path).write_text(text)


# ==============================================================================
# Model cards
# ==============================================================================
# Parameters in the order of the table, with their unit and scale
CARD_ROWS = [("l_tank", "pH", 1e12), ("c_min_0", "fF", 1e15), ("c_var_0", "fF", 1e15), ("v_mid_0", "V", 1),
             ("v_width_0", "V", 1), ("c_min_1", "fF", 1e15), ("c_var_1", "fF", 1e15), ("v_mid_1", "V", 1),
             ("v_width_1", "V", 1), ("t_start", "ns", 1), ("t_rise", "ns", 1), ("df_wake", "ppm", 1e6),
             ("t_wake", "ns", 1), ("vco_cm", "V", 1), ("vco_pp", "V", 1), ("div_cm", "V", 1), ("div_pp", "V", 1),
             ("i_run", "mA", 1e3), ("i_sleep", "nA", 1e9), ("r_iref", "kOhm", 1e-3), ("c_pin_run", "fF", 1e15),
             ("c_pin_sleep", "fF", 1e15), ("q_wake", "fC", 1e15), ("v_wake", "V", 1)]


def read_card(path):
    """{name: value} from the .model card that the model bench writes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: model card is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line.startswith("+") or line in ("+ )", "+)"):
            continue
        name, equals, value = line[1:].partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number} is garbled: {line[:60]}") from None
        if not equals or not math.isfinite(values[name.strip()]):
            raise DatasheetError(f"{path}: line {number} is garbled: {line[:60]}")
    missing = [name for name, _, _ in CARD_ROWS if name not in values]
    if missing:
        raise DatasheetError(f"{path}: the card lacks {', '.join(missing)}")
    return values


def model_parameters(run, corners):
    cards = {corner: read_card(Path(run) / "spec" / "model" / corner / "lo24_model.mod") for corner in corners}
    lines = ["| Parameter | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name, unit, scale in CARD_ROWS:
        lines.append(f"| {name} | {unit} | " + " | ".join(f"{cards[corner][name] * scale:.4g}" for corner in corners)
                     + " |")
    return lines


# ==============================================================================
# Plot inputs
# ==============================================================================

def row_limit(specs, name, key):
    if name not in specs or specs[name].get(key) is None:
        raise DatasheetError(f"the configuration has no {key} for row {name}")
    return float(specs[name][key])


def tuning_inputs(run, corners):
    curves = {}
    for corner in corners:
        folder = Path(run) / "spec" / "model" / corner
        try:
            curves[corner] = {kind: tuning.read_points(folder / f"{kind}.csv") for kind in ("transistor", "model")}
            for points in curves[corner].values():
                for band in tuning.BANDS:
                    tuning.curve(points, band)
        except tuning.TuningError as error:
            raise DatasheetError(str(error)) from None
    return curves


def chain_inputs(run):
    folder = Path(run) / "spec" / "chain" / CHAIN_RUN
    waves = read_wrdata(folder / "chain.txt")
    figures = printed(folder / "post.log", ("f_vco_ghz", "ratio", "swing_mv", "iq_phase_deg"))
    if not all(math.isfinite(value) for value in figures.values()):
        raise DatasheetError(f"{folder / 'post.log'}: a printed figure is not finite")
    keep = waves.time >= waves.time[-1] - CHAIN_SPAN
    if keep.sum() < 100:
        raise DatasheetError(f"{folder / 'chain.txt'}: fewer than 100 samples in the last {CHAIN_SPAN * 1e9:g} ns")
    return {"time": waves.time[keep], "vco": waves.diff("v(vco_p)", "v(vco_n)")[keep],
            "divided": waves.diff("v(div_p)", "v(div_n)")[keep],
            "quadrature": waves.diff("v(divq_p)", "v(divq_n)")[keep], **figures}


def startup_inputs(run):
    folder = Path(run) / "spec" / "startup" / STARTUP_RUN
    waves = read_wrdata(folder / "plus.txt")
    settle = printed(folder / "post.log", ("settle_ns",))["settle_ns"]
    if not math.isfinite(settle):
        raise DatasheetError(f"{folder / 'post.log'}: the start-up run at {TYPICAL} did not settle")
    return {"time": waves.time, "tank": waves.diff("v(xlo.tank_p)", "v(xlo.tank_n)"),
            "divided": waves.diff("v(div_p)", "v(div_n)"), "settle_ns": settle,
            "t_enable": deck_parameter(folder / "run.sp", "t_enable"), "vdd": deck_parameter(folder / "run.sp", "vdd")}


def yield_inputs(run, figures, specs):
    if "divider_yield" not in specs:
        raise DatasheetError("the configuration has no divider_yield row")
    spec = specs["divider_yield"]
    corners = spec.get("corners") or sorted({figure.corner for figure in figures})
    found = {}
    for figure in figures:
        if figure.row == "divider_yield":
            if figure.corner in found:
                raise DatasheetError(f"divider_yield has two values at {figure.corner}")
            found[figure.corner] = figure
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"values.csv has no divider_yield at {', '.join(missing)}")

    result = {}
    for corner in corners:
        figure = found[corner]
        samples = figure.samples or int(spec.get("samples", 0))
        if samples < 1:
            raise DatasheetError(f"divider_yield at {corner} gives no sample count")
        prefix = "_".join([corner] + [f"{key}_{text}" for key, text in figure.raw.items()])
        swings, divides = [], []
        for number in range(1, samples + 1):
            log = Path(run) / "spec" / "mc_divider" / f"{prefix}_sample_{number}" / "post.log"
            sample = printed(log, ("divides", "swing_mv"))
            divides.append(sample["divides"])
            swings.append(sample["swing_mv"])
        result[corner] = {"share": figure.value, "samples": samples, "swings": np.array(swings),
                          "divides": np.array(divides)}
    return result


def tank_q():
    """Tank Q that the phase-noise bench takes, from the bench itself."""
    path = ROOT / "benches" / "phasenoise.py"
    try:
        loader = importlib.util.spec_from_file_location("phasenoise_bench", path)
        module = importlib.util.module_from_spec(loader)
        loader.loader.exec_module(module)
        return float(module.TANK_Q)
    except (OSError, ImportError, AttributeError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: no tank Q to read: {error}") from None


def phase_noise_inputs(run):
    log = Path(run) / "spec" / "phasenoise" / TYPICAL / "command.log"
    names = ("trim_band", "trim_vtune_v", "f_trim_ghz", "l_leeson_dbc", "l_fm_dbc", "l_1mhz_dbc")
    figures = printed(log, names)
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise DatasheetError(f"{log}: {', '.join(bad)} not finite")
    return figures


def gather(run, figures, specs, corners):
    """Every plot input, read before anything is drawn."""
    try:
        return {
            "tuning": tuning_inputs(run, list(corners)),
            "band": (row_limit(specs, "coverage_low", "max"), row_limit(specs, "coverage_high", "min")),
            "chain": chain_inputs(run),
            "startup": startup_inputs(run),
            "startup_max": row_limit(specs, "startup", "max"),
            "yield": yield_inputs(run, figures, specs),
            "yield_min": row_limit(specs, "divider_yield", "min"),
            "swing_min": row_limit(specs, "divided_swing", "min"),
            "noise": phase_noise_inputs(run),
            "noise_max": row_limit(specs, "phase_noise", "max"),
            "tank_q": tank_q(),
        }
    except WaveformError as error:
        raise DatasheetError(str(error)) from None


# ==============================================================================
# Plots
# ==============================================================================

def new_figure(**options):
    return plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI, layout="constrained", **options)


def save(figure, path):
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)


def plot_tuning(path, curves, band):
    figure, axes = new_figure()
    axes.axhspan(*band, color="0.88", zorder=0)
    markers = {0: "o", 1: "s"}
    for index, (corner, kinds) in enumerate(curves.items()):
        for number in tuning.BANDS:
            vtune, hertz = tuning.curve(kinds["transistor"], number)
            axes.plot(vtune, hertz / 1e9, markers[number], color=f"C{index}", markersize=4, linestyle="none")
            vtune, hertz = tuning.curve(kinds["model"], number)
            axes.plot(vtune, hertz / 1e9, "-", color=f"C{index}", linewidth=1.2)
    handles = [Line2D([], [], color=f"C{index}", label=corner) for index, corner in enumerate(curves)]
    handles += [Line2D([], [], color="0.3", marker=markers[number], linestyle="none", markersize=4,
                       label=f"transistors, band {number}") for number in tuning.BANDS]
    handles += [Line2D([], [], color="0.3", label="Verilog-A model"),
                Patch(color="0.88", label=f"specified band, {band[0]:.2f} to {band[1]:.2f} GHz")]
    axes.legend(handles=handles, loc="upper left", fontsize=FONT_SIZE - 1)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.grid(alpha=0.3)
    save(figure, path)


def plot_divided(path, chain):
    figure, (top, bottom) = new_figure(nrows=2, sharex=True, height_ratios=[1, 1.4])
    time = chain["time"] * 1e9
    top.plot(time, chain["vco"], color="C0", linewidth=1.0)
    top.set_ylabel("vco_p - vco_n (V)")
    top.text(0.01, 0.95, f"VCO output, {chain['f_vco_ghz']:.3f} GHz", transform=top.transAxes, va="top",
             fontsize=FONT_SIZE - 1, bbox=BOX)
    bottom.plot(time, chain["divided"], color="C1", linewidth=1.2, label="I, div_p - div_n")
    bottom.plot(time, chain["quadrature"], color="C2", linewidth=1.2, linestyle="--", label="Q, divq_p - divq_n")
    bottom.legend(loc="lower right", fontsize=FONT_SIZE - 2)
    bottom.set_ylabel("PLL inputs (V)")
    bottom.set_xlabel("Time (ns)")
    bottom.text(0.01, 0.95, f"PLL input, {chain['f_vco_ghz'] / chain['ratio']:.3f} GHz "
                f"(ratio {chain['ratio']:.4f}), {chain['swing_mv']:.0f} mV pp, Q at {chain['iq_phase_deg']:.1f} deg",
                transform=bottom.transAxes, va="top", fontsize=FONT_SIZE - 1, bbox=BOX)
    # Headroom above each trace keeps its label clear of the waveform
    for axes, value in ((top, chain["vco"]), (bottom, chain["divided"])):
        low, high = value.min(), value.max()
        axes.set_ylim(low - 0.1 * (high - low), high + 0.35 * (high - low))
        axes.grid(alpha=0.3)
    save(figure, path)


def plot_startup(path, startup, limit_ns):
    figure, (enable, tank, divided) = new_figure(nrows=3, sharex=True, height_ratios=[0.5, 1, 1])
    time = startup["time"] * 1e9
    edge = startup["t_enable"] * 1e9
    enable.plot([time[0], edge, edge, time[-1]], [0, 0, startup["vdd"], startup["vdd"]], color="C2")
    enable.set_ylabel("enable (V)")
    tank.plot(time, startup["tank"], color="C0", linewidth=0.3, rasterized=True)
    tank.set_ylabel("tank_p - tank_n (V)")
    divided.plot(time, startup["divided"], color="C1", linewidth=0.3, rasterized=True)
    divided.set_ylabel("div_p - div_n (V)")
    divided.set_xlabel("Time (ns)")

    settled = edge + startup["settle_ns"]
    for axes in (enable, tank, divided):
        axes.axvline(settled, color="C3", linestyle="--", linewidth=1)
        axes.axvline(edge + limit_ns, color="0.4", linestyle=":", linewidth=1)
        axes.grid(alpha=0.3)
    for where, text, side, color in ((settled, f"settled {startup['settle_ns']:.2f} ns after enable", "left", "C3"),
                                     (edge + limit_ns, f"limit {limit_ns:g} ns", "right", "0.3")):
        divided.annotate(text, (where, 0.06), xycoords=("data", "axes fraction"), textcoords="offset points",
                         xytext=(5 if side == "left" else -5, 0), ha=side, color=color, fontsize=FONT_SIZE - 1,
                         bbox=BOX)
    save(figure, path)


def plot_yield(path, found, limit, swing_min):
    figure, (share, swing) = new_figure(ncols=2, width_ratios=[1, 1.3])
    names = list(found)
    places = np.arange(len(names))
    shares = [found[name]["share"] for name in names]
    share.bar(places, shares, color="C0", width=0.6)
    samples = found[names[0]]["samples"]
    needed = math.ceil(limit * samples - 1e-9)
    share.axhline(limit, color="C3", linestyle="--", linewidth=1, label=f"limit, {needed} of {samples}")
    share.legend(loc="lower center", framealpha=1, fontsize=FONT_SIZE - 1)
    for place, name in zip(places, names):
        count = int(round(found[name]["share"] * found[name]["samples"]))
        share.text(place, found[name]["share"] + 0.005, f"{count} of {found[name]['samples']}", ha="center",
                   va="bottom", fontsize=FONT_SIZE - 1)
    share.set_ylim(0.8, 1.04)
    share.set_xticks(places, names)
    share.set_ylabel("Share of samples dividing by 4")

    for place, name in zip(places, names):
        values, good = found[name]["swings"], found[name]["divides"] > 0.5
        spread = place + np.linspace(-0.2, 0.2, len(values))
        swing.plot(spread[good], values[good], "o", color="C0", markersize=3)
        swing.plot(spread[~good], values[~good], "x", color="C3", markersize=5)
    swing.axhline(swing_min, color="C3", linestyle="--", linewidth=1)
    swing.text(places[-1] + 0.3, swing_min, f"floor {swing_min:g} mV", color="C3", ha="right", va="bottom",
               fontsize=FONT_SIZE - 1)
    swing.set_xticks(places, names)
    swing.set_ylim(0, None)
    swing.set_ylabel("Divided swing per sample (mV pp)")
    for axes in (share, swing):
        axes.grid(axis="y", alpha=0.3)
    save(figure, path)


def plot_phase_noise(path, noise, limit, q_value):
    figure, axes = new_figure()
    parts = [("Leeson part\n(tank and core)", noise["l_leeson_dbc"], "C0"),
             ("FM part\n(varactor bias)", noise["l_fm_dbc"], "C1"),
             ("Total", noise["l_1mhz_dbc"], "C2")]
    floor = math.floor(min(value for _, value, _ in parts) / 10) * 10 - 10
    places = np.arange(len(parts))
    for place, (_, value, color) in zip(places, parts):
        axes.bar(place, value - floor, bottom=floor, color=color, width=0.55)
        axes.text(place, value + 0.3, f"{value:.1f}", ha="center", va="bottom", fontsize=FONT_SIZE)
    axes.axhline(limit, color="C3", linestyle="--", linewidth=1)
    axes.text(0.5, limit + 0.3, f"stretch limit {limit:g} dBc/Hz", color="C3", ha="center", va="bottom",
              fontsize=FONT_SIZE - 1)
    axes.set_xticks(places, [label for label, _, _ in parts])
    axes.set_xlim(-0.6, places[-1] + 0.6)
    axes.set_ylim(floor, max(limit, noise["l_1mhz_dbc"]) + 6)
    axes.set_ylabel("Phase noise at 1 MHz offset (dBc/Hz)")
    axes.text(0.01, 0.98, f"Leeson estimate from .noise and the tank Q of {q_value:g}, not a periodic noise "
              f"analysis\n{TYPICAL}, {noise['f_trim_ghz']:.3f} GHz, band {noise['trim_band']:.0f}, "
              f"vtune {noise['trim_vtune_v']:.2f} V", transform=axes.transAxes, va="top", fontsize=FONT_SIZE - 1)
    axes.grid(axis="y", alpha=0.3)
    save(figure, path)


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and characteristics table of a sign-off run")
    parser.add_argument("--run", default=DEFAULT_RUN, help="output folder of a whole sign-off run")
    parser.add_argument("--config", default=str(ROOT / DEFAULT_CONFIG), help="sign-off configuration")
    parser.add_argument("--out", default=str(ROOT / DEFAULT_OUT), help="folder for the PNGs and the table")
    parser.add_argument("--datasheet", help="datasheet whose characteristics table is replaced")
    parser.add_argument("--label", help="how the tables name the run (default: its folder)")
    options = parser.parse_args(argv)

    run, out = Path(options.run), Path(options.out)
    try:
        if not run.is_dir():
            raise DatasheetError(f"{run}: run folder is missing")
        config = load_config(options.config)
        corners = corner_settings(config)
        specs = spec_rows(config)
        figures = read_values(run / "spec" / "values.csv", corners)
        lines = characteristics(figures, specs, corners, run)
        date = run_date(run)
        inputs = gather(run, figures, specs, corners)
        parameters = model_parameters(run, list(corners))
        if options.datasheet:
            datasheet_text(options.datasheet)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    plt.rcParams.update({"font.size": FONT_SIZE})
    out.mkdir(parents=True, exist_ok=True)
    plot_tuning(out / "ds_tuning.png", inputs["tuning"], inputs["band"])
    plot_divided(out / "ds_divided.png", inputs["chain"])
    plot_startup(out / "ds_startup.png", inputs["startup"], inputs["startup_max"])
    plot_yield(out / "ds_yield.png", inputs["yield"], inputs["yield_min"], inputs["swing_min"])
    plot_phase_noise(out / "ds_phasenoise.png", inputs["noise"], inputs["noise_max"], inputs["tank_q"])
    label = options.label or options.run
    table = write_characteristics(out / "characteristics.md", lines, label, date)
    if options.datasheet:
        embed(options.datasheet, table, label, date, parameters)
    print(f"datasheet: wrote five plots and characteristics.md to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
