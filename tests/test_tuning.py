# ------------------------------------------------------------------------------
# test_tuning.py  Tuning figures against curves of known answer
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lo24 import tuning
from lo24.tuning import TuningError

CASES = Path(__file__).resolve().parent / "cases" / "tuning"
VTUNE = np.linspace(0.5, 2.0, 13)

# Tank of 100 pH with a tanh varactor, about 23.5 to 25.1 GHz
INDUCTANCE = 100e-12
FIXED = 400e-15
SWING = 60e-15
CENTRE = 1.25
WIDTH = 0.5


def capacitance(vtune, sign):
    return FIXED + SWING * (1 - sign * np.tanh((vtune - CENTRE) / WIDTH)) / 2


def tank_hertz(vtune, sign=1):
    """Frequency of the tank; sign -1 turns the varactor round, so it falls."""
    return 1 / (2 * np.pi * np.sqrt(INDUCTANCE * capacitance(vtune, sign)))


def tank_kvco(vtune, sign=1):
    slope_c = -sign * SWING / (2 * WIDTH) / np.cosh((vtune - CENTRE) / WIDTH) ** 2
    return -tank_hertz(vtune, sign) / (2 * capacitance(vtune, sign)) * slope_c


def band_points(band, hertz, vtune=VTUNE):
    return {(band, float(v)): float(f) for v, f in zip(vtune, hertz)}


def span(band, low, high, falling=False):
    """13 points bowed between low and high, rising or falling with vtune."""
    share = (VTUNE - VTUNE[0]) / (VTUNE[-1] - VTUNE[0])
    hertz = low + (high - low) * (1.4 * share - 0.4 * share ** 2)
    return band_points(band, hertz[::-1] if falling else hertz)


# ==============================================================================
# Slope
# ==============================================================================

