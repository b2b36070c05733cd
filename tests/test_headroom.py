# ---------------------------------------------------------------------------
# test_headroom.py    Tests of the headroom bench
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
BENCH  = ROOT / "benches" / "headroom.sp"
CORE   = ROOT / "lna" / "gumbal_core.spice"
PROBES = {"XPcg": "XMcg", "XPcgc": "XMcgc", "XPsink": "XMsink", "XPcs": "XMcs", "XPcas": "XMcas"}
SIZES  = ("w", "l", "nf", "ad", "as", "pd", "ps")


def instances(path):
    # Join continuation lines, then map each instance name to its parameters.
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        parameters = dict(re.findall(r"(\w+)=(\S+)", line))
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        found[words[0]] = (model, {key: parameters.get(key) for key in SIZES})
    return found


def test_probe_sizes_follow_the_core():
    bench = instances(BENCH)
    core = instances(CORE)
    for probe, device in PROBES.items():
        assert probe in bench, f"{probe} missing from the headroom bench"
        assert device in core, f"{device} missing from gumbal_core"
        assert bench[probe] == core[device], f"{probe} differs from {device}"


def test_every_probe_is_read():
    text = BENCH.read_text().lower()
    for probe in PROBES:
        assert f"@m.{probe.lower()}.msky130_fd_pr__nfet_01v8[vdsat]" in text


def test_a_changed_size_is_caught(tmp_path):
    changed = tmp_path / "gumbal_core.spice"
    changed.write_text(CORE.read_text().replace("w=320 l=0.15 nf=64", "w=300 l=0.15 nf=60"))
    bench = instances(BENCH)
    core = instances(changed)
    with pytest.raises(AssertionError):
        assert bench["XPcs"] == core["XMcs"]


# ---------------------------------------------------------------------------
# Bench runs at typical on the real circuit
# ---------------------------------------------------------------------------
KIT        = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
MODELS     = ["continuous/parameters_fet_tt", "continuous/parameters_res_nom",
              "continuous/parameters_cap_nom", "continuous/models_global",
              "continuous/models_fet", "continuous/models_resistors",
              "continuous/models_capacitors", "corners/tt", "corners/tt/specialized_cells",
              "rescap/res_typical__cap_typical", "rescap/res_typical__cap_typical__lin"]
SPICEINIT  = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
MARGIN     = re.compile(r"^margin (\d+) (m_\w+) (\S+) V$")
FIGURE     = re.compile(r"^(margin_min_mv|margin_cg_pfet_mv|margin_cs_cascode_mv|i_cs_spread_pct) = (\S+)$")
CURRENT    = re.compile(r"^i_cs_code_ma (\d+) (\S+)$")
CODES      = (8, 0, 15)


def run_bench(folder, deck_text, bias_text=None):
    folder.mkdir(parents=True, exist_ok=True)
    header = ["* typical corner", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
              ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for model in MODELS:
        path = KIT / f"{model}.spice"
        assert path.is_file(), f"kit file {path} not found"
        header.append(f".include {path}")
    header += [".temp 27", ".param vdd=1.8"]
    lna = folder / "lna"
    lna.mkdir(exist_ok=True)
    for cell in ("gumbal_core", "gumbal_bias", "gumbal_sf", "gumbal_lna"):
        text = (ROOT / "lna" / f"{cell}.spice").read_text()
        if cell == "gumbal_bias" and bias_text is not None:
            text = bias_text
        (lna / f"{cell}.spice").write_text(text)
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "benches" / "fixture.spice").write_text((ROOT / "benches" / "fixture.spice").read_text())
    title, body = deck_text.split("\n", 1)
    (folder / "run.sp").write_text(title + "\n" + "\n".join(header) + "\n" + body)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600, stdin=subprocess.DEVNULL)
    return result.stdout + result.stderr


def matches(output, pattern):
    found = {}
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def margins(output):
    found = {}
    for line in output.splitlines():
        match = MARGIN.match(line.strip())
        if match:
            found[(int(match.group(1)), match.group(2))] = float(match.group(3))
    return found


def currents(output):
    return {int(code): value for code, value in matches(output, CURRENT).items()}


def figures(output):
    return matches(output, FIGURE)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("typical"), BENCH.read_text())


def test_smallest_margin_is_reported(typical):
    assert "error" not in typical.lower(), typical[-2000:]
    printed = margins(typical)
    pfet = {key: printed.pop(key) for key in list(printed) if key[1] == "m_xmcgp"}
    found = figures(typical)
    assert sorted({code for code, _ in printed}) == sorted(CODES)
    assert len(printed) == 31 * len(CODES)
    assert found["margin_min_mv"] == pytest.approx(1e3 * min(printed.values()), abs=1e-3)
    assert found["margin_cg_pfet_mv"] == pytest.approx(1e3 * min(pfet.values()), abs=1e-3)
    cascode = [value for (code, name), value in printed.items() if name == "m_xpcas"]
    assert len(cascode) == len(CODES)
    assert found["margin_cs_cascode_mv"] == pytest.approx(1e3 * min(cascode), abs=1e-3)


# The CS replica copies the trim, so the end codes move the CS source and
# gate but hardly the current, and the spread is read from all three codes.
def test_end_codes_move_the_cs_source(typical):
    printed = margins(typical)
    assert printed[(0, "m_xpcs")] < printed[(8, "m_xpcs")] < printed[(15, "m_xpcs")]
    current = currents(typical)
    assert sorted(current) == sorted(CODES)
    spread = 100 * (max(current.values()) / min(current.values()) - 1)
    assert figures(typical)["i_cs_spread_pct"] == pytest.approx(spread, abs=1e-3)


def test_reversed_order_gives_the_same_worst(tmp_path, typical):
    text = BENCH.read_text()
    start = text.index("foreach name ")
    stop = text.index("\n    let value", start)
    names = text[start + len("foreach name "):stop].replace("\n+ ", " ").split()
    reversed_text = text[:start] + "foreach name " + " ".join(reversed(names)) + text[stop:]
    output = run_bench(tmp_path, reversed_text)
    assert figures(output)["margin_min_mv"] == pytest.approx(figures(typical)["margin_min_mv"], abs=1e-3)
    worst = [line for line in output.splitlines() if line.startswith("smallest margin at")]
    expected = [line for line in typical.splitlines() if line.startswith("smallest margin at")]
    assert worst == expected


def test_missing_device_is_an_error(tmp_path):
    bias = (ROOT / "lna" / "gumbal_bias.spice").read_text()
    start = bias.index("XMcsc ")
    stop = bias.index("\n", bias.index("\n", start) + 1)
    output = run_bench(tmp_path, BENCH.read_text(), bias_text=bias[:start] + bias[stop + 1:])
    assert "error" in output.lower()
