# ------------------------------------------------------------------------------
# test_quadrature.py  I/Q phase measurement and its chain figures
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lo24 import measure
from lo24.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.5e-12
HERTZ = 6.03e9


def pair(shift_deg, amplitude_i=0.35, amplitude_q=0.35, length=3e-9):
    """I and a Q that leads it by shift_deg, with a start that is no edge."""
    time = np.arange(0, length, STEP)
    angle = 2 * np.pi * HERTZ * time - 0.7
    return time, amplitude_i * np.sin(angle), amplitude_q * np.sin(angle + np.radians(shift_deg))


# ==============================================================================
# Phase of one signal against another
# ==============================================================================

@pytest.mark.parametrize("shift", [90.0, 270.0, 87.0, 93.0, 3.0, 357.0])
def test_phase_of_known_pair(shift):
    time, i, q = pair(shift)
    assert measure.phase_against_deg(time, q, i) == pytest.approx(shift, abs=0.2)


def test_lag_reads_above_half_a_cycle():
    time, i, q = pair(-90.0)
    assert measure.phase_against_deg(time, q, i) == pytest.approx(270.0, abs=0.2)


def test_swapped_pair_reads_the_other_quadrant():
    time, i, q = pair(87.0)
    assert measure.phase_against_deg(time, i, q) == pytest.approx(273.0, abs=0.2)
    assert measure.quadrature_error_deg(measure.phase_against_deg(time, i, q)) == pytest.approx(177.0, abs=0.2)


@pytest.mark.parametrize("amplitudes", [(0.35, 0.1), (0.1, 0.35)])
def test_unequal_amplitudes_keep_the_phase(amplitudes):
    time, i, q = pair(87.0, *amplitudes)
    assert measure.phase_against_deg(time, q, i) == pytest.approx(87.0, abs=0.2)


def test_window_limits_the_edges():
    time, i, q = pair(90.0)
    late = np.where(time > 1.5e-9, q, 0.35 * np.sin(2 * np.pi * HERTZ * time - 0.7))
    assert measure.phase_against_deg(time, late, i, start=1.6e-9) == pytest.approx(90.0, abs=0.2)
    early = measure.phase_against_deg(time, late, i, stop=1.4e-9)
    assert measure.phase_apart_deg(early, 0.0) < 0.2


@pytest.mark.parametrize("phase, error", [(90.0, 0.0), (270.0, 180.0), (87.0, 3.0), (273.0, 177.0), (93.0, 3.0),
                                          (267.0, 177.0), (0.0, 90.0), (180.0, 90.0), (359.0, 91.0),
                                          (450.0, 0.0)])
def test_quadrature_error(phase, error):
    assert measure.quadrature_error_deg(phase) == pytest.approx(error)


@pytest.mark.parametrize("phase, skew", [(90.0, 0.0), (87.0, -3.0), (93.0, 3.0), (92.0, 2.0), (88.0, -2.0),
                                         (0.0, -90.0), (179.0, 89.0), (450.0, 0.0), (-272.0, -2.0)])
def test_quadrature_skew_has_its_sign(phase, skew):
    assert measure.quadrature_skew_deg(phase) == pytest.approx(skew)


def test_quadrature_skew_of_nan_fails():
    with pytest.raises(MeasureError):
        measure.quadrature_skew_deg(float("nan"))


def test_other_frequency_fails():
    time, i, _ = pair(90.0)
    q = 0.35 * np.sin(2 * np.pi * 2 * HERTZ * time)
    with pytest.raises(MeasureError, match="runs at"):
        measure.phase_against_deg(time, q, i)


@pytest.mark.parametrize("case", ["flat", "nan", "short", "shape"])
def test_bad_input_fails(case):
    time, i, q = pair(90.0)
    if case == "flat":
        q = np.full_like(time, 0.2)
    elif case == "nan":
        q = q.copy()
        q[100] = np.nan
    elif case == "short":
        time, i, q = time[:2], i[:2], q[:2]
    else:
        q = q[:-1]
    with pytest.raises(MeasureError):
        measure.phase_against_deg(time, q, i)


def test_quadrature_error_of_nan_fails():
    with pytest.raises(MeasureError):
        measure.quadrature_error_deg(float("nan"))


# ==============================================================================
# Chain figures
# ==============================================================================

TAILS = [f"@q.xlo.x{stage}.x{latch}_xq{device}.qnpn13g2[ie]"
         for stage in ("div1", "div2") for latch in ("master", "slave") for device in (1, 2)]


def write_chain(path, shift_deg, q_amplitude=0.25, with_q=True):
    time = np.arange(0, 6e-9, STEP)
    vco = 0.5 * np.sin(2 * np.pi * 4 * HERTZ * time)
    angle = 2 * np.pi * HERTZ * time - 0.6
    div = 0.3 * np.sin(angle)
    divq = q_amplitude * np.sin(angle + np.radians(shift_deg))
    columns = [time, 1.5 + vco / 2, 1.5 - vco / 2, 2.0 + div / 2, 2.0 - div / 2]
    header = ["time", "v(vco_p)", "v(vco_n)", "v(div_p)", "v(div_n)"]
    if with_q:
        columns += [2.0 + divq / 2, 2.0 - divq / 2]
        header += ["v(divq_p)", "v(divq_n)"]
    columns += [np.full_like(time, -30e-3)] + [np.full_like(time, -0.75e-3)] * len(TAILS)
    header += ["i(vcc)", *TAILS]
    rows = np.column_stack(columns)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def chain_post(folder):
    return subprocess.run([sys.executable, ROOT / "benches/chain_post.py"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "2.5", "PATH": "/usr/bin:/bin"})


@pytest.mark.parametrize("shift, phase, error", [(-90.0, 270.0, 180.0), (90.0, 90.0, 0.0), (87.0, 87.0, 3.0),
                                                 (-84.0, 276.0, 174.0)])
def test_chain_post_quadrature_figures(tmp_path, shift, phase, error):
    write_chain(tmp_path / "chain.txt", shift)
    done = chain_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["iq_phase_deg"]) == pytest.approx(phase, abs=0.2)
    assert float(figures["iq_error_deg"]) == pytest.approx(error, abs=0.2)
    assert float(figures["q_swing_mv"]) == pytest.approx(500, rel=0.02)
    assert float(figures["swing_mv"]) == pytest.approx(600, rel=0.02)


def test_chain_post_fails_without_q(tmp_path):
    write_chain(tmp_path / "chain.txt", -90.0, with_q=False)
    done = chain_post(tmp_path)
    assert done.returncode != 0
    assert "divq_p" in done.stderr


def test_chain_post_fails_on_flat_q(tmp_path):
    write_chain(tmp_path / "chain.txt", -90.0, q_amplitude=0.0)
    done = chain_post(tmp_path)
    assert done.returncode != 0
    assert "iq_phase_deg" not in done.stdout


def test_chain_post_fails_on_garbled_file(tmp_path):
    write_chain(tmp_path / "chain.txt", -90.0)
    text = (tmp_path / "chain.txt").read_text().splitlines()
    text[40] = "1.0e-11 abc"
    (tmp_path / "chain.txt").write_text("\n".join(text) + "\n")
    done = chain_post(tmp_path)
    assert done.returncode != 0
    assert "garbled" in done.stderr
