# ---------------------------------------------------------------------------
# test_half.py    Tests of the half-weight segment bench
# ---------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
BENCH     = ROOT / "benches" / "half.sp"
KNOWN     = ROOT / "tests" / "cases" / "half_known.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE    = re.compile(r"^(drop_\w+_steps) = (\S+)$")


# The deck includes the three cells by their lna/ paths, so the stand-ins
# are written there in a folder of their own.
def run_bench(folder, cells_text):
    (folder / "lna").mkdir(parents=True)
    for cell in ("gumbal_core", "gumbal_bias", "gumbal_sf"):
        (folder / "lna" / f"{cell}.spice").write_text(cells_text if cell == "gumbal_core" else "")
    title, body = BENCH.read_text().split("\n", 1)
    (folder / "run.sp").write_text(title + "\n.param vdd=1.8\n" + body)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120, stdin=subprocess.DEVNULL)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


def gain_db(units):
    return 20 * math.log10(units)


# Held at code c is 4 + c units, the trial 3.5 + c units
def expected_drop(code, step_from):
    return (gain_db(4 + code) - gain_db(3.5 + code)) / (gain_db(5 + step_from) - gain_db(4 + step_from))


def test_known_drops(tmp_path):
    figures, output = run_bench(tmp_path, KNOWN.read_text())
    assert "error" not in output.lower(), output[-2000:]
    assert figures["drop_code0_steps"] == pytest.approx(expected_drop(0, 0), abs=1e-4)
    assert figures["drop_code8_steps"] == pytest.approx(expected_drop(8, 8), abs=1e-4)
    assert figures["drop_code15_steps"] == pytest.approx(expected_drop(15, 14), abs=1e-4)


def test_worst_of_unequal_drops_in_both_orders(tmp_path):
    figures, _ = run_bench(tmp_path, KNOWN.read_text())
    drops = [expected_drop(0, 0), expected_drop(8, 8), expected_drop(15, 14)]
    assert drops[0] > drops[1] > drops[2]
    assert figures["drop_min_steps"] == pytest.approx(min(drops), abs=1e-4)
    assert figures["drop_max_steps"] == pytest.approx(max(drops), abs=1e-4)


# HALF wired to the opposite sense must read as a negative drop
def test_inverted_half_reads_negative(tmp_path):
    text = KNOWN.read_text().replace("0.5*v(HALF)/v(VDD)", "0.5*(1 - v(HALF)/v(VDD))")
    figures, _ = run_bench(tmp_path, text)
    assert figures["drop_max_steps"] < 0


def test_missing_cell_fails(tmp_path):
    text = KNOWN.read_text()
    start = text.index(".subckt gumbal_sf")
    figures, output = run_bench(tmp_path, text[:start])
    assert "error" in output.lower()
    assert "drop_min_steps" not in figures
