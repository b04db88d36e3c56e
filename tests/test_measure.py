# ------------------------------------------------------------------------------
# test_measure.py  Measurement code against sines of known answer
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lo24 import measure
from lo24.measure import MeasureError
from lo24.waves import WaveformError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.5e-12


def sine(hertz, amplitude=0.5, length=2e-9, phase=0.0, step=STEP):
    time = np.arange(0, length, step)
    return time, amplitude * np.sin(2 * np.pi * hertz * time + phase)


# ==============================================================================
# Frequency and ratio
# ==============================================================================

def test_frequency_of_known_sine():
    time, value = sine(24.125e9)
    assert measure.frequency(time, value) == pytest.approx(24.125e9, rel=1e-4)


def test_halved_frequency_is_seen():
    time, fast = sine(24e9)
    _, slow = sine(12e9, phase=-0.5)
    assert measure.ratio(time, fast, slow) == pytest.approx(2.0, rel=1e-3)
    assert not measure.divides(time, fast, slow, 4)
    _, quarter = sine(6e9, phase=-0.5)
    assert measure.divides(time, fast, quarter, 4)


def test_missing_cycle_breaks_division():
    time, fast = sine(24e9)
    _, slow = sine(6e9, phase=-0.5)
    fast = np.where((time > 0.9e-9) & (time < 0.95e-9), -0.5, fast)
    assert not measure.divides(time, fast, slow, 4)


def test_divided_edge_on_a_clock_edge_still_divides():
    # The divided edge sits on a clock edge and wanders by +-0.2 ps from cycle
    # to cycle, as step noise makes it; a count of edges would read 5 then 3
    time = np.arange(0, 3e-9, 0.1e-12)
    clock = np.sin(2 * np.pi * 24.6e9 * time)
    wander = 0.2e-12 * np.sign(np.sin(2 * np.pi * 3.075e9 * time))
    divided = np.sin(2 * np.pi * 6.15e9 * (time + wander))
    assert measure.divides(time, clock, divided, 4)
    assert np.all(np.abs(measure.cycles_per_period(time, clock, divided) - 4) < 0.02)


def test_swapped_edge_changes_phase_by_half_cycle():
    time, value = sine(6e9)
    rising = measure.crossings(time, value, "rise")
    falling = measure.crossings(time, value, "fall")
    assert rising[0] == pytest.approx(1 / 6e9, rel=1e-3)
    assert falling[0] == pytest.approx(0.5 / 6e9, rel=1e-3)
    straight = measure.phase_deg(time, value, 6e9, 0.1e-9)
    swapped = measure.phase_deg(time, -value, 6e9, 0.1e-9)
    assert measure.phase_apart_deg(straight, swapped) == pytest.approx(180, abs=1)


def test_flat_and_short_inputs_fail():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time))
    with pytest.raises(MeasureError):
        measure.frequency(time[:2], time[:2])
    bad = np.sin(2 * np.pi * 6e9 * time)
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        measure.frequency(time, bad)


def test_too_few_cycles_fail():
    time, value = sine(1e9, length=1.5e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value)


# ==============================================================================
# Swing and worst values
# ==============================================================================

@pytest.mark.parametrize("order", [(0.2, 0.5), (0.5, 0.2)])
def test_smallest_swing_in_either_order(order):
    first, second = order
    time, unit = sine(6e9, amplitude=1.0, length=2e-9)
    envelope = np.where(time < 1e-9, first, second)
    swing = measure.swing_pp(time, unit * envelope)
    assert swing == pytest.approx(2 * min(order), rel=0.02)


# ==============================================================================
# Settling
# ==============================================================================

def test_settle_time_of_growing_sine():
    time, unit = sine(6e9, amplitude=1.0, length=20e-9)
    grown = unit * np.clip((time - 2e-9) / 8e-9, 0, 1)
    settled = measure.settle_time(time, grown, 6e9, 0.01, 0.3)
    assert settled is not None
    # 0.3 V pp is reached when the envelope passes 0.15, at 3.2 ns
    assert 3.0e-9 < settled < 3.6e-9


def test_settle_time_rejects_wrong_frequency():
    time, value = sine(3e9, length=10e-9)
    assert measure.settle_time(time, value, 6e9, 0.01, 0.3) is None


# ==============================================================================
# Waveform files
# ==============================================================================

@pytest.mark.parametrize("name", ["divide4_named.txt", "divide4_paired.txt"])
def test_read_divider_file(name):
    names = None if "named" in name else ["v(clk)", "v(out)"]
    waves = read_wrdata(CASES / name, names)
    assert measure.ratio(waves.time, waves["v(clk)"], waves["v(out)"]) == pytest.approx(4.0, rel=1e-3)
    assert measure.divides(waves.time, waves["v(clk)"], waves["v(out)"], 4)


