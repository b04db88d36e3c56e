# ------------------------------------------------------------------------------
# test_bandswitch.py  Band-change measurement against tanks of known answer
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lo24 import measure
from lo24.measure import MeasureError
from lo24.waves import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP = 1e-12
SWITCH = 2e-9
FINAL = 4e-9


def tank(hertz, plus_amp=0.3, minus_amp=0.3, length=20e-9):
    """Tank sides around 2.5 V for frequency and amplitudes given against time."""
    time = np.arange(0, length, STEP)
    phase = 2 * np.pi * np.cumsum(np.broadcast_to(hertz(time), time.shape)) * STEP
    plus_amp = np.broadcast_to(plus_amp(time) if callable(plus_amp) else plus_amp, time.shape)
    minus_amp = np.broadcast_to(minus_amp(time) if callable(minus_amp) else minus_amp, time.shape)
    return time, 2.5 + plus_amp * np.sin(phase), 2.5 - minus_amp * np.sin(phase)


def step_at(when, before, after):
    return lambda time: np.where(time < when, before, after)


def dip(start, stop, depth, level=0.3):
    return lambda time: np.where((time >= start) & (time < stop), depth, level)


def load_post():
    spec = importlib.util.spec_from_file_location("bandswitch_post", ROOT / "benches" / "bandswitch_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ==============================================================================
# Known answers
# ==============================================================================

def test_frequency_step_settles_when_it_lands():
    # The frequency jumps 6% exactly 5 ns after the switch
    time, plus, minus = tank(step_at(SWITCH + 5e-9, 23.2e9, 24.6e9))
    figures = measure.band_change(time, plus, minus, SWITCH, FINAL, 1e-3)
    assert figures["hertz"] == pytest.approx(24.6e9, rel=1e-4)
    assert 4.9e-9 < figures["settle"] < 5.05e-9


def test_amplitude_is_half_the_swing_of_the_smallest_cycle():
    time, plus, minus = tank(step_at(SWITCH, 23.2e9, 24.6e9), plus_amp=dip(3e-9, 4e-9, 0.18))
    figures = measure.band_change(time, plus, minus, SWITCH, FINAL, 1e-3)
    assert figures["amplitude"] == pytest.approx(0.18, rel=0.02)


def test_dip_before_the_switch_is_not_counted():
    time, plus, minus = tank(step_at(SWITCH, 23.2e9, 24.6e9), plus_amp=dip(0.5e-9, 1.5e-9, 0.1))
    figures = measure.band_change(time, plus, minus, SWITCH, FINAL, 1e-3)
    assert figures["amplitude"] == pytest.approx(0.3, rel=0.02)


def test_lowest_node_is_the_minimum_not_the_maximum():
    time = np.arange(0, 10e-9, STEP)
    node = 1.0 + 0.2 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.lowest(time, [node]) == pytest.approx(0.8, abs=1e-3)
    assert measure.lowest(time, [-node]) == pytest.approx(-1.2, abs=1e-3)


# ==============================================================================
# Worst values in either order
# ==============================================================================

@pytest.mark.parametrize("order", [(0.15, 0.2), (0.2, 0.15)])
def test_smallest_amplitude_of_either_side(order):
    first, second = order
    time, plus, minus = tank(step_at(SWITCH, 24.6e9, 23.2e9),
                             plus_amp=dip(3e-9, 4e-9, first), minus_amp=dip(5e-9, 6e-9, second))
    figures = measure.band_change(time, plus, minus, SWITCH, FINAL, 1e-3)
    assert figures["amplitude"] == pytest.approx(0.15, rel=0.02)


@pytest.mark.parametrize("order", [(-0.1, -0.4), (-0.4, -0.1)])
def test_lowest_of_two_nodes(order):
    time = np.arange(0, 10e-9, STEP)
    nodes = [np.where((time > 3e-9) & (time < 4e-9), level, 0.0) for level in order]
    assert measure.lowest(time, nodes, start=SWITCH) == pytest.approx(-0.4)


def test_lowest_ignores_what_comes_before_start():
    time = np.arange(0, 10e-9, STEP)
    node = np.where(time < 1e-9, -1.0, 0.2)
    assert measure.lowest(time, [node], start=SWITCH) == pytest.approx(0.2)


# ==============================================================================
# Runs that cannot be judged
# ==============================================================================

def test_frequency_still_moving_is_not_settled():
    def ramp(time):
        return 23.2e9 + 1.4e9 * np.clip((time - SWITCH) / 18e-9, 0, 1)

    time, plus, minus = tank(ramp)
    assert measure.band_change(time, plus, minus, SWITCH, FINAL, 1e-3)["settle"] is None


def test_settling_inside_the_final_stretch_is_not_settled():
    time, plus, minus = tank(step_at(17e-9, 23.2e9, 24.6e9))
    assert measure.band_change(time, plus, minus, SWITCH, FINAL, 1e-3)["settle"] is None


def test_run_shorter_than_its_final_stretch_fails():
    time, plus, minus = tank(step_at(SWITCH, 23.2e9, 24.6e9), length=5e-9)
    with pytest.raises(MeasureError):
        measure.band_change(time, plus, minus, SWITCH, FINAL, 1e-3)


def test_value_that_is_not_finite_fails():
    time, plus, minus = tank(step_at(SWITCH, 23.2e9, 24.6e9))
    plus[12000] = np.nan
    with pytest.raises(MeasureError):
        measure.band_change(time, plus, minus, SWITCH, FINAL, 1e-3)


def test_flat_tank_fails():
    time = np.arange(0, 20e-9, STEP)
    flat = np.full_like(time, 2.5)
    with pytest.raises(MeasureError):
        measure.band_change(time, flat, flat, SWITCH, FINAL, 1e-3)


def test_no_nodes_fails():
    with pytest.raises(MeasureError):
        measure.lowest(np.arange(0, 1e-9, STEP), [])


# ==============================================================================
# Bench files
# ==============================================================================

@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "garbled.txt", "absent.txt"])
def test_bad_bench_file_fails(name):
    with pytest.raises(WaveformError):
        load_post().direction(CASES / name)


def test_file_without_bank_nodes_fails():
    # divide4_named.txt holds a clock and a divided output, no tank or bank nodes
    with pytest.raises(WaveformError):
        load_post().direction(CASES / "divide4_named.txt")


def test_post_exits_non_zero_without_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        load_post().main()
    assert stop.value.code not in (0, None)
    assert "settle_ns" not in capsys.readouterr().out
