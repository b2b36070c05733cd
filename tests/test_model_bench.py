# ---------------------------------------------------------------------------
# test_model_bench.py    Tests of the model bench and its fit
# ---------------------------------------------------------------------------

import cmath
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "model" / "bench.tcl"
CASES   = ROOT / "tests" / "cases"
HEADER  = CASES / "trim_header.spice"
CELLS   = CASES / "trim_cells.spice"
KNOWN   = CASES / "model_known.spice"

# model_known.spice
X_SAT   = 0.15
GAIN_P  = 3.2
POLES_P = (3e9, 9e9)
POLES_N = (2.5e9, 8e9)
NF_DB   = 10 * math.log10(1 + 300.15 / 290)

TABLE_LINE = re.compile(r"^code\s+(\d+): transistors (\S+) dB, model (\S+) dB$")


def gain_n(code):
    return -(2.5 + 0.1 * code)


def response(gain, poles, frequency):
    return gain / ((1 + 1j * frequency / poles[0]) * (1 + 1j * frequency / poles[1]))


def input_gain(frequency):
    # 50 ohm source, 1 nF block, 100 fF pad and the stand-in's 50 ohm
    omega = 2 * math.pi * frequency
    shunt = 1 / (1 / 50 + 1j * omega * 100e-15)
    return abs(shunt / (50 + 1 / (1j * omega * 1e-9) + shunt))


def tanh_ratio(z, points=4096):
    total = sum(math.tanh(z * math.sin(2 * math.pi * (k + 0.5) / points))
                * math.sin(2 * math.pi * (k + 0.5) / points) for k in range(points))
    return 2 * total / points / z


def tanh_1db_point():
    low, high = 0.01, 10.0
    target = 10 ** (-1 / 20)
    for _ in range(100):
        middle = (low + high) / 2
        if tanh_ratio(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# tclsh reading from a pipe goes on after an error, so the script is a file.
def tcl(script, check=True):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(f"source {{{BENCH}}}\n{script}\n")
        result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True,
                                timeout=60)
    if check:
        assert result.returncode == 0, result.stderr
    return result


