#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_sweep_plot.py    B1dB and IIP3 against offset, model and closed form
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["corner", "kind", "side", "offset_mhz", "model_dbm", "closed_form_dbm", "status"]
KINDS = {"b1db": "B1dB (dBm)", "iip3": "IIP3 (dBm)"}
SIDES = {"above": 1, "below": -1}


def read_table(path, columns):
    """Comment lines and rows of a results CSV, whose header must hold the given columns."""
    comments, body = [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            comments.append(line.lstrip("#").strip())
        elif line.strip():
            body.append(line)
    reader = csv.DictReader(body)
    missing = [column for column in columns if column not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    rows = list(reader)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return comments, rows


def made_by(comments, path):
    """The comment that names the run behind a CSV."""
    named = [comment for comment in comments if comment.lower().startswith("written by")]
    if not named:
        raise ValueError(f"{path} names no run in its comments (a line '# Written by ...')")
    return named[0]


def number(text, what):
    if text is None or text.strip() == "":
        return math.nan
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{what}: '{text}' is not a number") from None


def main():
    parser = argparse.ArgumentParser(description="plot results/model_sweep.csv")
    parser.add_argument("csv")
    parser.add_argument("png")
    args = parser.parse_args()

    comments, rows = read_table(args.csv, COLUMNS)
    footnote = made_by(comments, args.csv)
    points, failed = {}, 0
    for index, row in enumerate(rows, start=2):
        if row["kind"] not in KINDS or row["side"] not in SIDES:
            raise ValueError(f"{args.csv} line {index}: kind '{row['kind']}' or side '{row['side']}' is unknown")
        offset = SIDES[row["side"]] * number(row["offset_mhz"], f"line {index} offset_mhz")
        model = number(row["model_dbm"], f"line {index} model_dbm")
        closed = number(row["closed_form_dbm"], f"line {index} closed_form_dbm")
        if row["status"] != "ok" or not math.isfinite(model):
            failed += 1
            model = math.nan
        points.setdefault((row["kind"], row["corner"]), []).append((offset, model, closed))

    # panels
    figure, axes = plt.subplots(1, 2, figsize=(7, 4.5), dpi=100, sharex=True)
    corners = list(dict.fromkeys(corner for _, corner in points))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, (kind, label) in zip(axes, KINDS.items()):
        for order, corner in enumerate(corners):
            found = sorted(points.get((kind, corner), []))
            if not found:
                continue
            offsets, model, closed = zip(*found)
            colour = colours[order % len(colours)]
            axis.plot(offsets, model, "o-", color=colour, markersize=3, linewidth=1.2, label=f"{corner} model")
            axis.plot(offsets, closed, "--", color=colour, linewidth=1.0, label=f"{corner} closed form")
        axis.set_title(label, fontsize=10)
        axis.set_xlabel("offset from 915 MHz (MHz)", fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.4, alpha=0.6)
    axes[0].legend(fontsize=7, loc="best")

    finish(figure, footnote, failed, args.png, 0.05)
    return 0


def finish(figure, footnote, failed, path, bottom):
    """Footnote with the run and the failed points left out, then the PNG."""
    note = footnote.rstrip(".") + "."
    if failed:
        note += f" {failed} failed {'point' if failed == 1 else 'points'} not drawn."
    figure.text(0.01, 0.01, note, fontsize=6, color="0.3", wrap=True)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path, dpi=100)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
