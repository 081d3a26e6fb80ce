# -----------------------------------------------------------------------------
# characterise.py    model linearity sweep and rejection frontier
# -----------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import os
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
# ss_hot and ff_cold (g a as built and held), so a corner takes about 35
# minutes after its fit.
GA_FACTORS  = (0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
RSER_SCALES = (0.25, 0.5, 0.75, 1.0, 1.5)
RO_SCALES   = (0.5, 0.75, 1.0, 1.5)
GIN_SCALES  = (0.5, 1.0, 1.5)
LOOPOFF     = {0: "built", 1: "repaired"}

# Trial grid of 16 settings for trying the bench, never the map
TRIAL_GRID     = ((1.0, 1.4), (0.25, 1.0), (1.0, 1.5), (1.0, 1.5))
TRIAL_VARIABLE = "SIGNOFF_FRONTIER_TRIAL"

# g a at each corner as built, held at the model's g a at tt, or pulled to
# within 10 % of it. The tt value comes from the model_ga bench through
# --at ga_tt, since the corners run side by side.
GA_SPREAD       = 0.10
GA_TOLERANCE    = 0.005
TARGET_VARIABLE = "SIGNOFF_GA_TT"
TT_CORNER       = "tt"

# Forward-lag study along g a, loop-off state as built, about 40 settings a
# corner beyond the grid. The first point is the built one. The second
# holds the Rser, Ro and gin scales of the best as-built setting of the
# earlier map, and the gather says whether the new map still agrees.
LAG_BASES       = ((1.0, 1.0, 1.0), (0.25, 1.5, 1.5))
LAG_GA_FACTORS  = (1.0, 1.2, 1.4, 1.6, 1.8)
LAG_POLE_SCALES = {"as_built": (1.0, 1.5, 2.0), "within_10_percent": (1.0, 2.0)}

MARGINS_DEG = (45.0, 48.0)
CORNERS     = ("tt", "ss_hot", "ff_cold")

SETTING_COLUMNS  = ("study", "ga_mode", "ga_scale", "rser_scale", "ro_scale", "gin_scale", "cg_pole_scale", "loopoff")
FRONTIER_COLUMNS = ("corner", *SETTING_COLUMNS, "rejection_db", "least_pm_deg", "status", "on_frontier",
                    "ga_scale_applied", "ga", "ga_phase_deg", "yloop_re_ms", "pm_full_deg", "pm_lowpower_deg",
                    "rezin_ohm", "bank_code")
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
    """Model reject and loop runs at knob settings (ga, rser, ro, gin, poles), each setting run once."""

    def __init__(self, folder, header, osdi, parameters):
        self.folder, self.header, self.osdi, self.parameters = folder, header, osdi, parameters
        self.loops, self.rejects = {}, {}

    def knobs(self, ga, rser, ro, gin, poles, loopoff=0):
        return {"ga_scale": ga, "rser_scale": rser, "ro_scale": ro, "gin_scale": gin, "cg_pole_scale": poles,
                "loopoff_repaired": loopoff}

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


BUILT = (1.0, 1.0, 1.0, 1.0, 1.0)


def trial_grid():
    """True where the run asks for the trial grid (--at frontier_trial=1)."""
    text = os.environ.get(TRIAL_VARIABLE, "").strip()
    if not text:
        return False
    if value(text) in (0.0, 1.0):
        return value(text) == 1.0
    raise Failed(f"{TRIAL_VARIABLE} is '{text}', not 0 or 1")


def held_target():
    """The model's g a at tt, which --at ga_tt hands to every corner."""
    text = os.environ.get(TARGET_VARIABLE, "").strip()
    if not text:
        raise Failed(f"no held g a target: {TARGET_VARIABLE} is not set, so run with --at ga_tt=VALUE, "
                     f"VALUE being ga_built of the model_ga bench at tt, as make frontier does")
    try:
        target = float(text)
    except ValueError:
        raise Failed(f"the held g a target {TARGET_VARIABLE} = '{text}' is not a number") from None
    if not (math.isfinite(target) and target > 0):
        raise Failed(f"the held g a target {TARGET_VARIABLE} = {text} is not a positive value")
    return target


def aimed_ga(mode, ga, target):
    """The g a that a mode asks of this corner, whose built g a is ga."""
    if mode == "held":
        return target
    if mode == "within_10_percent":
        return target * min(max(ga / target, 1 - GA_SPREAD), 1 + GA_SPREAD)
    return ga


def plan(trial=False):
    """Every point that a corner runs, as a dict of the setting columns with its loop-off states."""
    axes = TRIAL_GRID if trial else (GA_FACTORS, RSER_SCALES, RO_SCALES, GIN_SCALES)
    points = [{"study": "grid", "ga_mode": mode, "ga_scale": ga, "rser_scale": rser, "ro_scale": ro,
               "gin_scale": gin, "cg_pole_scale": 1.0, "loopoffs": tuple(LOOPOFF)}
              for ga, rser, ro, gin in itertools.product(*axes) for mode in ("as_built", "held")]
    points += [{"study": "forward_lag", "ga_mode": mode, "ga_scale": ga, "rser_scale": rser, "ro_scale": ro,
                "gin_scale": gin, "cg_pole_scale": poles, "loopoffs": (0,)}
               for mode, scales in LAG_POLE_SCALES.items() for rser, ro, gin in LAG_BASES for poles in scales
               for ga in LAG_GA_FACTORS]
    return points


def frontier_row(corner, point, loopoff, applied, loop, reject):
    row = {"corner": corner, "loopoff": LOOPOFF[loopoff], "ga_scale_applied": applied}
    row.update({column: point[column] for column in SETTING_COLUMNS if column != "loopoff"})
    missed = []
    for found in (reject, loop):
        if isinstance(found, str):
            missed.append(found)
        else:
            row.update(found)
    row["status"] = "failed: " + "; ".join(missed) if missed else "ok"
    return row


def failed_rows(corner, points, reason):
    rows = [frontier_row(corner, point, loopoff, math.nan, reason, {}) for point in points for loopoff in point["loopoffs"]]
    for row in rows:
        row["on_frontier"] = "false"
    return rows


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


def group_of(row):
    """Rows of one study, g a mode, pole scale and loop-off state share a frontier."""
    return row["study"], row["ga_mode"], str(row["cg_pole_scale"]), row["loopoff"]


def mark_frontier(rows):
    """on_frontier of rows that all come from one corner, within each group."""
    groups = {}
    for index, row in enumerate(rows):
        if row["status"] == "ok":
            groups.setdefault(group_of(row), []).append(index)
    chosen = set()
    for members in groups.values():
        points = [(rows[index]["rejection_db"], rows[index]["least_pm_deg"]) for index in members]
        chosen |= {members[index] for index in pareto(points)}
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


def corner_best(rows, mode, margin):
    """Best rejection at this corner of the grid rows of one g a mode, loop-off state as built."""
    return max((row["rejection_db"] for row in rows if row["status"] == "ok" and row["study"] == "grid"
                and row["ga_mode"] == mode and row["loopoff"] == LOOPOFF[0] and row["least_pm_deg"] >= margin),
               default=math.nan)


def built_point(runner, folder, header, netlist, corner, target):
    """Built point on the model and the transistors, and the held target checked at tt."""
    start = time.monotonic()
    reject = runner.reject(BUILT, 0, "reject_built")
    reject_seconds = time.monotonic() - start
    start = time.monotonic()
    model_loop = runner.loop(BUILT, "loop_built")
    loop_seconds = time.monotonic() - start
    for found in (reject, model_loop):
        if isinstance(found, str):
            raise Failed(f"the built point on the model: {found}")
    if corner == TT_CORNER and abs(reject["ga"] / target - 1) > GA_TOLERANCE:
        raise Failed(f"the held g a target {target:g} is not the model's g a at tt ({reject['ga']:.4f}) within "
                     f"{GA_TOLERANCE:.1%}: pass ga_built of the model_ga bench at tt")
    bench.run_ngspice(bench.transistor_deck(bench.BENCHES / "loop.sp", folder / "loop_transistors", header, netlist))
    transistor_loop = loop_figures(folder / "loop_transistors")
    return reject, {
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


def run_frontier(header, netlist, folder, corner):
    path = folder / CSV_NAMES["frontier"]
    comments = [f"Written by python3 -m model.characterise frontier at {corner} under signoff.",
                "Figures from the fitted Verilog-A model. on_frontier here is judged at this corner alone, "
                "within each study, g a mode, pole scale and loop-off state."]
    try:
        trial = trial_grid()
        points = plan(trial)
        target = held_target()
    except Failed as error:
        write_frontier(failed_rows(corner, plan(), f"{error}"), path, comments)
        print(f"frontier failed at {corner}: {error}", file=sys.stderr)
        return 1
    comments.append(f"ga_target = {target:.6g}")
    if trial:
        count = len([point for point in points if point["study"] == "grid"]) // 2
        comments.append(f"Trial grid of {count} settings (--at frontier_trial=1), not the map.")

    try:
        osdi, parameters, _ = fitted_model(folder, header, netlist, corner)
        runner = Runner(folder, header, osdi, parameters)
        reject, figures = built_point(runner, folder, header, netlist, corner, target)
    except (bench.BenchError, Failed, measure.RawError, KeyError, ValueError, OSError) as error:
        write_frontier(failed_rows(corner, points, f"{error}"), path, comments)
        print(f"frontier failed at {corner}: {error}", file=sys.stderr)
        return 1

    # grid and forward-lag study
    ga = reject["ga"]
    rows = []
    for point in points:
        factor = point["ga_scale"]
        applied = factor if point["ga_mode"] == "as_built" else round(factor * aimed_ga(point["ga_mode"], ga, target) / ga, 3)
        setting = (applied, point["rser_scale"], point["ro_scale"], point["gin_scale"], point["cg_pole_scale"])
        loop = runner.loop(setting)
        for loopoff in point["loopoffs"]:
            rows.append(frontier_row(corner, point, loopoff, applied, loop, runner.reject(setting, loopoff)))
    mark_frontier(rows)
    comments.append(f"Held rows run at ga_scale_applied = ga_scale {target:.6g}/{ga:.4f}, the model's g a at tt "
                    f"over its g a here.")
    comments.append(f"Rows within 10 percent run at ga_scale {aimed_ga('within_10_percent', ga, target):.4f}/{ga:.4f}, "
                    f"this corner's g a pulled to within 10 % of the tt value.")
    comments += [f"{name} = {figure:.6g}" for name, figure in figures.items()]
    write_frontier(rows, path, comments)

    # A best that no setting reaches at this corner is left out rather than printed as NaN.
    good = [row for row in rows if row["status"] == "ok"]
    for mode in ("as_built", "held"):
        for margin in MARGINS_DEG:
            figures[f"best_{mode}_{margin:.0f}deg_db"] = corner_best(rows, mode, margin)
    figures["ga_target"] = target
    figures["settings"] = len(runner.loops)
    figures["rows"] = len(rows)
    figures["failed_points"] = len(rows) - len(good)
    for name, figure in figures.items():
        if math.isfinite(figure):
            print(f"{name} = {figure:.6g}")
    return 0


# =============================================================================
# Held target
# =============================================================================

GA_FILE = "ga_built.txt"


def run_ga(header, netlist, folder, corner):
    """The model's g a at the built point, the held target of the frontier."""
    try:
        osdi, parameters, _ = fitted_model(folder, header, netlist, corner)
        reject = Runner(folder, header, osdi, parameters).reject(BUILT, 0, "reject_built")
        if isinstance(reject, str):
            raise Failed(f"the built point on the model: {reject}")
    except (bench.BenchError, Failed, measure.RawError, KeyError, ValueError, OSError) as error:
        print(f"model g a failed at {corner}: {error}", file=sys.stderr)
        return 1
    (folder / GA_FILE).write_text(f"# Written by python3 -m model.characterise ga at {corner} under signoff.\n"
                                  f"# g a of the fitted Verilog-A model at the built point, full range, 915 MHz.\n"
                                  f"corner = {corner}\nga_built = {reject['ga']:.6g}\n")
    print(f"ga_built = {reject['ga']:.6g}")
    print(f"rejection_built_db = {reject['rejection_db']:.6g}")
    return 0


def read_target(runs):
    """ga_built of the model_ga bench at tt in a signoff sim folder."""
    files = sorted((Path(runs) / "spec" / "model_ga").glob(f"*/{GA_FILE}"))
    found = {}
    for path in files:
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))
        if values.get("corner") == TT_CORNER:
            found[path] = value(values.get("ga_built"))
    if len(found) != 1:
        raise Failed(f"{len(found)} results of model_ga at tt under {runs}, not one")
    (path, ga), = found.items()
    if not (math.isfinite(ga) and ga > 0):
        raise Failed(f"{path} holds no positive ga_built")
    return ga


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
    """{corner: CSV} of one signoff sim run. A run folder's name carries the --at values too, so each CSV
    is placed by the corner in its rows."""
    folder = Path(runs) / "spec" / BENCH_NAMES[kind]
    found = {}
    for path in sorted(folder.glob(f"*/{CSV_NAMES[kind]}")):
        names = {row["corner"] for row in read_rows(path)[1]}
        if len(names) != 1:
            raise Failed(f"{path} holds the rows of {len(names)} corners")
        corner = names.pop()
        if corner in found:
            raise Failed(f"{found[corner]} and {path} both hold {corner}")
        found[corner] = path
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise Failed(f"no CSV of {', '.join(missing)} under {folder}")
    return {corner: found[corner] for corner in corners}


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


