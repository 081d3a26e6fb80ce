# -----------------------------------------------------------------------------
# characterise.py    model linearity sweep and rejection frontier
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from leerx import measure
from model import bench, closed_form, sweep

BOARD       = bench.ROOT / "board" / "board.spice"
CSV_NAMES   = {"sweep": "model_sweep.csv", "frontier": "rejection_frontier.csv"}
BENCH_NAMES = {"sweep": "model_sweep", "frontier": "model_frontier"}

# signoff runs the corners side by side, one core each, so every command
# keeps to one ngspice at a time.
WORKERS = 1

# Sweep offsets and the summary point
OFFSETS_MHZ = (20, 30, 50, 75, 100, 150, 200, 300)
SUMMARY_MHZ = 100
GAP_DB      = 3.0

# Path-gain run of the closed form, 1 MHz steps over every tone of the sweep
PATHS_START       = 300e6
PATHS_STOP        = 1600e6
PATHS_POINTS      = 1301
BINDING_BAND      = (315e6, 1515e6)
BINDING_TOLERANCE = 1e-3

# IIP3 again with the buffer's cubic terms at zero, to split the model's IM3
LINEAR_BUFFER = (".param buffer_c_gm = 0", ".param buffer_c_ro = 0")

# Frontier grid of 360 knob settings. Each setting costs one loop run (1 to
# 2 s on the model) and two reject runs (0.5 s each), and runs twice at
# ss_hot and ff_cold (g a free and held), so a corner takes about 35 minutes
# after its fit.
GA_FACTORS  = (0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
RSER_SCALES = (0.25, 0.5, 0.75, 1.0, 1.5)
RO_SCALES   = (0.5, 0.75, 1.0, 1.5)
GIN_SCALES  = (0.5, 1.0, 1.5)
LOOPOFF     = {0: "built", 1: "repaired"}

# g a of the model at tt (full range, 915 MHz), the target of the held rows
GA_TT        = 3.917
GA_TOLERANCE = 0.005

MARGIN_DEG = 45.0
CORNERS    = ("tt", "ss_hot", "ff_cold")

FRONTIER_COLUMNS = ("corner", "ga_scale", "rser_scale", "ro_scale", "gin_scale", "loopoff", "ga_held",
                    "rejection_db", "least_pm_deg", "status", "on_frontier", "ga_scale_applied", "ga",
                    "ga_phase_deg", "yloop_re_ms", "pm_full_deg", "pm_lowpower_deg", "rezin_ohm", "bank_code")
PARTS_COLUMNS = ("corner", "kind", "side", "offset_mhz", "core_dbm", "buffer_dbm", "rejection_first_db",
                 "rejection_second_db", "inband_loop_db", "model_linear_buffer_dbm", "status")


class Failed(RuntimeError):
    """A corner whose fit, runs or results cannot give its figures."""


# =============================================================================
# Fitted model at the corner
# =============================================================================

def fitted_model(folder, header, netlist, corner):
    """Block runs, fit and compile in folder; returns (osdi, parameter file, fit notes)."""
    parameters = folder / "leerx_model_params.spice"
    bench.run_blocks(folder, header, netlist, jobs=WORKERS)
    notes = bench.fit_corner(folder, parameters, corner)
    return bench.compile_model(folder), parameters, notes


def read_parameters(path):
    """Every .param of a parameter file written by the fit."""
    values = {}
    for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", Path(path).read_text()):
        values[name] = float(value)
    if not values:
        raise Failed(f"{path} holds no parameters")
    return values


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text, parameters=None):
    """A SPICE value or braced expression of numbers, suffixes and the given parameters."""
    expression = text.strip().strip("{}")
    for name, value in (parameters or {}).items():
        expression = re.sub(rf"\b{re.escape(name)}\b", f"({value!r})", expression)

    def scaled(match):
        return repr(float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0))

    expression = re.sub(r"(?i)(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkgt])?(?![\w.])", scaled, expression)
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
        raise Failed(f"'{text}' is not a value that can be read here")
    return float(eval(expression, {"__builtins__": {}}))


