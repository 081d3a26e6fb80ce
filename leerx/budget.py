# -----------------------------------------------------------------------------
# budget.py    loop gain by segments and the factors of g a
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from leerx.measure import (RawError, ac_plot, ac_point, check_phase_frequencies, phase_margins, print_figures,
                           read_raw, tian_loop_gain)

RANGES = ("full", "lowpower")
SEGMENTS = ("forward", "buffer", "branch", "node", "voltage", "break")
FACTORS = ("g", "zt", "gm", "a", "ga")
LOOP_FACTORS = ("g", "a", "ga")
SPOTS = (("at_915mhz", 915e6), ("at_1015mhz", 1015e6))

# The budget repeats the loop bench's sources on its grid, so the two least
# margins agree to well under a degree.
MARGIN_AGREEMENT_DEG = 2.0

# The CG TIA's second-order fit spans the loop's crossings and the band.
# Above about 3 GHz further poles add lag that a two-pole section cannot hold.
FIT_LOW = 10e6
FIT_HIGH = 3e9

EXTRACTED_CORE = "* leerx_core, extracted by Magic"


# =============================================================================
# Loop segments
# =============================================================================

def _finite(name, values):
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{name} holds a value that is not finite")
    return values


def _points(plot, names, hz):
    return [complex(ac_point(plot, name, hz)) for name in names]


def _degrees(value):
    return math.degrees(math.atan2(value.imag, value.real))


def loop_segments(voltage, current):
    """Loop gain and its segments over frequency from the two injections at bufin.

    The four segments multiply to the voltage-injection ratio -v(outn)/v(bufin),
    and the break factor takes that ratio to Tian's loop gain.
    """
    frequency = voltage.scale.real
    if len(frequency) != len(current.scale) or not np.allclose(frequency, current.scale.real):
        raise RawError("the two injections ran on different frequencies")
    rfin, tka, bout = voltage["v(rfin)"], voltage["v(tka)"], voltage["v(xdut.bout)"]
    bufin, outn = voltage["v(bufin)"], voltage["v(outn)"]
    loop = tian_loop_gain(bufin, outn, current["i(vt)"])
    parts = {
        "forward": -outn / rfin,
        "buffer": bout / bufin,
        "branch": tka / bout,
        "node": rfin / tka,
        "voltage": -outn / bufin,
    }
    parts["break"] = loop / parts["voltage"]
    parts["loop"] = loop
    for name, values in parts.items():
        _finite(name, values)
    return frequency, parts


