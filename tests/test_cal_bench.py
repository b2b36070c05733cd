# ---------------------------------------------------------------------------
# test_cal_bench.py    Tests of the calibration logic bench runner
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "model" / "cal_bench.tcl"

MAIN_LOG = """case tt offset +0.0 mV code 2 fail 0 done 1 expect 2 residual +0.0764 dB
note: ss_hot_rclow holds code 8 at +0.0680 dB where the off-chip search picks 9 at -0.0638 dB
failure: grow_+5.05: held code 6, expected 5 at 3230.0 ns
case grow_+5.05 offset +0.0 mV code 6 fail 0 done 1 expect 5 residual -0.4000 dB
failure: cal_again: CAL held high started another calibration at 9000.0 ns
case no_tone_+0mV_after_reset code 8 fail 1 done 0 expect kept 8
failures = 2
cases = 5
"""

RESET_LOG = """unknown: output bit 0 is x in reset with no clock
failure: CODE 1000 HALF 1 DONE 0 FAIL x DET_EN 0 SEL 00 SAMP 00 STROBE 0 in reset
reset_unknown = 1
failures = 1
cases = 1
"""

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# tclsh reading from a pipe goes on after an error, so the script is a file.
def tcl(script):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(f"source {{{BENCH}}}\n{script}\n")
        return subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)


def parse(text, figures, tags):
    return tcl("set text {" + text + "}\n"
               f"puts [cal_bench::parse_output $text {{{figures}}} {{{tags}}}]")


def as_dict(output):
    words = output.split()
    return dict(zip(words[0::2], words[1::2]))


def parse_main(text):
    return parse(text, "failures cases", "case note failure")


# ---------------------------------------------------------------------------
# Output parser
# ---------------------------------------------------------------------------
def test_main_log_known_answer():
    result = parse_main(MAIN_LOG)
    assert result.returncode == 0, result.stderr
    assert as_dict(result.stdout) == {"case": "3", "note": "1", "failure": "2",
                                      "failures": "2", "cases": "5"}


def test_figures_in_either_order():
    lines = MAIN_LOG.splitlines()
    swapped = "\n".join(lines[:-2] + [lines[-1], lines[-2]]) + "\n"
    first = parse_main(MAIN_LOG)
    second = parse_main(swapped)
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    assert as_dict(first.stdout) == as_dict(second.stdout)


@pytest.mark.parametrize("bad, reason", [
    ("failures = 1.5", "not a count"),
    ("failures = -1", "not a count"),
    ("failures = x", "not a count"),
    ("failures = ", "cannot parse"),
    ("failures = 2 dB", "cannot parse"),
])
def test_garbled_figure_fails(bad, reason):
    result = parse_main(MAIN_LOG.replace("failures = 2", bad))
    assert result.returncode != 0
    assert reason in result.stderr


@pytest.mark.parametrize("extra, reason", [
    ("failure = 3", "unknown figure"),
    ("warning: something", "cannot parse"),
    ("FATAL: tb: cannot open cases.txt", "cannot parse"),
    ("cases = 5", "given twice"),
])
def test_extra_line_fails(extra, reason):
    result = parse_main(MAIN_LOG + extra + "\n")
    assert result.returncode != 0
    assert reason in result.stderr


@pytest.mark.parametrize("missing", ["failures", "cases"])
def test_missing_figure_fails(missing):
    text = "\n".join(line for line in MAIN_LOG.splitlines()
                     if not line.startswith(missing + " ="))
    result = parse_main(text)
    assert result.returncode != 0
    assert f"no figure {missing}" in result.stderr


def test_empty_output_fails():
    result = parse_main("")
    assert result.returncode != 0
    assert "no figure" in result.stderr


# ---------------------------------------------------------------------------
# Summary of both testbenches
# ---------------------------------------------------------------------------
def summarise(main, reset):
    return tcl("set main [cal_bench::parse_output {" + main + "} {failures cases} {case note failure}]\n"
               "set reset [cal_bench::parse_output {" + reset + "} "
               "{reset_unknown failures cases} {unknown failure}]\n"
               "puts [cal_bench::summarise $main $reset]")


def test_summary_known_answer():
    result = summarise(MAIN_LOG, RESET_LOG)
    assert result.returncode == 0, result.stderr
    assert as_dict(result.stdout) == {"failures": "3", "cases": "6", "reset_unknown": "1"}


def test_summary_of_reset_log_in_either_order():
    lines = RESET_LOG.splitlines()
    reordered = "\n".join(lines[2:] + lines[:2]) + "\n"
    first = summarise(MAIN_LOG, RESET_LOG)
    second = summarise(MAIN_LOG, reordered)
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    assert as_dict(first.stdout) == as_dict(second.stdout)


@pytest.mark.parametrize("main, reset, reason", [
    (MAIN_LOG.replace("failures = 2", "failures = 0"), RESET_LOG, "failures = 0 with 2 'failure' lines"),
    (MAIN_LOG, RESET_LOG.replace("reset_unknown = 1", "reset_unknown = 0"),
     "reset_unknown = 0 with 1 'unknown' lines"),
    (MAIN_LOG, RESET_LOG.replace("failures = 1", "failures = 2"), "failures = 2 with 1 'failure' lines"),
    (MAIN_LOG.replace("cases = 5", "cases = 0"), RESET_LOG, "ran no case"),
])
def test_summary_refuses_inconsistent_counts(main, reset, reason):
    result = summarise(main, reset)
    assert result.returncode != 0
    assert reason in result.stderr


# ---------------------------------------------------------------------------
# Whole bench
# ---------------------------------------------------------------------------
def run_bench(folder, path=None):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run(["tclsh", str(BENCH)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_bench_passes_on_the_logic(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines())
    assert figures == {"failures": "0", "cases": figures["cases"], "reset_unknown": "0"}
    assert int(figures["cases"]) > 300
    assert (tmp_path / "main.log").is_file() and (tmp_path / "reset.log").is_file()


def stand_in(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)


def test_compiler_warning_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    real = shutil.which("iverilog")
    stand_in(tools, "iverilog", f'"{real}" "$@" && echo "warning: stand-in warning"')
    result = run_bench(tmp_path / "run", tools)
    assert result.returncode != 0
    assert "iverilog warned" in result.stderr


def test_simulator_failure_fails(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in(tools, "vvp", 'echo "failures = 0"; echo "cases = 1"; exit 1')
    result = run_bench(tmp_path / "run", tools)
    assert result.returncode != 0
    assert "vvp failed" in result.stderr
