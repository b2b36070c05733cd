# ---------------------------------------------------------------------------
# test_flow.py    Tests of the calibration flow's parsers
# ---------------------------------------------------------------------------

import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
RUN   = ROOT / "flow" / "run.tcl"
NAMES = "setup_slack_ns hold_slack_ns cells core_area_um2 drc_violations"

SESSION = """[INFO ORD-0030] Using 1 thread(s).
                                     2.063   slack (MET)
setup_slack_ns = 2.0631
hold_slack_ns = -0.0125
cells = 260
core_area_um2 = 5472.75
drc_violations = 0
"""

VARIABLES = """RESULTS_DIR: /work/build/flow/results/sky130hd/gumbal_cal/base
SLOW_LIB_FILES: /pdk/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB_FILES: /pdk/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
make: 'print-FAST_LIB_FILES' is up to date.
"""


# tclsh reading from a pipe goes on after an error, so the script is a file.
def tcl(script):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(f"source {{{RUN}}}\n{script}\n")
        return subprocess.run(["tclsh", str(path)], capture_output=True, text=True,
                              timeout=60)


def parse(procedure, text, names):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "input.txt"
        path.write_text(text)
        result = tcl(f"set channel [open {{{path}}}]\n"
                     "set text [read $channel]\n"
                     "close $channel\n"
                     f"dict for {{name value}} [flow::{procedure} $text {{{names}}}] {{\n"
                     "    puts \"$name|$value\"\n"
                     "}")
    found = dict(line.split("|", 1) for line in result.stdout.splitlines())
    return result, found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_figures_known():
    result, found = parse("parse_figures", SESSION, NAMES)
    assert result.returncode == 0, result.stderr
    assert found == {"setup_slack_ns": "2.0631", "hold_slack_ns": "-0.0125",
                     "cells": "260", "core_area_um2": "5472.75", "drc_violations": "0"}


HOLD = "hold_slack_ns = -0.0125\n"


@pytest.mark.parametrize("old, new, message", [
    (HOLD, "", "hold_slack_ns is missing"),
    (HOLD, HOLD + HOLD, "hold_slack_ns is printed twice"),
    (HOLD, "hold_slack_ns = abc\n", "hold_slack_ns is not a finite number"),
    (HOLD, "hold_slack_ns = nan\n", "hold_slack_ns is not a finite number"),
    (HOLD, "hold_slack_ns = 1000000000000000019884624838656.0000\n",
     "hold_slack_ns is not a finite number"),
    ("cells = 260\n", "cells = 260.5\n", "cells is not a count"),
    ("drc_violations = 0\n", "drc_violations = -3\n", "drc_violations is not a count"),
])
def test_figures_bad(old, new, message):
    result, _ = parse("parse_figures", SESSION.replace(old, new), NAMES)
    assert result.returncode != 0 and message in result.stderr


def test_figures_empty_session_fails():
    result, _ = parse("parse_figures", "", NAMES)
    assert result.returncode != 0 and "setup_slack_ns is missing" in result.stderr


# ---------------------------------------------------------------------------
# Flow variables
# ---------------------------------------------------------------------------
def test_variables_known():
    result, found = parse("parse_variables", VARIABLES,
                          "RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES")
    assert result.returncode == 0, result.stderr
    assert found["SLOW_LIB_FILES"] == "/pdk/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert found["RESULTS_DIR"] == "/work/build/flow/results/sky130hd/gumbal_cal/base"


def test_variables_missing_fails():
    text = VARIABLES.replace("FAST_LIB_FILES: ", "FAST_LIB: ")
    result, _ = parse("parse_variables", text, "RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES")
    assert result.returncode != 0 and "FAST_LIB_FILES is missing" in result.stderr


def test_variables_empty_fails():
    text = VARIABLES.replace("/pdk/lib/sky130_fd_sc_hd__ss_100C_1v60.lib", "")
    result, _ = parse("parse_variables", text, "RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES")
    assert result.returncode != 0 and "SLOW_LIB_FILES is empty" in result.stderr


# ---------------------------------------------------------------------------
# Missing inputs and reports
# ---------------------------------------------------------------------------
def test_empty_report_fails(tmp_path):
    path = tmp_path / "6_final.spef"
    path.write_text("")
    result = tcl(f"flow::require_file {{{path}}}")
    assert result.returncode != 0 and "missing or empty" in result.stderr


def test_missing_rtl_fails(tmp_path):
    shutil.copytree(ROOT / "flow", tmp_path / "flow")
    result = subprocess.run(["tclsh", str(tmp_path / "flow" / "run.tcl")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "gumbal_cal.sv" in result.stderr
    assert " = " not in result.stdout
    assert not (tmp_path / "build").exists()
