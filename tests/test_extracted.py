# ---------------------------------------------------------------------------
# test_extracted.py    Tests of the core simulation netlist script
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "extracted.tcl"
CASES  = ROOT / "tests" / "cases"


def run(source, target):
    return subprocess.run(["tclsh", str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5] if "fet" in line else words[1:3],
                               dict(re.findall(r"(\w+)=(\S+)", line)))
    return found


def test_fingers_merge_with_their_areas(tmp_path):
    result = run(CASES / "extracted_fingers.spice", tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    found = devices(tmp_path / "out.spice")
    nodes, values = found["X0"]
    assert nodes == ["A", "G", "B", "VSS"]
    assert float(values["w"]) == 15 and values["nf"] == "3"
    # X1 is written with drain and source swapped, so its areas change sides
    assert float(values["ad"]) == 1 + 30 + 100
    assert float(values["as"]) == 3 + 10 + 300
    assert float(values["pd"]) == 2 + 40 + 200
    assert float(values["ps"]) == 4 + 20 + 400
    assert "X1" not in found and "X2" not in found


def test_other_finger_width_stays_apart(tmp_path):
    assert run(CASES / "extracted_fingers.spice", tmp_path / "out.spice").returncode == 0
    nodes, values = devices(tmp_path / "out.spice")["X3"]
    assert float(values["w"]) == 2.5 and values["nf"] == "1"


def test_merge_does_not_depend_on_order(tmp_path):
    lines = (CASES / "extracted_fingers.spice").read_text().splitlines()
    fingers = [line for line in lines if line.startswith("X") and "fet" in line]
    others = [line for line in lines if line not in fingers]
    reordered = tmp_path / "reordered.spice"
    reordered.write_text("\n".join(others[:2] + fingers[::-1] + others[2:]))
    assert run(reordered, tmp_path / "out.spice").returncode == 0
    merged = [values for name, (nodes, values) in devices(tmp_path / "out.spice").items()
              if values.get("nf") == "3"]
    assert len(merged) == 1
    total = float(merged[0]["ad"]) + float(merged[0]["as"])
    assert total == 1 + 3 + 10 + 30 + 100 + 300


def test_resistor_heads(tmp_path):
    assert run(CASES / "extracted_fingers.spice", tmp_path / "out.spice").returncode == 0
    found = devices(tmp_path / "out.spice")
    # 6 um: 17 contacts an end; 1.5 um: 4 contacts an end; 152 ohm each
    assert float(found["X4"][1]["r"]) == pytest.approx(2 * 152 / 17, abs=0.01)
    assert float(found["X5"][1]["r"]) == pytest.approx(76, abs=0.01)
    assert "C0 A VSS 1.5f" in (tmp_path / "out.spice").read_text()


def test_garbled_line_fails(tmp_path):
    result = run(CASES / "extracted_garbled.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no w" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_schematic_heads_follow_the_rule():
    # The schematic carries the same heads in r, so both views agree.
    for cell in ("gumbal_core", "gumbal_bias", "gumbal_sf"):
        for line in (ROOT / "lna" / f"{cell}.spice").read_text().splitlines():
            if "res_generic_po" not in line or line.startswith("*"):
                continue
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            contacts = int(float(values["w"]) / 0.34 + 1e-9)
            assert float(values["r"]) == pytest.approx(2 * 152 / contacts, rel=2e-3), line