def subckt_values(path, name, parameters=None):
    """{element: value} of the two-terminal elements of one .subckt."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\.ends", Path(path).read_text())
    if not found:
        raise Failed(f"{path} defines no {name}")
    values = {}
    for line in found[1].split("\n"):
        words = line.split()
        if len(words) == 4 and words[0][0].lower() in "rlc":
            values[words[0].lower()] = spice_value(words[3], parameters)
    return values


def board_values():
    """Coil, choke and pads of the board, from its own file."""
    text = BOARD.read_text()
    parameters = {name: spice_value(value) for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", text)}
    values = subckt_values(BOARD, "board_front", parameters)
    missing = {"lt", "rt", "lc", "rc", "cprfin", "cptka"} - set(values)
    if missing:
        raise Failed(f"board_front in {BOARD} lacks {', '.join(sorted(missing))}")
    return values


def branch_loads():
    """Fixed wire loads on bout and the branch node of leerx_open."""
    text = bench.NETLIST.read_text()
    values = {}
    for name in ("cbout", "cbranch"):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text)
        if not found:
            raise Failed(f"{bench.NETLIST} has no fixed {name}")
        values[name] = spice_value(found[1])
    return values


# =============================================================================
# Closed form bound to the fitted model
# =============================================================================

PATHS_DECK = f"""paths deck: leerx path gains and input voltage on the model, loop on and off
.include port.cir

