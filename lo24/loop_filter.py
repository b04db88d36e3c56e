# ------------------------------------------------------------------------------
# loop_filter.py  Rated loop filter values and the charge a wake leaves
# ------------------------------------------------------------------------------
import re
from pathlib import Path

from lo24 import measure
from lo24.waves import WaveformError

DECK = Path(__file__).resolve().parents[1] / "benches/loop_filter.spice"
ELEMENTS = ("rhold", "cpin", "rzero", "czero")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    """Value of a SPICE number with its scale suffix, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def elements(path=DECK):
    """{name: value} of the hold resistor, pin capacitor and zero branch of the deck."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: loop filter deck is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in ELEMENTS:
            value = spice_number(words[3]) if len(words) > 3 else None
            if value is None or value <= 0:
                raise measure.MeasureError(f"{path}: cannot read the element line: {line.strip()}")
            found[words[0].lower()] = value
    missing = set(ELEMENTS) - set(found)
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(sorted(missing))}")
    return found


def held(waves, network, t_enable, t_held, window):
    """Move of the pin and the charge on both capacitors, over the window ending at t_held.

    Both are taken against the mean over the sleep before t_enable.
    """
    time = waves.time
    if time[0] > 0 or t_enable <= time[0] or time[-1] < t_held or t_held - window < t_enable:
        raise WaveformError(f"{waves.path}: the run does not cover the sleep and the held window")
    moves = {}
    for name in ("v(vt)", "v(xfilter.zero)"):
        before = measure.time_average(time, waves[name], start=time[0], stop=t_enable)
        after = measure.time_average(time, waves[name], start=t_held - window, stop=t_held)
        moves[name] = after - before
    return moves["v(vt)"], network["cpin"] * moves["v(vt)"] + network["czero"] * moves["v(xfilter.zero)"]