def at_frequency(frequency, values, hz):
    """A complex response at one frequency, its log-magnitude and phase interpolated in log frequency."""
    frequency = np.asarray(frequency).real
    order = np.argsort(frequency)
    frequency, values = frequency[order], np.asarray(values)[order]
    if not frequency[0] * (1 - 1e-9) <= hz <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{hz:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    level = np.log(np.abs(values))
    phase = np.unwrap(np.angle(values))
    where = math.log(hz)
    scale = np.log(frequency)
    return complex(np.exp(np.interp(where, scale, level) + 1j * np.interp(where, scale, phase)))


def budget_points(frequency, loop):
    """(name, frequency) of every unity crossing of |T|, or of its peak where it has none, then the band spots."""
    crossings = phase_margins(frequency, loop)
    if crossings:
        points = [(f"crossing_{index + 1}", hz) for index, (hz, _) in enumerate(crossings)]
    else:
        points = [("peak", float(np.asarray(frequency).real[np.argmax(np.abs(loop))]))]
    return points + list(SPOTS)


def _segment_row(point, source, frequency, parts, hz, margin):
    loop = at_frequency(frequency, parts["loop"], hz)
    row = {"point": point, "source": source, "frequency_mhz": hz / 1e6, "t_mag": abs(loop), "t_deg": _degrees(loop),
           "margin_deg": margin}
    for name in SEGMENTS:
        value = at_frequency(frequency, parts[name], hz)
        row[f"{name}_mag"] = abs(value)
        row[f"{name}_deg"] = _degrees(value)
    return row


def budget_rows(folder, label):
    """One row for each point of one range: the loop gain, its margin at a crossing, and each segment."""
    frequency, parts = loop_segments(ac_plot(folder, f"budget_{label}_v.raw"), ac_plot(folder, f"budget_{label}_i.raw"))
    rows = []
    for point, hz in budget_points(frequency, parts["loop"]):
        loop = at_frequency(frequency, parts["loop"], hz)
        margin = 180 - abs(_degrees(loop)) if point.startswith("crossing") else None
        rows.append(_segment_row(point, 0, frequency, parts, hz, margin))
    return rows


def source_segments(folder, label="full"):
    """Frequency and segments of every source, the matched one as source 0.

    The deck lists in budget_LABEL_phases.raw the frequencies at which it set
    the reflection phases, one for each unity crossing of the matched source
    or its peak where it has none. Sources 1 + 8 c to 8 + 8 c belong to
    frequency c, as in the loop bench.
    """
    folder = Path(folder)
    phases = read_raw(folder / f"budget_{label}_phases.raw")[-1]
    frequencies = np.sort(np.atleast_1d(phases["phase_list"].real))
    sources = {0: loop_segments(ac_plot(folder, f"budget_{label}_v.raw"), ac_plot(folder, f"budget_{label}_i.raw"))}
    matched = phase_margins(sources[0][0], sources[0][1]["loop"])
    check_phase_frequencies(f"budget_{label}", matched, frequencies)

    for source in range(1, 1 + 8 * len(frequencies)):
        sources[source] = loop_segments(ac_plot(folder, f"budget_{label}_{source}_v.raw"),
                                        ac_plot(folder, f"budget_{label}_{source}_i.raw"))
    return sources


def least_margin(sources):
    """(source, frequency, margin) at the least margin over every unity crossing of every source.

    sources maps each source's number to its frequency and its parts, of
    which only the loop gain is read. Of equal margins the lower source wins.
    """
    least = None
    for source in sorted(sources):
        frequency, parts = sources[source]
        for hz, margin in phase_margins(frequency, parts["loop"]):
            if least is None or margin < least[2]:
                least = (source, hz, margin)
    if least is None:
        raise RawError("no source crosses unity, so no crossing sets a least margin")
    return least


def least_margin_rows(folder, label="full"):
    """Segments of the source and crossing of least margin, then of the matched source at that frequency."""
    sources = source_segments(folder, label)
    source, hz, margin = least_margin(sources)
    return [_segment_row("least_margin", source, *sources[source], hz, margin),
            _segment_row("least_margin_matched", 0, *sources[0], hz, None)]


def closed_loop_factors(folder, label, hz=915e6):
    """g, a and g a of the closed loop, as the reject bench reads g a (-v(bout)/v(rfin))."""
    plot = ac_plot(folder, f"budget_{label}_closed.raw")
    rfin, outn, bout = _points(plot, ["v(rfin)", "v(outn)", "v(xdut.bout)"], hz)
    values = {"g": -outn / rfin, "a": bout / outn, "ga": -bout / rfin}
    for name, value in values.items():
        _finite(f"closed-loop {name}", [value])
    return values


# =============================================================================
# CG TIA and the factors of g a
# =============================================================================

def second_order_fit(frequency, impedance, low=FIT_LOW, high=FIT_HIGH, rounds=20):
    """Z0 / (1 + s/(w0 Q) + (s/w0)^2) fitted by least relative error between low and high.

    Returns Z0, f0, Q and the largest relative error of the fit over that span.
    """
    frequency = np.asarray(frequency).real
    impedance = _finite("transimpedance", impedance)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 6:
        raise ValueError(f"fewer than six points lie between {low:g} and {high:g} Hz")
    s = 1j * frequency[band] / high
    z = impedance[band]

    # Sanathanan-Koerner rounds on Z D = Z0, in a frequency scaled to the span
    denominator = np.ones_like(z)
    for _ in range(rounds):
        weight = 1 / np.abs(z * denominator)
        columns = np.stack([np.ones_like(z), -z * s, -z * s**2], axis=1) * weight[:, None]
        target = z * weight
        solution = np.linalg.lstsq(np.concatenate([columns.real, columns.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        dc, first, second = solution
        denominator = 1 + first * s + second * s**2
    if not (dc > 0 and first > 0 and second > 0):
        raise ValueError(f"the transimpedance fits no stable low-pass section (Z0 {dc:.4g}, "
                         f"a1 {first:.4g}, a2 {second:.4g})")
    error = float(np.max(np.abs(dc / denominator / z - 1)))
    return {"z0_ohm": float(dc), "f0_mhz": high / math.sqrt(second) / 1e6,
            "q": math.sqrt(second) / first, "fit_error_pct": 100 * error}


def ga_factors(folder):
    """The CG TIA's fitted poles and, at each spot, g, Zt, Gm = g/Zt, a and g a.

    Zt is -v(outn) for 1 A into the CG TIA's input with its loop closed, so
    that Zt and Gm are positive where the stage has no lag.
    """
    sweep = ac_plot(folder, "budget_tia_zt.raw")
    out = second_order_fit(sweep.scale, -sweep["v(outn)"])
    points, path = ac_plot(folder, "budget_tia_zt_points.raw"), ac_plot(folder, "budget_tia_path.raw")
    for spot, hz in SPOTS:
        (outn_injected,) = _points(points, ["v(outn)"], hz)
        rfin, outn, bout = _points(path, ["v(rfin)", "v(outn)", "v(bout)"], hz)
        values = {"g": -outn / rfin, "zt": -outn_injected, "a": bout / outn}
        values["gm"] = values["g"] / values["zt"]
        values["ga"] = values["g"] * values["a"]
        for name in FACTORS:
            _finite(name, [values[name]])
            out[f"{name}_{spot}"] = values[name]
    return out


# =============================================================================
# Bench figures
# =============================================================================

def post_budget(folder):
    out = {}
    for label in RANGES:
        rows = budget_rows(folder, label) + (least_margin_rows(folder, label) if label == "full" else [])
        for row in rows:
            point = row["point"]
            if not point.startswith("at_"):
                out[f"{point}_{label}_mhz"] = row["frequency_mhz"]
            if point == "least_margin":
                out[f"{point}_{label}_source"] = row["source"]
            out[f"t_{point}_{label}_mag"] = row["t_mag"]
            out[f"t_{point}_{label}_deg"] = row["t_deg"]
            if row["margin_deg"] is not None:
                out[f"pm_{point}_{label}_deg"] = row["margin_deg"]
            for name in SEGMENTS:
                out[f"{name}_{point}_{label}_mag"] = row[f"{name}_mag"]
                out[f"{name}_{point}_{label}_deg"] = row[f"{name}_deg"]
        for name, value in closed_loop_factors(folder, label).items():
            out[f"{name}_loop_{label}_mag"] = abs(value)
            out[f"{name}_loop_{label}_deg"] = _degrees(value)
    return out


FACTOR_SCALE = {"gm": 1e3}
FACTOR_UNIT = {"g": "mag", "zt": "ohm", "gm": "ms", "a": "mag", "ga": "mag"}


def post_tia(folder):
    factors = ga_factors(folder)
    out = {f"tia_{name}": factors[name] for name in ("z0_ohm", "f0_mhz", "q", "fit_error_pct")}
    for spot, _ in SPOTS:
        for name in FACTORS:
            value = factors[f"{name}_{spot}"]
            out[f"{name}_{spot}_{FACTOR_UNIT[name]}"] = abs(value) * FACTOR_SCALE.get(name, 1.0)
            out[f"{name}_{spot}_deg"] = _degrees(value)
    return out


# =============================================================================
# Gathered tables
# =============================================================================

LOOP_COLUMNS = (["corner", "vdd", "temp_c", "range", "bank_code", "point", "source", "frequency_mhz", "t_mag",
                 "t_deg", "margin_deg", "loop_bench_margin_deg"]
                + [f"{name}_{part}" for name in SEGMENTS for part in ("mag", "deg")] + ["run"])

FACTOR_COLUMNS = (["corner", "vdd", "temp_c", "tia_z0_ohm", "tia_f0_mhz", "tia_q", "tia_fit_error_pct"]
                  + [f"{name}_{spot}_{part}" for spot, _ in SPOTS for name in FACTORS
                     for part in (FACTOR_UNIT[name], "deg", "ratio")]
                  + [f"{name}_loop_at_915mhz_{part}" for name in LOOP_FACTORS for part in ("mag", "deg", "ratio")]
                  + ["run"])

LOOP_NOTES = [
    "Loop gain of leerx by segments, both injections of Tian's probe at bufin (benches/budget.sp).",
    "forward = -v(outn)/v(rfin), buffer = v(bout)/v(bufin), branch = v(tka)/v(bout) and node = v(rfin)/v(tka),",
    "all with the voltage injected. Their product is the voltage ratio -v(outn)/v(bufin), and break = T/voltage",
    "closes it to Tian's loop gain T. margin_deg = 180 - |t_deg| at a unity crossing.",
    "Source 0 is the matched 50 ohm port, whose rows give each unity crossing and the spots at 915 and 1015 MHz.",
    "In the full range the deck also runs the loop bench's mismatched sources, numbered as there: 150 ohm at the",
    "end of an ideal 50 ohm line, eight line delays for each crossing of source 0 (or its peak where it has none).",
    "least_margin is the crossing of least margin over every source and crossing, and least_margin_matched is",
    "source 0 at the same frequency. loop_bench_margin_deg is pm_full_deg of the loop bench in the same run,",
    "which the gather requires to lie within 2 deg of the least margin.",
    "Near 915 MHz the tank leaves little on rfin, so forward there also holds the probe's own drop on outn",
    "and break grows large. The factors table gives the CG path's own gain.",
]

FACTOR_NOTES = [
    "Factors of g a in the full range (benches/budget_tia.sp, outer loop open, branch ended in 330 ohm).",
    "g is -v(outn)/v(rfin), zt is -v(outn) for 1 A into the CG TIA's input with its loop closed, gm is g/zt,",
    "a is v(bout)/v(outn) and ga is g a. tia_* is the second-order fit of zt from 10 MHz to 3 GHz, whose",
    "error is the largest relative one there. ratio is the magnitude over tt's. The *_loop columns are the",
    "same figures in the closed loop of benches/budget.sp (matched source, its bank code), where",
    "ga_loop = -v(bout)/v(rfin) is g a as the reject bench reads it.",
]

NETLIST_NOTE = ("leerx_core from its Magic extraction, checked in each run's cells.spice. leerx_buffer, "
                "leerx_replica, leerx_bias and leerx_bank from their schematics with wire-load estimates.")


def _printed(folder, name, log="run.log"):
    """A value printed as 'name = number' in a run's log, by its deck or by its post step."""
    log = Path(folder) / log
    if not log.is_file():
        raise RawError(f"{log}: no such log")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise RawError(f"{log}: prints no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise RawError(f"{log}: {name} is {found[-1]}")
    return value


def _check_extracted(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise RawError(f"{cells}: no such netlist")
    text = cells.read_text(errors="replace")
    if EXTRACTED_CORE not in text:
        raise RawError(f"{cells}: leerx_core is not its extraction")
    others = [line for line in text.splitlines() if line.startswith("*") and "extracted" in line and "leerx_core" not in line]
    if others:
        raise RawError(f"{cells}: more than the core is extracted ({others[0]})")


def _format(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    if not math.isfinite(value):
        raise ValueError(f"{value} is not a finite number")
    return f"{value:.6g}"


def _read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        return []
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != columns:
        raise ValueError(f"{path}: its columns are not this gather's, so remove it to start afresh")
    return list(reader)


def _write_table(path, notes, columns, rows):
    with Path(path).open("w", newline="") as handle:
        handle.write("# Written by make loop-budget (python3 -m leerx.budget gather). The run column names each row's command.\n")
        handle.write(f"# {NETLIST_NOTE}\n")
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({column: _format(row.get(column)) for column in columns})


def _corner_order(rows):
    order = {name: index for index, name in enumerate(["tt", "ss_hot", "ff_cold", "ss_cold", "sf", "fs"])}
    return sorted(rows, key=lambda row: (order.get(row["corner"], len(order)), row["corner"]))


def least_against_bench(corner, budget, loop):
    """The least-margin rows of the full range, the first holding the loop bench's pm_full_deg beside its own."""
    rows = least_margin_rows(budget, "full")
    least, bench = rows[0], _printed(loop, "pm_full_deg", log="post.log")
    print(f"{corner}: least margin {least['margin_deg']:.1f} deg at {least['frequency_mhz']:.1f} MHz, "
          f"source {least['source']}; loop bench pm_full_deg {bench:.1f} deg")
    if abs(least["margin_deg"] - bench) > MARGIN_AGREEMENT_DEG:
        raise ValueError(f"{corner}: the budget's least margin, {least['margin_deg']:.2f} deg, and the loop bench's "
                         f"pm_full_deg, {bench:.2f} deg, differ by more than {MARGIN_AGREEMENT_DEG:g} deg")
    least["loop_bench_margin_deg"] = bench
    return rows


def gather(runs, corners, made_by, loop_csv, factors_csv):
    """Rows of the given corners from a signoff sim folder, merged into both tables over their old rows."""
    runs = Path(runs) / "spec"
    loop_rows, factor_rows = [], []
    for corner in corners:
        budget, tia, loop = (runs / bench / corner for bench in ("budget", "budget_tia", "loop"))
        for folder in (budget, tia, loop):
            _check_extracted(folder)
        vdd, temp = _printed(budget, "corner_vdd"), _printed(budget, "corner_temp")
        for folder in (tia, loop):
            if (vdd, temp) != (_printed(folder, "corner_vdd"), _printed(folder, "corner_temp")):
                raise RawError(f"{corner}: {folder.parent.name} ran at another supply or temperature than budget")
        common = {"corner": corner, "vdd": vdd, "temp_c": temp, "run": made_by}
        for label in RANGES:
            code = _printed(budget, f"bank_code_{label}")
            rows = budget_rows(budget, label) + (least_against_bench(corner, budget, loop) if label == "full" else [])
            for row in rows:
                loop_rows.append({**common, "range": label, "bank_code": f"{code:.0f}", **row})

        factors = ga_factors(tia)
        row = {**common, **{f"tia_{name}": factors[name] for name in ("z0_ohm", "f0_mhz", "q", "fit_error_pct")}}
        for spot, _ in SPOTS:
            for name in FACTORS:
                value = factors[f"{name}_{spot}"]
                row[f"{name}_{spot}_{FACTOR_UNIT[name]}"] = abs(value) * FACTOR_SCALE.get(name, 1.0)
                row[f"{name}_{spot}_deg"] = _degrees(value)
        for name, value in closed_loop_factors(budget, "full").items():
            row[f"{name}_loop_at_915mhz_mag"], row[f"{name}_loop_at_915mhz_deg"] = abs(value), _degrees(value)
        factor_rows.append(row)

    # old rows of other corners stay, with their own run
    kept_loop = [row for row in _read_table(loop_csv, LOOP_COLUMNS) if row["corner"] not in corners]
    kept_factors = [row for row in _read_table(factors_csv, FACTOR_COLUMNS) if row["corner"] not in corners]
    factor_rows = _corner_order(kept_factors + factor_rows)
    typical = [row for row in factor_rows if row["corner"] == "tt"]
    if len(typical) != 1:
        raise ValueError("the ratios need one tt row, from this run or the table")
    magnitudes = ([f"{name}_{spot}_{FACTOR_UNIT[name]}" for spot, _ in SPOTS for name in FACTORS]
                  + [f"{name}_loop_at_915mhz_mag" for name in LOOP_FACTORS])
    for row in factor_rows:
        for column in magnitudes:
            stem = column.rsplit("_", 1)[0]
            row[f"{stem}_ratio"] = float(row[column]) / float(typical[0][column])

    _write_table(loop_csv, LOOP_NOTES, LOOP_COLUMNS, _corner_order(kept_loop + loop_rows))
    _write_table(factors_csv, FACTOR_NOTES, FACTOR_COLUMNS, factor_rows)
    return loop_rows, factor_rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leerx.budget", description="loop budget and the factors of g a")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("loop", "tia"):
        commands.add_parser(name, help=f"figures of the {'budget' if name == 'loop' else 'budget_tia'} bench").add_argument("folder")
    table = commands.add_parser("gather", help="write both tables from a signoff sim folder")
    table.add_argument("--runs", required=True, help="the folder given to signoff sim --out, with the loop bench")
    table.add_argument("--corners", required=True, help="corners, with commas between them")
    table.add_argument("--made-by", required=True, help="the command that made the runs")
    table.add_argument("--loop-csv", default="results/loop_budget.csv")
    table.add_argument("--factors-csv", default="results/ga_factors.csv")
    args = parser.parse_args(argv)
    try:
        if args.command == "gather":
            corners = [corner for corner in args.corners.split(",") if corner]
            if not corners:
                raise ValueError("no corner given")
            gather(args.runs, corners, args.made_by, args.loop_csv, args.factors_csv)
            print(f"wrote {args.loop_csv} and {args.factors_csv} for {', '.join(corners)}")
            return 0
        values = (post_budget if args.command == "loop" else post_tia)(args.folder)
    except (RawError, KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return print_figures(values, "Error")


if __name__ == "__main__":
    sys.exit(main())