.control
set num_threads=1
save v(emf) v(rfin) v(outp) v(outn) v(xdut.xtop.bout)
.include bank_search.cir
let bank_code = const.best_code
print bank_code
ac lin {PATHS_POINTS} {PATHS_START:.0f} {PATHS_STOP:.0f}
write paths_on.raw v(emf) v(rfin) v(outp) v(outn) v(xdut.xtop.bout)
alter ven dc = 0
ac lin {PATHS_POINTS} {PATHS_START:.0f} {PATHS_STOP:.0f}
write paths_off.raw v(emf) v(rfin) v(outp) v(outn)
.endc
.end
"""


def partial_fraction(parameters, stem, suffix, poles, frequency):
    """g + s c + a1/(1 + s t1) + a2/(1 + s t2) of one fitted admittance."""
    s = 2j * math.pi * np.asarray(frequency, float)
    value = parameters[f"{stem}_g_{suffix}"] + s * parameters[f"{stem}_c_{suffix}"]
    for index, tau in enumerate(poles, 1):
        value = value + parameters[f"{stem}_a{index}_{suffix}"] / (1 + s * tau)
    return value


def bank_element(parameters, key, code, frequency):
    """Admittance of one pi element of the bank at a code, as leerx_bank builds it."""
    bits = {bit: (code >> bit) & 1 for bit in (3, 2, 1, 0)}
    capacitance = parameters[f"bank_c{key}_0"] + sum(bits[bit] * parameters[f"bank_c{key}_b{bit}"] for bit in bits)
    loss = max(parameters[f"bank_k{key}_0"] + sum(bits[bit] * parameters[f"bank_k{key}_b{bit}"] for bit in bits), 0.0)
    tau = loss / (capacitance if key == "s" else max(capacitance, 1e-18))
    s = 2j * math.pi * np.asarray(frequency, float)
    return s * capacitance / (1 + s * tau)


class Binding:
    """The closed form's values from the fitted model at one corner, with the knobs at 1."""

    def __init__(self, parameters, paths_folder, code, board, loads):
        self.parameters, self.code, self.board, self.loads = parameters, code, board, loads
        on = measure.plot_named(measure.read_raw(Path(paths_folder) / "paths_on.raw"), "AC")
        off = measure.plot_named(measure.read_raw(Path(paths_folder) / "paths_off.raw"), "AC")
        self.frequency = on.scale.real
        if not np.allclose(self.frequency, off.scale.real):
            raise Failed("the loop-on and loop-off path runs used different frequencies")
        self.rfin, self.emf = on["v(rfin)"], on["v(emf)"]
        self.outp, self.outn = on["v(outp)"], on["v(outn)"]
        self.rfin_off, self.emf_off = off["v(rfin)"], off["v(emf)"]
        if np.any(np.abs(self.rfin) == 0):
            raise Failed("rfin is zero in the path run")
        self.cg_gain = -self.outn / self.rfin

        p = parameters
        self.rser = p["branch_rser"]
        self.go, self.gm = p["buffer_go"], p["buffer_gm"]
        self.c_gm = p["buffer_c_gm"]
        self.error = self.input_error()

    # values on the run's grid
    def at(self, values, frequency):
        frequency = np.asarray(frequency, float)
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
            raise ValueError(f"{np.min(frequency) / 1e6:g} to {np.max(frequency) / 1e6:g} MHz lies outside "
                             f"the path run ({low / 1e6:g} to {high / 1e6:g} MHz)")
        return np.interp(frequency, self.frequency, values.real) + 1j * np.interp(frequency, self.frequency, values.imag)

    def g(self, frequency):
        return self.at(self.cg_gain, frequency)

    # core and board at rfin
    def z_lna(self, frequency):
        p, board = self.parameters, self.board
        s = 2j * math.pi * np.asarray(frequency, float)
        core = partial_fraction(p, "core_yin", "fr", (p["core_yin_t1_fr"], p["core_yin_t2_fr"]), frequency)
        reverse = partial_fraction(p, "core_yrev", "fr", (p["core_yrev_t1_fr"], p["core_yrev_t2_fr"]), frequency)
        choke = 1 / (board["rc"] + s * board["lc"])
        shunt = s * board["cprfin"] + bank_element(p, "r", self.code, frequency)
        return 1 / (core - reverse * self.g(frequency) + choke + shunt)

    def z_tank(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, float)
        coil = self.board["rt"] + s * self.board["lt"]
        return 1 / (1 / coil + bank_element(self.parameters, "s", self.code, frequency))

    # reflecting branch, Thevenin at tka
    def thevenin(self, frequency):
        """(A, Z) of the branch seen from tka: bout is -A v(rfin) behind Z, shunt loads folded in."""
        p, loads = self.parameters, self.loads
        s = 2j * math.pi * np.asarray(frequency, float)
        y21 = partial_fraction(p, "buffer_y21", "on", (p["buffer_tin1_on"], p["buffer_tin2_on"]), frequency)
        y22 = partial_fraction(p, "buffer_y22", "on", (p["buffer_tout1_on"], p["buffer_tout2_on"]), frequency)
        output = y22 + s * loads["cbout"]
        gain = self.g(frequency) * -y21 / output
        impedance = 1 / output + 1 / (s * p["branch_cdc"])

        # branch node, then Rser and the tka node
        share = 1 / (1 + impedance * s * (loads["cbranch"] + p["branch_cpar"]))
        gain, impedance = gain * share, impedance * share + self.rser
        tka = s * (p["branch_cpar"] + self.board["cptka"]) + bank_element(p, "t", self.code, frequency)
        share = 1 / (1 + impedance * tka)
        return gain * share, impedance * share

    def gain(self, frequency):
        return self.thevenin(frequency)[0]

    def z_o(self, frequency):
        """Branch impedance at tka less Rser, so that Loop adds Rser back as its own term."""
        return self.thevenin(frequency)[1] - self.rser

    def loop(self):
        return closed_form.Loop(self.z_tank, self.rser, self.z_o, self.gain)

    # cubic terms
    def path_gains(self):
        index = int(np.argmin(np.abs(self.frequency - closed_form.CHANNEL_HZ)))
        common_source = self.outp[index] / self.rfin[index]
        common_gate = -self.outn[index] / self.rfin[index]
        return common_source, common_gate

    def core_k3(self):
        """k3 of the differential output: each path's k3 weighted by its gain at 915 MHz."""
        common_source, common_gate = self.path_gains()
        mixed = (common_source * self.parameters["core_cs_k3_fr"] + common_gate * self.parameters["core_cg_k3_fr"]) \
            / (common_source + common_gate)
        return float(mixed.real)

    def buffer_volts(self):
        """Buffer IIP3 amplitude on its Thevenin drive, (gm/go) sqrt(4 / (3 |c_gm|))."""
        if self.c_gm == 0:
            raise ValueError("the buffer has no cubic term")
        return self.gm / self.go * math.sqrt(4 / (3 * abs(self.c_gm)))

    def z_series(self, frequency):
        """Z_s of the buffer closed form, the branch beyond Ro: tank, Rser, Cdc and the folded loads."""
        return self.thevenin(frequency)[1] + self.z_tank(frequency) - 1 / self.go

    # predictions
    def parts(self, kind, offset, side):
        """Closed-form figures in dBm at one point: core-limited and buffer-limited, and the rejections used."""
        loop, z_lna, k3 = self.loop(), self.z_lna, self.core_k3()
        if kind == "b1db":
            frequency = closed_form.blocker_frequency(offset, side)
            core = closed_form.b1db_dbm(offset, side, 1.0, -k3, z_lna, loop)
            first = closed_form.rejection_at_db(frequency, z_lna, loop)
            return {"core_dbm": float(core), "buffer_dbm": math.nan, "rejection_first_db": float(first),
                    "rejection_second_db": math.nan, "inband_loop_db": math.nan}
        first, second = closed_form.tone_frequencies(offset, side)
        core = closed_form.iip3_dbm(offset, side, 1.0, -k3, z_lna, loop)
        buffer = closed_form.buffer_iip3_dbm(offset, side, self.buffer_volts(), self.gain, 1 / self.go,
                                             self.z_series, z_lna)
        channel = np.array([closed_form.CHANNEL_HZ])
        z_on = loop.impedance(z_lna, channel)
        inband = 20 * np.log10(np.abs(closed_form.divider(z_on) / closed_form.divider(z_lna(channel))))
        return {"core_dbm": float(core), "buffer_dbm": float(buffer),
                "rejection_first_db": float(closed_form.rejection_at_db(first, z_lna, loop)),
                "rejection_second_db": float(closed_form.rejection_at_db(second, z_lna, loop)),
                "inband_loop_db": float(inband[0]) / 2}

    def predict(self, corner, kind, offset, side):
        """B1dB by eq. (14); IIP3 by eq. (13) with the buffer-limited IIP3, their IM3 added in phase."""
        if self.error > BINDING_TOLERANCE:
            raise ValueError(f"the closed form's input impedance is off the model's by {self.error:.2g}")
        found = self.parts(kind, offset, side)
        if kind == "b1db":
            return found["core_dbm"]
        return -10 * math.log10(10 ** (-found["core_dbm"] / 10) + 10 ** (-found["buffer_dbm"] / 10))

    # checks against the model's own runs
    def input_error(self):
        """Largest relative error of the closed form's loop-on input impedance against the path run."""
        band = (self.frequency >= BINDING_BAND[0]) & (self.frequency <= BINDING_BAND[1])
        frequency = self.frequency[band]
        model = measure.input_impedance(self.rfin[band], self.emf[band])
        return float(np.max(np.abs(self.loop().impedance(self.z_lna, frequency) / model - 1)))

    def rejection_1015(self):
        """Rejection at 1015 MHz: closed form against Z_lna, and the model against its own loop-off state."""
        index = int(np.argmin(np.abs(self.frequency - 1015e6)))
        model = measure.rejection_db(self.rfin_off[index] / self.emf_off[index], self.rfin[index] / self.emf[index])
        return float(closed_form.rejection_at_db(np.array([1015e6]), self.z_lna, self.loop())[0]), model


