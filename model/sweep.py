# -----------------------------------------------------------------------------
# sweep.py    B1dB and out-of-band IIP3 against blocker offset
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template


from leerx.measure import RawError, db, plot_named, read_raw, tone
from model import closed_form

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
BOARD = ROOT / "board" / "board.spice"
BENCHES = ROOT / "benches"

CHANNEL_HZ = closed_form.CHANNEL_HZ
TONE_DBM = -40.0

# Transient timing
STEP = 10e-12
SETTLE = 50e-9
LEAST_WINDOW = 50e-9
LONGEST_WINDOW = 1e-6
GRID_HZ = 1e3

# Searches
B1DB_RUNS = 6
B1DB_START_DBM = -20.0
B1DB_STEP_DB = 6.0
IIP3_LEVELS_DBM = (-25.0, -20.0)
SLOPE_TOLERANCE = 0.3

# Sweep
OFFSETS_MHZ = (20, 40, 70, 100, 150, 200, 300)
SIDES = ("above", "below")
KINDS = ("b1db", "iip3")
COLUMNS = ("corner", "kind", "side", "offset_mhz", "model_dbm", "closed_form_dbm", "status")

# The start-up lines of signoff's ngspice runs, for runs made without it.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]

# ngspice log lines that void a run, a failed measure among them
ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|failed!|"
                    r"timestep too small|no such command|is not a valid .* line|^undefined parameter|"
                    r"unable to open|could not find|unknown subckt|too (few|many) parameters|"
                    r"no such vector", re.I | re.M)


class RunError(RuntimeError):
    """An ngspice run that failed, or whose results cannot be read."""


# =============================================================================
# Runs
# =============================================================================


def tone_window(frequencies, settle=SETTLE, least=LEAST_WINDOW):
    """Start and stop of the shortest window past the settling time that holds whole periods of every tone."""
    counts = []
    for frequency in frequencies:
        count = round(frequency / GRID_HZ)
        if count < 1 or abs(count * GRID_HZ - frequency) > 1e-3 * GRID_HZ:
            raise ValueError(f"{frequency:g} Hz is not on the {GRID_HZ:g} Hz grid of the tones")
        counts.append(count)
    period = 1 / (math.gcd(*counts) * GRID_HZ)
    window = math.ceil(least / period - 1e-9) * period
    if window > LONGEST_WINDOW:
        raise ValueError(f"the tones {', '.join(f'{f / 1e6:g}' for f in frequencies)} MHz repeat only every "
                         f"{period * 1e9:g} ns, longer than the {LONGEST_WINDOW * 1e9:g} ns window allowed")
    return settle, settle + window