def comment_figures(comments):
    """{name: text} of the 'name = value' comments of one corner."""
    return dict(found.groups() for found in (re.fullmatch(r"(\w+) = (\S+)", comment) for comment in comments) if found)


def settings(rows):
    """{setting: {corner: row}} over the setting columns."""
    found = {}
    for row in rows:
        found.setdefault(tuple(row[column] for column in SETTING_COLUMNS), {})[row["corner"]] = row
    return found


def worst(found, corners):
    """(rejection, margin) of one setting at its worst corner, or None where a corner is missing or failed."""
    if set(found) != set(corners) or any(row["status"] != "ok" for row in found.values()):
        return None
    return (min(value(found[corner]["rejection_db"]) for corner in corners),
            min(value(found[corner]["least_pm_deg"]) for corner in corners))


def worst_corner_frontier(rows, corners):
    """on_frontier by the worst corner of each setting, within each study, g a mode, pole scale and loop-off
    state; returns the number of settings on the frontiers."""
    groups = {}
    for key, found in settings(rows).items():
        point = worst(found, corners)
        if point is not None:
            groups.setdefault(key[:2] + key[6:], []).append((key, point))
    chosen = set()
    for members in groups.values():
        chosen |= {members[index][0] for index in pareto([point for _, point in members])}
    for key, found in settings(rows).items():
        for row in found.values():
            row["on_frontier"] = "true" if key in chosen else "false"
    return len(chosen)


