# ------------------------------------------------------------------------------
# test_benches.py  Bench post scripts on synthetic waveforms
# ------------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.5e-12


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(path, header, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def divider_waves(length=5e-9, out_hz=6.15e9, amplitude=0.35):
    time = np.arange(0, length, STEP)
    clock = 0.25 * np.sin(2 * np.pi * 24.6e9 * time)
    divided = amplitude * np.sin(2 * np.pi * out_hz * time - 0.7)
    return time, clock, divided


# ==============================================================================
# mc_divider
# ==============================================================================

def test_divider_judge_passes_a_quarter():
    judge = load("mc_divider_post").judge
    divides, swing, ratio = judge(*divider_waves())
    assert divides == 1
    assert ratio == pytest.approx(4.0, rel=1e-3)
    assert swing == pytest.approx(0.7, rel=0.02)


@pytest.mark.parametrize("case", ["half", "small", "flat"])
def test_divider_judge_fails(case):
    judge = load("mc_divider_post").judge
    if case == "half":
        time, clock, divided = divider_waves(out_hz=12.3e9)
    elif case == "small":
        time, clock, divided = divider_waves(amplitude=0.1)
    else:
        time, clock, divided = divider_waves()
        divided = np.full_like(time, 0.01)
    assert judge(time, clock, divided)[0] == 0


def test_divider_judge_fails_a_chain_running_free_beside_its_source():
    judge = load("mc_divider_post").judge
    time, clock, divided = divider_waves(out_hz=7.3e9)
    divides, swing, _ = judge(time, clock, divided)
    assert divides == 0
    assert swing == pytest.approx(0.7, rel=0.02)


def test_divider_post_fails_an_undriven_free_running_chain(tmp_path):
    (tmp_path / "mc_divider.txt").write_text((ROOT / "tests/cases/free_running.txt").read_text())
    done = subprocess.run([sys.executable, ROOT / "benches/mc_divider_post.py", tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "divides = 1" not in done.stdout
    assert "src_p" in done.stderr


def test_divider_post_fails_on_garbled_file(tmp_path):
    (tmp_path / "mc_divider.txt").write_text("time v(src_p) v(src_n) v(div_p) v(div_n)\n0 1 2\nabc\n")
    done = subprocess.run([sys.executable, ROOT / "benches/mc_divider_post.py", tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "garbled" in done.stderr


# ==============================================================================
# chain
# ==============================================================================

@pytest.mark.parametrize("lower", ["master", "slave"])
def test_chain_post_reports_ratio_and_swing(tmp_path, lower):
    time = np.arange(0, 6e-9, STEP)
    vco = 0.5 * np.sin(2 * np.pi * 24e9 * time)
    div = 0.3 * np.sin(2 * np.pi * 6e9 * time - 0.6)
    divq = 0.3 * np.sin(2 * np.pi * 6e9 * time - 0.6 - np.pi / 2)
    # Clock pairs sharing 3 mA (div1) and 1.5 mA (div2) tails, one latch 10% lower
    shares = {"master": 1.0, "slave": 1.0, lower: 0.9}
    tails, currents = [], []
    for stage, amps in (("div1", 3e-3), ("div2", 1.5e-3)):
        for latch in ("master", "slave"):
            for device in (1, 2):
                tails.append(f"@q.xlo.x{stage}.x{latch}_xq{device}.qnpn13g2[ie]")
                currents.append(np.full_like(time, -amps * shares[latch] / 2))
    supply = np.full_like(time, -28e-3)
    write(tmp_path / "chain.txt",
          ["time", "v(vco_p)", "v(vco_n)", "v(div_p)", "v(div_n)", "v(divq_p)", "v(divq_n)", "i(vcc)", *tails],
          [time, 1.5 + vco / 2, 1.5 - vco / 2, 2.0 + div / 2, 2.0 - div / 2, 2.0 + divq / 2, 2.0 - divq / 2,
           supply, *currents])
    done = subprocess.run([sys.executable, ROOT / "benches/chain_post.py"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.5", "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert float(dict(line.split(" = ") for line in done.stdout.splitlines())["power_mw"]) == pytest.approx(70.0)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["ratio"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["swing_mv"]) == pytest.approx(600, rel=0.02)
    assert figures["every_cycle_by_4"] == "1"
    assert float(figures["tail_div1_ma"]) == pytest.approx(2.7, rel=1e-3)
    assert float(figures["tail_div2_ma"]) == pytest.approx(1.35, rel=1e-3)


def test_chain_post_fails_without_waveform(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "benches/chain_post.py"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.5", "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "missing" in done.stderr


# ==============================================================================
# tune
# ==============================================================================

TUNE_VECTORS = ["time", "v(tank_p)", "v(tank_n)", "v(vco_p)", "v(vco_n)", "v(xvco.gate_p)", "v(xvco.gate_n)",
                "v(xvco.vsd)", "@q.xbuffer.xqf_p.qnpn13g2[ie]", "@q.xbuffer.xqf_n.qnpn13g2[ie]",
                "@q.xbuffer.xqfd_p.qnpn13g2[ie]", "@q.xbuffer.xqfd_n.qnpn13g2[ie]",
                "v(xvco.tail)", "v(vbt)", "v(xvco.base_p)", "v(xvco.base_n)"]


def write_tune_point(path, hertz, amplitude=0.3, tail=1.0, base=2.2, clock_low=1.5e-3):
    """One range end: tail and base set the tail Vcb (tail - 0.9 V) and the core Vbc."""
    time = np.arange(0, 2e-9, STEP)
    wave = amplitude * np.sin(2 * np.pi * hertz * time)
    current = -3e-3 * (1 + 0.5 * np.sin(2 * np.pi * hertz * time))
    clock = -(clock_low + 1e-3 * (1 + np.sin(2 * np.pi * hertz * time)))
    write(path, TUNE_VECTORS, [time, 2.5 + wave, 2.5 - wave, 1.6 + wave, 1.6 - wave, 0.8 + wave / 2, 0.8 - wave / 2,
                               np.full_like(time, 0.4), current, current, clock, clock, tail + wave / 4,
                               np.full_like(time, 0.9), base - wave / 2, base + wave / 2])


def run_tune(folder):
    done = subprocess.run([sys.executable, ROOT / "benches/tune_post.py"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    return done, dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def test_tune_post_range_figures(tmp_path):
    points = {(0, "0.5"): 22.4e9, (0, "2.0"): 24.3e9, (1, "0.5"): 23.5e9, (1, "2.0"): 25.7e9}
    for (band, tune), hertz in points.items():
        write_tune_point(tmp_path / f"tune_b{band}_v{tune}.txt", hertz)
    done, figures = run_tune(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["f_low_ghz"]) == pytest.approx(22.4, abs=0.01)
    assert float(figures["f_high_ghz"]) == pytest.approx(25.7, abs=0.01)
    assert float(figures["overlap_mhz"]) == pytest.approx(800, abs=15)


# Band 0 at 24.40 to 25.80 GHz and band 1 at 22.40 to 24.30 GHz leave a hole
# of 100 MHz inside the specified band, which the union of the ends hides
def test_tune_post_refuses_inverted_bands(tmp_path):
    points = {(0, "0.5"): 24.4e9, (0, "2.0"): 25.8e9, (1, "0.5"): 22.4e9, (1, "2.0"): 24.3e9}
    for (band, tune), hertz in points.items():
        write_tune_point(tmp_path / f"tune_b{band}_v{tune}.txt", hertz)
    done, figures = run_tune(tmp_path)
    assert done.returncode != 0
    assert "not the lower range" in done.stderr
    assert "overlap_mhz" not in figures


@pytest.mark.parametrize("worst", [(0, "0.5"), (1, "2.0")])
def test_tune_post_headroom_takes_the_worst_end(tmp_path, worst):
    points = {(0, "0.5"): 22.4e9, (0, "2.0"): 24.3e9, (1, "0.5"): 23.5e9, (1, "2.0"): 25.7e9}
    for (band, tune), hertz in points.items():
        low = (band, tune) == worst
        write_tune_point(tmp_path / f"tune_b{band}_v{tune}.txt", hertz, tail=0.85 if low else 1.0,
                         base=2.4 if low else 2.2)
    done, figures = run_tune(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["tail_vcb_mean_v"]) == pytest.approx(-0.05, abs=2e-3)
    # tank side at 2.5 - 0.3 against a base at 2.4 + 0.15 at the same instant
    assert float(figures["core_vbc_max_v"]) == pytest.approx(0.35, abs=5e-3)


# The pin pair bottoms out at 1.5 mA, so a div1 follower at 0.2 mA is the figure
def test_tune_post_buffer_current_takes_the_div1_pair(tmp_path):
    points = {(0, "0.5"): 22.4e9, (0, "2.0"): 24.3e9, (1, "0.5"): 23.5e9, (1, "2.0"): 25.7e9}
    for (band, tune), hertz in points.items():
        write_tune_point(tmp_path / f"tune_b{band}_v{tune}.txt", hertz,
                         clock_low=0.2e-3 if (band, tune) == (1, "2.0") else 1.5e-3)
    done, figures = run_tune(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["buffer_imin_ma"]) == pytest.approx(0.2, abs=0.01)


def test_tune_post_fails_on_missing_point(tmp_path):
    for band, tune in ((0, "0.5"), (0, "2.0"), (1, "0.5")):
        write_tune_point(tmp_path / f"tune_b{band}_v{tune}.txt", 24e9)
    done, _ = run_tune(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_tune_post_fails_on_dead_tank(tmp_path):
    for band, tune in ((0, "0.5"), (0, "2.0"), (1, "0.5"), (1, "2.0")):
        write_tune_point(tmp_path / f"tune_b{band}_v{tune}.txt", 24e9, amplitude=0.01)
    done, _ = run_tune(tmp_path)
    assert done.returncode != 0


# ==============================================================================
# startup
# ==============================================================================

STARTUP_VECTORS = ["time", "v(xlo.tank_p)", "v(xlo.tank_n)", "v(vco_p)", "v(vco_n)", "v(div_p)", "v(div_n)",
                   "v(vt)", "v(xfilter.zero)", "i(vcc)"]
STARTUP_STEP = 2e-12


def held_node(time, pin_mv=0.0, zero_mv=0.0):
    """Pin and zero of the loop filter at 1.25 V, kicked at enable and settled by 10 ns, with 48 GHz ripple."""
    settled = 1 - np.exp(-np.clip(time - 0.3e-9, 0, None) / 2e-9)
    ripple = 0.5e-3 * np.sin(2 * np.pi * 48e9 * time) * (time > 0.3e-9)
    pin = 1.25 + 1e-3 * pin_mv * settled + 5e-3 * np.exp(-np.clip(time - 0.3e-9, 0, None) / 1e-9) * (time > 0.3e-9)
    return pin + ripple, 1.25 + 1e-3 * zero_mv * settled


def supply_current(time, peak_ma=55.0, running_ma=35.5):
    """Supply current of a wake at 0.3 ns: a 1 ns inrush pulse on top of the running current."""
    awake = time > 0.3e-9
    pulse = (peak_ma - running_ma) * np.exp(-((time - 1.0e-9) / 0.3e-9) ** 2)
    return -1e-3 * (running_ma * awake + pulse * awake)


def write_wake(path, length, divided_hz, modulus=4, sign=1.0, pin_mv=0.0, zero_mv=0.0, peak_ma=55.0):
    """A wake-up from enable at 0.3 ns, with the divided frequency given as a function of time."""
    time = np.arange(0, length, STARTUP_STEP)
    phase = 2 * np.pi * np.cumsum(divided_hz(time)) * STARTUP_STEP
    grown = np.clip((time - 0.3e-9) / 2e-9, 0.003, 1.0) * (time > 0.3e-9)
    tank = sign * 0.6 * grown * np.sin(modulus * phase)
    divided = 0.6 * np.clip((time - 1e-9) / 1e-9, 0, 1) * np.sin(phase - 0.5)
    pin, zero = held_node(time, pin_mv, zero_mv)
    write(path, STARTUP_VECTORS, [time, 2.5 + tank / 2, 2.5 - tank / 2, 1.6 + tank, 1.6 - tank,
                                  2.0 + divided / 2, 2.0 - divided / 2, pin, zero, supply_current(time, peak_ma)])


def run_startup(folder):
    done = subprocess.run([sys.executable, ROOT / "benches/startup_post.py"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    return done, dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def settling(time):
    # 1% low at enable, decaying with 2 ns, so the mean over 8 cycles is within
    # 0.1% from 4.0 ns after enable
    return 6e9 * (1 - 0.01 * np.exp(-np.clip(time - 0.3e-9, 0, None) / 2e-9))


@pytest.mark.parametrize("peak_ma", [55.0, 110.0])
def test_startup_post_supply_current(tmp_path, peak_ma):
    write_wake(tmp_path / "plus.txt", 42e-9, settling, peak_ma=peak_ma)
    write_wake(tmp_path / "minus.txt", 9e-9, settling, sign=-1.0)
    done, figures = run_startup(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["inrush_ma"]) == pytest.approx(peak_ma, rel=0.01)
    assert float(figures["running_ma"]) == pytest.approx(35.5, rel=0.01)


def test_startup_post_settles_against_its_own_end(tmp_path):
    write_wake(tmp_path / "plus.txt", 42e-9, settling)
    write_wake(tmp_path / "minus.txt", 9e-9, settling, sign=-1.0)
    done, figures = run_startup(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["f_div_settled_ghz"]) == pytest.approx(6.0, rel=1e-5)
    assert float(figures["settled_ratio"]) == pytest.approx(4.0, rel=1e-4)
    assert 3.8 < float(figures["settle_ns"]) < 4.2
    assert float(figures["seed_plus_mv"]) > 0 > float(figures["seed_minus_mv"])
    assert float(figures["vco_phase_apart_deg"]) == pytest.approx(180, abs=1)
    assert figures["phases_opposite"] == "1"


def test_startup_post_refuses_a_run_still_drifting(tmp_path):
    # 0.2% over the run: against its own end this would read settled near 21 ns
    write_wake(tmp_path / "plus.txt", 42e-9, lambda time: 6e9 * (1 + 0.002 * time / 42e-9))
    write_wake(tmp_path / "minus.txt", 9e-9, settling, sign=-1.0)
    done, figures = run_startup(tmp_path)
    assert done.returncode == 0, done.stderr
    assert abs(float(figures["settled_drift_pct"])) > 0.04
    assert figures["settle_ns"] == "nan"


def test_startup_post_refuses_a_wrong_ratio(tmp_path):
    write_wake(tmp_path / "plus.txt", 42e-9, settling, modulus=3)
    write_wake(tmp_path / "minus.txt", 9e-9, settling, modulus=3, sign=-1.0)
    done, figures = run_startup(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["settled_ratio"]) == pytest.approx(3.0, rel=1e-3)
    assert figures["settle_ns"] == "nan"


def test_startup_post_reports_a_tank_not_grown(tmp_path):
    write_wake(tmp_path / "plus.txt", 42e-9, settling)
    write_wake(tmp_path / "minus.txt", 9e-9, settling, sign=-0.3)
    done, figures = run_startup(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["phases_opposite"] == "0"
    assert "vco_phase_apart_deg" not in figures


@pytest.mark.parametrize("case", ["short", "short_minus", "no_minus", "garbled"])
def test_startup_post_fails_on_bad_input(tmp_path, case):
    write_wake(tmp_path / "plus.txt", 30e-9 if case == "short" else 42e-9, settling)
    if case != "no_minus":
        write_wake(tmp_path / "minus.txt", 6e-9 if case == "short_minus" else 9e-9, settling, sign=-1.0)
    if case == "garbled":
        (tmp_path / "minus.txt").write_text(" ".join(STARTUP_VECTORS) + "\n0 2.5 2.5\nnot a number\n")
    done, figures = run_startup(tmp_path)
    assert done.returncode != 0
    assert "settle_ns" not in figures


def test_startup_post_fails_on_a_dead_wake_up(tmp_path):
    write_wake(tmp_path / "plus.txt", 42e-9, settling)
    write_wake(tmp_path / "minus.txt", 9e-9, settling, sign=-1.0)
    lines = (tmp_path / "plus.txt").read_text().splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:1] + ["2.5", "2.5", "1.6", "1.6", "2.0", "2.0", "1.25", "1.25", "-0.0355"])
                         for line in lines[1:]]
    (tmp_path / "plus.txt").write_text("\n".join(flat) + "\n")
    done, figures = run_startup(tmp_path)
    assert done.returncode != 0
    assert "no settled oscillation" in done.stderr
    assert "settle_ns" not in figures


def test_startup_post_reads_the_held_node(tmp_path):
    # 1 mV on the pin and 3 mV on the zero store 2 pF x 1 mV + 20 pF x 3 mV =
    # 62 fC; swapped capacitors would read 26 fC and the pin alone 22 fC
    write_wake(tmp_path / "plus.txt", 42e-9, settling, pin_mv=1.0, zero_mv=3.0)
    write_wake(tmp_path / "minus.txt", 9e-9, settling, sign=-1.0)
    done, figures = run_startup(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["vtune_shift_mv"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["vtune_shift_abs_mv"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["wake_charge_fc"]) == pytest.approx(62.0, abs=0.5)


def test_startup_post_keeps_the_sign_of_the_shift(tmp_path):
    write_wake(tmp_path / "plus.txt", 42e-9, settling, pin_mv=-2.0, zero_mv=-2.0)
    write_wake(tmp_path / "minus.txt", 9e-9, settling, sign=-1.0)
    done, figures = run_startup(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["vtune_shift_mv"]) == pytest.approx(-2.0, abs=0.01)
    assert float(figures["vtune_shift_abs_mv"]) == pytest.approx(2.0, abs=0.01)
    assert float(figures["wake_charge_fc"]) == pytest.approx(-44.0, abs=0.5)


@pytest.mark.parametrize("vector, figure", [("v(vt)", "vtune_shift_mv"), ("v(xfilter.zero)", "wake_charge_fc"),
                                            ("i(vcc)", "inrush_ma")])
def test_startup_post_fails_without_a_vector(tmp_path, vector, figure):
    write_wake(tmp_path / "plus.txt", 42e-9, settling)
    write_wake(tmp_path / "minus.txt", 9e-9, settling, sign=-1.0)
    rows = [line.split() for line in (tmp_path / "plus.txt").read_text().splitlines()]
    column = rows[0].index(vector)
    (tmp_path / "plus.txt").write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")
    done, figures = run_startup(tmp_path)
    assert done.returncode != 0
    assert vector in done.stderr
    assert figure not in figures


def test_startup_post_reads_the_loop_filter_deck():
    assert load("startup_post").filter_capacitors() == pytest.approx((2e-12, 20e-12))


@pytest.mark.parametrize("text", ["", "cpin pin gnd 2p\n", "cpin pin gnd 2p\nczero zero gnd twenty\n",
                                  "cpin pin gnd 2p\nczero zero gnd\n", "cpin pin gnd 0\nczero zero gnd 20p\n"])
def test_startup_post_refuses_a_bad_loop_filter_deck(tmp_path, text):
    deck = tmp_path / "loop_filter.spice"
    deck.write_text(text)
    post = load("startup_post")
    with pytest.raises(post.measure.MeasureError):
        post.filter_capacitors(deck)
    with pytest.raises(post.measure.MeasureError):
        post.filter_capacitors(tmp_path / "missing.spice")


# ==============================================================================
# mc_divider quadrature
# ==============================================================================

def write_sample(path, shift_deg, divided_hz=6.15e9):
    time, clock, divided = divider_waves(out_hz=divided_hz)
    quad = 0.35 * np.sin(2 * np.pi * divided_hz * time - 0.7 + np.radians(shift_deg))
    write(path / "mc_divider.txt", ["time", "v(src_p)", "v(src_n)", "v(div_p)", "v(div_n)", "v(divq_p)", "v(divq_n)"],
          [time, 1 + clock / 2, 1 - clock / 2, 2 + divided / 2, 2 - divided / 2, 2 + quad / 2, 2 - quad / 2])


def mc_figures(folder):
    done = subprocess.run([sys.executable, ROOT / "benches/mc_divider_post.py", folder], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.splitlines())


@pytest.mark.parametrize("shift, skew", [(90.0, 0.0), (87.5, -2.5), (93.0, 3.0), (-90.0, 180.0)])
def test_divider_post_quadrature_error(tmp_path, shift, skew):
    write_sample(tmp_path, shift)
    figures = mc_figures(tmp_path)
    assert figures["divides"] == "1"
    assert abs(float(figures["iq_skew_deg"])) == pytest.approx(abs(skew), abs=0.2)
    if abs(skew) < 90:
        assert float(figures["iq_skew_deg"]) == pytest.approx(skew, abs=0.2)
    assert float(figures["iq_error_deg"]) == pytest.approx(abs(skew), abs=0.2)


def test_divider_post_has_no_quadrature_without_division(tmp_path):
    write_sample(tmp_path, 90.0, divided_hz=12.3e9)
    figures = mc_figures(tmp_path)
    assert figures["divides"] == "0" and figures["iq_error_deg"] == "nan" and figures["iq_skew_deg"] == "nan"
