# ---------------------------------------------------------------------------
# test_noise_breakdown.py    Tests of the noise breakdown script
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "scripts" / "noise_breakdown.tcl"
CELLS   = ROOT / "tests" / "cases" / "noise_cells.spice"
SOURCE  = 4 * 1.380649e-23 * 290 * 50
GAIN    = 4.0

# Share of F - 1 of each device spectrum at 0.9 and 2.45 GHz
SHARES = {
    "onoise.m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8":          (0.8, 0.6),
    "onoise.m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8":           (0.05, 0.2),
    "onoise_r.xdut.xcore.x11.rsky130_fd_pr__res_generic_po":     (0.3, 0.3),
    "onoise_r.xdut.xcore.x23.rsky130_fd_pr__res_generic_po":     (0.1, 0.1),
    "onoise_r.xdut.xcore.rfloat0":                               (0.0, 0.0),
    "onoise.m.xdut.xsf.xmfp.msky130_fd_pr__nfet_01v8":           (0.2, 0.4),
    "onoise_r.xdut.xbias.xrcore.rsky130_fd_pr__res_generic_po":  (0.01, 0.01),
    "onoise_rtrim0":                                             (0.0, 0.0),
    **{f"onoise.m.xdut.xbias.xmspare{index}.msky130_fd_pr__nfet_01v8": (0.0, 0.0)
       for index in range(14)},
}

# Parts of a device's noise, which the device total already holds
PARTS = {
    "onoise.m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8.id":              (0.7, 0.5),
    "onoise_r.xdut.xcore.x11.rsky130_fd_pr__res_generic_po_thermal":    (0.3, 0.3),
}

EXPECTED = {
    "CS device":    (0.8, 0.6),
    "followers":    (0.2, 0.4),
    "R_cg":         (0.3, 0.3),
    "CG device":    (0.05, 0.2),
    "degeneration": (0.1, 0.1),
    "bias network": (0.01, 0.01),
}

ROW = re.compile(r"^(.+?)\s+(\S+)\s+(\S+)%\s+(\S+)\s+(\S+)%$")


def write_run(folder, shares=SHARES, parts=PARTS, total_scale=1.0, garble=None):
    folder.mkdir()
    shutil.copy(CELLS, folder / "cells.spice")
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", *shares, *parts]
    lines = [" ".join(names)]
    for point, frequency in enumerate((0.9e9, 2.45e9)):
        total = sum(value[point] for value in shares.values()) * total_scale
        inoise = math.sqrt(total * SOURCE)
        values = [frequency, inoise, GAIN * inoise]
        values += [GAIN * math.sqrt(value[point] * SOURCE) for value in shares.values()]
        values += [GAIN * math.sqrt(value[point] * SOURCE) for value in parts.values()]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    if garble:
        lines = garble(lines)
    (folder / "noise_devices.txt").write_text("\n".join(lines) + "\n")
    return folder


def run(folder):
    return subprocess.run(["tclsh", str(SCRIPT), str(folder)], capture_output=True,
                          text=True, timeout=60)


# F - 1 at both frequencies of every group in the printed table
def group_rows(stdout):
    rows = {}
    for line in stdout.splitlines():
        match = ROW.match(line)
        if match:
            rows[match[1].strip()] = (float(match[2]), float(match[4]))
    return rows


def test_known_shares(tmp_path):
    result = run(write_run(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    rows = group_rows(result.stdout)
    for group, (low, high) in EXPECTED.items():
        assert rows[group] == pytest.approx((low, high), abs=1e-4), group
    assert "F - 1                    1.4600              1.6100" in result.stdout
    first = [line.split()[0] for line in result.stdout.splitlines()[1:3]]
    assert first == ["CS", "followers"]


# The extraction may name the RFIN end of the CG channel as its drain
def test_cg_device_either_way_round(tmp_path):
    folder = write_run(tmp_path / "run")
    cells = folder / "cells.spice"
    swapped = cells.read_text().replace("X6 cgmid CGBIAS RFIN VSS", "X6 RFIN CGBIAS cgmid VSS")
    assert swapped != cells.read_text()
    cells.write_text(swapped)
    result = run(folder)
    assert result.returncode == 0, result.stderr
    rows = group_rows(result.stdout)
    assert rows["CG device"] == pytest.approx((0.05, 0.2), abs=1e-4)
    assert "core, other" not in rows or rows["core, other"] == pytest.approx((0.0, 0.0), abs=1e-4)


def test_missing_contribution_fails(tmp_path):
    result = run(write_run(tmp_path / "run", total_scale=1.05))
    assert result.returncode != 0 and result.stdout == ""
    assert "shares add to" in result.stderr


def test_missing_column_fails(tmp_path):
    garble = lambda lines: [lines[0].replace("inoise_spectrum", "inoise"), *lines[1:]]
    result = run(write_run(tmp_path / "run", garble=garble))
    assert result.returncode != 0 and "no inoise_spectrum column" in result.stderr


def test_garbled_value_fails(tmp_path):
    garble = lambda lines: [lines[0], lines[1].replace("e-", "x-", 1), lines[2]]
    result = run(write_run(tmp_path / "run", garble=garble))
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_unknown_core_device_fails(tmp_path):
    shares = dict(SHARES)
    shares["onoise.m.xdut.xcore.x99.msky130_fd_pr__nfet_01v8"] = (0.1, 0.1)
    result = run(write_run(tmp_path / "run", shares=shares))
    assert result.returncode != 0 and "x99 is not in the netlist" in result.stderr


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode != 0 and "not found" in result.stderr
