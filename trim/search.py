#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# search.py    Trim code search for the CS degeneration
# ---------------------------------------------------------------------------

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT         = Path(__file__).resolve().parent.parent
TOP          = ROOT / "lna" / "gumbal_lna.spice"
FIXTURE      = ROOT / "benches" / "fixture.spice"
FREQUENCY    = 2.45e9
CENTRE_CODE  = 8
ALL_CODES    = tuple(range(16))
TIMEOUT_S    = 600
DECK_NAME    = "trim_search.spice"
LOG_NAME     = "trim_search.log"
ERR_NAME     = "trim_search.err"
GAIN_NAMES   = ("gain_p_re", "gain_p_im", "gain_n_re", "gain_n_im")

# ngspice reads .spiceinit from its working folder, and signoff places none in
# SIGNOFF_DIR, so the run writes its own. numdgt sets the digits of the gains.
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

DECK = """\
Gumbal trim search
.include {header}
.include {netlist}
.include {top}
.include {fixture}

Vsup   VDD    0      {{vdd}}
Ven    ENABLE 0      {{vdd}}
Ren    ENABLE EN     1k
Vrf    PORT   0      dc 0 ac 1
Rsrc   PORT   SOURCE 50

.control
set num_threads=1
let supply = @Vsup[dc]

* The loop uses alter only, so the mismatch drawn at parse time holds for
* every code. The fixture starts the trim sources at code 8, and each pass
* sets all four of them. A failed analysis leaves the previous plot current,
* which the script catches from the plot name on each row.
foreach code {codes}
  let level = $code
  let bit3 = floor(level/8)
  let bit2 = floor(level/4) - 2*floor(level/8)
  let bit1 = floor(level/2) - 2*floor(level/4)
  let bit0 = level - 2*floor(level/2)
  alter Vtrim3 dc = bit3*supply
  alter Vtrim2 dc = bit2*supply
  alter Vtrim1 dc = bit1*supply
  alter Vtrim0 dc = bit0*supply

  ac lin 1 {frequency} {frequency}

  let gain_p = v(OUTP)/v(RFIN)
  let gain_n = v(OUTN)/v(RFIN)
  let gain_p_re = real(gain_p)
  let gain_p_im = imag(gain_p)
  let gain_n_re = real(gain_n)
  let gain_n_im = imag(gain_n)
  echo "trim_row $code $curplot $curplotname"
  print gain_p_re gain_p_im gain_n_re gain_n_im
end
.endc

.end
"""

ROW_LINE    = re.compile(r"^trim_row\s+(\d+)\s+(\S+)\s+(.+?)\s*$")
GAIN_LINE   = re.compile(r"^(gain_[pn]_(?:re|im))\s*=\s*(\S+)\s*$")
AC_PLOT     = re.compile(r"^ac\d+$")
ERROR_LINE  = re.compile(
    r"\berror\b|\babort|\bfatal\b|operating point failed|doAnalyses|"
    r"no such vector|not available|could not|can't|cannot|unknown|"
    r"interrupted|singular",
    re.IGNORECASE,
)


class SearchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def write_deck(folder, header, netlist, top, codes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    deck = DECK.format(
        header=header,
        netlist=netlist,
        top=top,
        fixture=FIXTURE,
        codes=" ".join(str(code) for code in codes),
        frequency=f"{FREQUENCY:.6g}",
    )
    path = folder / DECK_NAME
    path.write_text(deck)
    return path


def run_ngspice(folder, deck, timeout):
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SearchError(f"ngspice did not finish within {timeout} s")
    except OSError as error:
        raise SearchError(f"ngspice could not be started ({error})")

    (folder / LOG_NAME).write_text(result.stdout)
    (folder / ERR_NAME).write_text(result.stderr)
    return result.returncode, result.stdout, result.stderr


# ---------------------------------------------------------------------------
# Output checks
# ---------------------------------------------------------------------------
def first_error(text):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def parse_rows(stdout):
    rows = []
    for number, line in enumerate(stdout.splitlines(), 1):
        line = line.strip()
        if line.startswith("trim_row"):
            match = ROW_LINE.match(line)
            if not match:
                raise SearchError(f"cannot parse ngspice line {number}: {line!r}")
            rows.append({
                "code": int(match.group(1)),
                "plot": match.group(2),
                "kind": match.group(3),
                "gains": {},
            })
        elif line.startswith("gain_"):
            match = GAIN_LINE.match(line)
            if not match or not rows:
                raise SearchError(f"cannot parse ngspice line {number}: {line!r}")
            name, text = match.groups()
            gains = rows[-1]["gains"]
            if name in gains:
                raise SearchError(f"{name} printed twice for code {rows[-1]['code']}")
            try:
                gains[name] = float(text)
            except ValueError:
                raise SearchError(f"cannot parse ngspice line {number}: {line!r}")
    return rows


def check_rows(rows, codes):
    seen = set()
    for step, code in enumerate(codes):
        if step >= len(rows):
            raise SearchError(f"no result for code {code} (step {step + 1} of {len(codes)})")
        row = rows[step]
        where = f"code {code} (step {step + 1})"
        if row["code"] != code:
            raise SearchError(f"{where} came back as code {row['code']}")
        if not AC_PLOT.match(row["plot"]) or row["kind"] != "AC Analysis":
            raise SearchError(f"{where} has no AC plot (current plot {row['plot']})")
        if row["plot"] in seen:
            raise SearchError(f"{where} made no new AC plot ({row['plot']} again), so its analysis failed")
        seen.add(row["plot"])
        missing = [name for name in GAIN_NAMES if name not in row["gains"]]
        if missing:
            raise SearchError(f"{where} lacks {', '.join(missing)}")
        if not all(math.isfinite(value) for value in row["gains"].values()):
            raise SearchError(f"{where} has a gain that is not finite")
    if len(rows) > len(codes):
        raise SearchError(f"{len(rows)} results for {len(codes)} codes")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(row):
    gain_p, gain_n = output_gains(row)
    phase_error = 180 - abs(math.degrees(cmath.phase(gain_p / gain_n)))
    return abs(signed_imbalance(row)), phase_error


def output_gains(row):
    gains = row["gains"]
    gain_p = complex(gains["gain_p_re"], gains["gain_p_im"])
    gain_n = complex(gains["gain_n_re"], gains["gain_n_im"])
    if gain_p == 0 or gain_n == 0:
        raise SearchError(f"code {row['code']} has a zero output gain")
    return gain_p, gain_n


# OUTP over OUTN in dB, with its sign, so that a step across the balance
# point counts in full
def signed_imbalance(row):
    gain_p, gain_n = output_gains(row)
    return 20 * math.log10(abs(gain_p / gain_n))


# Largest change of the signed imbalance between neighbouring codes, or None
# unless every code was run once
def largest_step(results):
    by_code = {code: signed for code, _, _, signed in results}
    if sorted(code for code, *_ in results) != list(ALL_CODES):
        return None
    return max(abs(by_code[code + 1] - by_code[code]) for code in ALL_CODES[:-1])


# Ties are judged at 1e-6 dB and 1e-6 deg, then broken towards the centre code
# and then towards the lower code.
def choose(results):
    def rank(result):
        code, imbalance, phase_error = result[:3]
        return (round(imbalance, 6), round(phase_error, 6), abs(code - CENTRE_CODE), code)
    return min(results, key=rank)


def search(header, netlist, top, folder, codes, timeout):
    for label, path in (("header", header), ("netlist", netlist), ("top level", top),
                        ("fixture", FIXTURE)):
        if not path.is_file():
            raise SearchError(f"{label} file {path} not found")

    deck = write_deck(folder, header, netlist, top, codes)
    status, stdout, stderr = run_ngspice(folder, deck, timeout)
    return judge(status, stdout, stderr, codes)


def judge(status, stdout, stderr, codes):
    error = first_error(stderr) or first_error(stdout)
    try:
        rows = parse_rows(stdout)
        check_rows(rows, codes)
    except SearchError as problem:
        if error:
            raise SearchError(f"{problem} (ngspice: {error})")
        raise
    if error:
        raise SearchError(f"ngspice reported: {error}")
    if status != 0:
        raise SearchError(f"ngspice exited with status {status}")

    return [(row["code"], *figures(row), signed_imbalance(row)) for row in rows]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def code_list(text):
    try:
        codes = [int(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of codes: {text}")
    if not codes or any(code not in ALL_CODES for code in codes):
        raise argparse.ArgumentTypeError(f"codes must lie in 0..15: {text}")
    return codes


def arguments():
    parser = argparse.ArgumentParser(description="Trim code search for the Gumbal LNA")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--top", default=str(TOP))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", type=code_list, default=list(ALL_CODES))
    parser.add_argument("--timeout", type=int, default=TIMEOUT_S)
    options = parser.parse_args()

    for name in ("header", "netlist", "dir"):
        if not getattr(options, name):
            parser.error(f"--{name} is needed when SIGNOFF_{name.upper()} is not set")
    if CENTRE_CODE not in options.codes:
        parser.error(f"the codes must include the centre code {CENTRE_CODE}")
    if options.timeout <= 0:
        parser.error("the timeout must be positive")
    return options


def main():
    options = arguments()
    header = Path(options.header).resolve()
    netlist = Path(options.netlist).resolve()
    top = Path(options.top).resolve()
    folder = Path(options.dir).resolve()

    try:
        results = search(header, netlist, top, folder, options.codes, options.timeout)
    except SearchError as problem:
        print(f"trim search failed: {problem}", file=sys.stderr)
        return 1

    for code, imbalance, phase_error, _ in results:
        print(f"code {code:2d}: imbalance {imbalance:.6f} dB, phase error {phase_error:.6f} deg")

    best = choose(results)
    centre = next(result for result in results if result[0] == CENTRE_CODE)
    print(f"code = {best[0]}")
    print(f"imbalance_db = {best[1]:.4f}")
    print(f"phase_error_deg = {best[2]:.4f}")
    print(f"imbalance_untrimmed_db = {centre[1]:.4f}")
    step = largest_step(results)
    if step is not None:
        print(f"step_max_db = {step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
