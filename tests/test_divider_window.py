# ------------------------------------------------------------------------------
# test_divider_window.py  Reading and judging the divider input window
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("divider_window", ROOT / "scripts" / "divider_window.py")
window = importlib.util.module_from_spec(spec)
spec.loader.exec_module(window)


def values_file(path, points):
    """values.csv as signoff sim writes it, from {(corner, vpp, ghz): (ratio, swing)}."""
    lines = ["row,where,value,unit,netlist"]
    for (corner, vpp, ghz), (ratio, swing) in points.items():
        where = f"{corner} drive_vpp={vpp} f_in={ghz * 1e9}"
        lines += [f"div1_ratio,{where},{ratio},,layout", f"div1_swing,{where},{swing},mV,layout"]
    path.write_text("\n".join(lines) + "\n")


def full_grid(judge):
    return {(corner, vpp, ghz): judge(corner, vpp, ghz) for corner in window.CORNERS
            for vpp in window.SWINGS_VPP for ghz in window.FREQUENCIES_GHZ}


def test_grid_follows_each_point(tmp_path):
    # divides above 10 GHz with at least 0.4 V of drive, else runs at the wrong ratio
    points = full_grid(lambda corner, vpp, ghz: (2.0, 600) if vpp >= 0.4 and ghz > 10 else (1.5, 250))
    values_file(tmp_path / "values.csv", points)
    grid = window.window(window.read_values(tmp_path / "values.csv"))
    for (corner, vpp), row in grid.items():
        assert row == [vpp >= 0.4 and ghz > 10 for ghz in window.FREQUENCIES_GHZ]


@pytest.mark.parametrize("ratio, swing, expected", [
    (2.0, 400, True), (2.0, 399.9, False), (1.99, 500, True), (2.011, 500, False),
    (1.0, 500, False), (4.0, 500, False), (float("nan"), 500, False), (2.0, float("nan"), False)])
def test_a_point_divides_only_where_both_rows_hold(ratio, swing, expected):
    assert window.divides({"div1_ratio": ratio, "div1_swing": swing}) is expected


def test_a_missing_figure_does_not_divide():
    assert window.divides({"div1_ratio": 2.0}) is False


def test_a_missing_point_fails(tmp_path):
    points = full_grid(lambda *_: (2.0, 600))
    points.pop(("tt", 0.4, 26))
    values_file(tmp_path / "values.csv", points)
    with pytest.raises(window.WindowError, match="26 GHz"):
        window.window(window.read_values(tmp_path / "values.csv"))


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "no_such_file.csv"])
def test_bad_values_files_fail(name):
    with pytest.raises(window.WindowError):
        window.read_values(CASES / name)


def test_unexpected_condition_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ndiv1_ratio,tt vdd=2.5,2.0,,layout\n")
    with pytest.raises(window.WindowError, match="line 2"):
        window.read_values(tmp_path / "values.csv")


def test_value_that_is_no_number_fails(tmp_path):
    where = "tt drive_vpp=1.0 f_in=26000000000.0"
    (tmp_path / "values.csv").write_text(f"row,where,value,unit,netlist\ndiv1_ratio,{where},two,,layout\n")
    with pytest.raises(window.WindowError, match="not a number"):
        window.read_values(tmp_path / "values.csv")
