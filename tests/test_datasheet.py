# ------------------------------------------------------------------------------
# test_datasheet.py  Datasheet script on a small run of known content
# ------------------------------------------------------------------------------
import importlib.util
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from lo24 import tuning

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OWN = CASES / "datasheet"

_loader = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(datasheet)

CORNERS = {"tt": {"vdd": 2.5, "temp": 27}, "slow_cold": {"vdd": 2.25, "temp": -20},
           "fast_hot": {"vdd": 2.75, "temp": 85}}
SHIFTS = {"tt": 0.0, "slow_cold": -0.4e9, "fast_hot": 0.4e9}
VTUNE = [round(0.5 + 0.125 * step, 3) for step in range(13)]
PLOTS = ["ds_tuning.png", "ds_divided.png", "ds_startup.png", "ds_yield.png", "ds_phasenoise.png"]
CHAIN = "spec/chain/tt_band_1_vtune_1.25"
STARTUP = "spec/startup/tt_band_1_vtune_1.25"

VALUES = """row,where,value,unit,netlist
divided_swing,tt band=0 vtune=0.5,710.0,mV,schematic
divided_swing,tt band=0 vtune=1.25,702.0,mV,schematic
divided_swing,slow_cold band=1 vtune=2.0,744.0,mV,schematic
divided_swing,fast_hot band=1 vtune=0.5,656.0,mV,schematic
phase_noise,tt,-97.0,dBc/Hz,schematic
"""

NOISE = """trim_band = 1
trim_vtune_v = 1.1927
f_trim_ghz = 24.12320
l_leeson_dbc = -98.82
l_fm_dbc = -101.65
l_1mhz_dbc = -97.00
"""


# ==============================================================================
# A small run
# ==============================================================================

def wrdata(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), header=" ".join(["time"] + names), comments="", fmt="%.9e")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


CARD = """* lo24 model card
.model lo24_model lo24 (
+ l_tank     = 2.5e-10
+ c_min_0    = {c_min:.6e}
+ c_var_0    = 2.0e-14
+ v_mid_0    = 1.39
+ v_width_0  = 0.28
+ c_min_1    = 1.57e-13
+ c_var_1    = 2.0e-14
+ v_mid_1    = 1.40
+ v_width_1  = 0.27
+ t_start    = 3.5
+ t_rise     = 0.56
+ df_wake    = -0.0027
+ t_wake     = 1.77
+ vco_cm     = 1.56
+ vco_pp     = 1.28
+ div_cm     = 2.32
+ div_pp     = 0.70
+ i_run      = 0.036
+ i_sleep    = 1.5e-09
+ r_iref     = 12893
+ c_pin_run  = 1.52e-13
+ c_pin_sleep = 1.569e-13
+ q_wake     = -3.16e-15
+ v_wake     = 1.25
+ )
"""


def make_run(run):
    values = VALUES + "".join(f'divider_yield,"{corner} temp=-20 vdd=2.25, mean of 30 samples",1.0,,schematic\n'
                              for corner in CORNERS)
    write(run / "spec" / "values.csv", values)

    # Tuning curves with a tanh step, the model 0.05% high
    for corner, shift in SHIFTS.items():
        points = {(band, vtune): 22.8e9 + band * 1e9 + shift + 1.3e9 * (1 + np.tanh((vtune - 1.4) / 0.3)) / 2
                  for band in tuning.BANDS for vtune in VTUNE}
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        tuning.write_points(folder / "transistor.csv", points)
        tuning.write_points(folder / "model.csv", {key: hertz * 1.0005 for key, hertz in points.items()})
        write(folder / "lo24_model.mod", CARD.format(c_min=170e-15 + shift * 1e-24))

    # Chain at 24 GHz, divided by four
    time = np.arange(0, 6e-9, 1e-12)
    vco = 0.55 * np.sin(2 * np.pi * 24e9 * time)
    divided = 0.35 * np.tanh(5 * np.sin(2 * np.pi * 6e9 * time))
    quadrature = 0.35 * np.tanh(5 * np.cos(2 * np.pi * 6e9 * time))
    wrdata(run / CHAIN / "chain.txt", ["v(vco_p)", "v(vco_n)", "v(div_p)", "v(div_n)", "v(divq_p)", "v(divq_n)"],
           [time, 1.6 + vco / 2, 1.6 - vco / 2, 2 + divided / 2, 2 - divided / 2,
            2 + quadrature / 2, 2 - quadrature / 2])
    write(run / CHAIN / "post.log", "f_vco_ghz = 24.00000\nratio = 4.00000\nswing_mv = 700.0\niq_phase_deg = 90.00\n")

    # Start-up growing after 3 ns
    time = np.arange(0, 42e-9, 5e-12)
    envelope = 1 / (1 + np.exp(-(time - 3e-9) / 0.3e-9))
    tank = 0.3 * envelope * np.sin(2 * np.pi * 24e9 * time)
    divided = 0.35 * envelope * np.tanh(5 * np.sin(2 * np.pi * 6e9 * time))
    wrdata(run / STARTUP / "plus.txt", ["v(xlo.tank_p)", "v(xlo.tank_n)", "v(vco_p)", "v(vco_n)", "v(div_p)", "v(div_n)"],
           [time, 2.5 + tank, 2.5 - tank, 2 + tank, 2 - tank, 2 + divided / 2, 2 - divided / 2])
    write(run / STARTUP / "run.sp", "* startup\n.param vdd=2.5\n.param band=1\n.param t_enable=0.3n\n")
    write(run / STARTUP / "post.log", "settle_ns = 4.800\n")

    for corner in CORNERS:
        for number in range(1, 31):
            write(run / "spec" / "mc_divider" / f"{corner}_temp_-20_vdd_2.25_sample_{number}" / "post.log",
                  f"divides = 1\nswing_mv = {680 + number:.1f}\nratio = 4.0000\n")
    write(run / "spec" / "phasenoise" / "tt" / "command.log", NOISE)
    write(run / "report.json", '{"verdict": "OPEN"}\n')
    return run


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "run")


