# ------------------------------------------------------------------------------
# test_records.py  Model record measurements on synthetic phase
# ------------------------------------------------------------------------------
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts/records.py"

spec = importlib.util.spec_from_file_location("records", SCRIPT)
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)
RecordError = records.RecordError

HERTZ = 24.1e9
VDD = 2.5
EDGE = 50e-12


def wake_train(sleeps, awakes, offset=0.0, tau=5e-9, step=0.1e-9):
    """Enable and phase of a model whose frequency starts offset away and decays with tau.

    Each wake is timed from the middle of its enable edge, and the phase is
    zero while asleep.
    """
    rises, falls, now = [], [], 0.0
    for sleep, awake in zip(sleeps, awakes):
        rises.append(now + sleep)
        falls.append(now + sleep + awake)
        now += sleep + awake
    stop = now + 5e-9
    time = np.arange(0, stop, step)
    stamps = np.concatenate([[rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
                             for rise, fall in zip(rises, falls)])
    time = np.unique(np.concatenate([time, stamps]))

    enable = np.zeros_like(time)
    phase = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        enable += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - fall) / EDGE + 0.5, 0, 1)
        since = time - rise
        inside = (since >= 0) & (time <= fall)
        phase[inside] = HERTZ * (since[inside] + offset * tau * (1 - np.exp(-since[inside] / tau)))
    return time, VDD * enable, phase, np.array(rises), np.array(falls)


def write_record(path, time, enable, phase):
    rows = np.column_stack([time, enable, phase, np.zeros_like(time)])
    path.write_text("time v(enable) nlo#phase nlo#age\n"
                    + "\n".join(" ".join(f"{value:.15e}" for value in row) for row in rows) + "\n")


def window_error(offset, tau, delay=40e-9, window=2e-9):
    """Mean relative offset across the window, the exact answer of the slope."""
    return offset * tau / window * (np.exp(-(delay - window / 2) / tau) - np.exp(-(delay + window / 2) / tau))


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


# ==============================================================================
# Frequency from the phase
# ==============================================================================

def test_slope_of_linear_phase():
    time = np.linspace(0, 50e-9, 501)
    assert records.phase_frequency(time, HERTZ * time, 40e-9) == pytest.approx(HERTZ, rel=1e-12)
    assert records.phase_frequency(time, HERTZ / 2 * time, 40e-9) == pytest.approx(HERTZ / 2, rel=1e-12)


def test_slope_between_samples():
    time = np.array([0, 38.85e-9, 39.15e-9, 40.3e-9, 40.9e-9, 45e-9])
    assert records.phase_frequency(time, 17.25 + HERTZ * time, 40e-9) == pytest.approx(HERTZ, rel=1e-10)


def test_window_outside_the_record_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(RecordError, match="outside"):
        records.phase_frequency(time, HERTZ * time, 40e-9)


def test_coarse_record_fails():
    time = np.array([0, 10e-9, 40.9e-9, 50e-9])
    with pytest.raises(RecordError, match="no sample within"):
        records.phase_frequency(time, HERTZ * time, 40e-9)


def test_garbled_phase_fails():
    time = np.linspace(0, 50e-9, 501)
    phase = HERTZ * time
    phase[400] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        records.phase_frequency(time, phase, 40e-9)
    with pytest.raises(RecordError, match="increase"):
        records.phase_frequency(time[::-1], HERTZ * time[::-1], 40e-9)


# ==============================================================================
# Wakes from the enable record
# ==============================================================================

def test_wake_times_and_sleeps():
    sleeps = [30e-9, 700e-9, 45e-9]
    time, enable, _, rises, falls = wake_train(sleeps, [60e-9, 60e-9, 200e-9])
    found_rises, found_falls, found_sleeps = records.wake_edges(time, enable)
    assert found_rises == pytest.approx(rises, abs=1e-15)
    assert found_falls == pytest.approx(falls, abs=1e-15)
    assert found_sleeps == pytest.approx(sleeps, abs=1e-15)


def test_record_ending_awake_closes_its_last_wake():
    time, enable, _, rises, _ = wake_train([30e-9, 50e-9], [60e-9, 60e-9])
    keep = time < rises[-1] + 30e-9
    _, falls, _ = records.wake_edges(time[keep], enable[keep])
    assert falls[-1] == time[keep][-1]


def test_inverted_enable_fails():
    time, enable, *_ = wake_train([30e-9, 50e-9], [60e-9, 60e-9])
    with pytest.raises(RecordError, match="starts high"):
        records.wake_edges(time, VDD - enable)


def test_enable_that_never_switches_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(RecordError, match="never switches"):
        records.wake_edges(time, np.full_like(time, 0.02))


# ==============================================================================
# Error at a fixed delay
# ==============================================================================

def test_slow_wake_reads_a_negative_error():
    offset, tau = -0.02, 15e-9
    time, _, phase, rises, falls = wake_train([30e-9, 300e-9], [60e-9, 60e-9], offset, tau)
    errors = records.wake_errors(time, phase, rises, falls, HERTZ)
    assert errors == pytest.approx(np.full(2, window_error(offset, tau)), rel=1e-3)
    assert errors[0] < -1e-3


def test_fast_wake_reads_a_positive_error():
    offset, tau = 0.02, 15e-9
    time, _, phase, rises, falls = wake_train([30e-9], [60e-9], offset, tau)
    errors = records.wake_errors(time, phase, rises, falls, HERTZ)
    assert errors[0] == pytest.approx(window_error(offset, tau), rel=1e-3)
    assert errors[0] > 1e-3


