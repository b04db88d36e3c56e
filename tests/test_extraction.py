# ------------------------------------------------------------------------------
# test_extraction.py  Finger merge of extracted netlists
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from lo24.extraction import ExtractionError, merge, parse_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extraction"
SWITCH = CASES / "switch.spice"


def instances(text):
    """{name: (terminals, model, {key: value in SI})} of every MOS line."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[5].startswith("sg13_"):
            values = {key: parse_number(value, "test")[0] for key, _, value in
                      (word.partition("=") for word in words[6:])}
            found[words[0]] = (tuple(words[1:5]), words[5], values)
    return found


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "lo24.extraction", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# ==============================================================================
# Lines kept
# ==============================================================================

def test_every_capacitor_line_is_kept():
    source = SWITCH.read_text()
    merged, _ = merge(source, "switch")
    capacitors = [line for line in source.splitlines() if line.startswith(("C", "X4 "))]
    assert capacitors
    kept = merged.splitlines()
    for line in capacitors:
        assert line in kept


def test_lines_other_than_fingers_are_kept_in_order():
    source = SWITCH.read_text().splitlines()
    merged = merge("\n".join(source), "switch")[0].splitlines()
    others = [line for line in source if not line.startswith(("X", "+"))] + ["X4 b_n in_n cap_cmim l=8u w=8u"]
    order = [merged.index(line) for line in source if line in others]
    assert order == sorted(order)
    assert merged[0] == source[0]


# ==============================================================================
# Sums
# ==============================================================================

def test_merged_switch_carries_the_sums_of_its_fingers():
    merged, summary = merge(SWITCH.read_text(), "switch")
    found = instances(merged)
    assert "X1" not in found and "X2" not in found and "X3" not in found
    terminals, model, values = found["X0"]
    assert terminals == ("gnd", "en", "st", "gnd") and model == "sg13_hv_nmos"
    assert values["w"] == pytest.approx(20e-6)
    assert values["ng"] == 4
    assert values["l"] == pytest.approx(0.45e-6)
    assert "m" not in values

    # X1 and X3 are written source first, so their ad and pd count as source
    assert values["ad"] == pytest.approx((0.95 + 0.95 + 0.95 + 0.95) * 1e-12)
    assert values["as"] == pytest.approx((1.7 + 0.95 + 0.95 + 1.7) * 1e-12)
    assert values["pd"] == pytest.approx((5.38 + 5.38 + 5.38 + 5.38) * 1e-6)
    assert values["ps"] == pytest.approx((10.68 + 5.38 + 5.38 + 10.68) * 1e-6)
    assert values["pre_layout"] == 0
    assert summary["fingers"] == 11


def test_total_width_and_junctions_are_conserved():
    source, merged = SWITCH.read_text(), merge(SWITCH.read_text(), "switch")[0]
    for keys in (("w",), ("ad", "as"), ("pd", "ps")):
        for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            def total(text):
                return sum(values[key] for _, kind, values in instances(text).values() if kind == model
                           for key in keys)
            assert total(merged) == pytest.approx(total(source))


def test_continued_finger_merges_with_its_partner():
    found = instances(merge(SWITCH.read_text(), "switch")[0])
    assert "X10" not in found
    assert found["X9"][2]["w"] == pytest.approx(4e-6)
    assert found["X9"][2]["ng"] == 2


# ==============================================================================
# Fingers kept apart
# ==============================================================================

@pytest.mark.parametrize("name, reason", [("X5", "source on vbn"), ("X6", "source on tail"),
                                          ("X8", "l of 0.5 um"), ("X11", "gate on enb")])
def test_fingers_that_differ_stay_apart(name, reason):
    found = instances(merge(SWITCH.read_text(), "switch")[0])
    assert name in found, reason
    assert "ng" not in found[name][2]


def test_bulk_and_model_keep_fingers_apart():
    found = instances(merge(SWITCH.read_text(), "switch")[0])
    assert found["X7"][0] == ("tail", "en", "st", "gnd")
    assert found["X9"][0] == ("tail", "en", "st", "vcc")


def test_multiplier_is_part_of_the_key():
    text = SWITCH.read_text().replace("X2 gnd en st gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u",
                                      "X2 gnd en st gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u m=2")
    found = instances(merge(text, "switch")[0])
    assert found["X2"][2]["m"] == 2
    assert found["X0"][2]["ng"] == 3


def test_fingers_without_junction_values_stay_apart():
    text = SWITCH.read_text().replace("X2 gnd en st gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u",
                                      "X2 gnd en st gnd sg13_hv_nmos w=5u")
    found = instances(merge(text, "switch")[0])
    assert found["X2"][2] == {"w": pytest.approx(5e-6), "l": pytest.approx(0.45e-6), "pre_layout": 0}
    assert found["X0"][2]["ng"] == 3


# ==============================================================================
# Order of the fingers
# ==============================================================================
# The first finger names the merged instance and sets its drain and source,
# so each case is run in both orders.

def reorder(first, second):
    lines = SWITCH.read_text().splitlines()
    index = {line.split()[0]: number for number, line in enumerate(lines) if line.startswith("X")}
    lines[index[first]], lines[index[second]] = lines[index[second]], lines[index[first]]
    return "\n".join(lines) + "\n"


def test_swapped_finger_first_gives_the_same_device():
    ahead = instances(merge(SWITCH.read_text(), "switch")[0])["X0"]
    behind = instances(merge(reorder("X0", "X1"), "switch")[0])["X1"]
    assert behind[0] == ("st", "en", "gnd", "gnd")
    assert behind[2]["w"] == pytest.approx(ahead[2]["w"])
    assert behind[2]["ng"] == ahead[2]["ng"]
    assert behind[2]["ad"] == pytest.approx(ahead[2]["as"])
    assert behind[2]["as"] == pytest.approx(ahead[2]["ad"])
    assert behind[2]["pd"] == pytest.approx(ahead[2]["ps"])
    assert behind[2]["ps"] == pytest.approx(ahead[2]["pd"])


@pytest.mark.parametrize("first, second", [("X7", "X8"), ("X8", "X7")])
def test_unequal_lengths_stay_apart_in_either_order(first, second):
    found = instances(merge(reorder(first, second), "switch")[0])
    assert found["X7"][2]["l"] == pytest.approx(0.45e-6)
    assert found["X8"][2]["l"] == pytest.approx(0.5e-6)


@pytest.mark.parametrize("first, second", [("X9", "X11"), ("X11", "X9")])
def test_unequal_gates_stay_apart_in_either_order(first, second):
    found = instances(merge(reorder(first, second), "switch")[0])
    pmos = {values[0][1]: values[2] for values in found.values() if values[1] == "sg13_hv_pmos"}
    assert len(found) == 7
    assert pmos["en"]["ng"] == 2 and pmos["en"]["w"] == pytest.approx(4e-6)
    assert "ng" not in pmos["enb"]


# ==============================================================================
# Bad input
# ==============================================================================

@pytest.mark.parametrize("case, message", [("empty.spice", "empty"), ("garbled.spice", "not a SPICE element"),
                                           ("bad_width.spice", "not a number"),
                                           ("unterminated.spice", "has no .ends")])
def test_bad_netlist_fails(case, message):
    with pytest.raises(ExtractionError, match=message):
        merge((CASES / case).read_text(), case)


@pytest.mark.parametrize("case", ["empty.spice", "garbled.spice", "bad_width.spice", "unterminated.spice",
                                  "missing.spice"])
def test_command_fails_on_bad_netlist_and_writes_nothing(case, tmp_path):
    output = tmp_path / "merged.spice"
    done = run(CASES / case, output)
    assert done.returncode != 0
    assert done.stderr.startswith("extraction: ")
    assert not output.exists()


def test_binary_input_fails(tmp_path):
    source = tmp_path / "binary.spice"
    source.write_bytes(b"\x00\xff\xfe GDS\x00\x01")
    done = run(source, tmp_path / "merged.spice")
    assert done.returncode != 0
    assert "extraction: " in done.stderr


def test_command_writes_the_merged_netlist(tmp_path):
    output = tmp_path / "merged" / "switch.spice"
    done = run(SWITCH, output)
    assert done.returncode == 0, done.stderr
    assert output.read_text() == merge(SWITCH.read_text(), str(SWITCH))[0]
    assert "11 MOS fingers as 7 instances" in done.stdout

