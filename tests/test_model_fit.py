# ------------------------------------------------------------------------------
# test_model_fit.py  Tank-law fit and wake figures of the model bench
# ------------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lo24.waves import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

INDUCTANCE = 250e-12
TUNE = np.array(bench.TUNE)


def hertz_of(capacitance):
    return 1 / (2 * math.pi * np.sqrt(INDUCTANCE * capacitance))


# ==============================================================================
# Tank law
# ==============================================================================

@pytest.mark.parametrize("width", [0.28, -0.28])
def test_fit_recovers_a_known_law(width):
    law = {"c_min": 170e-15, "c_var": 20e-15, "v_mid": 1.4, "v_width": width}
    capacitance = bench.tank_law(TUNE, **law)
    fitted = bench.fit_band(TUNE[::2], capacitance[::2])

    assert fitted["c_min"] == pytest.approx(law["c_min"], rel=0.01)
    assert fitted["c_var"] == pytest.approx(law["c_var"], rel=0.03)
    assert fitted["v_mid"] == pytest.approx(law["v_mid"], abs=0.01)
    assert fitted["v_width"] == pytest.approx(width, rel=0.03)

    # the points left out of the fit agree as well
    error = np.abs(hertz_of(bench.tank_law(TUNE, **fitted)) / hertz_of(capacitance) - 1)
    assert error.max() < 1e-4


def test_fit_tank_takes_each_band_apart():
    laws = {0: {"c_min": 175e-15, "c_var": 20e-15, "v_mid": 1.4, "v_width": 0.3},
            1: {"c_min": 155e-15, "c_var": 21e-15, "v_mid": 1.2, "v_width": 0.25}}
    points = {(band, float(vtune)): float(hertz_of(bench.tank_law(vtune, **law)))
              for band, law in laws.items() for vtune in TUNE}
    fitted = bench.fit_tank(points, INDUCTANCE)
    assert fitted[0]["c_min"] == pytest.approx(175e-15, rel=0.01)
    assert fitted[1]["c_min"] == pytest.approx(155e-15, rel=0.01)
    assert fitted[1]["v_mid"] == pytest.approx(1.2, abs=0.01)


def test_fit_refuses_capacitances_below_zero():
    with pytest.raises(bench.ModelError):
        bench.fit_band(TUNE[::2], -np.linspace(1e-13, 2e-13, len(TUNE[::2])))


# ==============================================================================
# Wake-up
# ==============================================================================

def write_wake(path, t_start=3.5, t_rise=0.5, offset=-3e-3, t_wake=1.5, hertz=23e9):
    """Whole-LO wake waveform with a tanh envelope and an exponential frequency offset."""
    time = np.arange(0, bench.WAKE_STOP + 1e-12, 1e-12)
    since = (time - bench.T_ENABLE) * 1e9
    envelope = 0.5 * (1 + np.tanh((since - t_start) / t_rise))
    frequency = hertz * (1 + offset * np.exp(-np.maximum(since - t_start, 0) / t_wake))
    phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
    quarter = np.sign(np.sin(phase / 4))
    current = np.where(time < bench.T_ENABLE, 1e-9, 33e-3)
    columns = [time, 1.56 + 0.32 * envelope * np.cos(phase), 1.56 - 0.32 * envelope * np.cos(phase),
               2.3 + 0.175 * envelope * quarter, 2.3 - 0.175 * envelope * quarter,
               np.full_like(time, 1.29), -current]
    header = "time v(vco_p) v(vco_n) v(div_p) v(div_n) v(iref) i(vcc)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.9e")


def test_wake_figures_recover_the_envelope_and_offset(tmp_path):
    write_wake(tmp_path / "wake.txt")
    found = bench.wake_figures(tmp_path / "wake.txt", 2.5)

    assert found["t_start"] == pytest.approx(3.5, abs=0.05)
    assert found["t_rise"] == pytest.approx(0.5, rel=0.2)
    assert found["df_wake"] == pytest.approx(-3e-3, rel=0.25)
    assert found["t_wake"] == pytest.approx(1.5, rel=0.25)
    assert found["vco_pp"] == pytest.approx(4 * 0.32, rel=0.01)
    assert found["vco_cm"] == pytest.approx(1.56, abs=1e-3)
    assert found["div_pp"] == pytest.approx(4 * 0.175, rel=0.01)
    assert found["i_run"] == pytest.approx(33e-3, rel=1e-6)
    assert found["i_sleep"] == pytest.approx(1e-9, rel=1e-6)
    assert found["r_iref"] == pytest.approx(12.9e3, rel=1e-3)


def test_wake_offset_keeps_its_sign(tmp_path):
    write_wake(tmp_path / "wake.txt", offset=+3e-3)
    assert bench.wake_figures(tmp_path / "wake.txt", 2.5)["df_wake"] == pytest.approx(3e-3, rel=0.25)


def test_wake_that_never_starts_fails(tmp_path):
    write_wake(tmp_path / "wake.txt", t_start=40.0)
    with pytest.raises((bench.ModelError, bench.measure.MeasureError)):
        bench.wake_figures(tmp_path / "wake.txt", 2.5)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "header_only.txt", "no_such_file.txt"])
def test_bad_waveforms_fail(name):
    with pytest.raises(WaveformError):
        bench.wake_figures(CASES / name, 2.5)
    with pytest.raises(WaveformError):
        bench.point_frequency(CASES / name)