def bind(folder, header, osdi, parameters):
    """Run the path deck on the model and bind the closed form to it."""
    deck = folder / "paths_deck.sp"
    deck.write_text(PATHS_DECK)
    log = bench.run_model_deck(deck, folder / "paths", header, osdi, parameters)
    code = int(bench.printed(log, "bank_code", "the path run"))
    return Binding(read_parameters(parameters), folder / "paths", code, board_values(), branch_loads())


# =============================================================================
# Sweep
# =============================================================================

def sweep_comments(corner, notes):
    comments = [f"Written by python3 -m model.characterise sweep at {corner} under signoff.",
                "Figures from the fitted Verilog-A model. The closed form is bound to the same fit."]
    comments += [f"{name} = {value:.6g}" for name, value in notes.items()]
    return comments


def failed_sweep_rows(corner, reason):
    return [{"corner": corner, "kind": kind, "side": side, "offset_mhz": float(offset), "model_dbm": math.nan,
             "closed_form_dbm": math.nan, "status": f"failed: {reason}"}
            for kind in sweep.KINDS for side in sweep.SIDES for offset in OFFSETS_MHZ]


def run_sweep(header, netlist, folder, corner):
    target = folder / CSV_NAMES["sweep"]
    try:
        osdi, parameters, _ = fitted_model(folder, header, netlist, corner)
        binding = bind(folder, header, osdi, parameters)
        ga = binding.gain(np.array([closed_form.CHANNEL_HZ]))[0]
        figures = {"bank_code": binding.code, "binding_error": binding.error, "ga_thevenin_915": abs(ga),
                   "ga_thevenin_phase_deg": math.degrees(np.angle(ga)), "core_k3_per_v2": binding.core_k3(),
                   "buffer_iip3_volts": binding.buffer_volts()}
        figures["rejection_1015_closed_form_db"], figures["rejection_1015_model_db"] = binding.rejection_1015()
    except (bench.BenchError, Failed, measure.RawError, KeyError, ValueError, OSError) as error:
        sweep.write_csv(failed_sweep_rows(corner, f"fit or binding: {error}"), target, sweep_comments(corner, {}))
        print(f"model sweep failed at {corner}: {error}", file=sys.stderr)
        return 1

    # sweep, then IIP3 with a linear buffer
    text = bench.model_header(header, osdi)
    rows = sweep.sweep([parameters, bench.NETLIST], {corner: text}, folder / "sweep", [1e6 * mhz for mhz in OFFSETS_MHZ],
                       sweep.SIDES, sweep.KINDS, predict=binding.predict, workers=WORKERS)
    linear = linear_buffer_iip3(parameters, text, folder)
    write_parts(binding, corner, folder / "closed_form_parts.csv", linear)

    # summary
    found = {(row["kind"], row["side"], row["offset_mhz"]): row for row in rows}
    for kind in sweep.KINDS:
        row = found[(kind, "above", float(SUMMARY_MHZ))]
        figures[f"{kind}_{SUMMARY_MHZ}mhz_above_dbm"] = row["model_dbm"]
        figures[f"{kind}_{SUMMARY_MHZ}mhz_above_closed_form_dbm"] = row["closed_form_dbm"]
    figures[f"iip3_{SUMMARY_MHZ}mhz_above_linear_buffer_dbm"] = linear[("iip3", "above", SUMMARY_MHZ)][0]
    try:
        parts = binding.parts("iip3", 1e6 * SUMMARY_MHZ, "above")
    except ValueError:
        parts = dict.fromkeys(("core_dbm", "buffer_dbm", "inband_loop_db"), math.nan)
    figures[f"iip3_{SUMMARY_MHZ}mhz_above_core_closed_form_dbm"] = parts["core_dbm"]
    figures[f"iip3_{SUMMARY_MHZ}mhz_above_buffer_closed_form_dbm"] = parts["buffer_dbm"]
    figures["iip3_inband_loop_db"] = parts["inband_loop_db"]
    gaps = [abs(row["model_dbm"] - row["closed_form_dbm"]) for row in rows
            if row["status"] == "ok" and math.isfinite(row["closed_form_dbm"])]
    figures["largest_gap_db"] = max(gaps, default=math.nan)
    figures["points_over_3db"] = sum(gap > GAP_DB for gap in gaps)
    figures["failed_points"] = sum(row["status"] != "ok" for row in rows)

    sweep.write_csv(rows, target, sweep_comments(corner, figures))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def write_parts(binding, corner, path, linear):
    lines = []
    for kind in sweep.KINDS:
        for side in sweep.SIDES:
            for mhz in OFFSETS_MHZ:
                status = "ok"
                try:
                    parts = binding.parts(kind, 1e6 * mhz, side)
                except ValueError as error:
                    parts, status = dict.fromkeys(PARTS_COLUMNS[4:9], math.nan), f"failed: {error}"
                found, reason = linear.get((kind, side, mhz), (math.nan, ""))
                if reason:
                    status = f"failed: {reason}" if status == "ok" else f"{status}; {reason}"
                lines.append([corner, kind, side, mhz] + [number(parts[key]) for key in PARTS_COLUMNS[4:9]]
                             + [number(found), status])
    comment = (f"Written by python3 -m model.characterise sweep at {corner}: closed-form parts, and the "
               f"model's IIP3 with a linear buffer.")
    sweep.write_table(path, [comment], PARTS_COLUMNS, lines)


