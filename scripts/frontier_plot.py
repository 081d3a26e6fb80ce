#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# frontier_plot.py    rejection against least loop margin
# -----------------------------------------------------------------------------

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model_sweep_plot import finish, made_by, number, read_table  # noqa: E402

COLUMNS = ["corner", "ga_scale", "rser_scale", "ro_scale", "gin_scale", "loopoff", "ga_held",
           "rejection_db", "least_pm_deg", "status", "on_frontier"]
REJECTION_DB = 7.0
MARGIN_DEG = 45.0
TRUTH = {"true": True, "1": True, "yes": True, "false": False, "0": False, "no": False}


def main():
    parser = argparse.ArgumentParser(description="plot results/rejection_frontier.csv")
    parser.add_argument("csv")
    parser.add_argument("png")
    args = parser.parse_args()

    comments, rows = read_table(args.csv, COLUMNS)
    footnote = made_by(comments, args.csv)
    points, failed = {}, 0
    for index, row in enumerate(rows, start=2):
        frontier = TRUTH.get((row["on_frontier"] or "").strip().lower())
        if frontier is None:
            raise ValueError(f"{args.csv} line {index}: on_frontier '{row['on_frontier']}' is not true or false")
        rejection = number(row["rejection_db"], f"line {index} rejection_db")
        margin = number(row["least_pm_deg"], f"line {index} least_pm_deg")
        if row["status"] != "ok" or not (math.isfinite(rejection) and math.isfinite(margin)):
            failed += 1
            continue
        points.setdefault(row["corner"], []).append((margin, rejection, frontier))

    # points and frontier
    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for order, (corner, found) in enumerate(points.items()):
        colour = colours[order % len(colours)]
        others = [(margin, rejection) for margin, rejection, frontier in found if not frontier]
        best = sorted((margin, rejection) for margin, rejection, frontier in found if frontier)
        if others:
            axis.plot(*zip(*others), "o", color=colour, markersize=4, markerfacecolor="none", alpha=0.7)
        if best:
            axis.plot(*zip(*best), "o-", color=colour, markersize=5, linewidth=1.2, label=f"{corner} frontier")
        elif others:
            axis.plot([], [], "o", color=colour, markerfacecolor="none", label=corner)

    # limits of the specification
    axis.axhline(REJECTION_DB, color="0.3", linestyle="--", linewidth=0.9)
    axis.axvline(MARGIN_DEG, color="0.3", linestyle="--", linewidth=0.9)
    axis.annotate(f"{REJECTION_DB:g} dB", (1, REJECTION_DB), xycoords=("axes fraction", "data"),
                  xytext=(-4, 3), textcoords="offset points", ha="right", fontsize=7, color="0.3")
    axis.annotate(f"{MARGIN_DEG:g} deg", (MARGIN_DEG, 1), xycoords=("data", "axes fraction"),
                  xytext=(3, -10), textcoords="offset points", fontsize=7, color="0.3")

    axis.set_xlabel("least loop phase margin (deg)", fontsize=9)
    axis.set_ylabel("rejection, loop on against off (dB)", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.grid(True, linewidth=0.4, alpha=0.6)
    if points:
        axis.legend(fontsize=7, loc="best")

    finish(figure, footnote, failed, args.png, 0.04)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
