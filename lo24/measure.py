# ------------------------------------------------------------------------------
# measure.py  Frequency, ratio, swing and settling of bench waveforms
# ------------------------------------------------------------------------------
import numpy as np


class MeasureError(Exception):
    pass


# ==============================================================================
# Edges and cycles
# ==============================================================================

def _window(time, value, start=None, stop=None):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value differ in shape")
    if len(time) < 3 or not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform is too short or holds a value that is not finite")
    keep = np.ones(len(time), bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 3:
        raise MeasureError(f"no samples between {start} and {stop}")
    return time[keep], value[keep]


def crossings(time, value, edge="rise", level=None, hysteresis=0.1, start=None, stop=None, band=None):
    """Interpolated times at which value crosses level on the given edge.

    A crossing counts only after the signal has been beyond the far side of a
    band around level (hysteresis x peak-to-peak, or band in volts), so ripple
    on a slow edge is not taken for a cycle.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge}")
    time, value = _window(time, value, start, stop)
    if edge == "fall":
        value = -value
        level = None if level is None else -level
    high, low = value.max(), value.min()
    if high - low <= 0:
        raise MeasureError("waveform is flat")
    if level is None:
        level = (high + low) / 2
    if band is None:
        band = hysteresis * (high - low)
    armed = value[0] < level - band
    found = []
    for index in range(1, len(value)):
        if value[index] < level - band:
            armed = True
        elif armed and value[index - 1] < level <= value[index]:
            share = (level - value[index - 1]) / (value[index] - value[index - 1])
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def frequency(time, value, start=None, stop=None, edge="rise"):
    """Mean frequency over the whole cycles in the window."""
    edges = crossings(time, value, edge, start=start, stop=stop)
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} {edge} edges in the window, two whole cycles are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def time_average(time, value, start=None, stop=None):
    """Mean of value over the window, weighted by the time step."""
    time, value = _window(time, value, start, stop)
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def cycle_swings(time, value, start=None, stop=None):
    """Peak-to-peak value of each whole cycle, rising edge to rising edge."""
    time_w, value_w = _window(time, value, start, stop)
    edges = crossings(time_w, value_w)
    if len(edges) < 2:
        raise MeasureError("no whole cycle in the window")
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = value_w[(time_w >= first) & (time_w <= last)]
        if len(inside) < 2:
            raise MeasureError("a cycle holds fewer than two samples; save with a finer step")
        swings.append(inside.max() - inside.min())
    return np.array(swings)


def swing_pp(time, value, start=None, stop=None):
    """Smallest peak-to-peak value of any whole cycle in the window."""
    return float(cycle_swings(time, value, start, stop).min())


# ==============================================================================
# Division
# ==============================================================================

def cycles_per_period(time, fast, slow, start=None, stop=None):
    """Cycles of fast in each whole cycle of slow, as a real number.

    The phase of fast is interpolated between its rising edges, so a slow edge
    that falls a fraction of a picosecond either side of a fast edge does not
    flip a count between 3 and 5.
    """
    slow_edges = crossings(time, slow, start=start, stop=stop)
    fast_edges = crossings(time, fast, start=start, stop=stop)
    if len(fast_edges) < 2:
        raise MeasureError("the fast signal has no whole cycle in the window")
    inside = slow_edges[(slow_edges >= fast_edges[0]) & (slow_edges <= fast_edges[-1])]
    if len(inside) < 2:
        raise MeasureError("the divided signal has no whole cycle in the window")
    phase = np.interp(inside, fast_edges, np.arange(len(fast_edges)))
    return np.diff(phase)


def ratio(time, fast, slow, start=None, stop=None):
    """Frequency of fast over frequency of slow, each over its whole cycles."""
    return frequency(time, fast, start, stop) / frequency(time, slow, start, stop)


# A slipped or added cycle moves a divided period by a whole fast cycle
CYCLE_TOLERANCE = 0.25


def divided_correctly(cycles, modulus):
    """Which divided periods span modulus fast cycles."""
    return np.abs(np.asarray(cycles) - modulus) < CYCLE_TOLERANCE


def divides(time, fast, slow, modulus, start=None, stop=None):
    """True where every whole cycle of slow spans modulus cycles of fast."""
    cycles = cycles_per_period(time, fast, slow, start, stop)
    return bool(len(cycles) >= 2 and np.all(divided_correctly(cycles, modulus)))


def source_division(time, source, divided, modulus, start=None, stop=None):
    """Division of divided against the source that drives the divider.

    Pass the source ahead of its series resistance, not the divider input:
    with no drive, latch kickback on the input reads as a clock at exactly
    the ratio of a free-running chain. A source with no whole cycle raises
    MeasureError. A divided signal without whole cycles is a failed division.

    Returns (ratio, cycles, correct): source over divided frequency, source
    cycles in each divided cycle, and whether every divided cycle spans
    modulus source cycles with no divided cycle missing from the window.
    """
    try:
        source_hz = frequency(time, source, start, stop)
    except MeasureError as error:
        raise MeasureError(f"source is not usable as a clock: {error}") from error
    time_w, _ = _window(time, source, start, stop)
    try:
        cycles = cycles_per_period(time, source, divided, start, stop)
        divided_hz = frequency(time, divided, start, stop)
        present = len(crossings(time, divided, start=start, stop=stop))
    except MeasureError:
        return float("nan"), np.array([]), False
    expected = (time_w[-1] - time_w[0]) * source_hz / modulus
    correct = bool(len(cycles) >= 2 and np.all(divided_correctly(cycles, modulus)) and present >= int(expected) - 1)
    return float(source_hz / divided_hz), cycles, correct


# ==============================================================================
# Settling and phase
# ==============================================================================

def settle_time(time, value, target_hz, rel_tol, min_pp, start=0.0, window=1):
    """Time from start after which every cycle has the target frequency and swing.

    The frequency of a cycle is taken over it and the next window - 1 cycles,
    which keeps the step's timing noise out of a tight tolerance. Returns None
    when the last cycles still miss, so the caller can report a run that
    never settled.
    """
    time, value = _window(time, value, start, None)
    edges = crossings(time, value, band=min_pp / 4)
    if len(edges) < window + 2:
        return None
    good = []
    for index in range(len(edges) - window):
        first, last = edges[index], edges[index + 1]
        inside = value[(time >= first) & (time <= last)]
        hertz = window / (edges[index + window] - first)
        good.append(abs(hertz / target_hz - 1) <= rel_tol and len(inside) >= 2 and inside.max() - inside.min() >= min_pp)
    if not good[-1]:
        return None
    bad = [index for index, ok in enumerate(good) if not ok]
    first_good = bad[-1] + 1 if bad else 0
    return float(edges[first_good] - start)


def phase_deg(time, value, frequency_hz, reference):
    """Phase of the first rising edge after reference, in degrees from 0 to 360."""
    edges = crossings(time, value, start=reference)
    if len(edges) == 0:
        raise MeasureError("no rising edge after the reference time")
    return float(((edges[0] - reference) * frequency_hz * 360.0) % 360.0)


def phase_apart_deg(first, second):
    """Distance between two phases in degrees, 0 to 180."""
    gap = abs(first - second) % 360.0
    return min(gap, 360.0 - gap)


# Two signals whose frequencies differ by more than this are not compared
SAME_FREQUENCY = 0.01


def phase_against_deg(time, value, reference, start=None, stop=None):
    """Phase of value against reference of the same frequency, 0 to 360 degrees.

    Each rising crossing of value is placed in the cycle of reference by
    interpolation between the rising crossings of reference, and the phases
    are averaged as unit vectors, so a result near 0 does not split into 0
    and 360. A value that leads reads below 180, one that lags above it.
    """
    value_edges = crossings(time, value, start=start, stop=stop)
    reference_edges = crossings(time, reference, start=start, stop=stop)
    if len(reference_edges) < 3:
        raise MeasureError(f"the reference has {len(reference_edges)} rising edges in the window, three are needed")
    inside = value_edges[(value_edges >= reference_edges[0]) & (value_edges <= reference_edges[-1])]
    if len(inside) < 2:
        raise MeasureError(f"the signal has {len(inside)} rising edges within the reference cycles, two are needed")
    value_hz = frequency(time, value, start, stop)
    reference_hz = (len(reference_edges) - 1) / (reference_edges[-1] - reference_edges[0])
    if abs(value_hz / reference_hz - 1) > SAME_FREQUENCY:
        raise MeasureError(f"the signal runs at {value_hz:.6g} Hz and the reference at {reference_hz:.6g} Hz")
    cycles = -np.interp(inside, reference_edges, np.arange(len(reference_edges)))
    mean = np.mean(np.exp(2j * np.pi * cycles))
    if abs(mean) < 0.5:
        raise MeasureError("the phase wanders by more than a quarter cycle across the window")
    return float(np.degrees(np.angle(mean)) % 360.0)


def quadrature_skew_deg(phase):
    """Signed error of the phase of Q against I from 90 degrees, Q leading.

    Positive when Q leads by more than 90 degrees, negative when by less.
    A Q output of the wrong sign, near 270 degrees, reads about 180 degrees.
    """
    if not np.isfinite(phase):
        raise MeasureError(f"phase {phase} is not finite")
    return float((phase - 90.0 + 180.0) % 360.0 - 180.0)


def quadrature_error_deg(phase):
    """Distance of the phase of Q against I from 90 degrees, Q leading.

    A Q output of the wrong sign, near 270 degrees, reads about 180 degrees
    of error, so a swapped pair cannot pass as quadrature.
    """
    return abs(quadrature_skew_deg(phase))


# ==============================================================================
# Band change
# ==============================================================================

def band_change(time, plus, minus, switch, final, rel_tol, window=32):
    """Settling, smallest amplitude and final frequency of a tank after a band change.

    The frequency of the differential tank voltage is taken over window
    cycles and judged against its mean over the last final seconds of the
    run. Settling counts from switch and is None when the frequency has not
    held within rel_tol before that last stretch, or drifts across it by more
    than a quarter of rel_tol, since the run is then too short to tell.
    Amplitude is half the peak-to-peak value of each cycle on either side.
    """
    time, plus = np.asarray(time, float), np.asarray(plus, float)
    minus = np.asarray(minus, float)
    if plus.shape != minus.shape:
        raise MeasureError("the two tank sides differ in length")
    end = time[-1] if len(time) else 0.0
    if end - final <= switch:
        raise MeasureError("the run ends before its final stretch begins after the switch")

    tank = plus - minus
    tail = end - final
    hertz = frequency(time, tank, start=tail)
    early = frequency(time, tank, start=tail, stop=tail + final / 2)
    late = frequency(time, tank, start=tail + final / 2)
    settle = None
    if abs(early / late - 1) <= rel_tol / 4:
        swing = float(cycle_swings(time, tank, start=tail).min())
        settle = settle_time(time, tank, hertz, rel_tol, swing / 4, start=switch, window=window)
        if settle is not None and switch + settle > tail:
            settle = None

    amplitude = min(float(cycle_swings(time, side, start=switch).min()) / 2 for side in (plus, minus))
    return {"hertz": hertz, "settle": settle, "amplitude": amplitude}


def lowest(time, values, start=None):
    """Lowest value that any of the waveforms reaches from start on."""
    if not values:
        raise MeasureError("no waveform given")
    return min(float(_window(time, value, start, None)[1].min()) for value in values)


# ==============================================================================
# Device stress
# ==============================================================================

def oxide_stress(volts, devices):
    """Largest gate voltage against drain, source or bulk at each time point.

    volts gives the waveform of a node, and each device is (name, model,
    (drain, gate, source, bulk)). Returns that envelope and the device that
    reaches its peak.
    """
    envelope, worst = None, (-1.0, "")
    for name, _, (drain, gate, source, bulk) in devices:
        for other in (drain, source, bulk):
            stress = np.abs(np.asarray(volts(gate), float) - np.asarray(volts(other), float))
            if not np.all(np.isfinite(stress)):
                raise MeasureError(f"{name}: a terminal voltage is not finite")
            envelope = stress if envelope is None else np.maximum(envelope, stress)
            worst = max(worst, (float(stress.max()), name))
    if envelope is None:
        raise MeasureError("no MOS device given")
    return envelope, worst[1]