def run_bench(folder, top=KNOWN, header=HEADER):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    return subprocess.run(
        ["tclsh", str(BENCH), "--header", str(header), "--netlist", str(CELLS),
         "--top", str(top), "--dir", str(folder), "--corner", "known"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = (part.strip() for part in line.split("=", 1))
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found


def parameters(path):
    scalars, rows = {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "code":
            rows[int(fields[1])] = {name: float(value)
                                    for name, value in zip(fields[2::2], fields[3::2])}
        else:
            scalars[fields[0]] = float(fields[1])
    return scalars, rows


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_known") / "run"
    result = run_bench(folder)
    return folder, result


# ---------------------------------------------------------------------------
# Stand-in with a closed-form answer
# ---------------------------------------------------------------------------
def test_known_parameters(known_run):
    folder, result = known_run
    assert result.returncode == 0, result.stderr
    scalars, rows = parameters(folder / "gumbal_lna.par")

    assert scalars["nf_db"] == pytest.approx(NF_DB, abs=0.01)
    assert scalars["x_sat_v"] == pytest.approx(X_SAT, rel=0.005)
    assert scalars["h_in"] == pytest.approx(input_gain(2.45e9), rel=0.001)
    assert sorted(rows) == list(range(16))
    for code, row in rows.items():
        assert row["a_p"] == pytest.approx(GAIN_P, rel=0.001)
        assert row["a_n"] == pytest.approx(gain_n(code), rel=0.001)
        assert sorted((row["fd_p"], row["ff_p"])) == pytest.approx(POLES_P, rel=0.01)
        assert sorted((row["fd_n"], row["ff_n"])) == pytest.approx(POLES_N, rel=0.01)
        assert abs(row["tau_p"]) < 0.1e-12 and abs(row["tau_n"]) < 0.1e-12


def test_known_gains_and_compression(known_run):
    folder, result = known_run
    assert result.returncode == 0, result.stderr
    table = [TABLE_LINE.match(line) for line in result.stdout.splitlines()
             if line.startswith("code ")]
    assert len(table) == 16 and all(table)
    for match in table:
        code, transistors, model = int(match[1]), float(match[2]), float(match[3])
        expected = 20 * math.log10(abs(response(GAIN_P, POLES_P, 2.45e9)
                                       - response(gain_n(code), POLES_N, 2.45e9)))
        assert transistors == pytest.approx(expected, abs=0.01)
        assert model == pytest.approx(expected, abs=0.01)

    found = figures(result.stdout)
    assert found["gain_err_db"] < 0.01
    amplitude = tanh_1db_point() * X_SAT
    p1db = 10 * math.log10((amplitude / input_gain(0.9e9)) ** 2 / (8 * 50) / 1e-3)
    assert found["p1db_dbm"] == pytest.approx(p1db, abs=0.1)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
def synthetic_fit(gain, poles, delay):
    points = []
    for step in range(73):
        frequency = 0.4e9 + 0.05e9 * step
        value = response(gain, poles, frequency) * cmath.exp(-2j * math.pi * frequency * delay)
        points.append((frequency, value))
    frequencies = " ".join(f"{f:.10g}" for f, _ in points)
    values = " ".join(f"{{{v.real:.12g} {v.imag:.12g}}}" for _, v in points)
    result = tcl(f"puts [bench::fit_path {{{frequencies}}} {{{values}}}]")
    return [float(item) for item in result.stdout.split()]


@pytest.mark.parametrize("gain, poles, delay", [
    (-4.0, (3e9, 9e9), 5e-12),
    (3.98, (3e9, 3e9 * 1.0001), 0.0),
    (2.5, (6e9, 1.5e9), -2e-12),
])
def test_fit_known_path(gain, poles, delay):
    fitted_gain, drain, follower, fitted_delay = synthetic_fit(gain, poles, delay)
    assert fitted_gain == pytest.approx(gain, rel=0.001)
    assert sorted((drain, follower)) == pytest.approx(sorted(poles), rel=0.01)
    assert fitted_delay == pytest.approx(delay, abs=0.05e-12)


def test_limiter_level_known():
    small, large = 0.01, 0.12
    ratio = tanh_ratio(large / X_SAT) / tanh_ratio(small / X_SAT)
    result = tcl(f"puts [bench::limiter_level {small} {large} {ratio:.12g}]")
    assert float(result.stdout) == pytest.approx(X_SAT, rel=0.001)


def test_limiter_needs_compression():
    result = tcl("bench::limiter_level 0.01 0.12 1.0", check=False)
    assert result.returncode != 0 and "no compression" in result.stderr


def test_tone_known():
    times = " ".join(f"{k * 1e-12:.12g}" for k in range(10000))
    values = " ".join(f"{0.3 * math.cos(2 * math.pi * 0.9e9 * k * 1e-12 + 0.4):.12g}"
                      for k in range(10000))
    result = tcl(f"lassign [bench::tone {{{times}}} {{{values}}} 0.9e9] re im\n"
                 "puts \"[expr {hypot($re, $im)}] [expr {atan2($im, $re)}]\"")
    amplitude, phase = (float(item) for item in result.stdout.split())
    assert amplitude == pytest.approx(0.3, rel=1e-4)
    assert phase == pytest.approx(0.4, abs=1e-3)


# ---------------------------------------------------------------------------
# Worst code
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("transistor, model, code, error", [
    ("0 15.0 1 16.0", "0 15.2 1 15.7", 1, 0.3),
    ("1 16.0 0 15.0", "1 15.7 0 15.2", 1, 0.3),
    ("0 15.0 1 16.0", "0 15.4 1 15.9", 0, 0.4),
    ("1 16.0 0 15.0", "1 15.9 0 15.4", 0, 0.4),
])
def test_worst_error_either_order(transistor, model, code, error):
    result = tcl(f"puts [bench::worst_error {{{transistor}}} {{{model}}}]")
    worst_code, worst = result.stdout.split()
    assert int(worst_code) == code
    assert float(worst) == pytest.approx(error, abs=1e-9)


def test_worst_error_needs_every_code():
    result = tcl("bench::worst_error {0 15.0 1 16.0} {0 15.2}", check=False)
    assert result.returncode != 0 and "code 1" in result.stderr


# ---------------------------------------------------------------------------
# Missing and garbled outputs
# ---------------------------------------------------------------------------
def gather(folder):
    return tcl(f"bench::gather {{{folder}}}", check=False)


def copy_run(known_run, tmp_path):
    folder, result = known_run
    assert result.returncode == 0, result.stderr
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    assert gather(copy).returncode == 0
    return copy


def test_missing_ac_output_fails(known_run, tmp_path):
    copy = copy_run(known_run, tmp_path)
    (copy / "ac_5.txt").unlink()
    result = gather(copy)
    assert result.returncode != 0 and "ac_5.txt was not written" in result.stderr


def test_garbled_ac_output_fails(known_run, tmp_path):
    copy = copy_run(known_run, tmp_path)
    path = copy / "ac_3.txt"
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[2] = "1.2.3"
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = gather(copy)
    assert result.returncode != 0 and "ac_3.txt line 11" in result.stderr


def test_short_transient_fails(known_run, tmp_path):
    copy = copy_run(known_run, tmp_path)
    path = copy / "tran_1.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000]) + "\n")
    result = gather(copy)
    assert result.returncode != 0 and "samples in its window" in result.stderr


def test_missing_noise_column_fails(known_run, tmp_path):
    copy = copy_run(known_run, tmp_path)
    path = copy / "noise.txt"
    path.write_text(path.read_text().replace("inoise", "onoise"))
    result = gather(copy)
    assert result.returncode != 0 and "noise.txt has columns" in result.stderr


def analysis_rows():
    rows = ["model_row ac %d ac%d AC Analysis" % (code, code + 1) for code in range(16)]
    rows += ["model_row noise 8 noise1 Noise Spectral Density Curves",
             "model_row tran 0 tran1 Transient Analysis",
             "model_row tran 1 tran2 Transient Analysis"]
    return rows


def check_rows(rows):
    log = "\\n".join(rows)
    return tcl(f'bench::check_rows "{log}"', check=False)


def test_complete_analyses_pass():
    assert check_rows(analysis_rows()).returncode == 0


def test_failed_analysis_fails():
    rows = analysis_rows()
    rows[7] = "model_row ac 7 ac7 AC Analysis"
    result = check_rows(rows)
    assert result.returncode != 0 and "ac 7 made no new plot" in result.stderr


def test_failed_transient_fails():
    rows = analysis_rows()
    rows[18] = "model_row tran 1 noise1 Noise Spectral Density Curves"
    result = check_rows(rows)
    assert result.returncode != 0 and "tran 1 made no new plot" in result.stderr


def test_missing_analysis_fails():
    result = check_rows(analysis_rows()[:-1])
    assert result.returncode != 0 and "18 analyses reported, 19 expected" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("gain code 4 ")],
     "no gain for code 4"),
    (lambda lines: lines + ["gain code 4 = 15.0 dB"], "code 4 twice"),
    (lambda lines: [line.replace("gain code 5 = 15.5", "gain code 5 = x")
                    for line in lines], "cannot read model line"),
    (lambda lines: [line for line in lines if line != "tb: PASS"], "did not pass"),
    (lambda lines: [line for line in lines if not line.startswith("p1db")], "no p1db"),
])
def test_garbled_model_output_fails(change, message):
    lines = [f"gain code {code} = {15 + code / 10:.1f} dB" for code in range(16)]
    lines += ["p1db = -10.5 dBm", "tb: PASS"]
    text = "\\n".join(change(lines))
    result = tcl(f'bench::parse_model "{text}"', check=False)
    assert result.returncode != 0 and message in result.stderr


def test_missing_header_fails(tmp_path):
    result = run_bench(tmp_path / "run", header=CASES / "model_absent.spice")
    assert result.returncode != 0 and "not found" in result.stderr
    assert "gain_err_db" not in result.stdout


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(KNOWN.read_text().replace("rin    RFIN  VSS  50", "rin    RFIN  VSS"))
    result = run_bench(tmp_path / "run", top=garbled)
    assert result.returncode != 0 and "ngspice" in result.stderr
    assert "gain_err_db" not in result.stdout