def build(run, out):
    return datasheet.main(["--run", str(run), "--out", str(out)])


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


# ==============================================================================
# Whole run
# ==============================================================================

def test_run_writes_every_plot_and_the_table(run, tmp_path):
    out = tmp_path / "doc"
    assert build(run, out) == 0
    for name in PLOTS:
        assert png_size(out / name) == (800, 500)
    text = (out / "characteristics.md").read_text().splitlines()
    assert text[0].startswith("Generated by scripts/datasheet.py") and str(run) in text[0]
    swing = next(line for line in text if line.startswith("| divided_swing "))
    cells = [cell.strip() for cell in swing.split("|")[1:-1]]
    assert cells[1:6] == ["at least 300", "656.0", "702.0", "744.0", "mV"]
    assert cells[6] == "tt, band 0, vtune 1.25 V"
    stretch = next(line for line in text if line.startswith("| phase_noise "))
    assert "(stretch)" in stretch
    absent = next(line for line in text if line.startswith("| power "))
    assert "not in this run" in absent


@pytest.mark.parametrize("name", [
    "spec/values.csv",
    "spec/model/fast_hot/model.csv",
    "spec/model/slow_cold/transistor.csv",
    f"{CHAIN}/chain.txt",
    f"{CHAIN}/post.log",
    f"{STARTUP}/plus.txt",
    f"{STARTUP}/run.sp",
    "spec/mc_divider/slow_cold_temp_-20_vdd_2.25_sample_17/post.log",
    "spec/phasenoise/tt/command.log",
])
def test_missing_file_stops_before_any_plot(run, tmp_path, capsys, name):
    (run / name).unlink()
    out = tmp_path / "doc"
    assert build(run, out) != 0
    assert Path(name).name in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("name, case", [
    ("spec/values.csv", OWN / "values_garbled.csv"),
    ("spec/values.csv", OWN / "values_wrong_header.csv"),
    ("spec/values.csv", OWN / "values_bad_place.csv"),
    ("spec/values.csv", CASES / "empty.txt"),
    (f"{CHAIN}/chain.txt", CASES / "garbled.txt"),
    (f"{STARTUP}/plus.txt", CASES / "header_only.txt"),
    (f"{STARTUP}/post.log", OWN / "startup_unsettled.log"),
    ("spec/model/tt/transistor.csv", CASES / "tuning" / "garbled.csv"),
    ("spec/phasenoise/tt/command.log", OWN / "command_garbled.log"),
])
def test_garbled_file_stops_before_any_plot(run, tmp_path, capsys, name, case):
    shutil.copy(case, run / name)
    out = tmp_path / "doc"
    assert build(run, out) != 0
    assert capsys.readouterr().err.startswith("datasheet: ")
    assert not out.exists()


def test_table_goes_between_the_datasheet_markers(run, tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# Sheet\n\nBefore.\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nBetween.\n\n"
                     f"{datasheet.MODEL_BEGIN}\nold card\n{datasheet.MODEL_END}\n\nAfter.\n")
    out = tmp_path / "doc"
    assert datasheet.main(["--run", str(run), "--out", str(out), "--datasheet", str(sheet)]) == 0
    text = sheet.read_text()
    assert "old table" not in text and "old card" not in text
    assert text.startswith("# Sheet") and "Between." in text and text.rstrip().endswith("After.")
    assert "| divided_swing " in text and str(run) in text
    card = next(line for line in text.splitlines() if line.startswith("| c_min_0 "))
    assert [cell.strip() for cell in card.split("|")[1:-1]][1] == "fF"
    assert float(card.split("|")[3]) == pytest.approx(170, rel=1e-3)
    l_tank = next(line for line in text.splitlines() if line.startswith("| l_tank "))
    assert float(l_tank.split("|")[3]) == pytest.approx(250)


@pytest.mark.parametrize("text", [None, "* lo24 model card\n.model lo24_model lo24 (\n+ l_tank = 2.5e-10\n+ )\n",
                                  "* lo24 model card\n.model lo24_model lo24 (\n+ l_tank = two\n+ )\n"])
