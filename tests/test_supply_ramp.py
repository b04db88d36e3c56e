# ------------------------------------------------------------------------------
# test_supply_ramp.py  Supply ramp bench, its record and the deck head
# ------------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lo24.bench import Conditions

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("supply_ramp", ROOT / "scripts" / "supply_ramp.py")
ramp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ramp)

LIMIT = 1.3


def printed(rise, oxide):
    return (f"rise_ns = {rise}\noxide_max_v = {oxide}\noxide_peak_ns = {rise}\noxide_final_v = 1.1\n"
            f"tank_swing_max_v = 1.8\ntank_swing_final_v = 1.3\nlv_mos_count = 4\n# ramp of {rise} ns\n")


def write_corner(folder, oxides):
    """Run folders of one corner as signoff sim leaves them, from {rise_ns: oxide}."""
    for rise, oxide in oxides.items():
        run = folder / "spec/supply_ramp" / f"run_{rise}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(printed(rise, oxide))


def results(oxide):
    return {corner: {rise: {"oxide_max_v": oxide(corner, rise)} for rise in ramp.RISES_NS} for corner in ramp.CORNERS}


# ==============================================================================
# Record
# ==============================================================================

def test_corner_reads_every_ramp(tmp_path):
    write_corner(tmp_path, {rise: 1.0 + 1 / rise for rise in ramp.RISES_NS})
    runs = ramp.read_corner(tmp_path, "tt")
    assert sorted(runs) == sorted(ramp.RISES_NS)
    assert runs[20]["oxide_max_v"] == pytest.approx(1.05)


def test_corner_missing_a_ramp_fails(tmp_path):
    write_corner(tmp_path, {rise: 1.1 for rise in ramp.RISES_NS[1:]})
    with pytest.raises(ramp.RampError, match=f"no run of {ramp.RISES_NS[0]} ns"):
        ramp.read_corner(tmp_path, "tt")


@pytest.mark.parametrize("text", ["", "rise_ns = 20\n", "rise_ns = 20\noxide_max_v = high\n", "garbled\x00\n"])
def test_run_with_bad_output_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(ramp.RampError):
        ramp.read_run(path)


def test_rating_is_the_shortest_ramp_holding_everywhere():
    # slow_cold fails below 30 ns, the others below 25 ns
    found = results(lambda corner, rise: 1.35 if rise < (30 if corner == "slow_cold" else 25) else 1.2)
    assert ramp.shortest_rise(found, LIMIT) == 30


def test_rating_needs_every_longer_ramp_to_hold():
    # 25 ns holds but 30 ns does not, so only 35 ns and longer are rated
    found = results(lambda corner, rise: 1.35 if rise in (20, 30) else 1.2)
    assert ramp.shortest_rise(found, LIMIT) == 35


def test_no_rating_when_the_longest_ramp_fails():
    assert ramp.shortest_rise(results(lambda corner, rise: 1.31), LIMIT) is None


def flat_results(oxide=1.2):
    return {corner: {rise: {name: 1.0 for name in ramp.FIGURES} | {"oxide_max_v": oxide} for rise in ramp.RISES_NS}
            for corner in ramp.CORNERS}


def test_verdict_names_the_failing_corner(tmp_path):
    found = flat_results()
    for rise in (10, 20, 25):
        found["slow_cold"][rise]["oxide_max_v"] = 1.32
    text = ramp.verdict(found, LIMIT, 30)
    assert text == "A ramp of 30 ns or longer holds lv_oxide at every corner, and a ramp of 25 ns fails it at slow_cold."
    ramp.report(found, LIMIT, 30, tmp_path / "ramp.md", "today", ["lo24_div1"])
    report = (tmp_path / "ramp.md").read_text()
    assert "| slow_cold | 1.320 | 1.320 | 1.320 | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 |" in report
    assert "lo24_div1 simulated as extracted layout" in " ".join(report.split())


def test_verdict_says_when_a_shorter_ramp_holds_again():
    found = flat_results()
    found["slow_cold"][25]["oxide_max_v"] = 1.31
    found["tt"][10]["oxide_max_v"] = 1.4
    text = ramp.verdict(found, LIMIT, ramp.shortest_rise(found, LIMIT))
    assert text.startswith("A ramp of 30 ns or longer holds lv_oxide at every corner, and a ramp of 25 ns fails it at "
                           "slow_cold. The shorter ramp of 20 ns holds at every corner again")


def test_verdict_without_a_rating():
    assert ramp.verdict(flat_results(1.4), LIMIT, None) == "No ramp time of this grid holds lv_oxide at every corner."


def test_oxide_limit_is_the_locked_row():
    assert ramp.oxide_limit() == pytest.approx(1.3)


# ==============================================================================
# Bench
# ==============================================================================

def environment(tmp_path, **more):
    return {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
            "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "2.75", "SIGNOFF_TEMP": "27", **more}


@pytest.mark.parametrize("rise", [None, "fast", "0", "-5"])
def test_bench_refuses_a_bad_ramp_time(tmp_path, rise):
    more = {} if rise is None else {"SIGNOFF_RISE_NS": rise}
    done = subprocess.run([sys.executable, str(ROOT / "benches/supply_ramp.py")], env=environment(tmp_path, **more),
                          capture_output=True, text=True)
    assert done.returncode != 0 and "supply_ramp:" in done.stderr and "rise" in done.stderr


def test_bench_fails_without_a_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/supply_ramp.py")],
                          env=environment(tmp_path, SIGNOFF_RISE_NS="20", SIGNOFF_NETLIST=str(tmp_path / "none.spice")),
                          capture_output=True, text=True)
    assert done.returncode != 0 and "netlist is missing" in done.stderr


def test_head_ramps_every_rail_with_enable_and_band(tmp_path):
    conditions = Conditions(environment(tmp_path, SIGNOFF_BAND="1"))
    text = conditions.head("ramp", supply="pwl(0 0 20n 2.75)")
    for source in ("vcc     vcc", "vref    vrefsup", "vpll    vccpll", "vpllq   vccpllq", "vlo     vcclo",
                   "venable en_src", "vband   band_src"):
        line = next(line for line in text.splitlines() if line.startswith(source))
        assert line.endswith("pwl(0 0 20n 2.75)"), line
    assert "iref    vrefsup  iref 100u\n" in text


def test_head_takes_a_reference_source(tmp_path):
    text = Conditions(environment(tmp_path)).head("ramp", reference="pwl(0 0 20n 100u)")
    assert "iref    vrefsup  iref pwl(0 0 20n 100u)\n" in text


def test_head_keeps_steady_rails_by_default(tmp_path):
    text = Conditions(environment(tmp_path)).head("steady")
    assert "vcc     vcc      0 2.75" in text and "vband   band_src 0 0\n" in text
    assert "venable en_src   0 2.75" in text and "iref    vrefsup  iref 100u\n" in text


def test_verdict_lists_several_shorter_ramps_that_hold():
    found = flat_results()
    found["slow_cold"][25]["oxide_max_v"] = 1.31
    assert ramp.verdict(found, LIMIT, 30).endswith(
        "The shorter ramps of 10 and 20 ns hold at every corner again, so the peak does not fall steadily with "
        "the ramp time.")


def test_paragraph_keeps_a_number_with_its_unit():
    text = ramp.paragraph("word " * 14 + "a ramp of 25 ns and 1.3 V")
    assert all(not line.endswith((" 25", " 1.3")) for line in text.splitlines())
    assert " ".join(text.split()) == " ".join(("word " * 14 + "a ramp of 25 ns and 1.3 V").split())