def linear_buffer_iip3(parameters, header, folder):
    """The model's IIP3 at every offset with the buffer's cubic terms at zero, as {(kind, side, mhz): (dBm, reason)}."""
    quiet = folder / "linear_buffer.spice"
    quiet.write_text("\n".join(LINEAR_BUFFER) + "\n")
    found = {}
    for side in sweep.SIDES:
        for mhz in OFFSETS_MHZ:
            try:
                result = sweep.iip3([parameters, bench.NETLIST, quiet], header, folder / "linear_buffer" / f"{side}_{mhz}mhz",
                                    1e6 * mhz, side)
                found[("iip3", side, mhz)] = (result["iip3_dbm"], "")
            except (sweep.RunError, measure.RawError, ValueError) as error:
                found[("iip3", side, mhz)] = (math.nan, f"linear buffer: {error}")
    return found


def number(value, digits=2):
    return "" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


# =============================================================================
# Frontier
# =============================================================================

def loop_figures(folder):
    values = measure.post_loop(folder)
    return {"pm_full_deg": values["pm_full_deg"], "pm_lowpower_deg": values["pm_lowpower_deg"],
            "least_pm_deg": min(values["pm_full_deg"], values["pm_lowpower_deg"]),
            "rezin_ohm": min(values["rezin_100mhz_full_ohm"], values["rezin_100mhz_lowpower_ohm"])}


