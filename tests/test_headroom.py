# ---------------------------------------------------------------------------
# test_headroom.py    Probe copies of the headroom bench
# ---------------------------------------------------------------------------

import re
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