def spice_environment(folder):
    """signoff's environment where it is set, or one with a start-up file of the same lines in the run folder."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    given = environment.get("SPICE_USERINIT_DIR")
    if given:
        if not (Path(given) / ".spiceinit").is_file():
            raise RunError(f"SPICE_USERINIT_DIR is {given}, which holds no .spiceinit")
        return environment
    (Path(folder) / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def write_deck(template, values, folder):
    text = Template((DECKS / template).read_text()).substitute(
        {"board": BOARD, "benches": BENCHES, **{key: _spice(value) for key, value in values.items()}})
    path = Path(folder) / template
    path.write_text(text)
    return path


def _spice(value):
    return f"{value:.12g}" if isinstance(value, float) else str(value)


def run_deck(template, values, folder):
    """Fill in a deck, run it in its own folder and return its log. A failed run raises RunError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    deck = write_deck(template, values, folder)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              env=spice_environment(folder))
    except OSError as error:
        raise RunError(f"ngspice did not start: {error}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = [line.strip()[:160] for line in log.split("\n") if ERRORS.search(line)]
    if found:
        raise RunError(f"ngspice in {folder}: {found[0]}")
    if done.returncode != 0:
        raise RunError(f"ngspice in {folder} exited with code {done.returncode}")
    return log


def bank_code(log):
    codes = re.findall(r"(?m)^\s*bank_code\s*=\s*(\S+)", log)
    if not codes:
        raise RunError("the run printed no bank code")
    return int(float(codes[-1]))


def differential_tone(path, frequency, start, stop):
    """Peak of outp - outn at one frequency in a transient raw file."""
    plot = plot_named(read_raw(path), "Transient")
    return tone(plot.scale, plot["v(outp)"] - plot["v(outn)"], frequency, start, stop)


def _netlist_lines(netlists):
    paths = [Path(path).resolve() for path in netlists]
    if not paths:
        raise ValueError("no netlist was given, so no leerx to simulate")
    for path in paths:
        if not path.is_file():
            raise RunError(f"netlist {path} does not exist")
    return "\n".join(f'.include "{path}"' for path in paths)


def _common(netlists, header, stop):
    emf = float(closed_form.emf_of_dbm(TONE_DBM))
    return {"header": header.rstrip(), "netlists": _netlist_lines(netlists), "emf_tone": emf,
            "step": STEP, "stop": stop + 2 * STEP}, emf


# =============================================================================
# Blocker compression
# =============================================================================


def _bracket(probes, target):
    """The highest level under the target below the lowest level at or over it, and that level."""
    over = [probe for probe in probes if probe[1] >= target]
    if not over:
        return None, None
    high = min(over)
    under = [probe for probe in probes if probe[1] < target and probe[0] < high[0]]
    return (max(under) if under else None), high


def bracket_search(measure, start, runs, target=closed_form.COMPRESSION_DB, step=B1DB_STEP_DB):
    """Level at which measure(level) reaches the target, from exactly runs calls.

    The level steps by step until the target is bracketed, then the bracket
    is halved. The crossing is interpolated between the bracket's ends,
    linear in the logarithm of the measure where both ends are positive,
    because a small gain loss grows in proportion to the blocker power.
    Returns the level and every (level, value) probed.
    """
    probes, level = [], float(start)
    for _ in range(runs):
        probes.append((level, float(measure(level))))
        low, high = _bracket(probes, target)
        if high is None:
            level = max(probes)[0] + step
        elif low is None:
            level = high[0] - step
        else:
            level = (low[0] + high[0]) / 2

    low, high = _bracket(probes, target)
    if low is None or high is None:
        levels = ", ".join(f"{level:.1f} dBm: {value:.2f} dB" for level, value in sorted(probes))
        raise RunError(f"no {target:g} dB crossing was bracketed in {len(probes)} runs ({levels})")
    if low[1] > 0:
        share = math.log(target / low[1]) / math.log(high[1] / low[1])
    else:
        share = (target - low[1]) / (high[1] - low[1])
    return low[0] + share * (high[0] - low[0]), probes


def b1db(netlists, header, folder, offset, side, runs=B1DB_RUNS, start_dbm=None, loop_on=True):
    """Blocker power at the offset that takes the 915 MHz gain down by 1 dB, from one run without blocker and runs with."""
    folder = Path(folder)
    frequency = float(closed_form.blocker_frequency(offset, side))
    start, stop = tone_window([CHANNEL_HZ, frequency])
    values, emf = _common(netlists, header, stop)
    values["blocker_hz"] = frequency
    values["loop_on"] = 1 if loop_on else 0
    codes, count = set(), iter(range(1, runs + 1))

    def gain_db(name, blocker_dbm):
        emf_blocker = 0.0 if blocker_dbm is None else float(closed_form.emf_of_dbm(blocker_dbm))
        log = run_deck("b1db.sp", values | {"emf_blocker": emf_blocker}, folder / name)
        codes.add(bank_code(log))
        return float(db(differential_tone(folder / name / "b1db.raw", CHANNEL_HZ, start, stop) / (emf / 2)))

    quiet = gain_db("quiet", None)
    if start_dbm is None or not math.isfinite(start_dbm):
        start_dbm = B1DB_START_DBM
    found, probes = bracket_search(lambda level: quiet - gain_db(f"probe_{next(count)}", level), start_dbm, runs)
    if len(codes) != 1:
        raise RunError(f"the bank search chose codes {sorted(codes)} in runs that differ only in the blocker")
    return {"b1db_dbm": found, "gain_db": quiet, "bank_code": codes.pop(), "probes": probes, "window": (start, stop)}


# =============================================================================
# Intermodulation
# =============================================================================


def iip3(netlists, header, folder, offset, side, levels_dbm=IIP3_LEVELS_DBM, tolerance=SLOPE_TOLERANCE):
    """IIP3 of tones at the offset and twice it, from IM3 at 915 MHz referred to the input by the small-signal gain.

    Returns the mean of the intercepts at the two tone levels, after checking
    that IM3 grows between them with a slope within the tolerance of 3.
    """
    folder = Path(folder)
    low_dbm, high_dbm = sorted(float(level) for level in levels_dbm)
    if not high_dbm > low_dbm:
        raise ValueError("the two tone levels must differ")
    first, second = (float(frequency) for frequency in closed_form.tone_frequencies(offset, side))
    start, stop = tone_window([CHANNEL_HZ, first, second])
    values, emf = _common(netlists, header, stop)
    values |= {"first_hz": first, "second_hz": second, "emf_low": float(closed_form.emf_of_dbm(low_dbm)),
               "emf_high": float(closed_form.emf_of_dbm(high_dbm))}
    log = run_deck("iip3.sp", values, folder)

    gain = differential_tone(folder / "iip3_gain.raw", CHANNEL_HZ, start, stop) / (emf / 2)
    if not gain > 0:
        raise RunError("the 915 MHz gain is zero, so IM3 cannot be referred to the input")
    found = {}
    for name, level in (("low", low_dbm), ("high", high_dbm)):
        output = differential_tone(folder / f"iip3_{name}.raw", CHANNEL_HZ, start, stop)
        if not output > 0:
            raise RunError(f"no IM3 at 915 MHz at {level:g} dBm")
        product = float(closed_form.available_dbm(2 * output / gain))
        found[name] = (product, level + (level - product) / 2)
    slope = (found["high"][0] - found["low"][0]) / (high_dbm - low_dbm)
    if not abs(slope - 3) <= tolerance:
        raise RunError(f"IM3 grew with a slope of {slope:.2f} from {low_dbm:g} to {high_dbm:g} dBm, "
                       f"outside 3 +- {tolerance:g}")
    return {"iip3_dbm": (found["low"][1] + found["high"][1]) / 2, "slope": slope, "gain_db": float(db(gain)),
            "iip3_low_dbm": found["low"][1], "iip3_high_dbm": found["high"][1], "bank_code": bank_code(log),
            "window": (start, stop)}


# =============================================================================
# Sweep
# =============================================================================


def _point(netlists, header, folder, corner, kind, side, offset, predict, runs, levels_dbm):
    row = {"corner": corner, "kind": kind, "side": side, "offset_mhz": offset / 1e6,
           "model_dbm": math.nan, "closed_form_dbm": math.nan}
    missed = []
    try:
        if predict is not None:
            row["closed_form_dbm"] = float(predict(corner, kind, offset, side))
    except Exception as error:
        missed.append(f"closed form: {error}")

    run = Path(folder) / corner / f"{kind}_{side}_{offset / 1e6:g}mhz"
    try:
        if kind == "b1db":
            found = b1db(netlists, header, run, offset, side, runs, start_dbm=row["closed_form_dbm"])
            row["model_dbm"] = found["b1db_dbm"]
        elif kind == "iip3":
            row["model_dbm"] = iip3(netlists, header, run, offset, side, levels_dbm)["iip3_dbm"]
        else:
            raise ValueError(f"no measurement of kind {kind!r}")
    except Exception as error:
        expected = isinstance(error, (RunError, RawError, ValueError))
        missed.insert(0, str(error) if expected else f"{type(error).__name__}: {error}")
    row["status"] = "failed: " + "; ".join(missed) if missed else "ok"
    return row


def sweep(netlists, headers, folder, offsets=tuple(1e6 * mhz for mhz in OFFSETS_MHZ), sides=SIDES, kinds=KINDS,
          predict=None, workers=2, runs=B1DB_RUNS, levels_dbm=IIP3_LEVELS_DBM):
    """Rows of B1dB and IIP3 at every corner, offset and side, a failed point as a row whose status says why.

    headers maps each corner's name to its deck header. predict, where given,
    is called as predict(corner, kind, offset, side) for the closed form,
    which also starts the B1dB search.
    """
    points = [(corner, kind, side, float(offset)) for corner in headers for kind in kinds for side in sides
              for offset in offsets]

    def one(point):
        return _point(netlists, headers[point[0]], folder, *point, predict, runs, levels_dbm)

    with ThreadPoolExecutor(max(1, int(workers))) as pool:
        return list(pool.map(one, points))


def write_table(path, comments, columns, lines):
    """A CSV file with its comment lines first, then the header and the given lines."""
    with open(path, "w", newline="") as stream:
        for comment in comments:
            stream.write(f"# {comment}\n")
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(lines)


def write_csv(rows, path, comments):
    lines = []
    for row in rows:
        figures = ["" if not math.isfinite(row[key]) else f"{row[key]:.2f}" for key in ("model_dbm", "closed_form_dbm")]
        lines.append([row["corner"], row["kind"], row["side"], f"{row['offset_mhz']:g}", *figures, row["status"]])
    write_table(path, comments, COLUMNS, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep", description="B1dB and IIP3 against blocker offset")
    parser.add_argument("--netlist", action="append", required=True, help="netlist that defines leerx, repeated as needed")
    parser.add_argument("--corner", action="append", required=True, metavar="NAME=HEADER",
                        help="a corner and the file of its deck header, repeated as needed")
    parser.add_argument("--offsets", default=",".join(map(str, OFFSETS_MHZ)), help="offsets in MHz, with commas")
    parser.add_argument("--kinds", default=",".join(KINDS))
    parser.add_argument("--work", default="build/model_sweep")
    parser.add_argument("--out", default="results/model_sweep.csv")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    headers = {}
    for entry in args.corner:
        name, equals, path = entry.partition("=")
        if not equals or not Path(path).is_file():
            parser.error(f"--corner {entry}: give NAME=HEADER with an existing header file")
        headers[name] = Path(path).read_text()
    kinds = args.kinds.split(",")
    offsets = [1e6 * float(offset) for offset in args.offsets.split(",")]
    rows = sweep(args.netlist, headers, args.work, offsets, SIDES, kinds, workers=args.workers)

    command = "python3 -m model.sweep " + " ".join(map(shlex.quote, argv if argv is not None else sys.argv[1:]))
    comments = [f"Written by {command}", "Closed form not bound in this command, so its column is blank."]
    comments += [f"Source at {entry.partition('=')[0]}: {', '.join(args.netlist)} under the header "
                 f"{entry.partition('=')[2]}" for entry in args.corner]
    write_csv(rows, args.out, comments)
    failed = [row for row in rows if row["status"] != "ok"]
    print(f"{len(rows)} rows written to {args.out}; {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