def test_kvco_of_quadratic_on_unequal_grid():
    vtune = np.array([0.5, 0.6, 0.8, 1.25, 1.3, 1.7, 2.0])
    hertz = 22.5e9 + 1.8e9 * vtune - 0.3e9 * vtune ** 2
    slope = tuning.kvco(vtune, hertz)
    assert slope[1:-1] == pytest.approx(1.8e9 - 0.6e9 * vtune[1:-1], rel=1e-9)
    # A one-sided secant is the exact slope at the middle of its interval
    ends = np.array([(vtune[0] + vtune[1]) / 2, (vtune[-2] + vtune[-1]) / 2])
    assert slope[[0, -1]] == pytest.approx(1.8e9 - 0.6e9 * ends, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_kvco_of_tank_curve(sign):
    slope = tuning.kvco(VTUNE, tank_hertz(VTUNE, sign))
    assert np.all(np.sign(slope) == sign)
    assert slope[1:-1] == pytest.approx(tank_kvco(VTUNE[1:-1], sign), rel=0.04)
    step = VTUNE[1] - VTUNE[0]
    ends = np.array([VTUNE[0] + step / 2, VTUNE[-1] - step / 2])
    assert slope[[0, -1]] == pytest.approx(tank_kvco(ends, sign), rel=0.015)


def test_kvco_flattening_end_keeps_its_sign():
    slope = tuning.kvco([0.5, 1.0, 1.5], [23.0e9, 24.0e9, 24.1e9])
    assert np.all(slope > 0)


@pytest.mark.parametrize("vtune, hertz", [
    ([0.5, 1.0], [23e9, 24e9]),
    ([0.5, 1.5, 1.0], [23e9, 24e9, 25e9]),
    ([0.5, 1.0, 1.0], [23e9, 24e9, 25e9]),
    ([0.5, 1.0, 1.5], [23e9, np.nan, 25e9]),
    ([0.5, 1.0, 1.5], [23e9, 24e9]),
])
def test_kvco_rejects_bad_curves(vtune, hertz):
    with pytest.raises(TuningError):
        tuning.kvco(vtune, hertz)


# ==============================================================================
# Figures of known curves
# ==============================================================================

@pytest.mark.parametrize("sign", [1, -1])
def test_figures_of_tank_curves(sign):
    # Band 1 is the same tank 1.4 GHz higher
    points = band_points(0, tank_hertz(VTUNE, sign)) | band_points(1, tank_hertz(VTUNE, sign) + 1.4e9)
    figures = tuning.figures(points)
    bottom, top = (VTUNE[0], VTUNE[-1]) if sign > 0 else (VTUNE[-1], VTUNE[0])
    low, high = float(tank_hertz(bottom, sign)), float(tank_hertz(top, sign))

    assert figures["f_min_b0"] == pytest.approx(low, rel=1e-12)
    assert figures["f_max_b0"] == pytest.approx(high, rel=1e-12)
    assert figures["f_min_b1"] == pytest.approx(low + 1.4e9, rel=1e-12)
    assert figures["f_max_b1"] == pytest.approx(high + 1.4e9, rel=1e-12)
    assert figures["f_low"] == pytest.approx(low, rel=1e-12)
    assert figures["f_high"] == pytest.approx(high + 1.4e9, rel=1e-12)
    assert figures["overlap"] == pytest.approx(high - low - 1.4e9, rel=1e-9)

    # Steepest at the centre, flattest at the ends of the grid
    steep = tank_kvco(CENTRE, sign)
    step = VTUNE[1] - VTUNE[0]
    flat = min(tank_kvco(np.array([VTUNE[0] + step / 2, VTUNE[-1] - step / 2]), sign), key=abs)
    for band in (0, 1):
        assert figures[f"monotonic_b{band}"]
        steepest, flattest = (figures[f"kvco_max_b{band}"], figures[f"kvco_min_b{band}"])[::sign]
        assert steepest == pytest.approx(steep, rel=0.04)
        assert flattest == pytest.approx(flat, rel=0.04)


def test_figures_keys():
    figures = tuning.figures(span(0, 22.8e9, 24.4e9) | span(1, 24.1e9, 25.5e9))
    per_band = {f"{name}_b{band}" for band in (0, 1)
                for name in ("f_min", "f_max", "kvco_min", "kvco_max", "monotonic")}
    assert set(figures) == {"f_low", "f_high", "overlap"} | per_band


def test_dip_is_not_monotonic():
    hertz = tank_hertz(VTUNE)
    hertz[6] = hertz[3]
    # band 1 falls with vtune, 1.4 GHz above band 0
    figures = tuning.figures(band_points(0, hertz) | band_points(1, tank_hertz(VTUNE, -1) + 1.4e9))
    assert not figures["monotonic_b0"]
    assert figures["monotonic_b1"]
    assert figures["kvco_min_b0"] < 0 < figures["kvco_max_b0"]


def test_stuck_end_is_not_monotonic():
    # The range stops tuning above 1.5 V, so its slope there is zero, not positive
    stuck = {(0, 0.5): 23.0e9, (0, 1.0): 23.6e9, (0, 1.5): 24.0e9, (0, 2.0): 24.0e9}
    figures = tuning.figures(stuck | span(1, 24.1e9, 25.5e9))
    assert not figures["monotonic_b0"]
    assert figures["kvco_min_b0"] == 0.0


# ==============================================================================
# Ranges in either order
# ==============================================================================

@pytest.mark.parametrize("first, second, shared", [
    ((22.8e9, 24.4e9), (24.1e9, 25.5e9), 0.3e9),
    ((22.0e9, 25.5e9), (23.0e9, 24.0e9), 1.0e9),
    ((22.8e9, 23.9e9), (24.1e9, 25.5e9), -0.2e9),
    ((23.0e9, 23.5e9), (23.2e9, 25.0e9), 0.3e9),
])
@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("falling", [False, True])
def test_overlap_in_either_order(first, second, shared, swap, falling):
    low_band, high_band = (1, 0) if swap else (0, 1)
    points = span(low_band, *first, falling=falling) | span(high_band, *second)
    ends = tuning.range_ends(points)
    assert ends[low_band] == pytest.approx(first, rel=1e-12)
    assert ends[high_band] == pytest.approx(second, rel=1e-12)
    assert tuning.overlap(ends) == pytest.approx(shared, rel=1e-9)


@pytest.mark.parametrize("first, second, shared", [
    ((22.8e9, 24.4e9), (24.1e9, 25.5e9), 0.3e9),
    ((22.8e9, 23.9e9), (24.1e9, 25.5e9), -0.2e9),
    ((23.0e9, 23.5e9), (23.2e9, 25.0e9), 0.3e9),
])
@pytest.mark.parametrize("falling", [False, True])
def test_coverage_with_band_0_lower(first, second, shared, falling):
    points = span(0, *first, falling=falling) | span(1, *second)
    figures = tuning.figures(points)
    assert figures["overlap"] == pytest.approx(shared, rel=1e-9)
    assert figures["f_low"] == pytest.approx(first[0], rel=1e-12)
    assert figures["f_high"] == pytest.approx(second[1], rel=1e-12)
    assert figures["f_min_b0"] == pytest.approx(first[0], rel=1e-12)
    assert figures["f_max_b1"] == pytest.approx(second[1], rel=1e-12)
    assert tuning.coverage({0: first, 1: second}) == pytest.approx(
        {"f_low": first[0], "f_high": second[1], "overlap": shared}, rel=1e-9)


# Inverted bands with a 100 MHz hole inside 23.90 to 24.35 GHz: the union of
# the four ends spans 22.40 to 25.80 GHz and the top of band 0 lies above the
# bottom of band 1, so only the band order shows the hole.
@pytest.mark.parametrize("ends", [
    {0: (24.40e9, 25.80e9), 1: (22.40e9, 24.30e9)},
    {0: (22.0e9, 25.5e9), 1: (23.0e9, 24.0e9)},
    {0: (23.0e9, 24.5e9), 1: (23.0e9, 25.5e9)},
])
def test_coverage_refuses_band_0_above(ends):
    with pytest.raises(TuningError, match="not the lower range"):
        tuning.coverage(ends)
    points = span(0, *ends[0]) | span(1, *ends[1])
    with pytest.raises(TuningError, match="not the lower range"):
        tuning.figures(points)


def test_inverted_bands_show_their_hole():
    assert tuning.overlap({0: (24.40e9, 25.80e9), 1: (22.40e9, 24.30e9)}) == pytest.approx(-0.1e9)


def test_overlap_needs_both_bands():
    with pytest.raises(TuningError):
        tuning.overlap({0: (22.8e9, 24.4e9)})
    with pytest.raises(TuningError):
        tuning.overlap({0: (24.4e9, 22.8e9), 1: (24.1e9, 25.5e9)})


@pytest.mark.parametrize("points", [
    span(0, 22.8e9, 24.4e9),
    span(0, 22.8e9, 24.4e9) | {(1, 0.5): 24.1e9, (1, 2.0): 25.5e9},
    span(0, 22.8e9, 24.4e9) | span(1, 24.1e9, 25.5e9) | {(2, 1.0): 26e9},
    span(0, 22.8e9, 24.4e9) | span(1, 24.1e9, 25.5e9) | {(1, 1.1): -1.0},
    {},
])
def test_figures_reject_bad_points(points):
    with pytest.raises(TuningError):
        tuning.figures(points)
    with pytest.raises(TuningError):
        tuning.range_ends(points)


def test_curve_is_sorted_and_needs_three_points():
    points = dict(reversed(list(span(0, 22.8e9, 24.4e9, falling=True).items())))
    vtune, hertz = tuning.curve(points, 0)
    assert np.array_equal(vtune, VTUNE)
    assert hertz[0] == pytest.approx(24.4e9) and hertz[-1] == pytest.approx(22.8e9)
    with pytest.raises(TuningError):
        tuning.curve({(0, 0.5): 23e9, (0, 2.0): 24e9, (1, 1.0): 25e9}, 0)


# ==============================================================================
# Point files
# ==============================================================================

def test_write_and_read_back(tmp_path):
    points = band_points(1, tank_hertz(VTUNE) + 1.4e9) | band_points(0, tank_hertz(VTUNE, -1))
    path = tmp_path / "points.csv"
    tuning.write_points(path, dict(reversed(list(points.items()))))
    assert tuning.read_points(path) == points
    rows = [line.split(",") for line in path.read_text().splitlines()[1:]]
    keys = [(int(band), float(vtune)) for band, vtune, _ in rows]
    assert keys == sorted(points)


def test_read_case_file():
    points = tuning.read_points(CASES / "two_bands.csv")
    assert len(points) == 6 and points[(1, 1.25)] == 24.8e9
    assert tuning.figures(points)["overlap"] == pytest.approx(0.3e9)


@pytest.mark.parametrize("name", ["absent.csv", "empty.csv", "header_only.csv", "garbled.csv", "wrong_header.csv"])
def test_bad_files_fail(name):
    with pytest.raises(TuningError, match=name):
        tuning.read_points(CASES / name)


def test_garbled_file_names_its_line():
    with pytest.raises(TuningError, match="line 3"):
        tuning.read_points(CASES / "garbled.csv")


@pytest.mark.parametrize("line", [
    "0,1.0", "0,1.0,23e9,1", "0,1.0,23 GHz", "0,,23e9", "", "zero,1.0,23e9",
    "0,1.0,nan", "0,1.0,inf", "0,1.0,0", "0,1.0,-23e9", "0,nan,23e9",
    "2,1.0,23e9", "-1,1.0,23e9", "0.5,1.0,23e9", "0,0.5,23e9",
])
def test_bad_line_fails_with_its_number(tmp_path, line):
    # The fourth line is the faulty one, after a point at 0.5 V in band 0
    path = tmp_path / "points.csv"
    path.write_text(f"band,vtune_v,hertz\n0,0.5,22.8e9\n1,0.5,24.1e9\n{line}\n1,2.0,25.5e9\n")
    with pytest.raises(TuningError, match=rf"points\.csv: line 4"):
        tuning.read_points(path)


def test_write_refuses_bad_points(tmp_path):
    with pytest.raises(TuningError):
        tuning.write_points(tmp_path / "points.csv", {(3, 1.0): 23e9})
    with pytest.raises(TuningError):
        tuning.write_points(tmp_path / "points.csv", {(0, 1.0): float("nan")})