def test_wake_shorter_than_the_delay_fails():
    time, _, phase, rises, falls = wake_train([30e-9], [35e-9])
    with pytest.raises(RecordError, match="shorter"):
        records.wake_errors(time, phase, rises, falls, HERTZ)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_wake_in_both_orders(order):
    errors = np.array([1e-4, -5e-3, 2e-3, 3e-4])[::order]
    sleeps = np.array([20e-9, 4e-6, 100e-9, 1e-6])[::order]
    found = records.worst_wake(errors, sleeps)
    assert found["worst_error"] == -5e-3
    assert found["worst_sleep"] == 4e-6
    assert found["max_abs"] == 5e-3
    assert found["over"] == 2
    assert found["mean"] == pytest.approx(-0.65e-3)


# ==============================================================================
# Whole record and its command
# ==============================================================================

def test_record_against_its_reference_wake(tmp_path):
    offset, tau = -0.03, 10e-9
    time, enable, phase, _, _ = wake_train([25e-9, 2e-6, 80e-9, 400e-9], [60e-9, 60e-9, 60e-9, 200e-9], offset, tau)
    write_record(tmp_path / "wakes.txt", time, enable, phase)
    result = records.measure_record(tmp_path / "wakes.txt")
    assert result["settled_hz"] == pytest.approx(HERTZ, rel=1e-6)
    assert result["wakes"] == 3
    assert result["errors"] == pytest.approx(np.full(3, window_error(offset, tau)), rel=1e-3)
    assert result["sleeps"] == pytest.approx([25e-9, 2e-6, 80e-9], abs=1e-15)

    done = run_script("measure", tmp_path / "wakes.txt")
    assert done.returncode == 0, done.stderr
    assert re.search(r"settled_ghz = 24\.10000\d", done.stdout)
    assert "wakes = 3" in done.stdout


def test_state_left_at_a_wake():
    time = np.linspace(0, 100e-9, 1001)
    age = np.where(time < 50e-9, 0.0, 3.0)
    age[200] = -0.25
    assert records.left_at_wake(time, age, [20e-9 + EDGE, 80e-9 + EDGE]) == pytest.approx(3.0)
    assert records.left_at_wake(time, age, [20e-9 + EDGE]) == pytest.approx(0.25)


def test_short_reference_wake_fails(tmp_path):
    time, enable, phase, _, _ = wake_train([25e-9, 80e-9], [60e-9, 100e-9])
    write_record(tmp_path / "wakes.txt", time, enable, phase)
    with pytest.raises(RecordError, match="reference wake"):
        records.measure_record(tmp_path / "wakes.txt")


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "header_only.txt", "missing.txt"])
def test_bad_record_exits_with_an_error(name):
    done = run_script("measure", CASES / name)
    assert done.returncode != 0
    assert "records:" in done.stderr
    assert "settled_ghz" not in done.stdout


def test_record_with_a_hole_exits_with_an_error(tmp_path):
    time, enable, phase, _, _ = wake_train([25e-9, 80e-9], [60e-9, 200e-9])
    write_record(tmp_path / "wakes.txt", time, enable, phase)
    lines = (tmp_path / "wakes.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].rsplit(" ", 2)[0]
    (tmp_path / "wakes.txt").write_text("\n".join(lines) + "\n")
    done = run_script("measure", tmp_path / "wakes.txt")
    assert done.returncode != 0
    assert "garbled" in done.stderr


# ==============================================================================
# Deck and card
# ==============================================================================

def test_enable_pattern_rises_after_each_sleep():
    sleeps = records.draw_sleeps(50)
    assert sleeps.min() >= records.SLEEP_MIN and sleeps.max() <= records.SLEEP_MAX
    text, stop = records.enable_pwl(sleeps, 200e-9, VDD)
    stamps = np.array([float(stamp[:-1]) * 1e-12 for stamp in re.findall(r"(?m)^\+ (\d+p)", text)])
    assert np.all(np.diff(stamps) > 0)
    assert stop > stamps[-1]
    levels = np.array([float(level) for level in re.findall(r"(?m)^\+ \d+p (\S+)", text)])
    rises = stamps[:-1][np.diff(levels) > 0] + EDGE / 2
    assert len(rises) == 50
    assert rises[0] == pytest.approx(sleeps[0], abs=1e-12)
    assert np.diff(rises) == pytest.approx(records.AWAKE + sleeps[1:], abs=1e-12)


def test_quiet_card_adds_waveforms(tmp_path):
    card = tmp_path / "card.mod"
    card.write_text("* card\n.model lo24_model lo24 (\n+ t_start = 3.5\n+ t_rise = 0.5\n+ t_wake = 1.7\n+ )\n")
    values = records.quiet_card(card, tmp_path / "quiet.mod")
    assert values["t_wake"] == 1.7
    assert "+ waveforms  = 0\n+ )" in (tmp_path / "quiet.mod").read_text()
    card.write_text("* card\n.model lo24_model lo24 (\n+ t_start = 3.5x\n+ )\n")
    with pytest.raises(RecordError, match="garbled"):
        records.quiet_card(card, tmp_path / "quiet.mod")


def test_curve_error_sign_and_missing_point():
    curve = {(0, 0.5): 23.0e9, (0, 0.625): 23.1e9}
    error, band, vtune = records.compare(curve, {(0, 0.5): 22.9e9, (0, 0.625): 23.1e9})
    assert error == pytest.approx(0.1 / 22.9) and (band, vtune) == (0, 0.5)
    error, _, _ = records.compare(curve, {(0, 0.625): 23.2e9})
    assert error == pytest.approx(-0.1 / 23.2)
    with pytest.raises(RecordError, match="no point"):
        records.compare(curve, {(1, 0.5): 24e9})
