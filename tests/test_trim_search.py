# ---------------------------------------------------------------------------
# test_trim_search.py    Tests of the trim code search
# ---------------------------------------------------------------------------

import cmath
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "trim" / "search.py"
CASES   = ROOT / "tests" / "cases"
HEADER  = CASES / "trim_header.spice"
CELLS   = CASES / "trim_cells.spice"
LNA     = ROOT / "lna"
OMEGA   = 2 * math.pi * 2.45e9
FIGURES = {"code", "imbalance_db", "phase_error_deg", "imbalance_untrimmed_db"}
SWEEP   = FIGURES | {"step_max_db"}

TABLE_LINE = re.compile(r"^code\s+(\d+): imbalance (\S+) dB, phase error (\S+) deg$")

spec = importlib.util.spec_from_file_location("trim_search", SCRIPT)
search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(search)


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def run_search(tmp_path, top, *extra, header=HEADER, netlist=CELLS, timeout=120):
    # Drop any SIGNOFF_ variables so that a run under signoff tests the flags.
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    command = [sys.executable, str(SCRIPT),
               "--header", str(header), "--netlist", str(netlist),
               "--top", str(top), "--dir", str(tmp_path / "run"), *extra]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=timeout)


def figures(stdout, expected=FIGURES):
    found = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    assert set(found) == expected, stdout
    return found


def table(stdout):
    rows = [TABLE_LINE.match(line) for line in stdout.splitlines() if line.startswith("code ")]
    return [row.groups() for row in rows if row]


def known_signed(code):
    # OUTP over OUTN of trim_known.spice in dB, with its sign
    xp = OMEGA * 50 * 200e-15
    xn = OMEGA * 25 * 200e-15
    x = OMEGA * 100 * 0.2e-12
    g = 0.3 + 0.25 * code
    gain_p = 4 / math.sqrt(1 + xp * xp)
    gain_n = math.hypot(g / (1 + x * x) + 1, g * x / (1 + x * x)) / math.sqrt(1 + xn * xn)
    return 20 * math.log10(gain_p / gain_n)


def known_response(code):
    # trim_known.spice with its bench loads
    # A_p = 4/(1 + j xp), A_n = -(g/(1 + jx) + 1)/(1 + j xn), g = 0.3 + 0.25 code
    xp = OMEGA * 50 * 200e-15
    xn = OMEGA * 25 * 200e-15
    x = OMEGA * 100 * 0.2e-12
    g = 0.3 + 0.25 * code
    real = g / (1 + x * x) + 1
    imaginary = -g * x / (1 + x * x)
    gain_p = 4 / math.sqrt(1 + xp * xp)
    gain_n = math.hypot(real, imaginary) / math.sqrt(1 + xn * xn)
    imbalance = abs(20 * math.log10(gain_p / gain_n))
    phase_error = abs(math.degrees(math.atan(g * x / (g + 1 + x * x)) + math.atan(xn) - math.atan(xp)))
    return imbalance, phase_error


def rows_text(*rows):
    lines = []
    for code, plot, gain_n in rows:
        lines += [f"trim_row {code} {plot} AC Analysis",
                  "gain_p_re = 4.0", "gain_p_im = 0.0",
                  f"gain_n_re = {gain_n}", "gain_n_im = 0.0"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Stand-in circuits
# ---------------------------------------------------------------------------
def test_known_best_code(tmp_path):
    result = run_search(tmp_path, CASES / "trim_known.spice")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, SWEEP)

    expected = {code: known_response(code) for code in range(16)}
    best = min(expected, key=lambda code: expected[code][0])
    assert best == 11

    assert found["code"] == 11
    assert found["imbalance_db"] == pytest.approx(expected[11][0], abs=0.01)
    assert found["phase_error_deg"] == pytest.approx(expected[11][1], abs=0.05)
    assert found["imbalance_untrimmed_db"] == pytest.approx(expected[8][0], abs=0.01)
    assert len(table(result.stdout)) == 16

    # The first step is the largest, and it does not cross the balance point.
    steps = [abs(known_signed(code + 1) - known_signed(code)) for code in range(15)]
    assert max(steps) == steps[0]
    assert found["step_max_db"] == pytest.approx(steps[0], abs=0.005)


@pytest.mark.parametrize("case, best, imbalance, untrimmed", [
    ("trim_best_low", 5, 0.19, 1.01),
    ("trim_best_high", 6, 0.19, 0.99),
])
def test_lower_of_two_candidates(tmp_path, case, best, imbalance, untrimmed):
    result = run_search(tmp_path, CASES / f"{case}.spice")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout, SWEEP)
    assert found["code"] == best
    assert found["imbalance_db"] == pytest.approx(imbalance, abs=0.001)
    assert found["phase_error_deg"] == pytest.approx(0, abs=0.001)
    assert found["imbalance_untrimmed_db"] == pytest.approx(untrimmed, abs=0.001)


def test_garbled_netlist_fails(tmp_path):
    result = run_search(tmp_path, CASES / "trim_garbled.spice")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_netlist_fails(tmp_path):
    result = run_search(tmp_path, CASES / "trim_known.spice",
                        netlist=CASES / "trim_absent.spice")
    assert result.returncode != 0
    assert "=" not in result.stdout


def centre_twice(result):
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout)
    assert len(rows) == 2 and rows[0] == rows[1]
    found = figures(result.stdout)
    assert found["code"] == 8
    assert found["imbalance_db"] == found["imbalance_untrimmed_db"]
    return found