def best_setting(rows, corners, margin, study="grid", mode="as_built", poles="1", base=None):
    """(rejection, key, {corner: row}) of the best worst-corner rejection with at least margin, loop-off
    state as built, or None."""
    best = None
    for key, found in settings(rows).items():
        if key[0] != study or key[1] != mode or value(key[6]) != value(poles) or key[7] != LOOPOFF[0]:
            continue
        if base is not None and tuple(value(text) for text in key[3:6]) != tuple(base):
            continue
        point = worst(found, corners)
        if point is not None and point[1] >= margin and (best is None or point[0] > best[0]):
            best = (point[0], key, found)
    return best


def scale(text):
    return f"{value(text):g}"


def describe(best, corners):
    """One best setting in words, with its corners' rejections."""
    rejection, key, found = best
    each = ", ".join(f"{value(found[corner]['rejection_db']):.2f}" for corner in corners)
    return (f"{rejection:.2f} dB (g a {scale(key[2])}, Rser {scale(key[3])}, Ro {scale(key[4])}, gin {scale(key[5])} "
            f"times; {each} dB at {', '.join(corners)})")


def lag_phase(rows, mode, base, poles):
    """Phase of g a at 915 MHz at tt on a lag line at ga_scale 1, the lag that the line leaves."""
    for row in rows:
        if (row["corner"] == TT_CORNER and row["study"] == "forward_lag" and row["ga_mode"] == mode
                and row["status"] == "ok" and value(row["ga_scale"]) == 1.0 and value(row["cg_pole_scale"]) == poles
                and tuple(value(row[column]) for column in SETTING_COLUMNS[3:6]) == tuple(base)):
            return value(row.get("ga_phase_deg"))
    return math.nan


