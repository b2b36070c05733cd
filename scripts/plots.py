#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py    Generates the doc/plot_*.png sign-off plots
# ---------------------------------------------------------------------------

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator
import numpy as np

ROOT          = Path(__file__).resolve().parent.parent
LIMITS        = ROOT / "signoff" / "gumbal.limits.toml"
RUNS          = ROOT / "build" / "signoff" / "gumbal" / "spec"
OUT           = ROOT / "doc"

SWEEP_POINTS  = 85
SWEEP_START   = 0.4e9
SWEEP_STOP    = 2.5e9
AC_COLUMNS    = ["frequency", "gain", "s11"]
NOISE_COLUMNS = ["frequency", "nf"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLES       = 30
ALL_CODES     = list(range(16))
EXTRACTED     = "* gumbal_core, extracted by the project"

SIZE_IN       = (6.4, 4.0)
DPI           = 100
MAX_BYTES     = 100_000
CAPTION       = ("From signoff run signoff/gumbal.toml with gumbal_core extracted "
                 "(gumbal_bias and gumbal_sf schematic)")

TABLE_LINE    = re.compile(r"^code\s+(\d+): imbalance (\S+) dB, phase error (\S+) deg$")
FIGURE_LINE   = re.compile(r"^(\w+) = (\S+)$")
TRIM_FIGURES  = {"code", "imbalance_db", "phase_error_deg", "imbalance_untrimmed_db",
                 "step_max_db"}
SAMPLE_WHERE  = re.compile(r"^(\w+) sample (\d+)$")


class PlotError(Exception):
    pass


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def read_text(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------------------
# Limits and corners
# ---------------------------------------------------------------------------
def read_limits():
    try:
        config = tomllib.loads(read_text(LIMITS))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{LIMITS}: {error}")

    rows = {row.get("name"): row for row in config.get("spec", [])}
    wanted = {
        "gain":      ("gain", "min"),
        "nf_0g9":    ("nf_0g9", "max"),
        "nf_2g45":   ("nf_2g45", "max"),
        "s11":       ("s11", "max"),
        "imbalance": ("imbalance", "max"),
    }
    limits = {}
    for key, (name, bound) in wanted.items():
        if name not in rows or bound not in rows[name]:
            raise PlotError(f"{LIMITS} has no {bound} for row {name}")
        limits[key] = float(rows[name][bound])

    corners = [corner.get("name") for corner in config.get("corner", [])]
    if not corners or not all(corners):
        raise PlotError(f"{LIMITS} lists no named corners")
    return limits, corners


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
def check_netlist(folder):
    cells = folder / "cells.spice"
    lines = read_text(cells).splitlines()
    if EXTRACTED not in lines:
        raise PlotError(f"{cells} does not hold the extracted gumbal_core")
    others = [line for line in lines if "extracted" in line and line != EXTRACTED]
    if others:
        raise PlotError(f"{cells} has another extracted cell: {others[0]!r}")


def read_sweep(path, columns):
    lines = read_text(path).splitlines()
    header = lines[0].split() if lines else []
    if header != columns:
        raise PlotError(f"{path}: header is {' '.join(header)!r}, "
                        f"expected {' '.join(columns)!r}")

    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{path} line {line_number}"
        fields = line.split()
        if len(fields) != len(columns):
            raise PlotError(f"{where}: {len(fields)} columns, expected {len(columns)}")
        rows.append([parse_number(field, where) for field in fields])
    sweep = np.array(rows).reshape(-1, len(columns))

    if len(sweep) != SWEEP_POINTS:
        raise PlotError(f"{path}: {len(sweep)} points, expected {SWEEP_POINTS}")
    frequency = sweep[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequencies do not rise")
    if not (math.isclose(frequency[0], SWEEP_START, rel_tol=1e-6)
            and math.isclose(frequency[-1], SWEEP_STOP, rel_tol=1e-6)):
        raise PlotError(f"{path}: sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return {name: sweep[:, index] for index, name in enumerate(columns)}


def read_trim(path):
    table = {}
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        where = f"{path} line {line_number}"
        if not line:
            continue
        row = TABLE_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if row:
            code = int(row.group(1))
            if code in table:
                raise PlotError(f"{where}: code {code} appears twice")
            table[code] = (parse_number(row.group(2), where), parse_number(row.group(3), where))
        elif figure and figure.group(1) in TRIM_FIGURES:
            name = figure.group(1)
            if name in figures:
                raise PlotError(f"{where}: {name} appears twice")
            figures[name] = parse_number(figure.group(2), where)
        else:
            raise PlotError(f"{where}: cannot parse {line!r}")

    if sorted(table) != ALL_CODES:
        raise PlotError(f"{path}: codes {sorted(table)}, expected 0 to 15")
    missing = TRIM_FIGURES - set(figures)
    if missing:
        raise PlotError(f"{path} lacks {', '.join(sorted(missing))}")
    chosen = figures["code"]
    if chosen not in ALL_CODES:
        raise PlotError(f"{path}: chosen code {chosen:g} is not a trim code")
    chosen = int(chosen)
    if abs(table[chosen][0] - figures["imbalance_db"]) > 1e-4:
        raise PlotError(f"{path}: imbalance_db does not match the table at code {chosen}")

    codes = np.array(ALL_CODES)
    imbalance = np.array([table[code][0] for code in ALL_CODES])
    return {"code": codes, "imbalance": imbalance, "chosen": chosen}


def read_samples(path):
    text = read_text(path)
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise PlotError(f"{path}: header is {','.join(header or [])!r}, "
                        f"expected {','.join(VALUES_HEADER)!r}")

    samples = {}
    for fields in reader:
        where = f"{path} line {reader.line_num}"
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{where}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, place, value, unit, _ = fields
        if row != "imbalance_mc":
            continue
        match = SAMPLE_WHERE.match(place)
        if not match:
            raise PlotError(f"{where}: imbalance_mc at {place!r}, expected 'tt sample N'")
        if match.group(1) != "tt":
            continue
        if unit != "dB":
            raise PlotError(f"{where}: unit {unit!r}, expected 'dB'")
        sample = int(match.group(2))
        if sample in samples:
            raise PlotError(f"{where}: tt sample {sample} appears twice")
        samples[sample] = parse_number(value, where)

    if sorted(samples) != list(range(1, SAMPLES + 1)):
        raise PlotError(f"{path}: {len(samples)} imbalance_mc samples, "
                        f"expected samples 1 to {SAMPLES}")
    return np.array([samples[sample] for sample in sorted(samples)])


def read_runs(runs, corners):
    data = {"ac": {}, "noise": {}, "trim": {}}
    for corner in corners:
        for bench in data:
            folder = runs / bench / corner
            if not folder.is_dir():
                raise PlotError(f"corner {corner} has no {bench} run ({folder} is missing)")
            check_netlist(folder)
        data["ac"][corner] = read_sweep(runs / "ac" / corner / "ac_sweep.txt", AC_COLUMNS)
        data["noise"][corner] = read_sweep(runs / "noise" / corner / "noise_sweep.txt",
                                           NOISE_COLUMNS)
        data["trim"][corner] = read_trim(runs / "trim" / corner / "command.log")
    data["samples"] = read_samples(runs / "values.csv")
    return data


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def new_figure(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=11)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    figure.text(0.5, 0.01, CAPTION, ha="center", va="bottom", fontsize=7, color="#555555")
    return figure, axes


def finish(figure, axes):
    axes.legend(fontsize=7, loc="best")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    return buffer.getvalue()


def sweep_plot(sweeps, name, title, ylabel):
    figure, axes = new_figure(title, "Frequency (GHz)", ylabel)
    for corner, sweep in sweeps.items():
        axes.plot(sweep["frequency"] / 1e9, sweep[name], linewidth=1.2, label=corner)
    return figure, axes


def plot_gain(data, limits):
    figure, axes = sweep_plot(data["ac"], "gain", "Differential gain at code 8", "Gain (dB)")
    axes.axhline(limits["gain"], color="black", linestyle="--", linewidth=1,
                 label=f"limit {limits['gain']:.1f} dB")
    return finish(figure, axes)


def plot_nf(data, limits):
    figure, axes = sweep_plot(data["noise"], "nf", "Noise figure at code 8", "NF (dB)")
    points = ((0.9, limits["nf_0g9"]), (2.45, limits["nf_2g45"]))
    axes.plot([frequency for frequency, _ in points], [limit for _, limit in points],
              linestyle="none", marker="v", markersize=8, color="black", label="limits")
    for frequency, limit in points:
        axes.annotate(f"{limit:.1f} dB at {frequency:g} GHz", (frequency, limit),
                      textcoords="offset points", xytext=(-8, 0), ha="right",
                      va="center", fontsize=7)
    axes.margins(y=0.1)
    return finish(figure, axes)


def plot_s11(data, limits):
    figure, axes = sweep_plot(data["ac"], "s11", "Input reflection at code 8", "S11 (dB)")
    axes.axhline(limits["s11"], color="black", linestyle="--", linewidth=1,
                 label=f"limit {limits['s11']:.1f} dB")
    return finish(figure, axes)


def plot_trim(data, limits):
    figure, axes = new_figure("Output imbalance at 2.45 GHz against trim code",
                              "Trim code", "Imbalance (dB)")
    for corner, trim in data["trim"].items():
        line, = axes.plot(trim["code"], trim["imbalance"], marker="o", markersize=3,
                          linewidth=1.2, label=f"{corner}, code {trim['chosen']}")
        chosen = trim["chosen"]
        axes.plot(chosen, trim["imbalance"][chosen], linestyle="none", marker="o",
                  markersize=10, markerfacecolor="none", markeredgewidth=1.5,
                  color=line.get_color())
    axes.axhline(limits["imbalance"], color="black", linestyle="--", linewidth=1,
                 label=f"limit {limits['imbalance']:.1f} dB at the chosen code")
    axes.set_xticks(ALL_CODES)
    return finish(figure, axes)


def plot_mismatch(data, limits):
    samples = data["samples"]
    figure, axes = new_figure(f"Imbalance after trim, {len(samples)} mismatch samples at tt",
                              "Imbalance (dB)", "Samples")
    axes.hist(samples, bins=10, color="#4363d8", edgecolor="white",
              label=f"worst {samples.max():.4f} dB, limit {limits['imbalance']:.1f} dB")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    return finish(figure, axes)


PLOTS = [
    ("plot_gain.png", plot_gain),
    ("plot_nf.png", plot_nf),
    ("plot_s11.png", plot_s11),
    ("plot_trim.png", plot_trim),
    ("plot_mismatch.png", plot_mismatch),
]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def arguments():
    parser = argparse.ArgumentParser(description="Sign-off plots of the Gumbal LNA")
    parser.add_argument("--runs", default=str(RUNS),
                        help="spec folder of the run (default build/signoff/gumbal/spec)")
    parser.add_argument("--corners",
                        help="only these corners, with commas between them, for trying")
    parser.add_argument("--out", default=str(OUT), help="folder for the PNGs (default doc)")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        limits, corners = read_limits()
        if options.corners:
            chosen = options.corners.split(",")
            unknown = [corner for corner in chosen if corner not in corners]
            if unknown:
                raise PlotError(f"unknown corners {','.join(unknown)} "
                                f"(the corners are {','.join(corners)})")
            corners = chosen
            print(f"note: corners {','.join(corners)} only, which is not a full set",
                  file=sys.stderr)

        data = read_runs(Path(options.runs), corners)

        # Every plot is drawn and sized before any is written, so that a
        # failure leaves the previous set in place.
        images = {}
        for name, plot in PLOTS:
            image = plot(data, limits)
            if len(image) >= MAX_BYTES:
                raise PlotError(f"{name} would take {len(image)} bytes, "
                                f"more than {MAX_BYTES}")
            images[name] = image
    except PlotError as problem:
        print(f"plots failed: {problem}", file=sys.stderr)
        return 1

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, image in images.items():
        (out / name).write_bytes(image)
        print(f"wrote {out / name}, {len(image)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