class Runner:
    """Model reject and loop runs at knob settings, each setting run once."""

    def __init__(self, folder, header, osdi, parameters):
        self.folder, self.header, self.osdi, self.parameters = folder, header, osdi, parameters
        self.loops, self.rejects = {}, {}

    def knobs(self, ga, rser, ro, gin, loopoff=0):
        return {"ga_scale": ga, "rser_scale": rser, "ro_scale": ro, "gin_scale": gin, "loopoff_repaired": loopoff}

    def loop(self, setting, name="loop"):
        if setting not in self.loops:
            folder = self.folder / name
            try:
                bench.run_model_deck(bench.BENCHES / "loop.sp", folder, self.header, self.osdi, self.parameters,
                                     self.knobs(*setting))
                self.loops[setting] = loop_figures(folder)
            except (bench.BenchError, measure.RawError, KeyError, ValueError) as error:
                self.loops[setting] = f"loop: {error}"
        return self.loops[setting]

    def reject(self, setting, loopoff, name="reject"):
        key = (*setting, loopoff)
        if key not in self.rejects:
            folder = self.folder / name
            try:
                log = bench.run_model_deck(bench.BENCHES / "reject.sp", folder, self.header, self.osdi, self.parameters,
                                           self.knobs(*setting, loopoff))
                values = bench.reject_figures(folder, log)
                self.rejects[key] = {"rejection_db": values["rejection_full_db"], "ga": values["ga_full"],
                                     "ga_phase_deg": values["ga_phase_full_deg"],
                                     "yloop_re_ms": values["yloop_re_full_ms"], "bank_code": values["bank_code_full"]}
            except (bench.BenchError, KeyError, ValueError) as error:
                self.rejects[key] = f"reject: {error}"
        return self.rejects[key]


def grid():
    return [(ga, rser, ro, gin) for ga in GA_FACTORS for rser in RSER_SCALES for ro in RO_SCALES for gin in GIN_SCALES]


def frontier_row(corner, factor, applied, rser, ro, gin, loopoff, held, loop, reject):
    row = {"corner": corner, "ga_scale": factor, "rser_scale": rser, "ro_scale": ro, "gin_scale": gin,
           "loopoff": LOOPOFF[loopoff], "ga_held": "true" if held else "false", "ga_scale_applied": applied}
    missed = []
    for found in (reject, loop):
        if isinstance(found, str):
            missed.append(found)
        else:
            row.update(found)
    row["status"] = "failed: " + "; ".join(missed) if missed else "ok"
    return row


def pareto(points):
    """Indices of the (rejection, margin) points that no other point beats in both."""
    best = []
    for index, (rejection, margin) in enumerate(points):
        beaten = any(other_rejection >= rejection and other_margin >= margin
                     and (other_rejection > rejection or other_margin > margin)
                     for other_rejection, other_margin in points)
        if not beaten:
            best.append(index)
    return best


def mark_frontier(rows):
    """on_frontier of rows that all come from one corner."""
    good = [index for index, row in enumerate(rows) if row["status"] == "ok"]
    chosen = {good[index] for index in pareto([(rows[index]["rejection_db"], rows[index]["least_pm_deg"]) for index in good])}
    for index, row in enumerate(rows):
        row["on_frontier"] = "true" if index in chosen else "false"


def write_frontier(rows, path, comments):
    sweep.write_table(path, comments, FRONTIER_COLUMNS, [[cell(row.get(column)) for column in FRONTIER_COLUMNS] for row in rows])


def cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return "" if not math.isfinite(value) else f"{value:.4g}" if abs(value) < 10 else f"{value:.2f}"
    return str(value)