def frontier_summary(rows, corners, target):
    """Header lines of the gathered frontier: the best worst-corner rejections and the forward-lag table."""
    lines = ["Only g a as built counts, because the circuit does not hold g a over the corners. The held rows "
             f"set g a to the model's tt value ({target:.4g}) at every corner and show what holding it would give.",
             "Best worst-corner rejection of the grid on the fitted model, loop-off state as built, with at least "
             f"{' and '.join(f'{margin:g}' for margin in MARGINS_DEG)} deg of least margin at every corner:"]
    found = {}
    for mode, label in (("as_built", "g a as built, counts"), ("held", "g a held, does not count")):
        words = []
        for margin in MARGINS_DEG:
            found[(mode, margin)] = best = best_setting(rows, corners, margin, mode=mode)
            words.append(f"{margin:g} deg " + (describe(best, corners) if best else "none"))
        lines.append(f"{label}: " + "; ".join(words) + ".")
    for (mode, margin), best in found.items():
        lines.append(f"best_{mode}_{margin:.0f}deg_db = " + (f"{best[0]:.3f}" if best else "none"))

    # forward-lag table
    lines.append("Forward-lag study on the fitted model, loop-off state as built: best worst-corner rejection "
                 f"along g a {min(LAG_GA_FACTORS):g} to {max(LAG_GA_FACTORS):g} times, with the CG path's poles and "
                 "zero moved up by cg_pole_scale at equal g a. ga_phase_tt_deg is the phase of g a at 915 MHz "
                 "at tt and ga_scale 1. none means that no setting of the line has the margin, no_run that none "
                 "ran at every corner.")
    lines.append((f"{'ga_mode':<19}{'rser':<6}{'ro':<6}{'gin':<6}{'poles':<7}{'ga_phase_tt_deg':<17}"
                  + "".join(f"{f'at_{margin:.0f}deg_db':<13}" for margin in MARGINS_DEG)).rstrip())
    for mode, scales in LAG_POLE_SCALES.items():
        for base in LAG_BASES:
            for poles in scales:
                figures = ["no_run"] * len(MARGINS_DEG)
                if best_setting(rows, corners, -math.inf, "forward_lag", mode, str(poles), base):
                    figures = []
                    for margin in MARGINS_DEG:
                        best = best_setting(rows, corners, margin, "forward_lag", mode, str(poles), base)
                        figures.append(f"{best[0]:.2f}" if best else "none")
                phase = lag_phase(rows, mode, base, poles)
                lines.append(f"{mode:<19}" + "".join(f"{item:<6g}" for item in base) + f"{poles:<7g}"
                             + (f"{phase:<17.1f}" if math.isfinite(phase) else f"{'no_run':<17}")
                             + "".join(f"{figure:<13}" for figure in figures).rstrip())

    best = found[("as_built", MARGINS_DEG[0])]
    if best:
        knobs = tuple(value(text) for text in best[1][3:6])
        agrees = "holds" if knobs in [tuple(base) for base in LAG_BASES] else "does not hold"
        lines.append(f"The lag study's second point (Rser {LAG_BASES[1][0]:g}, Ro {LAG_BASES[1][1]:g}, gin "
                     f"{LAG_BASES[1][2]:g} times) {agrees} the other knobs of this map's best as-built setting with "
                     f"{MARGINS_DEG[0]:g} deg.")
    return lines


