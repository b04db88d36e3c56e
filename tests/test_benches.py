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

def test_chain_post_reports_ratio_and_swing(tmp_path):
    time = np.arange(0, 6e-9, STEP)
    vco = 0.5 * np.sin(2 * np.pi * 24e9 * time)
    div = 0.3 * np.sin(2 * np.pi * 6e9 * time - 0.6)
    write(tmp_path / "chain.txt", ["time", "v(vco_p)", "v(vco_n)", "v(div_p)", "v(div_n)"],
          [time, 1.5 + vco / 2, 1.5 - vco / 2, 2.0 + div / 2, 2.0 - div / 2])
    done = subprocess.run([sys.executable, ROOT / "benches/chain_post.py"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["ratio"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["swing_mv"]) == pytest.approx(600, rel=0.02)
    assert figures["every_cycle_by_4"] == "1"


def test_chain_post_fails_without_waveform(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "benches/chain_post.py"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "missing" in done.stderr