def run_frontier(header, netlist, folder, corner):
    target = folder / CSV_NAMES["frontier"]
    comments = [f"Written by python3 -m model.characterise frontier at {corner} under signoff.",
                "Figures from the fitted Verilog-A model. on_frontier here is judged at this corner alone."]
    try:
        osdi, parameters, _ = fitted_model(folder, header, netlist, corner)
        runner = Runner(folder, header, osdi, parameters)
        built = (1.0, 1.0, 1.0, 1.0)

        # built point, model and transistors
        start = time.monotonic()
        reject = runner.reject(built, 0, "reject_built")
        reject_seconds = time.monotonic() - start
        start = time.monotonic()
        model_loop = runner.loop(built, "loop_built")
        loop_seconds = time.monotonic() - start
        for found in (reject, model_loop):
            if isinstance(found, str):
                raise Failed(f"the built point on the model: {found}")
        bench.run_ngspice(bench.transistor_deck(bench.BENCHES / "loop.sp", folder / "loop_transistors", header, netlist))
        transistor_loop = loop_figures(folder / "loop_transistors")
    except (bench.BenchError, Failed, measure.RawError, KeyError, ValueError, OSError) as error:
        rows = [frontier_row(corner, factor, math.nan, rser, ro, gin, loopoff, held, f"{error}", {})
                for factor, rser, ro, gin in grid() for loopoff in LOOPOFF for held in (False, True)]
        for row in rows:
            row["on_frontier"] = "false"
        write_frontier(rows, target, comments)
        print(f"frontier failed at {corner}: {error}", file=sys.stderr)
        return 1

    figures = {
        "pm_model_deg": model_loop["least_pm_deg"],
        "pm_transistor_deg": transistor_loop["least_pm_deg"],
        "pm_difference_deg": model_loop["least_pm_deg"] - transistor_loop["least_pm_deg"],
        "pm_full_model_deg": model_loop["pm_full_deg"],
        "pm_full_transistor_deg": transistor_loop["pm_full_deg"],
        "pm_lowpower_model_deg": model_loop["pm_lowpower_deg"],
        "pm_lowpower_transistor_deg": transistor_loop["pm_lowpower_deg"],
        "rejection_built_db": reject["rejection_db"],
        "ga_built": reject["ga"],
        "reject_run_s": reject_seconds,
        "loop_run_s": loop_seconds,
    }

    # grid, g a free and held at its tt value
    held_scale = GA_TT / reject["ga"]
    rows = []
    for factor, rser, ro, gin in grid():
        for held in (False, True):
            applied = round(factor * held_scale, 3) if held else factor
            setting = (applied, rser, ro, gin)
            loop = runner.loop(setting)
            for loopoff in LOOPOFF:
                rows.append(frontier_row(corner, factor, applied, rser, ro, gin, loopoff, held, loop,
                                         runner.reject(setting, loopoff)))
    mark_frontier(rows)
    comments.append(f"Held rows run at ga_scale_applied = ga_scale {GA_TT:g}/{reject['ga']:.4f}, the model's g a at tt "
                    f"over its g a here.")
    comments += [f"{name} = {value:.6g}" for name, value in figures.items()]
    write_frontier(rows, target, comments)

    good = [row for row in rows if row["status"] == "ok"]
    meeting = [row["rejection_db"] for row in good if row["least_pm_deg"] >= MARGIN_DEG]
    figures["best_rejection_at_45deg_db"] = max(meeting, default=math.nan)
    figures["grid_settings"] = len(runner.loops)
    figures["rows"] = len(rows)
    figures["failed_points"] = len(rows) - len(good)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# =============================================================================
# Gathering the corners
# =============================================================================

def read_rows(path):
    """Comments and rows of one corner's CSV."""
    lines = Path(path).read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows:
        raise Failed(f"{path} holds no rows")
    return comments, rows


def corner_files(kind, runs, corners):
    files, missing = {}, []
    for corner in corners:
        path = Path(runs) / "spec" / BENCH_NAMES[kind] / corner / CSV_NAMES[kind]
        if path.is_file():
            files[corner] = path
        else:
            missing.append(str(path))
    if missing:
        raise Failed(f"no CSV from {', '.join(missing)}")
    return files


def summaries(log, kind):
    """signoff's summary lines of the run, failed corners too."""
    if not log or not Path(log).is_file():
        return []
    name = BENCH_NAMES[kind]
    return [line.strip() for line in Path(log).read_text().splitlines()
            if line.startswith((f"{name} ", f"{name}:")) or "cannot run" in line.lower()]