def gather(kind, runs, corners, out, made_by, log):
    files = corner_files(kind, runs, corners)
    header = [f"Written by {made_by}.",
              "Every figure is from the fitted Verilog-A model (model/leerx.va), fitted at each corner from "
              "block runs of the transistor cells with the core extracted, not from the transistors themselves."]
    notes, rows, figures = [], [], {}
    for corner, path in files.items():
        comments, found = read_rows(path)
        figures[corner] = comment_figures(comments)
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
        header.append("study is grid for the knob map and forward_lag for the CG path sped up by cg_pole_scale. "
                      "ga_mode is as_built (one ga_scale at every corner), held (g a set to the tt value at every "
                      "corner) or within_10_percent (each corner's g a pulled to within 10 % of the tt value).")
        target = check_held(rows, figures, corners)
        count = worst_corner_frontier(rows, corners)
        header.append(f"on_frontier marks the {count} settings that no other setting of the same study, g a mode, "
                      f"pole scale and loop-off state beats in both rejection and margin at its worst corner of "
                      f"{', '.join(corners)}.")
        header += frontier_summary(rows, corners, target)
        columns = FRONTIER_COLUMNS
    header += [f"signoff: {line}" for line in summaries(log, kind)]
    failed = sum(row["status"] != "ok" for row in rows)
    header.append(f"{len(rows)} rows, {failed} failed.")

    sweep.write_table(out, header + notes, columns, [[row.get(column, "") for column in columns] for row in rows])
    print(f"{out}: {len(rows)} rows from {', '.join(files)}, {failed} failed")
    return 0


