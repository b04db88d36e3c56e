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


# ==============================================================================
# vtune pin
# ==============================================================================

NETWORK = {"rhold": 1e6, "cpin": 2e-12, "rzero": 2e3, "czero": 20e-12}


def write_pin(path, capacitance, hertz=bench.PIN_HZ):
    """v(vt) of a 1 V AC source through the loop filter into a pin of this capacitance."""
    omega = 2 * math.pi * hertz
    load = 1j * omega * (NETWORK["cpin"] + capacitance) + 1 / (NETWORK["rzero"] + 1 / (1j * omega * NETWORK["czero"]))
    pin = 1 / (1 + NETWORK["rhold"] * load)
    path.write_text(f" frequency v(vt) v(vt)\n {hertz:.8e} {pin.real:.9e} {pin.imag:.9e}\n")


def write_held(path, pin_mv, zero_mv, t_enable=bench.T_ENABLE):
    """Pin and zero of the loop filter at 1.25 V, kicked at enable and settled well before the end."""
    time = np.arange(0, bench.WAKE_STOP + 1e-12, 1e-12)
    since = np.clip(time - t_enable, 0, None)
    settled = 1 - np.exp(-since / 1e-9)
    ripple = 0.3e-3 * np.sin(2 * np.pi * 48e9 * time) * (time > t_enable)
    pin = 1.25 + 1e-3 * pin_mv * settled + ripple
    zero = 1.25 + 1e-3 * zero_mv * settled
    np.savetxt(path, np.column_stack([time, pin, zero]), header="time v(vt) v(xfilter.zero)", comments="",
               fmt="%.9e")


def test_loop_filter_reads_the_bench_deck():
    assert bench.loop_filter() == pytest.approx(NETWORK)


@pytest.mark.parametrize("text", ["", "rhold set pin 1meg\ncpin pin gnd 2p\nrzero pin zero 2k\n",
                                  "rhold set pin 1meg\ncpin pin gnd 2p\nrzero pin zero 2k\nczero zero gnd lots\n",
                                  "rhold set pin\ncpin pin gnd 2p\nrzero pin zero 2k\nczero zero gnd 20p\n"])
def test_loop_filter_refuses_a_bad_deck(tmp_path, text):
    deck = tmp_path / "loop_filter.spice"
    deck.write_text(text)
    with pytest.raises(bench.ModelError):
        bench.loop_filter(deck)
    with pytest.raises(bench.ModelError):
        bench.loop_filter(tmp_path / "missing.spice")


@pytest.mark.parametrize("capacitance", [150e-15, 300e-15])
def test_pin_capacitance_recovers_a_known_load(tmp_path, capacitance):
    # A reading that left out the filter's own capacitors, or took hertz for
    # radians, would be off by far more than the 0.1% allowed
    write_pin(tmp_path / "pin.txt", capacitance)
    assert bench.pin_capacitance(tmp_path / "pin.txt", NETWORK) == pytest.approx(capacitance, rel=1e-3)


def test_pin_capacitance_refuses_an_unloaded_or_inductive_pin(tmp_path):
    write_pin(tmp_path / "pin.txt", -50e-15)
    with pytest.raises(bench.ModelError):
        bench.pin_capacitance(tmp_path / "pin.txt", NETWORK)


@pytest.mark.parametrize("text", ["", " frequency v(vt) v(vt)\n",
                                  " frequency v(vt) v(vt)\n 1.0e+06 0.5\n",
                                  " frequency v(vt) v(vt)\n 1.0e+06 0.5 nope\n",
                                  " frequency v(vco_p) v(vco_p)\n 1.0e+06 0.5 -0.1\n"])
def test_pin_capacitance_refuses_a_garbled_point(tmp_path, text):
    (tmp_path / "pin.txt").write_text(text)
    with pytest.raises(WaveformError):
        bench.pin_capacitance(tmp_path / "pin.txt", NETWORK)
    with pytest.raises(WaveformError):
        bench.pin_capacitance(tmp_path / "missing.txt", NETWORK)


def test_pin_capacitance_refuses_another_frequency(tmp_path):
    write_pin(tmp_path / "pin.txt", 150e-15, hertz=2e6)
    with pytest.raises(bench.ModelError):
        bench.pin_capacitance(tmp_path / "pin.txt", NETWORK)


@pytest.mark.parametrize("pin_mv, zero_mv, charge", [(1.0, 3.0, 62e-15), (-2.0, -2.0, -44e-15)])
def test_held_charge_weighs_each_capacitor(tmp_path, pin_mv, zero_mv, charge):
    # 1 mV on the pin and 3 mV on the zero store 2 pF x 1 mV + 20 pF x 3 mV;
    # swapped capacitors would give 26 fC and the pin alone 22 fC
    write_held(tmp_path / "wake.txt", pin_mv, zero_mv)
    waves = bench.read_wrdata(tmp_path / "wake.txt")
    assert bench.held_charge(waves, NETWORK, bench.T_ENABLE) == pytest.approx(charge, abs=0.3e-15)


def test_held_charge_needs_the_sleep_before_enable(tmp_path):
    write_held(tmp_path / "wake.txt", 1.0, 1.0)
    waves = bench.read_wrdata(tmp_path / "wake.txt")
    with pytest.raises(WaveformError):
        bench.held_charge(waves, NETWORK, 0.0)
    with pytest.raises(WaveformError):
        bench.held_charge(waves, NETWORK, bench.T_ENABLE, t_held=2 * bench.WAKE_STOP)


def test_fit_pin_keeps_each_state_and_the_sign_of_the_charge():
    fitted = bench.fit_pin([140e-15, 160e-15], 155e-15, -8e-15)
    assert fitted == pytest.approx({"c_pin_run": 150e-15, "c_pin_sleep": 155e-15, "q_wake": -8e-15,
                                    "v_wake": bench.V_WAKE})
    with pytest.raises(bench.ModelError):
        bench.fit_pin([], 155e-15, 0.0)
    with pytest.raises(bench.ModelError):
        bench.fit_pin([150e-15], 0.0, 0.0)


def test_model_card_carries_the_pin(tmp_path):
    law = {band: {"c_min": 170e-15, "c_var": 20e-15, "v_mid": 1.4, "v_width": 0.3} for band in bench.BANDS}
    pin = bench.fit_pin([150e-15], 155e-15, -8e-15)
    values = bench.model_card(tmp_path / "card.mod", INDUCTANCE, law, {"t_start": 4.0}, pin)
    text = (tmp_path / "card.mod").read_text()
    assert values["q_wake"] == pytest.approx(-8e-15)
    for name in ("c_pin_run", "c_pin_sleep", "q_wake", "v_wake"):
        assert f"+ {name:<10} = " in text