@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "garbled.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name)


def test_unknown_vector_fails():
    waves = read_wrdata(CASES / "divide4_named.txt")
    with pytest.raises(WaveformError):
        waves["v(nothing)"]


def test_settle_window_catches_small_frequency_error():
    time, value = sine(6e9, length=20e-9)
    # A 0.2% error lasting until 12 ns, as a 50 mV residue on the tuning node would give
    drift = np.where(time < 12e-9, 1.002, 1.0)
    phase = 2 * np.pi * np.cumsum(6e9 * drift) * STEP
    late = 0.5 * np.sin(phase)
    settled = measure.settle_time(time, late, 6e9, 0.001, 0.3, window=8)
    assert settled is not None and 10.5e-9 < settled < 12.2e-9


# ==============================================================================
# Division against the source
# ==============================================================================

def source_and_divided(divided_hz, length=4e-9):
    time = np.arange(0, length, STEP)
    source = 0.5 * np.sin(2 * np.pi * 24.6e9 * time)
    divided = 0.35 * np.sin(2 * np.pi * divided_hz * time - 0.7)
    return time, source, divided


def test_source_division_of_a_quarter():
    time, source, divided = source_and_divided(6.15e9)
    ratio, cycles, correct = measure.source_division(time, source, divided, 4, start=1e-9)
    assert correct
    assert ratio == pytest.approx(4.0, rel=1e-4)
    assert np.all(np.abs(cycles - 4) < 0.01)


@pytest.mark.parametrize("divided_hz", [12.3e9, 7.3e9, 3.075e9])
def test_source_division_fails_off_a_quarter(divided_hz):
    # a halved chain, a chain running free and one divided too far
    time, source, divided = source_and_divided(divided_hz)
    ratio, _, correct = measure.source_division(time, source, divided, 4, start=1e-9)
    assert not correct
    assert abs(ratio - 4) > 0.5


def test_source_division_catches_a_missing_divided_cycle():
    time, source, divided = source_and_divided(6.15e9)
    divided = np.where((time > 2.5e-9) & (time < 2.5e-9 + 1 / 6.15e9), -0.35, divided)
    assert not measure.source_division(time, source, divided, 4, start=1e-9)[2]


def test_source_division_fails_on_a_flat_divided_output():
    time, source, _ = source_and_divided(6.15e9)
    ratio, cycles, correct = measure.source_division(time, source, np.full_like(time, 0.01), 4)
    assert not correct and len(cycles) == 0 and np.isnan(ratio)


def test_undriven_free_running_chain_is_not_divided():
    waves = read_wrdata(CASES / "free_running.txt")
    loaded = waves.diff("v(in_p)", "v(in_n)")
    source = waves.diff("v(src_p)", "v(src_n)")
    divided = waves.diff("v(div_p)", "v(div_n)")
    # The kickback on the loaded input reads as a clock four times the output
    assert measure.divides(waves.time, loaded, divided, 4)
    with pytest.raises(MeasureError):
        measure.source_division(waves.time, source, divided, 4)


# ==============================================================================
# Oxide stress
# ==============================================================================

def oxide_nodes():
    time = np.linspace(0, 1e-9, 5)
    nodes = {"gate": np.array([0.0, 0.8, 1.4, 0.9, 0.9]), "drain": np.array([0.0, 0.0, 0.3, 0.0, 0.0]),
             "source": np.zeros(5), "bulk": np.array([0.0, -0.2, 0.0, 0.0, 0.0]), "other": np.full(5, 0.5)}
    return time, lambda node: np.zeros_like(time) if node == "0" else nodes[node]


@pytest.mark.parametrize("order", [1, -1])
def test_oxide_envelope_takes_every_terminal_and_device(order):
    _, volts = oxide_nodes()
    devices = [("xm1", "sg13_lv_nmos", ("drain", "gate", "source", "bulk")),
               ("xm2", "sg13_lv_nmos", ("0", "other", "0", "0"))][::order]
    envelope, worst = measure.oxide_stress(volts, devices)
    assert envelope == pytest.approx([0.5, 1.0, 1.4, 0.9, 0.9])
    assert worst == "xm1"


def test_oxide_envelope_needs_a_device():
    _, volts = oxide_nodes()
    with pytest.raises(MeasureError):
        measure.oxide_stress(volts, [])


def test_oxide_envelope_refuses_a_value_that_is_not_finite():
    _, volts = oxide_nodes()
    broken = lambda node: np.full(5, np.nan) if node == "bulk" else volts(node)  # noqa: E731
    with pytest.raises(MeasureError):
        measure.oxide_stress(broken, [("xm1", "sg13_lv_nmos", ("drain", "gate", "source", "bulk"))])