def check_held(rows, figures, corners):
    """The held target: one value at every corner, the model's g a at tt, and met at the built point; returns it."""
    if TT_CORNER not in corners:
        raise Failed(f"the held target is the model's g a at {TT_CORNER}, so {TT_CORNER} must be gathered too")
    targets = {}
    for corner in corners:
        targets[corner] = value(figures[corner].get("ga_target"))
        if not (math.isfinite(targets[corner]) and targets[corner] > 0):
            raise Failed(f"{corner} ran with no held g a target (no ga_target): run the frontier with --at ga_tt "
                         f"as make frontier does")
    if len(set(targets.values())) != 1:
        raise Failed(f"the corners ran with different held targets ({targets})")
    target = targets[TT_CORNER]
    built = value(figures[TT_CORNER].get("ga_built"))
    if not math.isfinite(built):
        raise Failed(f"{TT_CORNER} left no ga_built, so the held target cannot be checked against it")
    if abs(built / target - 1) > GA_TOLERANCE:
        raise Failed(f"the held target {target:g} is not the model's g a at {TT_CORNER} ({built:g}) within "
                     f"{GA_TOLERANCE:.1%}: rerun make frontier")

    checked = set()
    for row in rows:
        if not (row["study"] == "grid" and row["loopoff"] == LOOPOFF[0] and row["ga_mode"] == "held"
                and all(value(row[column]) == 1.0 for column in SETTING_COLUMNS[2:7])):
            continue
        if row["status"] != "ok":
            continue
        if abs(value(row["ga"]) / target - 1) > GA_TOLERANCE:
            raise Failed(f"held g a at {row['corner']} is {row['ga']}, not {target:g} within {GA_TOLERANCE:.1%}")
        checked.add(row["corner"])
    for corner in corners:
        held = [row for row in rows if row["corner"] == corner and row["ga_mode"] == "held" and row["status"] == "ok"]
        if held and corner not in checked:
            raise Failed(f"{corner} has held rows but no good one at the built point, so its g a cannot be checked")
    return target


# =============================================================================
# Command
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.characterise",
                                     description="model sweep and rejection frontier at one corner, or their gathering")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sweep", help="B1dB and IIP3 against offset, under signoff")
    commands.add_parser("frontier", help="rejection against least loop margin, under signoff")
    commands.add_parser("ga", help="the model's g a at the built point, under signoff")
    target = commands.add_parser("target", help="print the held g a target from a model_ga run at tt")
    target.add_argument("--runs", required=True, help="the --out folder of signoff sim")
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
    if args.command == "target":
        try:
            print(f"{read_target(args.runs):.6g}")
            return 0
        except (Failed, OSError) as error:
            print(f"no held g a target: {error}", file=sys.stderr)
            return 1

    try:
        header, netlist, folder, corner = bench.signoff_inputs()
    except bench.BenchError as error:
        print(f"{args.command} failed: {error}", file=sys.stderr)
        return 1
    corner = corner or "this corner"
    run = {"sweep": run_sweep, "frontier": run_frontier, "ga": run_ga}[args.command]
    return run(header, netlist, folder, corner)


if __name__ == "__main__":
    sys.exit(main())
