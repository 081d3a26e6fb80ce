#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop_sweep.py    design map of the reflecting loop's knobs
# -----------------------------------------------------------------------------

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/leerx.toml"
BENCHES = ["ac", "noise", "reject", "loop"]
CORNERS = ["tt", "ss_hot", "ff_cold"]
ROWS = {"rejection_full": "rejection_db", "loop_pm_full": "pm_deg", "s11_full": "s11_db", "nf_full": "nf_db"}

# =============================================================================
# Knobs
# =============================================================================

# Each knob scales device widths in a leaf netlist, adds a part to it, sets
# the length of the CG trim resistor, or sets a parameter of the top level or
# the bench. Values are the factor, the part's value, the length in um or the
# parameter. The map runs on the schematic of the core, which is built here
# from the leaves of each point.
KNOBS = {
    "cg_size":   {"cell": "leerx_cg",     "copies": ["XM3", "XM4", "XR1"], "values": [0.75, 1.25]},
    "cg_trim":   {"trim": "XRFB",                                        "values": [0.4, 0.8]},
    "rser":      {"parameter": "rser_mult",                              "values": [0.5, 2.0]},
    "input_cap": {"parameter": "cin_extra",                              "values": [0.3e-12, 0.6e-12]},
    "tia_cfb":   {"cell": "leerx_tia",    "add": "CSWEEP fb out {value}",  "values": [20e-15, 50e-15]},
    "buffer_ro": {"cell": "leerx_buffer", "widths": ["XMN", "XMP"],       "values": [0.75, 1.5]},
}
NOMINAL = {"rser_mult": 1, "cin_extra": 0}


def points(knobs):
    yield "nominal", None, None
    for knob in knobs:
        for value in KNOBS[knob]["values"]:
            yield f"{knob}={value:g}", knob, value


def scale_devices(text, devices, factor, copies):
    """Scale the widths, or the copy counts rounded to whole devices, of some instances."""

    def width(match):
        return f"{match[1]}{float(match[2]) * factor:.6g}"

    def count(match):
        return f"{match[1]}{max(1, round(int(match[2]) * factor))}"

    lines = re.sub(r"\n\+", " ", text).split("\n")
    for index, line in enumerate(lines):
        if line.split()[:1] and line.split()[0] in devices:
            if copies:
                lines[index] = re.sub(r"(\b(?:mult|m)=)(\d+)\b", count, line)
            else:
                lines[index] = re.sub(r"(\bW=)([0-9.eE+-]+)", width, line)
    return "\n".join(lines)


def build_point(folder, knob, value):
    """Leaf netlists, core netlist and parameters of one point of the map."""
    netlists = folder / "xschem"
    if netlists.exists():
        shutil.rmtree(netlists)
    shutil.copytree(ROOT / "build" / "xschem", netlists)
    parameters = dict(NOMINAL)
    core = (ROOT / "spice" / "leerx_core.spice").read_text()
    setting = KNOBS[knob] if knob is not None else {}
    if "parameter" in setting:
        parameters[setting["parameter"]] = value
    elif "trim" in setting:
        changed = re.sub(rf"(?m)^({setting['trim']} .*? L=)[0-9.]+", rf"\g<1>{value:g}", core)
        if changed == core:
            raise RuntimeError(f"{knob}: no {setting['trim']} in leerx_core.spice")
        core = changed
    elif setting:
        path = netlists / f"{setting['cell']}.spice"
        text = path.read_text()
        if "copies" in setting or "widths" in setting:
            devices = setting.get("copies") or setting["widths"]
            changed = scale_devices(text, devices, value, "copies" in setting)
            if changed == text:
                raise RuntimeError(f"{knob}: none of {devices} is in {path.name}")
            text = changed
        else:
            text = re.sub(r"(?m)^\.ends", setting["add"].format(value=f"{value:g}") + "\n.ends", text, count=1)
        path.write_text(text)
    leaves = "".join((netlists / f"{cell}.spice").read_text() for cell in ("leerx_cg", "leerx_slice", "leerx_tia"))
    (netlists / "core").mkdir(exist_ok=True)
    (netlists / "core" / "leerx_core.spice").write_text(leaves + core)
    return netlists, parameters


# =============================================================================
# Runs
# =============================================================================

def run_point(out, corners, name, knob, value):
    folder = out / re.sub(r"[^\w.=+-]", "_", name)
    folder.mkdir(parents=True, exist_ok=True)
    netlists, parameters = build_point(folder, knob, value)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corners), "--samples", "0", "-j", "1",
               "--schematic", "-D", f"netlists={netlists.relative_to(ROOT)}",
               "-D", f"core={(netlists / 'core').relative_to(ROOT)}", "--out", str((folder / "run").relative_to(ROOT))]
    command += [f"--at={key}={value:g}" for key, value in parameters.items()]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    table = folder / "run" / "spec" / "values.csv"
    found = {}
    if table.is_file():
        with table.open() as stream:
            for row in csv.reader(stream):
                if row and row[0] in ROWS:
                    corner = row[1].split()[0]
                    try:
                        found[(row[0], corner)] = float(row[2])
                    except ValueError:
                        pass
    return name, knob, value, found, done.returncode


def main():
    parser = argparse.ArgumentParser(description="map the reflecting loop's knobs at three corners")
    parser.add_argument("--out", default="results/loop_sweep.csv")
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--work", default="build/sweep")
    parser.add_argument("--knobs", default=",".join(KNOBS), help="knobs to vary, with commas between them")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    knobs, corners = args.knobs.split(","), args.corners.split(",")
    if unknown := [knob for knob in knobs if knob not in KNOBS]:
        parser.error(f"no knob {', '.join(unknown)}; there are {', '.join(KNOBS)}")
    work = ROOT / args.work
    work.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda point: run_point(work, corners, *point), list(points(knobs))))

    with open(ROOT / args.out, "w", newline="") as stream:
        stream.write("# Written by scripts/loop_sweep.py (make loop-sweep); schematic, signoff sim at each corner.\n")
        stream.write("# A blank figure is a run that failed or printed no value; sim.log in the work folder says why.\n")
        writer = csv.writer(stream)
        writer.writerow(["point", "knob", "value", "corner", *ROWS.values()])
        for name, knob, value, found, _ in results:
            for corner in corners:
                figures = [found.get((row, corner), "") for row in ROWS]
                writer.writerow([name, knob or "", "" if value is None else f"{value:g}", corner,
                                 *[f"{figure:.3f}" if figure != "" else "" for figure in figures]])
    failed = [name for name, *_, found, code in results if not found]
    print(f"{len(results)} points at {len(corners)} corners written to {args.out}; {len(failed)} gave no figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