def test_centre_code_twice(tmp_path):
    result = run_search(tmp_path, CASES / "trim_known.spice", "--codes", "8,8")
    found = centre_twice(result)
    assert found["imbalance_db"] == pytest.approx(known_response(8)[0], abs=0.01)


def test_failure_mid_loop(tmp_path):
    result = run_search(tmp_path, CASES / "trim_fail_code.spice")
    assert result.returncode != 0
    assert "=" not in result.stdout
    reason = result.stderr.strip().splitlines()
    assert len(reason) == 1 and "code 12" in reason[0]


# ---------------------------------------------------------------------------
# Output checks without ngspice
# ---------------------------------------------------------------------------
def test_clean_output_is_accepted():
    results = search.judge(0, rows_text((7, "ac1", -2.0), (8, "ac2", -4.0)), "", [7, 8])
    assert [code for code, *_ in results] == [7, 8]
    assert results[1][1:3] == pytest.approx((0, 0))


def test_error_message_is_caught():
    stderr = "Error: no such device or model name vtrim3\n"
    with pytest.raises(search.SearchError, match="no such device"):
        search.judge(0, rows_text((8, "ac1", -4.0)), stderr, [8])


def test_exit_status_is_caught():
    with pytest.raises(search.SearchError, match="status 1"):
        search.judge(1, rows_text((8, "ac1", -4.0)), "", [8])


def test_repeated_plot_is_caught():
    rows = search.parse_rows(rows_text((7, "ac1", -3.0), (8, "ac1", -3.0)))
    with pytest.raises(search.SearchError, match="no new AC plot"):
        search.check_rows(rows, [7, 8])


def test_missing_code_is_caught():
    rows = search.parse_rows(rows_text((7, "ac1", -3.0)))
    with pytest.raises(search.SearchError, match="no result for code 8"):
        search.check_rows(rows, [7, 8])


def test_nan_is_caught():
    rows = search.parse_rows(rows_text((8, "ac1", "nan")))
    with pytest.raises(search.SearchError, match="not finite"):
        search.check_rows(rows, [8])


def test_unreadable_line_is_caught():
    with pytest.raises(search.SearchError, match="cannot parse"):
        search.parse_rows(rows_text((8, "ac1", "-3.0.1")))


@pytest.mark.parametrize("results, best", [
    ([(5, 0.3, 4.0), (6, 0.3, 2.0), (7, 0.5, 1.0)], 6),
    ([(6, 0.3, 2.0), (9, 0.3, 2.0), (15, 0.4, 0.0)], 9),
    ([(9, 0.3, 2.0), (7, 0.3, 2.0)], 7),
])
def test_ties(results, best):
    assert search.choose(results)[0] == best


def sweep(signed):
    return [(code, abs(value), 0.0, value) for code, value in enumerate(signed)]


@pytest.mark.parametrize("signed, largest", [
    ([1.0 - 0.1 * code for code in range(15)] + [-0.9], 0.5),
    ([1.2] + [0.5 - 0.1 * code for code in range(1, 16)], 0.8),
    ([0.3 - 0.05 * code for code in range(16)], 0.05),
])
def test_largest_step(signed, largest):
    assert search.largest_step(sweep(signed)) == pytest.approx(largest)
    assert search.largest_step(list(reversed(sweep(signed)))) == pytest.approx(largest)


# A step across the balance point counts in full, not as the change of the
# absolute imbalance.
def test_step_across_balance():
    signed = [0.3 - 0.2 * code for code in range(16)]
    assert search.largest_step(sweep(signed)) == pytest.approx(0.2)


def test_step_needs_every_code():
    results = sweep([0.5 - 0.1 * code for code in range(16)])
    assert search.largest_step(results[:-1]) is None
    assert search.largest_step(results[:8] + results[7:15]) is None


@pytest.mark.parametrize("angle", [179, -179])
def test_phase_error_wraps(angle):
    ratio = cmath.rect(1, math.radians(angle))
    gain_n = 4 / ratio
    row = {"code": 8, "gains": {"gain_p_re": 4.0, "gain_p_im": 0.0,
                                "gain_n_re": gain_n.real, "gain_n_im": gain_n.imag}}
    imbalance, phase_error = search.figures(row)
    assert imbalance == pytest.approx(0, abs=1e-9)
    assert phase_error == pytest.approx(1, abs=1e-9)


# ---------------------------------------------------------------------------
# Real circuit
# ---------------------------------------------------------------------------
KIT_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


# Mismatch is switched on so that the two runs of code 8 also show that one
# draw holds across the loop.
def test_centre_code_twice_on_real_circuit(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT", "")
    combined = Path(pdk_root, "sky130A", "libs.tech", "combined")
    assert pdk_root and combined.is_dir(), "PDK_ROOT does not hold sky130A, so this check cannot run"

    header = tmp_path / "header.spice"
    lines = ["* tt sample 1",
             ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in KIT_FILES]
    lines += [".option seed=1", ".temp 27", ".param vdd=1.8"]
    header.write_text("\n".join(lines) + "\n")

    cells = tmp_path / "cells.spice"
    cells.write_text("".join((LNA / f"gumbal_{name}.spice").read_text() + "\n"
                             for name in ("core", "bias", "sf")))

    result = run_search(tmp_path, LNA / "gumbal_lna.spice", "--codes", "8,8",
                        header=header, netlist=cells, timeout=900)
    centre_twice(result)
