# -----------------------------------------------------------------------------
# bench.py    model bench: block runs, fit, model against transistors
# -----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from leerx import measure
from model import fit, sweep

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BLOCKS = MODEL / "blocks"
BENCHES = ROOT / "benches"
VERILOG_A = MODEL / "leerx.va"
NETLIST = MODEL / "leerx_model.spice"

BLOCK_DECKS = ("core_tran", "core_ac", "buffer_ac", "buffer_tran", "bank", "passives")
BENCH_FILES = ("rig.cir", "pins.cir", "bank_pins.cir", "port.cir", "bank_search.cir", "bank_code.cir")
JOBS = 3
MINUTES = 10

# Two-tone test: tones at the port, IM3 at 2 f1 - f2
TONES = (1015e6, 1115e6)
IM3_HZ = 2 * TONES[0] - TONES[1]
PORT_OHM = 50.0
SLOPE_TOLERANCE = 0.3
IIP3_WINDOW = (40e-9, 80e-9)

# Blocker compression at the offset of the specification's blocker row
B1DB_OFFSET = 100e6


class BenchError(RuntimeError):
    """A simulation, fit, compile or measure that failed."""


# =============================================================================
# Decks and runs
# =============================================================================

def signoff_inputs():
    """(header, netlist, run folder, corner name) from the signoff environment."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run the bench through signoff")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER", "")


def absolute_includes(text, base, replace=None):
    """Deck text with each relative .include made absolute against base, or replaced by replace[name]."""
    replace = replace or {}

    def swap(match):
        name = match[2].strip("\"'")
        if name in replace:
            return f"{match[1]}{replace[name]}"
        if Path(name).is_absolute() or name in BENCH_FILES:
            return match[0]
        return f"{match[1]}{(base / name).resolve()}"

    return re.sub(r"(?im)^(\.include\s+)(\S+)", swap, text)


def with_header(text, lines):
    """Deck text with lines placed right after its title line."""
    title, _, body = text.partition("\n")
    return "\n".join([title, *lines, body])


def run_ngspice(deck, minutes=MINUTES):
    """Run a deck in its own folder in batch mode; returns the log, or BenchError naming its first error."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT,
                                  env=os.environ.copy(), timeout=60 * minutes)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} ran over {minutes} minutes") from None
    text = log.read_text(errors="replace")
    found = sweep.ERRORS.search(text)
    if found or done.returncode != 0:
        line = text[found.start():].split("\n", 1)[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {line}")
    return text


def printed(text, name, where):
    """The last value that a log printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{where} printed no {name}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where} printed {name} = {value}")
    return value


def block_run(name, folder, header, netlist):
    """Run one block deck of model/blocks in folder/name with the corner's header and netlist."""
    step = Path(folder) / name
    if step.exists():
        shutil.rmtree(step)
    step.mkdir(parents=True)
    text = absolute_includes((BLOCKS / f"{name}.sp").read_text(), BLOCKS)
    deck = step / "run.sp"
    deck.write_text(with_header(text, [f'.include "{header}"', f'.include "{netlist}"']))
    return run_ngspice(deck)


def bench_copy(deck, folder, rig_includes, header_lines):
    """Copies of a bench deck and its include files in folder, rig.cir's includes swapped."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in BENCH_FILES:
        text = (BENCHES / name).read_text()
        if name == "rig.cir":
            for old in ("../spice/leerx_core.spice", "../spice/leerx.spice"):
                if not re.search(rf"(?m)^\.include\s+{re.escape(old)}\s*$", text):
                    raise BenchError(f"benches/rig.cir no longer includes {old}")
            text = absolute_includes(text, BENCHES, rig_includes)
        (folder / name).write_text(text)
    deck = Path(deck)
    text = absolute_includes(deck.read_text(), deck.parent)
    target = folder / deck.name
    target.write_text(with_header(text, header_lines))
    return target


def transistor_deck(deck, folder, header, netlist):
    """A bench deck on the transistors: the corner's cells in place of the core, leerx.spice by its path."""
    includes = {"../spice/leerx_core.spice": str(netlist), "../spice/leerx.spice": str(ROOT / "spice/leerx.spice")}
    return bench_copy(deck, folder, includes, [f'.include "{header}"'])


def model_deck(deck, folder, header, osdi, parameters, overrides=None):
    """A bench deck on the model: the parameter file and model netlist in place of the core and top, overrides last."""
    includes = {"../spice/leerx_core.spice": str(parameters), "../spice/leerx.spice": str(NETLIST)}
    target = bench_copy(deck, folder, includes, [f'.include "{header}"', ".control", f"pre_osdi {osdi}", ".endc"])
    if overrides:
        rig = target.parent / "rig.cir"
        lines = [f".param {name} = {value}" for name, value in overrides.items()]
        rig.write_text(rig.read_text() + "\n* overrides\n" + "\n".join(lines) + "\n")
    return target


def run_model_deck(deck, folder, header, osdi, parameters, overrides=None):
    """Run a bench deck on the model with the corner's parameter file and .param overrides; returns the log."""
    return run_ngspice(model_deck(deck, folder, header, osdi, parameters, overrides))


def run_blocks(folder, header, netlist, jobs=JOBS):
    """Every block deck of model/blocks, at most jobs at once; returns {name: log}."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(block_run, name, folder, header, netlist) for name in BLOCK_DECKS}
    return {name: future.result() for name, future in futures.items()}


def fit_corner(folder, parameters, corner):
    """Fit every model parameter from the block folders and write the parameter file; returns the fit notes."""
    try:
        blocks, notes = fit.fit_all(folder)
    except fit.FitError as error:
        raise BenchError(f"fit failed: {error}") from None
    fit.write_parameters(parameters, blocks, corner)
    return notes


def compile_model(folder):
    """Compile model/leerx.va with OpenVAF into folder; returns the .osdi path."""
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    target = Path(folder) / "leerx.osdi"
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {VERILOG_A}: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


# =============================================================================
# Rejection
# =============================================================================

def reject_figures(folder, log):
    """Rejection, g a and loop admittance of a reject.sp run, with its bank codes."""
    try:
        values = measure.post_reject(folder)
    except (measure.RawError, KeyError, ValueError) as error:
        raise BenchError(f"reject figures of {folder}: {error}") from None
    for label in ("full", "lowpower"):
        values[f"bank_code_{label}"] = printed(log, f"bank_code_{label}", folder)
    return values


# =============================================================================
# Two-tone IIP3
# =============================================================================

def tone_phasors(time, signal, frequencies, start, stop):
    """Complex amplitudes of known tones by least squares over a window, with a straight-line drift."""
    # The tones share no short common period, so their leakage into one
    # another is fitted out rather than windowed away. The fit takes the
    # simulator's own time points, since interpolation would add spurs.
    time, signal = np.asarray(time, float).real, np.asarray(signal, float).real
    if time[0] > start or time[-1] < stop:
        raise BenchError(f"the run from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4 * len(frequencies) + 2:
        raise BenchError(f"the window from {start:g} to {stop:g} s holds too few points")
    points, values = time[inside], signal[inside]
    columns = [np.ones_like(points), (points - start) / (stop - start)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * points), np.sin(2 * np.pi * frequency * points)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)
    pairs = solution[2:].reshape(-1, 2)
    return pairs[:, 0] - 1j * pairs[:, 1]


def iip3_deck(folder, header, osdi, parameters, overrides=None):
    """The two-tone deck on the model in folder."""
    return model_deck(MODEL / "iip3.sp", folder, header, osdi, parameters, overrides)


def tone_levels(deck):
    """The two tone levels in dBm that a two-tone deck sets."""
    text = Path(deck).read_text()
    levels = []
    for name in ("tone_low_dbm", "tone_high_dbm"):
        found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
        try:
            levels.append(float(found[-1]))
        except (IndexError, ValueError):
            raise BenchError(f"{deck} sets no {name}") from None
    if not levels[1] > levels[0]:
        raise BenchError(f"{deck}: the high tone level must lie above the low one")
    return tuple(levels)


def model_header(header, osdi):
    """The corner's header text with the compiled model loaded ahead of the netlist."""
    return Path(header).read_text() + f".control\npre_osdi {osdi}\n.endc\n"


def b1db_figures(folder, header, osdi, parameters):
    """B1dB on the model 100 MHz above the channel, with the loop on and off, and what the loop gains."""
    header_text = model_header(header, osdi)
    found = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {state: pool.submit(sweep.b1db, [parameters, NETLIST], header_text, Path(folder) / f"loop_{state}",
                                   B1DB_OFFSET, "above", loop_on=(state == "on"))
                for state in ("on", "off")}
        for state, job in jobs.items():
            try:
                found[state] = job.result()
            except sweep.RunError as error:
                raise BenchError(f"B1dB on the model with the loop {state}: {error}") from None
    return {"b1db_100mhz_dbm": found["on"]["b1db_dbm"], "b1db_100mhz_loopoff_dbm": found["off"]["b1db_dbm"],
            "b1db_loop_gain_db": found["on"]["b1db_dbm"] - found["off"]["b1db_dbm"],
            "b1db_quiet_gain_db": found["on"]["gain_db"]}


def iip3_figures(folder):
    """Out-of-band IIP3 referred to the port with the 915 MHz gain, and the IM3 slope between the two levels."""
    folder = Path(folder)
    levels = tone_levels(folder / "iip3.sp")
    gain_plot = measure.plot_named(measure.read_raw(folder / "iip3_gain.raw"), "AC")
    frequency = gain_plot.scale.real
    index = int(np.argmin(np.abs(frequency - IM3_HZ)))
    if abs(frequency[index] - IM3_HZ) > 1e-6 * IM3_HZ:
        raise BenchError(f"iip3_gain.raw has no point at {IM3_HZ:g} Hz")
    differential = gain_plot["v(outp)"][index] - gain_plot["v(outn)"][index]
    gain = abs(differential / (gain_plot["v(emf)"][index] / 2))
    frequencies = sorted({abs(m * TONES[0] + n * TONES[1]) for m in range(-3, 4) for n in range(-3, 4)
                          if 0 < abs(m) + abs(n) <= 3 and abs(m * TONES[0] + n * TONES[1]) > 0})
    im3_dbm, tone_in = [], []
    for label, dbm in zip(("low", "high"), levels):
        plot = measure.plot_named(measure.read_raw(folder / f"iip3_{label}.raw"), "Transient")
        phasors = tone_phasors(plot.scale, plot["v(outp)"] - plot["v(outn)"], frequencies, *IIP3_WINDOW)
        im3 = abs(phasors[frequencies.index(IM3_HZ)])
        if not (im3 > 0 and math.isfinite(im3)):
            raise BenchError(f"no IM3 tone in iip3_{label}.raw")
        incident = im3 / gain
        im3_dbm.append(10 * math.log10(incident ** 2 / (2 * PORT_OHM) / 1e-3))
        tone_in.append(dbm)
    slope = (im3_dbm[1] - im3_dbm[0]) / (tone_in[1] - tone_in[0])
    if abs(slope - 3) > SLOPE_TOLERANCE:
        raise BenchError(f"IM3 rises {slope:.2f} dB/dB between {levels[0]:g} and {levels[1]:g} dBm, "
                         f"not 3 within {SLOPE_TOLERANCE}, so the tones are not in the cubic region")
    iip3 = tone_in[0] + (tone_in[0] - im3_dbm[0]) / 2
    return {"iip3_dbm": iip3, "im3_slope": slope, "gain_915_db": 20 * math.log10(gain),
            "iip3_high_dbm": tone_in[1] + (tone_in[1] - im3_dbm[1]) / 2}


# =============================================================================
# Bench
# =============================================================================

def main():
    try:
        header, netlist, folder, corner = signoff_inputs()
        parameters = folder / "leerx_model_params.spice"

        # blocks and the transistor bench side by side
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            transistor = pool.submit(lambda: run_ngspice(transistor_deck(BENCHES / "reject.sp", folder / "reject_transistors",
                                                                          header, netlist)))
            blocks = {name: pool.submit(block_run, name, folder, header, netlist) for name in BLOCK_DECKS}
            for job in blocks.values():
                job.result()
            transistor_log = transistor.result()

        notes = fit_corner(folder, parameters, corner or "this corner")
        osdi = compile_model(folder)

        with ThreadPoolExecutor(max_workers=3) as pool:
            model_job = pool.submit(run_model_deck, BENCHES / "reject.sp", folder / "reject_model", header, osdi, parameters)
            iip3_job = pool.submit(lambda: run_ngspice(iip3_deck(folder / "iip3", header, osdi, parameters)))
            b1db_job = pool.submit(b1db_figures, folder / "b1db", header, osdi, parameters)
            model_log = model_job.result()
            iip3_job.result()
            compression = b1db_job.result()

        on_transistors = reject_figures(folder / "reject_transistors", transistor_log)
        on_model = reject_figures(folder / "reject_model", model_log)
        linearity = iip3_figures(folder / "iip3")
        corner_vdd = printed(transistor_log, "corner_vdd", "reject.sp on the transistors")
        corner_temp = printed(transistor_log, "corner_temp", "reject.sp on the transistors")
    except (BenchError, measure.RawError, KeyError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "rejection_error_db": abs(on_model["rejection_full_db"] - on_transistors["rejection_full_db"]),
        "rejection_db": on_model["rejection_full_db"],
        "iip3_dbm": linearity.pop("iip3_dbm"),
    }
    for name, source in (("transistor", on_transistors), ("model", on_model)):
        for key, value in source.items():
            stem, unit = re.fullmatch(r"(.*?)(_db|_ms|_deg)?", key).groups()
            figures[f"{stem}_{name}{unit or ''}"] = value
    figures.update(linearity)
    figures.update(compression)
    figures.update(notes)
    figures["corner_vdd"] = corner_vdd
    figures["corner_temp"] = corner_temp
    return measure.print_figures(figures, "model bench failed")


if __name__ == "__main__":
    sys.exit(main())
