#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# crossings.py    shortest block benches at the corner crossings
# -----------------------------------------------------------------------------

import argparse
import csv
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "scripts/crossings.toml"
LIMITS = "signoff/leerx.limits.toml"

# bank, bias and start-up, replica and buffer, TIAs, loop, whole match, noise
BENCHES = ["notch", "startup", "replica", "tia", "loop", "ac", "noise"]


def own_corners(config):
    return tomllib.loads(Path(config).read_text())["corner"]


def bench_rows(limits):
    """Rows of the limits that one of the benches judges, without samples or sweeps."""
    rows = tomllib.loads(Path(limits).read_text())["spec"]
    return [row for row in rows
            if row["figure"].split(".")[0] in BENCHES and not row.get("samples") and "at" not in row]


def status(row, value):
    low, high = row.get("min", -float("inf")), row.get("max", float("inf"))
    return "met" if low <= value <= high else "missed"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def main():
    parser = argparse.ArgumentParser(description="run the block benches at the corner crossings")
    parser.add_argument("--out", default="build/crossings", help="folder of the runs")
    parser.add_argument("--csv", default="results/crossings.csv")
    parser.add_argument("--jobs", default="2", help="simulations at once")
    args = parser.parse_args()

    corners = own_corners(CONFIG)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corner["name"] for corner in corners),
               "--samples", "0", "-j", args.jobs, "--out", args.out]
    run = subprocess.run(command, capture_output=True, text=True)
    log = Path(args.out).with_suffix(".log")
    log.write_text(run.stdout + run.stderr)
    values_file = Path(args.out) / "spec" / "values.csv"
    if not values_file.is_file():
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        print(f"signoff wrote no {values_file}", file=sys.stderr)
        return 1

    # row name and corner to value
    values = {}
    with values_file.open() as handle:
        for line in csv.DictReader(handle):
            values[(line["row"], line["where"])] = (float(line["value"]), line["unit"], line["netlist"])

    rows = bench_rows(LIMITS)
    names = {row["name"] for row in rows}

    # Every run's summary is kept, the failed ones too. signoff sim also runs
    # a row's own at settings (nf_full_ff_hot) at every corner given; those
    # runs and rows judge no crossing, so they are left out.
    summaries = []
    for line in run.stdout.splitlines():
        label = line.split(":")[0].split(" ")
        if label[0] in BENCHES and len(label) == 2:
            summaries.append(line)
        elif line.startswith("row ") and line[4:].split(",")[0] in names:
            summaries.append(line)
        elif line.startswith("Not a sign-off"):
            summaries.append(line)
    with Path(args.csv).open("w", newline="") as handle:
        handle.write(f"# Written by make crossings (python3 scripts/crossings.py), which ran:\n")
        handle.write(f"#   {shlex.join(command)}\n")
        handle.write("# Each corner below crosses the locked corners' process, supply, temperature\n")
        handle.write("# or passives. 'tt only' rows bind at the typical corner and are shown here\n")
        handle.write("# for reference. Every block runs from its extraction, and the netlist\n")
        handle.write("# column says 'schematic' because the configuration is of kind models.\n")
        handle.write("# Runs and rows of a row's own at settings are left out. The summary of\n")
        handle.write("# every other run follows, failed runs too:\n")
        for line in summaries:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "process", "vdd", "temp", "res", "cap", "row", "figure", "value", "unit",
                         "limit", "binding", "status", "netlist"])
        for corner in corners:
            for row in rows:
                binding = "tt only" if row.get("corners") == ["tt"] else "yes"
                found = values.get((row["name"], corner["name"]))
                value, unit, netlist = found if found else ("", row.get("unit", ""), "")
                writer.writerow([corner["name"], corner["process"], corner["vdd"], corner["temp"],
                                 corner.get("res", "typical"), corner.get("cap", "typical"), row["name"],
                                 row["figure"], value, unit, limit_text(row), binding,
                                 status(row, value) if found else "not measured", netlist])
    print(f"wrote {args.csv} from {len(values)} values; runs in {args.out}, log in {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
