# ---------------------------------------------------------------------------
# test_plots.py    Tests of the sign-off plot script
# ---------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "scripts" / "plots.py"
CORNERS  = ["tt", "ss_cold", "ss_hot_rclow", "ff_hot_rclow", "ff_hot_rchigh"]
PNGS     = ["plot_gain.png", "plot_nf.png", "plot_s11.png", "plot_trim.png",
            "plot_mismatch.png"]
EXTRACTED_CELLS = "* gumbal_bias\n* gumbal_core, extracted by the project\n* gumbal_sf\n"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# ---------------------------------------------------------------------------
# Run folders with known figures
# ---------------------------------------------------------------------------
def frequencies():
    return np.linspace(0.4e9, 2.5e9, 85)


def gain_of(frequency, offset):
    return 16.0 + offset - frequency / 1e9


def write_sweeps(ac_path, noise_path, offset):
    ac = [" frequency gain s11"]
    noise = [" frequency nf"]
    for frequency in frequencies():
        ac.append(f" {frequency:.10e} {gain_of(frequency, offset):.10e} {-9.5 - offset:.10e}")
        noise.append(f" {frequency:.10e} {4.0 + offset + frequency / 5e9:.10e}")
    ac_path.write_text("\n".join(ac) + "\n")
    noise_path.write_text("\n".join(noise) + "\n")


def trim_log(balance):
    lines = []
    for code in range(16):
        lines.append(f"code {code:2d}: imbalance {abs(code - balance) * 0.2:.6f} dB, "
                     f"phase error {0.1 * code:.6f} deg")
    lines += [f"code = {balance}", f"imbalance_db = {0.0:.4f}",
              f"phase_error_deg = {0.1 * balance:.4f}", "imbalance_untrimmed_db = 0.6000",
              "step_max_db = 0.2000"]
    return "\n".join(lines) + "\n"


def values_csv(samples, order=1):
    lines = ["row,where,value,unit,netlist", "gain,tt,15.7,dB,schematic"]
    numbers = list(range(1, len(samples) + 1))[::order]
    for sample in numbers:
        lines.append(f"imbalance_mc,tt sample {sample},{samples[sample - 1]},dB,schematic")
    return "\n".join(lines) + "\n"


SAMPLES = [0.01 * index for index in range(1, 31)]


def write_runs(root, samples=SAMPLES):
    for index, corner in enumerate(CORNERS):
        for bench in ("ac", "noise", "trim"):
            folder = root / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(EXTRACTED_CELLS)
        write_sweeps(root / "ac" / corner / "ac_sweep.txt",
                     root / "noise" / corner / "noise_sweep.txt", 0.1 * index)
        (root / "trim" / corner / "command.log").write_text(trim_log(4 + index))
    (root / "values.csv").write_text(values_csv(samples))
    return root


def run_script(runs, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs), "--out", str(out)],
                          capture_output=True, text=True, timeout=300)


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def test_sweep_known_values(tmp_path):
    write_sweeps(tmp_path / "ac_sweep.txt", tmp_path / "noise_sweep.txt", 0.3)
    sweep = plots.read_sweep(tmp_path / "ac_sweep.txt", plots.AC_COLUMNS)
    assert len(sweep["frequency"]) == 85
    assert sweep["gain"][0] == pytest.approx(gain_of(0.4e9, 0.3), abs=1e-9)
    assert sweep["gain"][-1] == pytest.approx(gain_of(2.5e9, 0.3), abs=1e-9)
    assert sweep["s11"][42] == pytest.approx(-9.8, abs=1e-9)


def test_sweep_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_sweep(tmp_path / "ac_sweep.txt", plots.AC_COLUMNS)


@pytest.mark.parametrize("damage", ["garbled", "short", "header", "span", "nan"])
def test_sweep_damaged_fails(tmp_path, damage):
    path = tmp_path / "ac_sweep.txt"
    write_sweeps(path, tmp_path / "noise_sweep.txt", 0.0)
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[10] = lines[10].replace("e+00", "e+0x", 1)
    elif damage == "short":
        lines = lines[:-1]
    elif damage == "header":
        lines[0] = " frequency s11 gain"
    elif damage == "span":
        lines[-1] = lines[-1].replace("2.5000000000e+09", "3.0000000000e+09", 1)
    else:
        lines[20] = " 9.0000000000e+08 nan -9.5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_sweep(path, plots.AC_COLUMNS)


def test_trim_known_table(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(trim_log(6))
    trim = plots.read_trim(path)
    assert trim["chosen"] == 6
    assert list(trim["code"]) == list(range(16))
    assert trim["imbalance"][0] == pytest.approx(1.2)
    assert trim["imbalance"][15] == pytest.approx(1.8)


@pytest.mark.parametrize("damage", ["missing code", "twice", "garbled", "chosen", "figure"])
def test_trim_damaged_fails(tmp_path, damage):
    lines = trim_log(6).splitlines()
    if damage == "missing code":
        del lines[3]
    elif damage == "twice":
        lines[3] = lines[4]
    elif damage == "garbled":
        lines[5] = "code  5: imbalance 0.2 dB phase error"
    elif damage == "chosen":
        lines[16] = "code = 7"
    else:
        del lines[-1]
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_trim(path)


@pytest.mark.parametrize("order", [1, -1])
def test_samples_in_both_orders(tmp_path, order):
    samples = list(SAMPLES)
    samples[6], samples[29] = samples[29], samples[6]
    path = tmp_path / "values.csv"
    path.write_text(values_csv(samples, order))
    read = plots.read_samples(path)
    assert list(read) == pytest.approx(samples)
    assert read.max() == pytest.approx(0.30)
    assert int(np.argmax(read)) == 6


@pytest.mark.parametrize("damage", ["missing sample", "garbled", "unit"])
def test_samples_damaged_fails(tmp_path, damage):
    lines = values_csv(SAMPLES).splitlines()
    if damage == "missing sample":
        del lines[10]
    elif damage == "garbled":
        lines[10] = lines[10].replace("0.09", "0.o9")
    else:
        lines[10] = lines[10].replace(",dB,", ",deg,")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_samples(path)


# ---------------------------------------------------------------------------
# Whole script
# ---------------------------------------------------------------------------
def test_script_writes_every_plot(tmp_path):
    runs = write_runs(tmp_path / "runs")
    out = tmp_path / "out"
    result = run_script(runs, out)
    assert result.returncode == 0, result.stderr
    for name in PNGS:
        image = (out / name).read_bytes()
        assert image[:8] == b"\x89PNG\r\n\x1a\n"
        assert len(image) < plots.MAX_BYTES


def test_script_schematic_core_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / "noise" / "ff_hot_rclow" / "cells.spice").write_text("* gumbal_core\n")
    result = run_script(runs, tmp_path / "out")
    assert result.returncode != 0
    assert "extracted" in result.stderr


def test_script_missing_corner_writes_nothing(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / "trim" / "ss_cold" / "command.log").unlink()
    out = tmp_path / "out"
    result = run_script(runs, out)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not out.exists() or not any(out.iterdir())
