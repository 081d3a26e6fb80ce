#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet_plots.py    datasheet curves from the curve runs
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leerx.measure import RawError, db, noise_figure_db, plot_named, read_raw, s11  # noqa: E402
from scripts.datasheet_table import cells_kind  # noqa: E402

CONFIG = "scripts/datasheet.toml"
NOTCH_CORNERS = ["tt", "ss_hot", "ff_cold"]
RANGES = {"full": "full range", "lowpower": "low power"}
LOOP = {"on": "-", "off": "--"}
COLOURS = {"full": "tab:blue", "lowpower": "tab:orange",
           "tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}

# The two ranges nearly coincide, so the full range is drawn wider beneath.
WIDTHS = {"full": 2.0, "lowpower": 1.0}

WIDTH_IN, HEIGHT_IN, DPI = 7.0, 4.5, 100
SIZE_LIMIT = 80_000


class RunError(RuntimeError):
    """A curve run that is missing, incomplete or not the netlist it claims."""


# =============================================================================
# Runs
# =============================================================================

def run_folder(runs, bench, corner):
    folder = Path(runs) / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"{folder} is missing; run make datasheet-curves first")
    return folder


def netlist_kind(folder):
    """How the run's cells were simulated, from its cells.spice."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise RunError(f"{cells} is missing, so the run's netlist is unknown")
    kind = cells_kind(cells.read_text())
    if kind is None:
        raise RunError(f"{cells} names no cell, so the run's netlist is unknown")
    return kind


def command(bench, corners):
    return f"signoff sim {CONFIG} {bench} --corner {','.join(corners)}"


def printed(folder, pattern):
    """Figures that a deck printed as 'name = number', by name."""
    log = folder / "run.log"
    if not log.is_file():
        raise RunError(f"{log} is missing")
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(rf"^({pattern})\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise RunError(f"{log}: '{line}' holds no number") from None
    return values


# =============================================================================
# Figure frame
# =============================================================================

def new_figure():
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.2)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def band(axes):
    axes.axvspan(902, 928, color="0.9", zorder=0, label="902 to 928 MHz")


def save(figure, path, footnote):
    figure.text(0.01, 0.015, footnote, fontsize=7, color="0.35", ha="left", va="bottom", wrap=True)
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > SIZE_LIMIT:
        raise RunError(f"{path} is {size} bytes, above {SIZE_LIMIT}")
    print(f"wrote {path} ({size} bytes)")


# =============================================================================
# AC curves
# =============================================================================

def ac_runs(runs):
    folder = run_folder(runs, "curves_ac", "tt")
    curves = {}
    for label in RANGES:
        for state in LOOP:
            plot = plot_named(read_raw(folder / f"curves_{label}_{state}.raw"), "AC")
            incident = plot["v(emf)"] / 2
            curves[label, state] = {
                "mhz": plot.scale.real / 1e6,
                "s11": db(s11(plot["v(rfin)"], plot["v(emf)"])),
                "gain": db((plot["v(outp)"] - plot["v(outn)"]) / incident),
                "input": db(plot["v(rfin)"] / incident),
            }
    footnote = (f"Run: {command('curves_ac', ['tt'])} (make datasheet-curves), {netlist_kind(folder)}, "
                f"bank code of least |S11| at 915 MHz")
    return curves, footnote


def plot_ac(curves, key, ylabel, title, limit=None, legend="best"):
    figure, axes = new_figure()
    band(axes)
    for (label, state), curve in curves.items():
        axes.plot(curve["mhz"], curve[key], LOOP[state], color=COLOURS[label], linewidth=WIDTHS[label],
                  label=f"{RANGES[label]}, loop {state}")
    if limit is not None:
        axes.hlines(limit[0], 902, 928, colors="k", linewidth=1.5, label=limit[1])
    axes.set_xlim(600, 1300)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc=legend)
    return figure, axes


def plot_input(curves, footnote, path):
    """Input voltage with the rejection at 1015 MHz marked between the loop states."""
    figure, axes = plot_ac(curves, "input", "|v(rfin)| over incident (dB)", "Input voltage at tt, loop on and off",
                           legend="lower right")
    axes.set_ylim(-13, 2)
    on, off = curves["full", "on"], curves["full", "off"]
    index = int(np.argmin(np.abs(on["mhz"] - 1015)))
    if abs(on["mhz"][index] - 1015) > 1e-6 or abs(off["mhz"][index] - 1015) > 1e-6:
        raise RunError("the ac curves hold no point at 1015 MHz")
    low, high = float(on["input"][index]), float(off["input"][index])
    axes.annotate("", xy=(1015, low), xytext=(1015, high), arrowprops={"arrowstyle": "<->", "color": "0.2"})
    axes.text(1022, (low + high) / 2, f"{high - low:.1f} dB at 1015 MHz\n(full range)", fontsize=8, va="center")
    save(figure, path, footnote)


# =============================================================================
# Noise
# =============================================================================

def plot_noise(runs, path):
    folder = run_folder(runs, "curves_noise", "tt")
    figure, axes = new_figure()
    band(axes)
    for label in RANGES:
        for state in LOOP:
            plot = plot_named(read_raw(folder / f"curves_noise_{label}_{state}.raw"), "Noise Spectral")
            axes.plot(plot.scale.real / 1e6, noise_figure_db(plot["inoise_spectrum"]), LOOP[state],
                      color=COLOURS[label], linewidth=1.2, label=f"{RANGES[label]}, loop {state}")
    axes.hlines(5.5, 902, 928, colors="tab:blue", linewidth=2.0, alpha=0.5, label="limit, full range")
    axes.hlines(7.5, 902, 928, colors="tab:orange", linewidth=2.0, alpha=0.5, label="limit, low power")
    axes.set_xlim(850, 980)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("NF (dB), source at 290 K")
    axes.set_title("Noise figure at tt", fontsize=10)
    axes.legend(fontsize=8, loc="upper left", ncol=2)
    footnote = (f"Run: {command('curves_noise', ['tt'])} (make datasheet-curves), {netlist_kind(folder)}, "
                f".noise to the differential output")
    save(figure, path, footnote)


# =============================================================================
# Notch centre
# =============================================================================

def plot_notch(runs, path):
    figure, axes = new_figure()
    axes.axhspan(902, 928, color="0.9", zorder=0, label="902 to 928 MHz")
    kinds = set()
    for corner in NOTCH_CORNERS:
        folder = run_folder(runs, "curves_notch", corner)
        kinds.add(netlist_kind(folder))
        values = printed(folder, r"centre_mhz_\d+")
        codes = list(range(16))
        missing = [code for code in codes if f"centre_mhz_{code}" not in values]
        if missing:
            raise RunError(f"{folder}: no centre printed for codes {missing}")
        centres = np.array([values[f"centre_mhz_{code}"] for code in codes])
        # A failed measure keeps its last value, which shows as a flat step.
        if not np.all(np.diff(centres) < 0):
            raise RunError(f"{folder}: the centres do not fall with every code: {centres}")
        axes.plot(codes, centres, "o-", color=COLOURS[corner], markersize=3.5, linewidth=1.2, label=corner)
    axes.axhline(940, color="k", linewidth=0.8, linestyle="--")
    axes.axhline(860, color="k", linewidth=0.8, linestyle="--")
    axes.text(15, 943, "code 0 at least 940 MHz", fontsize=8, ha="right")
    axes.text(0, 850, "code 15 at most 860 MHz", fontsize=8, ha="left", va="top")
    axes.set_xticks(range(16))
    axes.set_xlabel("bank code")
    axes.set_ylabel("notch centre (MHz)")
    axes.set_title("Notch centre against bank code", fontsize=10)
    axes.legend(fontsize=8, loc="upper right", bbox_to_anchor=(1.0, 0.9))
    if len(kinds) != 1:
        raise RunError(f"the notch runs used different netlists: {kinds}")
    footnote = (f"Run: {command('curves_notch', NOTCH_CORNERS)} (make datasheet-curves), "
                f"bank and coil only, {kinds.pop()}")
    save(figure, path, footnote)


# =============================================================================
# Blocker sweep
# =============================================================================

def plot_blocker(csv_path, path):
    csv_path = Path(csv_path)
    if not csv_path.is_file():
        raise RunError(f"{csv_path} is missing")
    lines = csv_path.read_text().splitlines()
    header = lines[0] if lines else ""
    if "schematic" in header:
        kind = "schematic"
    elif "extracted" in header:
        kind = "core extracted"
    else:
        raise RunError(f"{csv_path}: the first line does not say which netlist ran")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    sweeps = {}
    for row in rows:
        match = re.fullmatch(r"(\w+) emf_blocker=([0-9.eE+-]+)", row.get("where", ""))
        if row.get("row") != "blocker" or not match:
            raise RunError(f"{csv_path}: unexpected line {row}")
        emf = float(match[2])
        level_dbm = 10 * math.log10(emf ** 2 / (8 * 50.0) / 1e-3)
        sweeps.setdefault(match[1], []).append((level_dbm, float(row["value"])))
    if not sweeps:
        raise RunError(f"{csv_path} holds no blocker value")

    figure, axes = new_figure()
    for corner, points in sweeps.items():
        points.sort()
        axes.plot(*zip(*points), "o-", color=COLOURS.get(corner, "k"), markersize=4, linewidth=1.2, label=corner)
    axes.axhline(1.0, color="k", linewidth=0.8, linestyle="--", label="limit, 1 dB")
    axes.axvline(-12, color="0.4", linewidth=0.8, linestyle=":")
    axes.text(-11.9, 0.9, "-12 dBm", fontsize=8, color="0.3", va="top")
    axes.set_xlabel("blocker at 1015 MHz, available power (dBm)")
    axes.set_ylabel("gain loss of a -40 dBm 915 MHz tone (dB)")
    axes.set_title("Gain loss under a 1015 MHz blocker, full range", fontsize=10)
    axes.set_ylim(0, 1.1)
    axes.legend(fontsize=8, loc="upper left")
    footnote = f"Run: make blocker-sweep, signoff sim of the blocker bench ({csv_path.as_posix()}), {kind}"
    save(figure, path, footnote)


# =============================================================================
# Main
# =============================================================================

def main():
    parser = argparse.ArgumentParser(description="draw the datasheet curves from the curve runs")
    parser.add_argument("--runs", default="build/datasheet", help="folder of the curve runs")
    parser.add_argument("--blocker", default="results/blocker_sweep.csv")
    parser.add_argument("--doc", default="doc", help="folder for the PNG files")
    args = parser.parse_args()
    doc = Path(args.doc)

    try:
        curves, footnote = ac_runs(args.runs)
        figure, _ = plot_ac(curves, "s11", "S11 (dB)", "Input match at tt", limit=(-9, "limit, -9 dB"),
                            legend="lower right")
        save(figure, doc / "datasheet_s11.png", footnote)
        figure, _ = plot_ac(curves, "gain", "gain (dB)", "Gain from the incident voltage to the differential output at tt",
                            limit=(12, "limit at 915 MHz, 12 dB"), legend="upper right")
        save(figure, doc / "datasheet_gain.png", footnote)
        plot_input(curves, footnote, doc / "datasheet_input.png")
        plot_noise(args.runs, doc / "datasheet_nf.png")
        plot_notch(args.runs, doc / "datasheet_notch.png")
        plot_blocker(args.blocker, doc / "datasheet_blocker.png")
    except (RunError, RawError, KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
