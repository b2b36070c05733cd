# ---------------------------------------------------------------------------
# test_model.py    Tests of the real-number LNA model
# ---------------------------------------------------------------------------

import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
SOURCES   = [ROOT / "model" / "gumbal_lna.sv", ROOT / "model" / "gumbal_lna_tb.sv"]
CASES     = ROOT / "tests" / "cases"
FLAT      = CASES / "model_flat_12db.par"
POLES     = CASES / "model_poles_delays.par"
TYPICAL   = CASES / "model_typical.par"
BOLTZMANN = 1.380649e-23
T0        = 290.0
STEP      = 1.0e-12

GAIN_LINE  = re.compile(r"^gain code (\d+) = (\S+) dB$")
P1DB_LINE  = re.compile(r"^p1db = (\S+) dBm$")
NOISE_LINE = re.compile(r"^noise variance = (\S+) V\^2, expected (\S+) V\^2$")

# Compression point of u = X tanh(x / X) for x = a sin(theta). The
# fundamental of u is (2 / pi) int_0^pi X tanh((a / X) sin theta) sin theta,
# so the gain against small signal is, with r = a / X,
#     N(r) = 4 / (pi r) int_0^(pi/2) tanh(r sin theta) sin theta dtheta.
# N(r) = 10^(-1/20) = 0.89125 at r = 0.7127 (Simpson's rule, checked below).
# The series N = 1 - r^2 / 4 would give 0.660, which is too low.
# At RFIN the 1 dB amplitude is a1 = 0.7127 X, and the available power is
# P1 = (a1 / source_gain)^2 / (8 * 50 ohm). With X = 0.0621 V and a source
# gain of 0.7 this is a1 = 44.26 mV and P1 = 9.99 uW = -20.00 dBm. The sweep
# refers to -40 dBm, where the gain is already 0.01 dB down, so the printed
# point lies about 0.05 dB higher.
TANH_1DB_RATIO = 0.7127
SOURCE_GAIN    = 0.7


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    build = tmp_path_factory.mktemp("model")
    program = build / "gumbal_lna_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, SOURCES)]
    result = subprocess.run(command, cwd=build, capture_output=True, text=True, timeout=120)
    return program, result


def run_bench(bench, directory, params, *plusargs, timeout=120):
    program, compiled = bench
    assert compiled.returncode == 0, compiled.stderr
    command = ["vvp", "-n", str(program), f"+gumbal_lna_params={params}", *plusargs]
    return subprocess.run(command, cwd=directory, capture_output=True, text=True,
                          timeout=timeout)


def passed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if "$finish called at" not in line]
    assert lines and lines[-1] == "tb: PASS", result.stdout
    return result.stdout


def gains(stdout):
    found = {}
    for line in stdout.splitlines():
        match = GAIN_LINE.match(line)
        if match:
            code = int(match.group(1))
            assert code not in found, f"code {code} printed twice"
            found[code] = float(match.group(2))
    assert sorted(found) == list(range(16)), stdout
    return found


def rows(path):
    table = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "code":
            table[int(fields[1])] = {key: float(value)
                                     for key, value in zip(fields[2::2], fields[3::2])}
    assert sorted(table) == list(range(16))
    return table


