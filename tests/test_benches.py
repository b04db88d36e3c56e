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


def test_divider_post_fails_on_garbled_file(tmp_path):
    (tmp_path / "mc_divider.txt").write_text("time v(in_p) v(in_n) v(div_p) v(div_n)\n0 1 2\nabc\n")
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
    # Clock pairs sharing 3 mA (div1) and 1.5 mA (div2) tails, one latch 10% lower
    shares = {"master": 1.0, "slave": 1.0, lower: 0.9}
    tails, currents = [], []
    for stage, amps in (("div1", 3e-3), ("div2", 1.5e-3)):
        for latch in ("master", "slave"):
            for device in (1, 2):
                tails.append(f"@q.xlo.x{stage}.x{latch}.xq{device}.qnpn13g2[ie]")
                currents.append(np.full_like(time, -amps * shares[latch] / 2))
    supply = np.full_like(time, -28e-3)
    write(tmp_path / "chain.txt", ["time", "v(vco_p)", "v(vco_n)", "v(div_p)", "v(div_n)", "i(vcc)", *tails],
          [time, 1.5 + vco / 2, 1.5 - vco / 2, 2.0 + div / 2, 2.0 - div / 2, supply, *currents])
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
                "v(xvco.vsd)", "@q.xbuffer.xqf_p.qnpn13g2[ie]", "@q.xbuffer.xqf_n.qnpn13g2[ie]"]


def write_tune_point(path, hertz, amplitude=0.3):
    time = np.arange(0, 2e-9, STEP)
    wave = amplitude * np.sin(2 * np.pi * hertz * time)
    current = -3e-3 * (1 + 0.5 * np.sin(2 * np.pi * hertz * time))
    write(path, TUNE_VECTORS, [time, 2.5 + wave, 2.5 - wave, 1.6 + wave, 1.6 - wave, 0.8 + wave / 2, 0.8 - wave / 2,
                               np.full_like(time, 0.4), current, current])


def run_tune(folder):
    done = subprocess.run([sys.executable, ROOT / "benches/tune_post.py"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    return done, dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


@pytest.mark.parametrize("swap", [False, True])
def test_tune_post_range_figures(tmp_path, swap):
    points = {(0, "0.5"): 22.4e9, (0, "2.0"): 24.3e9, (1, "0.5"): 23.5e9, (1, "2.0"): 25.7e9}
    if swap:
        points = {(1 - band, tune): hertz for (band, tune), hertz in points.items()}
    for (band, tune), hertz in points.items():
        write_tune_point(tmp_path / f"tune_b{band}_v{tune}.txt", hertz)
    done, figures = run_tune(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["f_low_ghz"]) == pytest.approx(22.4, abs=0.01)
    assert float(figures["f_high_ghz"]) == pytest.approx(25.7, abs=0.01)
    expected = 800 if not swap else (25.7e9 - 22.4e9) / 1e6
    assert float(figures["overlap_mhz"]) == pytest.approx(expected, abs=15)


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
