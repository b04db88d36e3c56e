# ------------------------------------------------------------------------------
# test_block_posts.py  Driver and buffer bench scripts on known waveforms
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP = 1e-12


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


def run(script, folder):
    done = subprocess.run([sys.executable, ROOT / "benches" / script, folder], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


# ==============================================================================
# Driver
# ==============================================================================

def driver_waves(path, out_hz=6e9, out_pp=0.68, length=3e-9):
    time = np.arange(0, length, STEP)
    source = 0.1 * np.sin(2 * np.pi * 6e9 * time)
    output = out_pp / 4 * np.sin(2 * np.pi * out_hz * time + 0.7)
    write(path / "driver.txt", {"time": time, "v(src_p)": 2.0 + source, "v(src_n)": 2.0 - source,
                                "v(div_p)": 1.9 + output, "v(div_n)": 1.9 - output,
                                "i(vdut)": np.full_like(time, -3.1e-3), "v(xdut.tail)": np.full_like(time, 0.4),
                                "v(xdut.vb)": np.full_like(time, 1.6), "v(vbn)": np.full_like(time, 0.8)})


def test_driver_post_reads_ratio_swing_and_current(tmp_path):
    driver_waves(tmp_path)
    code, figures, _ = run("lo24_driver_post.py", tmp_path)
    assert code == 0
    assert figures["ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["swing_mv"] == pytest.approx(680, rel=0.01)
    assert figures["idd_ma"] == pytest.approx(3.1, rel=1e-3)


def test_driver_post_sees_an_output_at_half_rate(tmp_path):
    driver_waves(tmp_path, out_hz=3e9)
    code, figures, _ = run("lo24_driver_post.py", tmp_path)
    assert code == 0
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-3) and figures["every_cycle"] == 0


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "header_only.txt", None])
def test_driver_post_fails_on_bad_waveform(tmp_path, case):
    if case:
        (tmp_path / "driver.txt").write_bytes((CASES / case).read_bytes())
    code, figures, error = run("lo24_driver_post.py", tmp_path)
    assert code != 0 and not figures and "lo24_driver_post" in error


# ==============================================================================
# Buffer
# ==============================================================================

def buffer_waves(path, low_p=0.6e-3, low_n=0.9e-3, low_clock=1.2e-3, vco_pp=1.1, clk_pp=0.7, length=4e-9):
    time = np.arange(0, length, STEP)
    phase = 2 * np.pi * 24.6e9 * time
    source = 0.3 * np.sin(phase)
    vco = vco_pp / 4 * np.sin(phase - 0.3)
    clock = clk_pp / 4 * np.sin(phase - 0.8)
    half = 0.15 * np.sign(np.sin(phase / 2 + 0.2))
    follower_p = -(low_p + 2e-3 * (1 + np.sin(phase)))
    follower_n = -(low_n + 2e-3 * (1 - np.sin(phase)))
    clock_p = -(low_clock + 1e-3 * (1 + np.sin(phase)))
    clock_n = -(low_clock + 0.2e-3 + 1e-3 * (1 - np.sin(phase)))
    write(path / "buffer.txt", {"time": time, "v(src_p)": 2.5 + source, "v(src_n)": 2.5 - source,
                                "v(vco_p)": 1.6 + vco, "v(vco_n)": 1.6 - vco,
                                "v(clk_p)": 1.6 + clock, "v(clk_n)": 1.6 - clock,
                                "v(half_p)": 2.2 + half, "v(half_n)": 2.2 - half,
                                "@q.xdut.xqf_p.qnpn13g2[ie]": follower_p, "@q.xdut.xqf_n.qnpn13g2[ie]": follower_n,
                                "@q.xdut.xqfd_p.qnpn13g2[ie]": clock_p, "@q.xdut.xqfd_n.qnpn13g2[ie]": clock_n,
                                "i(vdut)": np.full_like(time, -13e-3)})


@pytest.mark.parametrize("low_p, low_n", [(0.6e-3, 0.9e-3), (0.9e-3, 0.6e-3)])
def test_buffer_post_takes_the_weaker_follower(tmp_path, low_p, low_n):
    buffer_waves(tmp_path, low_p, low_n)
    code, figures, _ = run("lo24_buffer_post.py", tmp_path)
    assert code == 0
    assert figures["imin_ma"] == pytest.approx(0.6, abs=0.01)
    assert figures["pin_imin_ma"] == pytest.approx(0.6, abs=0.01)
    assert figures["div1_imin_ma"] == pytest.approx(1.2, abs=0.01)
    assert figures["swing_mv"] == pytest.approx(1100, rel=0.01)
    assert figures["clk_swing_mv"] == pytest.approx(700, rel=0.01)
    assert figures["div1_ratio"] == pytest.approx(2.0, abs=2e-3)
    assert figures["idd_ma"] == pytest.approx(13.0, rel=1e-3)


# A div1 follower below both pin followers sets the figure
def test_buffer_post_takes_the_div1_pair(tmp_path):
    buffer_waves(tmp_path, low_clock=0.25e-3)
    code, figures, _ = run("lo24_buffer_post.py", tmp_path)
    assert code == 0
    assert figures["imin_ma"] == pytest.approx(0.25, abs=0.01)
    assert figures["div1_imin_ma"] == pytest.approx(0.25, abs=0.01)


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "header_only.txt", None])
def test_buffer_post_fails_on_bad_waveform(tmp_path, case):
    if case:
        (tmp_path / "buffer.txt").write_bytes((CASES / case).read_bytes())
    code, figures, error = run("lo24_buffer_post.py", tmp_path)
    assert code != 0 and not figures and "lo24_buffer_post" in error
