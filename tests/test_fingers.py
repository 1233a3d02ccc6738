# ============================================================================
# test_fingers.py: merging the parallel fingers of an extraction
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from rawcurrent.fingers import ExtractionError, merge

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
MODEL = "sky130_fd_pr__nfet_01v8_lvt"

# Three fingers of one device (the middle one with drain and source the other
# way round and unequal areas on its two sides), one finger of a device with
# another gate, a shorted dummy and two wiring capacitors.
EXTRACTION = f"""* cell, extracted by Magic
.subckt cell a b g h vss
X0 a g b vss {MODEL} ad=0.3 pd=2 as=0.5 ps=4 w=3 l=0.75
X1 b g a vss {MODEL} ad=0.7 pd=6 as=0.1 ps=1
+ w=3 l=0.75
X2 a g b vss {MODEL} ad=0.3 pd=2 as=0.5 ps=4 w=3 l=0.75
X3 a h b vss {MODEL} ad=0.2 pd=1 as=0.2 ps=1 w=3 l=0.75
X4 vss vss vss vss {MODEL} ad=0.9 pd=7 as=20 ps=150 w=3 l=0.75
Cw0 a b 1.5e-15
Cw1 g vss 2e-16
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(words):
    return {key: float(value) for key, _, value in (word.partition("=") for word in words[6:])}


def test_fingers_merge_with_their_count_and_mean_areas():
    merged = devices(merge(EXTRACTION))
    assert sorted(merged) == ["X0", "X3"]
    words = merged["X0"]
    assert words[1:6] == ["a", "g", "b", "vss", MODEL]
    values = parameters(words)
    assert values["m"] == 3 and values["mult"] == 3
    assert values["w"] == pytest.approx(3) and values["l"] == pytest.approx(0.75)
    # drain side a: 0.3 + 0.1 (X1's source) + 0.3; source side b: 0.5 + 0.7 + 0.5
    assert values["ad"] == pytest.approx(0.7 / 3)
    assert values["as"] == pytest.approx(1.7 / 3)
    assert values["pd"] == pytest.approx(5 / 3)
    assert values["ps"] == pytest.approx(14 / 3)


def test_another_gate_stays_a_device_of_its_own():
    values = parameters(devices(merge(EXTRACTION))["X3"])
    assert "m" not in values and values["ad"] == pytest.approx(0.2)


def test_shorted_dummy_goes_and_capacitors_stay():
    text = merge(EXTRACTION)
    assert "X4" not in text
    assert "Cw0 a b 1.5e-15" in text and "Cw1 g vss 2e-16" in text
    assert text.splitlines()[2] == ".subckt cell a b g h vss"
    assert text.rstrip().endswith(".ends cell")


def test_other_width_or_bulk_is_not_merged():
    text = EXTRACTION.replace("X2 a g b vss", "X2 a g b a").replace("+ w=3 l=0.75", "+ w=2 l=0.75")
    assert sorted(devices(merge(text))) == ["X0", "X1", "X2", "X3"]


@pytest.mark.parametrize("broken, message", [
    (EXTRACTION.replace(" w=3 l=0.75\nX2", " l=0.75\nX2"), "without w"),
    (EXTRACTION.replace("ad=0.2", "ad=0.2u2"), "not a number"),
    (EXTRACTION.replace("ad=0.2", "ad"), "unreadable"),
    (EXTRACTION.replace("ad=0.2", "ad=0.2 nrd=0.2"), "does not carry"),
    (EXTRACTION.replace(".ends cell\n", ""), "exactly one"),
    ("+ w=3\n" + EXTRACTION, "continuation"),
    (EXTRACTION.replace("X3 a h b vss", "X3 a h=1 b vss"), "four-terminal"),
])
def test_garbled_extraction_fails(broken, message):
    with pytest.raises(ExtractionError, match=message):
        merge(broken)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "merge_fingers" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTION)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(devices((tmp_path / "out.spice").read_text())) == ["X0", "X3"]
