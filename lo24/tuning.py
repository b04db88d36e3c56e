# ------------------------------------------------------------------------------
# tuning.py  Tuning-curve figures of both VCO ranges
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class TuningError(Exception):
    pass


BANDS = (0, 1)
HEADER = ("band", "vtune_v", "hertz")
MIN_POINTS = 3


# ==============================================================================
# Point files
# ==============================================================================

def read_points(path):
    """Tuning points {(band, vtune): hertz} from a CSV written by write_points."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path}: tuning point file is missing")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise TuningError(f"{path}: line 1: tuning point file is empty")

    header = tuple(word.strip() for word in lines[0].split(","))
    if header != HEADER:
        raise TuningError(f"{path}: line 1: header is {lines[0].strip()[:80]!r}, not {','.join(HEADER)!r}")
    if len(lines) == 1:
        raise TuningError(f"{path}: line 1: header and no tuning points")

    points = {}
    first_seen = {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}: line {number}"
        band, vtune, hertz = _parse(line, where)
        key = (band, vtune)
        if key in points:
            raise TuningError(f"{where}: band {band} at {vtune} V repeats line {first_seen[key]}")
        points[key] = hertz
        first_seen[key] = number
    return points


def _parse(line, where):
    words = [word.strip() for word in line.split(",")]
    if len(words) != len(HEADER):
        raise TuningError(f"{where}: {len(words)} fields, {len(HEADER)} expected: {line.strip()[:80]!r}")
    try:
        band = int(words[0])
        vtune = float(words[1])
        hertz = float(words[2])
    except ValueError:
        raise TuningError(f"{where}: garbled: {line.strip()[:80]!r}") from None
    _check_point(band, vtune, hertz, where)
    return band, vtune, hertz


def _check_point(band, vtune, hertz, where):
    if band not in BANDS:
        raise TuningError(f"{where}: band {band} is neither 0 nor 1")
    if not math.isfinite(vtune):
        raise TuningError(f"{where}: vtune {vtune} is not finite")
    if not math.isfinite(hertz) or hertz <= 0:
        raise TuningError(f"{where}: frequency {hertz} is not a finite positive value")


def write_points(path, points):
    """Write points as CSV, sorted by band and then vtune."""
    _check_points(points)
    rows = sorted((int(band), float(vtune), float(hertz)) for (band, vtune), hertz in points.items())
    # repr keeps every digit, so a read gives back the same keys
    lines = [",".join(HEADER)] + [f"{band},{vtune!r},{hertz!r}" for band, vtune, hertz in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def _check_points(points):
    if not points:
        raise TuningError("no tuning points")
    for key, hertz in points.items():
        try:
            band, vtune = key
            _check_point(band, float(vtune), float(hertz), f"point {key}")
        except (TypeError, ValueError):
            raise TuningError(f"point {key!r}: {hertz!r} is not a (band, vtune): hertz entry") from None


# ==============================================================================
# Curves and slope
# ==============================================================================

def curve(points, band):
    """vtune in ascending order and the frequency at each point, for one band."""
    _check_points(points)
    found = sorted((float(vtune), float(hertz)) for (each, vtune), hertz in points.items() if each == band)
    if len(found) < MIN_POINTS:
        raise TuningError(f"band {band} has {len(found)} tuning points, at least {MIN_POINTS} are needed")
    vtune, hertz = (np.array(column) for column in zip(*found))
    return vtune, hertz


def kvco(vtune, hertz):
    """Signed slope in Hz/V at every point of a curve, on any vtune grid.

    The ends take the plain secant to their neighbour. A three-point end
    formula can extrapolate a curve that flattens onto its end to a slope of
    the wrong sign, which would read as not monotonic.
    """
    vtune, hertz = np.asarray(vtune, float), np.asarray(hertz, float)
    if vtune.ndim != 1 or vtune.shape != hertz.shape:
        raise TuningError("vtune and frequency differ in shape")
    if len(vtune) < MIN_POINTS:
        raise TuningError(f"{len(vtune)} tuning points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(hertz))):
        raise TuningError("a tuning point is not finite")
    if np.any(np.diff(vtune) <= 0):
        raise TuningError("vtune does not rise from point to point")
    return np.gradient(hertz, vtune, edge_order=1)


# ==============================================================================
# Ranges and figures
# ==============================================================================

def _curves(points):
    _check_points(points)
    missing = [band for band in BANDS if not any(each == band for each, _ in points)]
    if missing:
        raise TuningError(f"no tuning points in band {', '.join(map(str, missing))}")
    return {band: curve(points, band) for band in BANDS}


def range_ends(points):
    """Lowest and highest frequency of each band, wherever on vtune they fall."""
    return {band: (float(hertz.min()), float(hertz.max())) for band, (_, hertz) in _curves(points).items()}


def overlap(ends):
    """Shared span of both ranges in Hz, negative for a gap between them."""
    if sorted(ends) != list(BANDS):
        raise TuningError(f"ranges of bands {sorted(ends)} given, bands 0 and 1 are needed")
    for band, (low, high) in ends.items():
        if not low <= high:
            raise TuningError(f"band {band} range runs from {low} down to {high}")
    return float(min(high for _, high in ends.values()) - max(low for low, _ in ends.values()))


def coverage(ends):
    """Lowest and highest frequency of both ranges and their overlap.

    The band pin selects the lower range at 0, so band 0 must lie below
    band 1 at both of its ends. Otherwise the bands are swapped, and their
    union says nothing about the band that the pin selects.
    """
    shared = overlap(ends)
    (low_0, high_0), (low_1, high_1) = ends[0], ends[1]
    if not (low_0 < low_1 and high_0 < high_1):
        raise TuningError(f"band 0 ({low_0 / 1e9:.4f} to {high_0 / 1e9:.4f} GHz) is not the lower range "
                          f"(band 1 {low_1 / 1e9:.4f} to {high_1 / 1e9:.4f} GHz)")
    return {"f_low": low_0, "f_high": high_1, "overlap": shared}


def figures(points):
    """Coverage, overlap and per-band range, slope and monotonicity."""
    curves = _curves(points)
    ends = {band: (float(hertz.min()), float(hertz.max())) for band, (_, hertz) in curves.items()}
    result = coverage(ends)
    for band, (vtune, hertz) in curves.items():
        slope = kvco(vtune, hertz)
        result[f"f_min_b{band}"], result[f"f_max_b{band}"] = ends[band]
        result[f"kvco_min_b{band}"] = float(slope.min())
        result[f"kvco_max_b{band}"] = float(slope.max())
        result[f"monotonic_b{band}"] = bool(np.all(slope > 0) or np.all(slope < 0))
    return result
