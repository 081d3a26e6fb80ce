#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# frontier_plot.py    rejection against least loop margin, worst corner
# -----------------------------------------------------------------------------

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model_sweep_plot import finish, made_by, number, read_table  # noqa: E402

SETTING = ["study", "ga_mode", "ga_scale", "rser_scale", "ro_scale", "gin_scale", "cg_pole_scale", "loopoff"]
COLUMNS = ["corner", *SETTING, "rejection_db", "least_pm_deg", "status", "on_frontier"]
STUDIES = ("grid", "forward_lag")
MODES   = ("as_built", "held", "within_10_percent")
REJECTION_DB = 7.0
MARGINS_DEG  = (45.0, 48.0)
TRUTH = {"true": True, "1": True, "yes": True, "false": False, "0": False, "no": False}

# grid points by g a mode
GRID_STYLE = {
    "as_built": {"marker": "o", "color": "C0", "label": "g a as built (counts)"},
    "held":     {"marker": "s", "color": "C3", "label": "g a held at tt (does not count)"},
}
POLE_COLOURS = {1.0: "C0", 1.5: "C2", 2.0: "C1"}
BASE_MARKERS = ("o", "^")


def worst_corner(rows, path):
    """{setting: (margin, rejection, on_frontier)} at the worst corner of the settings good at every corner,
    and the number of failed rows."""
    corners = sorted({row["corner"] for row in rows})
    found, failed = {}, 0
    for index, row in enumerate(rows, start=2):
        if row["study"] not in STUDIES or row["ga_mode"] not in MODES:
            raise ValueError(f"{path} line {index}: study '{row['study']}' or ga_mode '{row['ga_mode']}' is unknown")
        frontier = TRUTH.get((row["on_frontier"] or "").strip().lower())
        if frontier is None:
            raise ValueError(f"{path} line {index}: on_frontier '{row['on_frontier']}' is not true or false")
        rejection = number(row["rejection_db"], f"line {index} rejection_db")
        margin = number(row["least_pm_deg"], f"line {index} least_pm_deg")
        good = row["status"] == "ok" and math.isfinite(rejection) and math.isfinite(margin)
        failed += not good
        key = tuple(row[column] for column in SETTING)
        found.setdefault(key, {})[row["corner"]] = (margin, rejection, frontier) if good else None
    points = {}
    for key, each in found.items():
        if set(each) == set(corners) and all(each.values()):
            points[key] = (min(item[0] for item in each.values()), min(item[1] for item in each.values()),
                           all(item[2] for item in each.values()))
    return corners, points, failed


def best(points, mode, margin):
    """The best (margin, rejection) of the grid with at least margin, loop-off state as built."""
    chosen = [(rejection, found) for key, (found, rejection, _) in points.items()
              if key[0] == "grid" and key[1] == mode and key[7] == "built" and found >= margin]
    return max(chosen, default=None)


def grid_panel(axis, points):
    for mode, style in GRID_STYLE.items():
        found = [(margin, rejection, frontier) for key, (margin, rejection, frontier) in points.items()
                 if key[0] == "grid" and key[1] == mode and key[7] == "built"]
        if not found:
            continue
        axis.plot([item[0] for item in found], [item[1] for item in found], style["marker"], color=style["color"],
                  markersize=3.5, markerfacecolor="none", alpha=0.5)
        line = sorted((margin, rejection) for margin, rejection, frontier in found if frontier)
        if line:
            axis.plot(*zip(*line), style["marker"] + "-", color=style["color"], markersize=4, linewidth=1.2,
                      label=style["label"])

    # best as-built points, one label where both margins pick the same setting
    labels = {}
    for margin in MARGINS_DEG:
        found = best(points, "as_built", margin)
        if found:
            labels.setdefault(found, []).append(f"{margin:g}")
    # labels stacked downwards, so that two close points stay readable
    for order, ((rejection, at), margins) in enumerate(sorted(labels.items(), reverse=True)):
        axis.plot([at], [rejection], "*", color="k", markersize=9, zorder=5)
        axis.annotate(f"best as built with {' and '.join(margins)} deg: {rejection:.2f} dB", (at, rejection),
                      xytext=(12, 6 - 12 * order), textcoords="offset points", fontsize=7)
    axis.set_title("Knob grid, loop-off state as built", fontsize=9)


def lag_panel(axis, points):
    bases = sorted({key[3:6] for key in points if key[0] == "forward_lag"}, key=lambda base: [float(x) for x in base])
    for mode, style in (("as_built", "-"), ("within_10_percent", ":")):
        for order, base in enumerate(bases):
            for poles, colour in POLE_COLOURS.items():
                line = sorted((margin, rejection) for key, (margin, rejection, _) in points.items()
                              if key[0] == "forward_lag" and key[1] == mode and key[3:6] == base
                              and float(key[6]) == poles)
                if not line:
                    continue
                knobs = "/".join(f"{float(x):g}" for x in base)
                spread = "as built" if mode == "as_built" else "within 10 %"
                axis.plot(*zip(*line), BASE_MARKERS[order % len(BASE_MARKERS)] + style, color=colour, markersize=3.5,
                          linewidth=1.0, label=f"poles x{poles:g}, g a {spread}, Rser/Ro/gin {knobs}")
    axis.set_title("Forward lag: CG poles moved up at equal g a", fontsize=9)


def main():
    parser = argparse.ArgumentParser(description="plot results/rejection_frontier.csv")
    parser.add_argument("csv")
    parser.add_argument("png")
    args = parser.parse_args()

    comments, rows = read_table(args.csv, COLUMNS)
    footnote = made_by(comments, args.csv)
    corners, points, failed = worst_corner(rows, args.csv)
    if not points:
        raise ValueError(f"{args.csv} holds no setting that ran at every corner")

    figure, axes = plt.subplots(1, 2, figsize=(10, 4.8), dpi=100, sharey=True)
    grid_panel(axes[0], points)
    lag_panel(axes[1], points)

    # limits of the specification and the margin kept for the blocks still to draw
    for axis in axes:
        axis.axhline(REJECTION_DB, color="0.3", linestyle="--", linewidth=0.9)
        axis.annotate(f"{REJECTION_DB:g} dB", (1, REJECTION_DB), xycoords=("axes fraction", "data"),
                      xytext=(-4, 3), textcoords="offset points", ha="right", fontsize=7, color="0.3")
        for margin, style in zip(MARGINS_DEG, ("--", "-.")):
            axis.axvline(margin, color="0.3", linestyle=style, linewidth=0.9)
            axis.annotate(f"{margin:g} deg", (margin, 1), xycoords=("data", "axes fraction"),
                          xytext=(3, -10 - 9 * MARGINS_DEG.index(margin)), textcoords="offset points",
                          fontsize=7, color="0.3")
        axis.set_xlabel(f"least loop phase margin, worst of {', '.join(corners)} (deg)", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.4, alpha=0.6)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(fontsize=6, loc="best")
    axes[0].set_ylabel("rejection at the worst corner, loop on against off (dB)", fontsize=8)
    figure.suptitle("Rejection frontier on the fitted Verilog-A model", fontsize=10)

    finish(figure, footnote + " Figures from the fitted Verilog-A model.", failed, args.png, 0.05)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