def value(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return math.nan


def worst_corner_frontier(rows, corners):
    """on_frontier by the worst corner of each knob setting; a setting missing a good corner is off it."""
    settings = {}
    for row in rows:
        key = tuple(row[column] for column in ("ga_scale", "rser_scale", "ro_scale", "gin_scale", "loopoff", "ga_held"))
        settings.setdefault(key, {})[row["corner"]] = row
    keys, points = [], []
    for key, found in settings.items():
        if set(found) != set(corners) or any(row["status"] != "ok" for row in found.values()):
            continue
        keys.append(key)
        points.append((min(value(row["rejection_db"]) for row in found.values()),
                       min(value(row["least_pm_deg"]) for row in found.values())))
    chosen = {keys[index] for index in pareto(points)}
    for key, found in settings.items():
        for row in found.values():
            row["on_frontier"] = "true" if key in chosen else "false"
    return [(keys[index], points[index]) for index in pareto(points)]


def gather(kind, runs, corners, out, made_by, log):
    files = corner_files(kind, runs, corners)
    header = [f"Written by {made_by}.",
              "Every figure is from the fitted Verilog-A model (model/leerx.va), fitted at each corner from "
              "block runs of the transistor cells with the core extracted, not from the transistors themselves."]
    notes, rows = [], []
    for corner, path in files.items():
        comments, found = read_rows(path)
        notes += [f"{corner}: {comment}" for comment in comments
                  if not re.match(r"(?i)(written by|figures from|\w+ = )", comment)]
        rows += found

    if kind == "sweep":
        header.append("closed_form_dbm is eq. (14) for B1dB and eq. (13) with the buffer-limited IIP3 for IIP3, "
                      "from the same fit. A failed point keeps its row, with the reason in status.")
        columns = sweep.COLUMNS
    else:
        header.append("rejection_db is the full-range rejection at 1015 MHz (reject bench on the model), "
                      "least_pm_deg the least loop margin of both ranges (loop bench on the model).")
        header.append("on_frontier marks the knob settings that no other setting beats in both rejection "
                      "and margin at its worst corner of " + ", ".join(corners) + ".")
        check_held(rows)
        best = worst_corner_frontier(rows, corners)
        columns = FRONTIER_COLUMNS
        rejection = max((point[0] for _, point in best if point[1] >= MARGIN_DEG), default=math.nan)
        header.append(f"{len(best)} settings on the frontier; the best worst-corner rejection with "
                      f"{MARGIN_DEG:g} deg is {rejection:.2f} dB.")
    header += [f"signoff: {line}" for line in summaries(log, kind)]
    failed = sum(row["status"] != "ok" for row in rows)
    header.append(f"{len(rows)} rows, {failed} failed.")

    sweep.write_table(out, header + notes, columns, [[row.get(column, "") for column in columns] for row in rows])
    print(f"{out}: {len(rows)} rows from {', '.join(files)}, {failed} failed")
    return 0


def check_held(rows):
    """The held rows' g a at the built point must match its tt value at every corner."""
    for row in rows:
        built = all(value(row[column]) == 1.0 for column in ("ga_scale", "rser_scale", "ro_scale", "gin_scale"))
        if built and row["ga_held"] == "true" and row["loopoff"] == "built" and row["status"] == "ok":
            if abs(value(row["ga"]) / GA_TT - 1) > GA_TOLERANCE:
                raise Failed(f"held g a at {row['corner']} is {row['ga']}, not {GA_TT:g} within "
                             f"{GA_TOLERANCE:.1%}: set GA_TT to the model's g a at tt")


# =============================================================================
# Command
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.characterise",
                                     description="model sweep and rejection frontier at one corner, or their gathering")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sweep", help="B1dB and IIP3 against offset, under signoff")
    commands.add_parser("frontier", help="rejection against least loop margin, under signoff")
    collect = commands.add_parser("gather", help="join the corners' CSVs of one signoff sim run")
    collect.add_argument("kind", choices=sorted(CSV_NAMES))
    collect.add_argument("--runs", required=True, help="the --out folder of signoff sim")
    collect.add_argument("--corners", default=",".join(CORNERS))
    collect.add_argument("--out", required=True)
    collect.add_argument("--made-by", required=True, help="the command named in the CSV")
    collect.add_argument("--log", help="signoff's output, whose summary lines are kept")
    args = parser.parse_args(argv)

    if args.command == "gather":
        try:
            return gather(args.kind, args.runs, args.corners.split(","), args.out, args.made_by, args.log)
        except (Failed, OSError, KeyError) as error:
            print(f"gather failed: {error}", file=sys.stderr)
            return 1

    try:
        header, netlist, folder, corner = bench.signoff_inputs()
    except bench.BenchError as error:
        print(f"{args.command} failed: {error}", file=sys.stderr)
        return 1
    corner = corner or "this corner"
    return (run_sweep if args.command == "sweep" else run_frontier)(header, netlist, folder, corner)


if __name__ == "__main__":
    sys.exit(main())
