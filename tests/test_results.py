# ---------------------------------------------------------------------------
# test_results.py    Tests of the typical results table
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "results.tcl"

LIMITS = """[[spec]]
name   = "nf_2g45"
max    = 5

[[spec]]
name    = "nf_0g9_stretch"
max     = 3.5
stretch = true
"""

CONFIG = """[[spec]]
name = "trim_step"
max  = 0.75
"""

PENDING = "gumbal:spec:nf_2g45       out of reach\n"

VALUES = {
    "noise": ["nf_2g45,tt,5.05,dB,schematic", "nf_0g9_stretch,tt,4.43,dB,schematic"],
    "trim":  ["trim_step,tt,0.64,dB,schematic"],
}

OUTPUT = {
    "noise": "row nf_2g45, missed on the schematic: 5.05 dB (at most 5) at tt\n"
             "row nf_0g9_stretch, missed on the schematic: 4.43 dB (at most 3.5) at tt\n",
    "trim":  "row trim_step, met on the schematic: 0.64 dB (at most 0.75) at tt\n",
}


def project(folder, status=None, output=None, pending=PENDING):
    status = {"noise": "1", "trim": "0", **(status or {})}
    output = {**OUTPUT, **(output or {})}
    (folder / "signoff").mkdir(parents=True)
    (folder / "signoff" / "gumbal.limits.toml").write_text(LIMITS)
    (folder / "signoff" / "gumbal.toml").write_text(CONFIG)
    (folder / "signoff" / "pending").write_text(pending)
    (folder / "build" / "typical").mkdir(parents=True)
    for bench, lines in VALUES.items():
        spec = folder / "build" / "signoff" / f"gumbal.sim.{bench}" / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")
        (folder / "build" / "typical" / f"{bench}.status").write_text(status[bench] + "\n")
        (folder / "build" / "typical" / f"{bench}.out").write_text(output[bench])
    return folder


def run(folder):
    return subprocess.run(["tclsh", str(SCRIPT), "noise", "trim"], cwd=folder,
                          capture_output=True, text=True, timeout=60)


def test_pending_and_stretch_misses_pass(tmp_path):
    result = run(project(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "missed, pending" in result.stdout and "missed, stretch" in result.stdout


def test_miss_not_pending_fails(tmp_path):
    result = run(project(tmp_path, pending=""))
    assert result.returncode != 0 and "not on signoff/pending" in result.stderr


def test_error_status_fails(tmp_path):
    result = run(project(tmp_path, status={"trim": "2"}))
    assert result.returncode != 0 and "ended with status" in result.stderr


def test_failure_without_a_miss_fails(tmp_path):
    result = run(project(tmp_path, status={"trim": "1"}))
    assert result.returncode != 0 and "without a missed row" in result.stderr


def test_stretch_miss_alone_does_not_explain_a_failure(tmp_path):
    output = {"noise": OUTPUT["noise"].split("\n", 1)[1]}
    result = run(project(tmp_path, output=output))
    assert result.returncode != 0 and "without a missed row" in result.stderr


def test_missing_status_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "build" / "typical" / "trim.status").unlink()
    result = run(folder)
    assert result.returncode != 0 and "trim.status" in result.stderr
