#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet_table.py    datasheet table of every specification row
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["leerx", "leerx_core", "leerx_bank", "leerx_replica", "leerx_bias", "leerx_buffer", "leerx_macro"]
DEFAULT_RUNS = [f"build/signoff/{name}/spec/values.csv" for name in CONFIGS]
PENDING = "signoff/pending"
OUT = "doc/datasheet_table.rst"

# Figures of these benches come from the Verilog-A model, not from a netlist.
MODEL_BENCHES = {"model"}
# Each cell of a run opens with a comment line naming it, followed by how it
# was extracted where it comes from its layout.
CELL_MARK = re.compile(r"(?m)^\* (leerx_\w+)(?:, (.+))?$")
HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(RuntimeError):
    """An input that is missing, garbled or at odds with the configuration."""


# =============================================================================
# Inputs
# =============================================================================

def config_rows(path, seen=None):
    """Every [[spec]] row of a configuration and the files it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise TableError(f"{path} includes itself")
    seen.add(path.resolve())
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += config_rows(ROOT / include, seen)
    return rows + data.get("spec", [])


def read_values(path):
    """Values by row name, each a list of (where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}: header {header} is not {HEADER}")
        values = {}
        for number, line in enumerate(reader, 2):
            if len(line) != len(HEADER):
                raise TableError(f"{path}:{number}: {len(line)} fields in '{','.join(line)}'")
            row, where, value, unit, _ = line
            try:
                value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: '{value}' is no number") from None
            if not math.isfinite(value) or not where:
                raise TableError(f"{path}:{number}: '{','.join(line)}' holds no finite value at a corner")
            values.setdefault(row, []).append((where, value, unit))
    return values


def read_pending(path):
    """Key and reason of every line of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise TableError(f"{path}: '{key}' has no reason")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] == "spec" and fnmatchcase(config, parts[0]):
            if len(parts) == 2 or fnmatchcase(row, parts[2]):
                return reason
    return None


# =============================================================================
# Rows
# =============================================================================

def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


def source(run_folder, row, where):
    """'extracted' where the run of the worst value simulated every cell from its layout."""
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    # signoff names a run folder after its corner, samples and --at values,
    # with spaces and equals signs as underscores (ss_cold_vdd_1.89)
    cells = run_folder / bench / re.sub(r"[ =]", "_", where) / "cells.spice"
    if not cells.is_file():
        raise TableError(f"{cells} is missing, so the netlist of row {row['name']} is unknown")
    kind = cells_kind(cells.read_text())
    if kind is None:
        raise TableError(f"{cells} names no cell, so the netlist of row {row['name']} is unknown")
    return kind


def cells_kind(text):
    """'extracted', 'partly extracted' or 'schematic' for the cells.spice of a run, None where it names no cell."""
    marks = CELL_MARK.findall(text)
    if not marks:
        return None
    drawn = [name for name, netlist in marks if netlist.startswith("extracted by Magic")]
    if len(drawn) == len(marks):
        return "extracted"
    return "partly extracted" if drawn else "schematic"


def number(value):
    digits = max(0, 2 - math.floor(math.log10(abs(value)))) if value else 2
    return f"{value:.{digits}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    raise TableError(f"row {row['name']} has no limit")


def judge(config, run_folder, row, values, pending):
    found = values.get(row["name"], [])
    for where, _, unit in found:
        if unit != row.get("unit", ""):
            raise TableError(f"row {row['name']} at {where} is in '{unit}', the limits say '{row.get('unit')}'")
    reason = pending_reason(pending, config, row["name"])
    about = row.get("about", "")
    if row.get("samples"):
        about += f" ({row['samples']} samples)"

    if found:
        where, value, _ = min(found, key=lambda item: margin(row, item[1]))
        met = all(margin(row, item[1]) >= 0 for item in found)
        worst, at, kind = number(value), where.replace(" sample", ", sample"), source(run_folder, row, where)
    else:
        met, worst, at = None, "not run", ""
        kind = "model" if row["figure"].split(".")[0] in MODEL_BENCHES else ""

    verdict = "not run" if met is None else ("met" if met else "unmet")
    if row.get("stretch"):
        status = f"stretch, {verdict}"
    elif reason is not None:
        status = f"pending, {verdict}"
    else:
        status = "unmet" if met is None else verdict
    return {"name": row["name"], "about": about, "limit": limit_text(row), "worst": worst, "at": at,
            "source": kind, "status": status, "reason": reason}


# =============================================================================
# RST
# =============================================================================

def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return out


def write_table(path, command, runs, judged):
    lines = [
        ".. ---------------------------------------------------------------------------",
        ".. datasheet_table.rst    generated table of the specification rows",
        ".. ---------------------------------------------------------------------------",
        f".. Generated by make datasheet, which ran: {command}",
        ".. Edit the generator or rerun it, never this file. Values files:",
        *[f"..   {run}" for run in runs],
        "",
    ]
    table = [[f"``{item['name']}``", item["about"], item["limit"], item["worst"], item["at"], item["source"],
              item["status"]] for item in judged]
    lines += list_table(["Row", "Description", "Limit", "Worst", "At", "Source", "Status"], table,
                        [12, 34, 11, 8, 9, 9, 9])

    held = [item for item in judged if item["reason"] is not None]
    if held:
        lines += ["", "The pending rows stand open in the sign-off with these reasons.", ""]
        lines += list_table(["Row", "Reason"], [[f"``{item['name']}``", item["reason"]] for item in held], [15, 85])
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet table from sign-off values files")
    parser.add_argument("values", nargs="*", default=DEFAULT_RUNS,
                        help="spec/values.csv of each run, under build/signoff/NAME or another --out folder")
    parser.add_argument("--config", action="append", default=[],
                        help="configuration of each values file, in the same order (default signoff/NAME.toml)")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    if args.config and len(args.config) != len(args.values):
        parser.error("give one --config for each values file, or none")

    command = shlex.join(["python3", "scripts/datasheet_table.py", *(argv if argv is not None else sys.argv[1:])])
    try:
        pending = read_pending(args.pending)
        judged, names = [], set()
        for index, values_path in enumerate(args.values):
            values_path = Path(values_path)
            spec_folder = values_path.parent
            config = spec_folder.parent.name
            config_path = Path(args.config[index]) if args.config else ROOT / "signoff" / f"{config}.toml"
            values = read_values(values_path)
            rows = config_rows(config_path)
            unknown = sorted(set(values) - {row["name"] for row in rows})
            if unknown:
                raise TableError(f"{values_path} holds rows that {config_path} lacks: {', '.join(unknown)}")
            for row in rows:
                if row["name"] in names:
                    raise TableError(f"row {row['name']} stands in more than one configuration")
                names.add(row["name"])
                judged.append(judge(config_path.stem, spec_folder, row, values, pending))
        write_table(args.out, command, args.values, judged)
    except (TableError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: {len(judged)} rows, "
          f"{sum(item['worst'] == 'not run' for item in judged)} not run, "
          f"{sum(item['status'].startswith('pending') for item in judged)} pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