def test_missing_or_garbled_card_stops_before_any_plot(run, tmp_path, capsys, text):
    card = run / "spec" / "model" / "fast_hot" / "lo24_model.mod"
    if text is None:
        card.unlink()
    else:
        card.write_text(text)
    out = tmp_path / "doc"
    assert build(run, out) != 0
    assert "lo24_model.mod" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("body", ["no markers at all\n", "{end}\n{begin}\n", "{begin}\n{begin}\n{end}\n"])
def test_datasheet_without_its_markers_stops_before_any_plot(run, tmp_path, capsys, body):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(body.format(begin=datasheet.BEGIN, end=datasheet.END))
    out = tmp_path / "doc"
    assert datasheet.main(["--run", str(run), "--out", str(out), "--datasheet", str(sheet)]) != 0
    assert "markers" in capsys.readouterr().err
    assert not out.exists()


def test_missing_run_folder_fails(tmp_path, capsys):
    assert build(tmp_path / "nowhere", tmp_path / "doc") != 0
    assert "run folder is missing" in capsys.readouterr().err


def test_row_without_spec_fails(run, tmp_path, capsys):
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("no_such_row,tt,1.0,V,schematic\n")
    assert build(run, tmp_path / "doc") != 0
    assert "no_such_row" in capsys.readouterr().err


# ==============================================================================
# Typical, minimum and maximum
# ==============================================================================

def figures(rows):
    return [datasheet.Figure("row", where, *_place(where), value, f"{value:g}", "V", "schematic")
            for where, value in rows]


def _place(where):
    corner, conditions, raw, samples, _ = datasheet.parse_where(where, CORNERS)
    return corner, conditions, raw, samples


@pytest.mark.parametrize("order", [1, -1])
def test_typical_takes_the_nominal_tuning_voltage(order):
    rows = [("tt band=0 vtune=0.5", 3.0), ("tt band=0 vtune=1.25", 2.0), ("tt band=0 vtune=2.0", 1.0),
            ("slow_cold band=0 vtune=1.25", 0.5)][::order]
    best = datasheet.typical(figures(rows), {"max": 5.0}, CORNERS)
    assert best.value == 2.0


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("limit, expected", [({"max": 5.0}, 4.0), ({"min": 0.0}, 1.0),
                                             ({"min": 0.0, "max": 4.2}, 4.0)])
def test_typical_among_equals_takes_the_least_margin(order, limit, expected):
    rows = [("tt temp=-20", 1.0), ("tt temp=85", 4.0), ("fast_hot temp=85", 9.0)][::order]
    assert datasheet.typical(figures(rows), limit, CORNERS).value == expected


def test_typical_is_absent_without_tt():
    assert datasheet.typical(figures([("fast_hot", 0.01)]), {"max": 5.0}, CORNERS) is None


@pytest.mark.parametrize("order", [1, -1])
def test_minimum_and_maximum_over_corners(order, tmp_path):
    rows = [("tt temp=-20", 2.0), ("slow_cold temp=85", -1.5), ("fast_hot temp=-20", 7.25)][::order]
    specs = {"row": {"figure": "tune.row", "min": -3.0, "locked": True}}
    line, = datasheet.characteristics(figures(rows), specs, CORNERS, tmp_path)
    assert (line.low, line.typical, line.high) == ("-1.5", "2", "7.25")
    assert line.limit == "at least -3"


# ==============================================================================
# Places and printed figures
# ==============================================================================

def test_place_of_one_sample():
    corner, conditions, raw, samples, statistic = datasheet.parse_where("slow_cold temp=-20 vdd=2.25 sample 3",
                                                                         CORNERS)
    assert corner == "slow_cold" and conditions["vdd"] == 2.25 and raw["sample"] == "3" and samples == 0
    assert statistic == ""


@pytest.mark.parametrize("statistic", ["mean", "3sigma", "sigma"])
def test_place_with_samples(statistic):
    where = f"slow_cold temp=-20 vdd=2.25, {statistic} of 30 samples"
    assert datasheet.parse_where(where, CORNERS) == ("slow_cold", {"temp": -20.0, "vdd": 2.25},
                                                     {"temp": "-20", "vdd": "2.25"}, 30, statistic)


def test_place_with_an_unknown_statistic_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where("slow_cold temp=-20 vdd=2.25, median of 30 samples", CORNERS)


@pytest.mark.parametrize("where", ["typical", "tt band", "tt band=0,", ""])
def test_garbled_place_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where(where, CORNERS)


def test_printed_figures_and_missing_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("# comment\nratio = 4.00001\nswing_mv = nan\n")
    found = datasheet.printed(log, ("ratio", "swing_mv"))
    assert found["ratio"] == 4.00001 and np.isnan(found["swing_mv"])
    with pytest.raises(datasheet.DatasheetError, match="no lock_ns"):
        datasheet.printed(log, ("ratio", "lock_ns"))


@pytest.mark.parametrize("text, value", [("0.3n", 0.3e-9), ("50p", 50e-12), ("1meg", 1e6), ("2.5", 2.5),
                                         ("1.5e-3", 1.5e-3), ("10mV", 10e-3)])
def test_spice_number(text, value):
    assert datasheet.spice_number(text) == pytest.approx(value)