def scalars(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and not fields[0].startswith("#"):
            values[fields[0]] = float(fields[1])
    return values


# Negative delays are clamped to zero, as in the model
def differential_db(row, frequency):
    def path(side):
        delay = max(row[f"tau_{side}"], 0.0)
        return (row[f"a_{side}"] * cmath.exp(-2j * math.pi * frequency * delay)
                / ((1 + 1j * frequency / row[f"fd_{side}"])
                   * (1 + 1j * frequency / row[f"ff_{side}"])))
    return 20 * math.log10(abs(path("p") - path("n")))


def describing_gain(ratio, intervals=2000):
    width = math.pi / 2 / intervals
    total = 0.0
    for index in range(intervals + 1):
        weight = 1 if index in (0, intervals) else (4 if index % 2 else 2)
        theta = index * width
        total += weight * math.tanh(ratio * math.sin(theta)) * math.sin(theta)
    return 4 / (math.pi * ratio) * total * width / 3


def pole_from_drop(drop_db, frequency):
    return frequency / math.sqrt(10 ** (drop_db / 10) - 1)


@pytest.fixture(scope="module")
def flat_run(bench, tmp_path_factory):
    return run_bench(bench, tmp_path_factory.mktemp("flat"), FLAT, "+skip_p1db")


@pytest.fixture(scope="module")
def poles_run(bench, tmp_path_factory):
    return run_bench(bench, tmp_path_factory.mktemp("poles"), POLES, "+freq=3e9", "+skip_p1db")


@pytest.fixture(scope="module")
def unknown_trim_run(bench, tmp_path_factory):
    return run_bench(bench, tmp_path_factory.mktemp("trim_x"), FLAT, "+trim_x", "+skip_p1db")


@pytest.fixture(scope="module")
def typical_run(bench, tmp_path_factory):
    return run_bench(bench, tmp_path_factory.mktemp("typical"), TYPICAL,
                     f"+source_gain={SOURCE_GAIN}", timeout=300)


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
def test_compile_gives_no_warning(bench):
    _, result = bench
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_flat_gain_at_every_code(flat_run):
    found = gains(passed(flat_run))
    for code, gain_db in found.items():
        assert gain_db == pytest.approx(12.00, abs=0.01), f"code {code}"


# Codes 12 to 15 of the flat file have both gains positive.
def test_outputs_in_phase_give_the_difference(flat_run):
    found = gains(passed(flat_run))
    table = rows(FLAT)
    for code in range(12, 16):
        row = table[code]
        assert row["a_p"] > 0 and row["a_n"] > 0
        difference_db = 20 * math.log10(abs(row["a_p"] - row["a_n"]))
        sum_db = 20 * math.log10(row["a_p"] + row["a_n"])
        assert found[code] == pytest.approx(difference_db, abs=0.01)
        assert abs(found[code] - sum_db) > 1.0


def test_drain_and_follower_pole_at_3ghz(poles_run):
    found = gains(passed(poles_run))
    low_frequency_db = 20 * math.log10(4.0)
    for code in range(10):
        drop_db = low_frequency_db - found[code]
        assert drop_db == pytest.approx(3.01, abs=0.01), f"code {code}"
        assert pole_from_drop(drop_db, 3e9) == pytest.approx(3e9, rel=0.01), f"code {code}"


@pytest.mark.parametrize("code, pole", [(10, 1.5e9), (11, 6e9)])
def test_pole_at_half_or_double_fails_the_tolerance(poles_run, code, pole):
    found = gains(passed(poles_run))
    measured = pole_from_drop(20 * math.log10(4.0) - found[code], 3e9)
    assert measured != pytest.approx(3e9, rel=0.01)
    assert measured == pytest.approx(pole, rel=0.01)


# Outputs in phase make the gain depend on the delay difference alone.
def test_delays_and_negative_clamp(poles_run):
    found = gains(passed(poles_run))
    table = rows(POLES)
    for code in range(12, 16):
        assert found[code] == pytest.approx(differential_db(table[code], 3e9), abs=0.01), f"code {code}"

    unclamped = dict(table[14], tau_n=0.0, tau_p=table[14]["tau_p"] - table[14]["tau_n"])
    assert abs(found[14] - differential_db(unclamped, 3e9)) > 1.0


def test_typical_rows_against_equations(typical_run):
    found = gains(passed(typical_run))
    table = rows(TYPICAL)
    assert any(row["tau_n"] < 0 for row in table.values())
    for code, row in table.items():
        assert found[code] == pytest.approx(differential_db(row, 2.45e9), abs=0.01), f"code {code}"


def test_compression_point_of_tanh(typical_run):
    assert 20 * math.log10(describing_gain(TANH_1DB_RATIO)) == pytest.approx(-1.0, abs=1e-3)

    stdout = passed(typical_run)
    points = [float(match.group(1)) for match in map(P1DB_LINE.match, stdout.splitlines())
              if match]
    assert len(points) == 1, stdout

    amplitude = TANH_1DB_RATIO * scalars(TYPICAL)["x_sat_v"]
    expected_dbm = 10 * math.log10((amplitude / SOURCE_GAIN) ** 2 / (8 * 50) / 1e-3)
    assert expected_dbm == pytest.approx(-20.0, abs=0.02)
    assert points[0] == pytest.approx(expected_dbm, abs=0.1)


def test_enable_low_gives_zero(flat_run):
    stdout = passed(flat_run)
    assert "enable low: OUTP and OUTN 0.0 over 2000 samples" in stdout.splitlines()


# The bench checks that two instances on one seed agree sample by sample.
# The run with +trim_x uses the same file and seed, so it must print the
# same variance.
def test_noise_variance_and_seed(flat_run, unknown_trim_run):
    values = scalars(FLAT)
    expected = ((10 ** (values["nf_db"] / 10) - 1) * 4 * BOLTZMANN * T0 * values["rs_ohm"]
                * values["h_in"] ** 2 / (2 * STEP))

    lines = [line for line in passed(flat_run).splitlines() if NOISE_LINE.match(line)]
    assert len(lines) == 1
    variance, printed = map(float, NOISE_LINE.match(lines[0]).groups())
    assert printed == pytest.approx(expected, rel=1e-3)
    assert variance == pytest.approx(expected, rel=0.1)

    assert lines[0] in unknown_trim_run.stdout.splitlines()


# ---------------------------------------------------------------------------
# Unknown pins and bad files
# ---------------------------------------------------------------------------
def test_unknown_trim_gives_nan(unknown_trim_run):
    result = unknown_trim_run
    assert result.returncode != 0
    assert "tb: PASS" not in result.stdout
    assert "tb: output is not finite" in result.stdout
    assert "(OUTP nan, OUTN nan)" in result.stdout


def refused(result, reason):
    assert result.returncode != 0
    assert "gain code" not in result.stdout and "tb: PASS" not in result.stdout
    assert re.search(reason, result.stdout + result.stderr), result.stdout + result.stderr


@pytest.mark.parametrize("name, reason", [
    ("model_absent.par", r"cannot open the parameter file"),
    ("model_missing_row.par", r"code 11 is missing"),
    ("model_duplicate_row.par", r"line \d+: code 5 is given twice"),
    ("model_garbled.par", r"cannot parse value '1\.0Oe\+12' of fd_p"),
    ("model_unknown_name.par", r"unknown name 'h_input'"),
])
def test_bad_file_fails(bench, tmp_path, name, reason):
    refused(run_bench(bench, tmp_path, CASES / name), reason)


CODE_8 = re.compile(r"^code 8 .*$", re.MULTILINE)


def edit_row(text, old, new):
    row = CODE_8.search(text).group(0)
    assert old in row
    return text.replace(row, row.replace(old, new))


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("x_sat_v   0.162", "x_sat_v   1e999"), r"value '1e999' of x_sat_v is not a finite number"),
    (lambda text: text.replace("x_sat_v   0.162", "x_sat_v   nan"), r"cannot parse value 'nan'"),
    (lambda text: text.replace("rs_ohm    50\n", ""), r"rs_ohm is missing"),
    (lambda text: text.replace("h_in      0.466\n", "h_in      0.466\nh_in      0.5\n"),
     r"h_in is given twice"),
    (lambda text: text.replace("x_sat_v   0.162", "x_sat_v   0"), r"x_sat_v 0 is not positive"),
    (lambda text: text.replace("nf_db     4.95", "nf_db     -0.1"), r"nf_db -0.1 is negative"),
    (lambda text: edit_row(text, "fd_p 1.00e+12", "fd_p 0"), r"a pole of code 8 is not positive"),
    (lambda text: edit_row(text, "ff_n 1.00e+12", "ff_n -3e9"), r"a pole of code 8 is not positive"),
    (lambda text: edit_row(text, "tau_n  0.00e+00", "tau_n 1e-10"), r"delay of code 8 is longer"),
    (lambda text: edit_row(text, "  tau_n  0.00e+00", ""), r"code 8 lacks one of"),
    (lambda text: edit_row(text, "a_p  2.3000", "a_p 2.3 a_p 2.3"), r"a_p is given twice in code 8"),
    (lambda text: edit_row(text, "a_p", "gain_p"), r"unknown name 'gain_p' in code 8"),
    (lambda text: edit_row(text, "code 8 ", "code 16"), r"code 16 is out of range"),
], ids=["infinite", "nan", "missing scalar", "scalar twice", "limiter zero", "negative nf",
        "pole zero", "pole negative", "delay too long", "missing key", "key twice",
        "unknown key", "code out of range"])
def test_bad_value_fails(bench, tmp_path, edit, reason):
    params = tmp_path / "model_edited.par"
    params.write_text(edit(FLAT.read_text()))
    refused(run_bench(bench, tmp_path, params), reason)
