# -----------------------------------------------------------------------------
# fit.py    model parameters from the block runs
# -----------------------------------------------------------------------------

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leerx.measure import RawError, plot_named, read_raw, tone

# Bounds on the fit residuals, as largest relative error of the fitted
# response (complex, so a phase error counts too)
BAND = (815e6, 1215e6)
BAND_ERROR = 0.01
WIDE_TOP = 5e9
WIDE_ERROR = 0.10
CUBIC_ERROR = 1e-3
BANK_ERROR = 0.01
BUFFER_BAND_ERROR = 0.02
FOLLOWER_ERROR = 0.25

# A reverse term goes in where loading outn moves the input admittance by more
REVERSE_SHARE = 0.02

# Tone runs of each transient block, their tone and window
TONE_RUNS = 4
TONE_HZ = 1015e6
WINDOW = (5 / TONE_HZ, 10 / TONE_HZ)

RANGES = {"fr": "full", "lp": "lowpower"}
STATES = ("on", "off")
BITS = (3, 2, 1, 0)

# Pole bounds of the partial-fraction admittances, s
TAU_LOW, TAU_HIGH = 10e-12, 5e-9


class FitError(ValueError):
    """A block result that is missing or garbled, or a fit out of its bound."""


@dataclass
class Parameter:
    name: str
    value: float
    source: str


# =============================================================================
# Block results
# =============================================================================

def ac_plot(folder, name):
    """The AC plot of one raw file, its frequencies checked."""
    path = Path(folder) / name
    try:
        plot = plot_named(read_raw(path), "AC")
    except RawError as error:
        raise FitError(str(error)) from None
    frequency = plot.scale.real
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{path}: frequencies are not positive and rising")
    return plot


def transient_plot(folder, name):
    path = Path(folder) / name
    try:
        return plot_named(read_raw(path), "Transient")
    except RawError as error:
        raise FitError(str(error)) from None


def vector(plot, name, where):
    """One vector of a plot, finite throughout."""
    try:
        values = plot[name]
    except KeyError as error:
        raise FitError(f"{where}: {error.args[0]}") from None
    if not np.all(np.isfinite(values)):
        raise FitError(f"{where}: {name} holds NaN or infinity")
    return values


def joined(folder, stem, names):
    """Sweep and band runs of one drive, merged and sorted by frequency."""
    parts = [ac_plot(folder, f"{stem}.raw"), ac_plot(folder, f"{stem}_band.raw")]
    frequency = np.concatenate([part.scale.real for part in parts])
    order = np.argsort(frequency, kind="stable")
    values = {name: np.concatenate([vector(part, name, f"{folder}/{stem}") for part in parts])[order] for name in names}
    return frequency[order], values


def tone_of(plot, name, where):
    """Peak amplitude at the test tone over the fixed window."""
    try:
        return tone(plot.scale.real, vector(plot, name, where), TONE_HZ, *WINDOW)
    except ValueError as error:
        raise FitError(f"{where}: {error}") from None


def tone_gains(folder, stem, drive, output):
    """Driven amplitudes and output-over-drive gains of the tone runs stem0 to stem3."""
    amplitudes, gains = [], []
    for step in range(TONE_RUNS):
        where = f"{folder}/{stem}{step}"
        plot = transient_plot(folder, f"{stem}{step}.raw")
        amplitude = tone_of(plot, drive, where)
        amplitudes.append(amplitude)
        gains.append(tone_of(plot, output, where) / amplitude)
    return amplitudes, gains


# =============================================================================
# Fitting
# =============================================================================

def relative_error(model, target):
    return np.abs(model - target) / np.abs(target)


def check_error(label, frequency, model, target, band_bound=BAND_ERROR, wide_bound=WIDE_ERROR):
    """Largest band and wide errors, or FitError where either is over its bound."""
    error = relative_error(model, target)
    band = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    wide = frequency <= WIDE_TOP * (1 + 1e-9)
    if not band.any():
        raise FitError(f"{label}: no point between {BAND[0]:g} and {BAND[1]:g} Hz")
    band_error, wide_error = float(error[band].max()), float(error[wide].max())
    if not (band_error <= band_bound and wide_error <= wide_bound):
        raise FitError(f"{label}: fit error {band_error:.4f} in band (bound {band_bound}) and "
                       f"{wide_error:.4f} up to {WIDE_TOP:g} Hz (bound {wide_bound})")
    return band_error, wide_error


def fit_weights(frequency, target):
    """Relative weights with a floor at 5 % of the largest value, three times heavier near the band."""
    magnitude = np.abs(target)
    weight = 1 / np.maximum(magnitude, 0.05 * magnitude.max())
    return weight * np.where((frequency >= 0.7e9) & (frequency <= 1.3e9), 3.0, 1.0)


def rational_fit(frequency, target, zeros, poles, weight, iterations=30):
    """Real coefficients of N(s)/D(s), D(0) = 1, by Sanathanan-Koerner iteration.

    s is taken in units of 2 pi 1 GHz for conditioning. Returns the numerator
    and denominator coefficients, lowest power first, in those units.
    """
    s = 1j * frequency / 1e9
    divisor = np.ones_like(s)
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-target * s ** k for k in range(1, poles + 1)]
        scale = weight / np.abs(divisor)
        matrix = np.array(columns).T * scale[:, None]
        rhs = target * scale
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None)
        numerator = solution[: zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        divisor = np.polyval(denominator[::-1], s)
    return numerator, denominator


def rational_response(frequency, numerator, denominator):
    s = 1j * frequency / 1e9
    return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)


def cascade(numerator, denominator):
    """gm (1 + s tz) / ((1 + s tp)(1 + s tq)(1 + s a1 + s^2 a2)) from a fit, in seconds.

    The denominator is of order 2 to 4 with every root in the left half
    plane. Beyond order 2, its real roots of least magnitude become the
    first-order sections and the rest the second-order one.
    """
    unit = 1 / (2 * math.pi * 1e9)
    roots = np.roots(denominator[::-1])
    if np.any(roots.real >= 0):
        raise FitError(f"fitted poles {roots} are not all in the left half plane")
    real = sorted((root for root in roots if abs(root.imag) <= 1e-9 * abs(root)), key=abs)
    sections = len(roots) - 2
    if len(real) < sections:
        raise FitError(f"fitted poles {roots} leave no pair for the second-order section")
    taus = [-1 / root.real * unit for root in real[:sections]] + [0.0] * (2 - sections)
    pair = list(roots)
    for root in real[:sections]:
        pair.pop(int(np.argmin(np.abs(np.array(pair) - root))))
    # (1 - s/r1)(1 - s/r2) = 1 + s a1 + s^2 a2
    a1 = float((-(1 / pair[0]) - (1 / pair[1])).real)
    a2 = float((1 / (pair[0] * pair[1])).real)
    gain = float(numerator[0])
    tau_zero = float(numerator[1] / numerator[0]) if len(numerator) > 1 else 0.0
    return gain, tau_zero * unit, float(taus[0]), float(taus[1]), a1 * unit, a2 * unit ** 2


def cascade_response(frequency, gain, tau_zero, tau_pole, tau_second, a1, a2):
    s = 2j * math.pi * frequency
    return gain * (1 + s * tau_zero) / ((1 + s * tau_pole) * (1 + s * tau_second) * (1 + s * a1 + s * s * a2))


def fit_gain(label, frequency, target, orders=((0, 2), (1, 2), (0, 3), (1, 3), (1, 4))):
    """The lowest-order stable cascade that meets the error bounds."""
    weight = fit_weights(frequency, target)
    last = None
    for zeros, poles in orders:
        numerator, denominator = rational_fit(frequency, target, zeros, poles, weight)
        try:
            sections = cascade(numerator, denominator)
            errors = check_error(label, frequency, cascade_response(frequency, *sections), target)
            return sections, errors
        except FitError as error:
            last = error
    raise FitError(f"{label}: no cascade of up to one zero and four poles fits ({last})")


def partial_fraction_solve(frequency, targets, taus, weights):
    """g + s c + sum a_k / (1 + s tau_k) for each target, given the poles; returns coefficients and residual."""
    s = 2j * math.pi * frequency
    columns = np.array([np.ones_like(s), s * 1e-12] + [1 / (1 + s * tau) for tau in taus]).T
    coefficients, residual = [], 0.0
    for target, weight in zip(targets, weights):
        matrix = columns * weight[:, None]
        rhs = target * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
        solution[1] *= 1e-12
        coefficients.append(solution)
        scaled = solution.copy()
        scaled[1] /= 1e-12
        residual += float(np.sum((stacked @ scaled - np.concatenate([rhs.real, rhs.imag])) ** 2))
    return coefficients, residual


def partial_fraction_response(frequency, coefficients, taus):
    s = 2j * math.pi * frequency
    g, c, *residues = coefficients
    return g + s * c + sum(a / (1 + s * tau) for a, tau in zip(residues, taus))


def fit_admittances(frequency, targets, count=2):
    """Poles shared by several admittances: a grid over pairs, then a coordinate search."""
    weights = [fit_weights(frequency, target) for target in targets]
    grid = np.geomspace(TAU_LOW, TAU_HIGH, 31)
    best = None
    for taus in itertools.combinations(grid, count):
        residual = partial_fraction_solve(frequency, targets, taus, weights)[1]
        if best is None or residual < best[0]:
            best = (residual, list(taus))
    residual, taus = best
    step = grid[1] / grid[0]
    for _ in range(200):
        moved = False
        for index, factor in itertools.product(range(count), (step, 1 / step)):
            trial = list(taus)
            trial[index] = min(max(trial[index] * factor, TAU_LOW), TAU_HIGH)
            value = partial_fraction_solve(frequency, targets, trial, weights)[1]
            if value < residual:
                residual, taus, moved = value, trial, True
        if not moved:
            step = math.sqrt(step)
            if step < 1.0005:
                break
    taus = sorted(taus)
    return taus, partial_fraction_solve(frequency, targets, taus, weights)[0]


def cubic_fit(amplitudes, gains):
    """Linear gain and k3 of f(x) = x - k3 x^3 from the fundamental gain at several amplitudes.

    A tone of peak A through f comes out at A (1 - 3/4 k3 A^2), so the gain
    is a straight line in A^2. Returns (gain, k3, largest residual relative
    to the gain).
    """
    amplitudes, gains = np.asarray(amplitudes, float), np.asarray(gains, float)
    if len(amplitudes) < 3 or len(gains) != len(amplitudes):
        raise FitError("a cubic fit needs three or more amplitudes, each with its gain")
    if not (np.all(np.isfinite(gains)) and np.all(np.isfinite(amplitudes)) and np.all(amplitudes > 0)):
        raise FitError("the amplitudes and gains of a cubic fit must be finite and positive")
    matrix = np.array([np.ones_like(amplitudes), amplitudes ** 2]).T
    (gain, slope), *_ = np.linalg.lstsq(matrix, gains, rcond=None)
    residual = float(np.max(np.abs(matrix @ np.array([gain, slope]) - gains)) / abs(gain))
    return float(gain), float(-slope / (0.75 * gain)), residual


# =============================================================================
# Blocks
# =============================================================================

def fit_passives(folder):
    """Cdc and Rser from passives.sp."""
    source = "Cdc and Rser, model/blocks/passives.sp"
    near, far = ac_plot(folder, "passives_near.raw"), ac_plot(folder, "passives_far.raw")
    omega = 2 * math.pi * near.scale.real
    # far-end current with the near end driven, and the near-end shunt
    cdc = vector(far, "i(vc1)", "passives_far") / (1j * omega)
    rser = 1 / vector(far, "i(vr1)", "passives_far")
    shunt = (-vector(near, "i(vr1)", "passives_near") - vector(far, "i(vr1)", "passives_far")) / (1j * omega)
    values = {"cdc": cdc.real, "rser": rser.real, "cpar": shunt.real}
    for name, value in values.items():
        if np.ptp(value) > 0.01 * abs(np.mean(value)) or not np.mean(value) > 0:
            raise FitError(f"{source}: {name} is not one positive value across the band ({value})")
    if np.max(np.abs(cdc.imag)) > 0.01 * np.mean(cdc.real) or np.max(np.abs(rser.imag)) > 0.01 * np.mean(rser.real):
        raise FitError(f"{source}: Cdc or Rser is not a plain capacitor or resistor in band")
    return [Parameter(name, float(np.mean(value)), source) for name, value in values.items()]


def bank_elements(folder, code):
    """Series, tka and rfin elements of the bank's pi at one code, as admittances."""
    tka, rfin = ac_plot(folder, f"bank_{code}_tka.raw"), ac_plot(folder, f"bank_{code}_rfin.raw")
    if not np.allclose(tka.scale.real, rfin.scale.real):
        raise FitError(f"bank code {code}: the two drives ran on different frequencies")
    y11 = -vector(tka, "i(vtka)", f"bank_{code}_tka")
    y22 = -vector(rfin, "i(vrf)", f"bank_{code}_rfin")
    y12 = -vector(rfin, "i(vtka)", f"bank_{code}_rfin")
    return tka.scale.real, {"s": -y12, "t": y11 + y12, "r": y22 + y12}


def fit_bank(folder):
    """Each pi element of the bank as C and loss linear in the four bits.

    An element is C in series with R. Its loss, R C^2, adds over the bank's
    branches as C does, so both are fitted as a value at code 0 plus one
    step for each bit. A negative loss, which a pi taken from a tee can
    show, is set to zero.
    """
    source = "leerx_bank, model/blocks/bank.sp"
    frequency, admittance = None, {"s": [], "t": [], "r": []}
    for code in range(16):
        found, elements = bank_elements(folder, code)
        if frequency is None:
            frequency = found
        elif not np.allclose(found, frequency):
            raise FitError(f"{source}: code {code} ran on other frequencies than code 0")
        for key, value in elements.items():
            admittance[key].append(value)
    s = 2j * math.pi * frequency
    bits = np.array([[1.0] + [(code >> bit) & 1 for bit in BITS] for code in range(16)])
    names = ["0"] + [f"b{bit}" for bit in BITS]
    out = []
    for key, values in admittance.items():
        capacitance = [np.mean(value.imag / s.imag) for value in values]
        loss = [np.mean(value.real / s.imag ** 2) for value in values]
        c_fit = np.linalg.lstsq(bits, np.array(capacitance), rcond=None)[0]
        k_fit = np.linalg.lstsq(bits, np.array(loss), rcond=None)[0]
        for code in range(16):
            c_code, k_code = bits[code] @ c_fit, max(bits[code] @ k_fit, 0.0)
            model = s * c_code / (1 + s * k_code / c_code)
            worst = float(np.max(np.abs(model - values[code]) / np.abs(admittance["s"][code])))
            if worst > BANK_ERROR:
                raise FitError(f"{source}: element {key} at code {code} is off by {worst:.4f} of the series "
                               f"admittance (bound {BANK_ERROR})")
        out += [Parameter(f"c{key}_{name}", float(value), source) for name, value in zip(names, c_fit)]
        out += [Parameter(f"k{key}_{name}", float(value), source) for name, value in zip(names, k_fit)]
    return out


def buffer_yparameters(folder, state):
    """Admittance parameters of the buffer in one loop_en state."""
    names = ("v(in)", "v(out)", "i(vin)", "i(vout)")
    frequency, driven_in = joined(folder, f"buffer_{state}_in", names)
    other, driven_out = joined(folder, f"buffer_{state}_out", names)
    if not np.allclose(frequency, other):
        raise FitError(f"buffer {state}: the two drives ran on different frequencies")
    return frequency, {
        "y11": -driven_in["i(vin)"] / driven_in["v(in)"],
        "y21": -driven_in["i(vout)"] / driven_in["v(in)"],
        "y12": -driven_out["i(vin)"] / driven_out["v(out)"],
        "y22": -driven_out["i(vout)"] / driven_out["v(out)"],
    }


def fit_buffer(folder, transient_folder):
    """Buffer two-port in both loop_en states, and its gm and Ro compression."""
    source = "leerx_buffer, model/blocks/buffer_ac.sp"
    out, measured = [], {}
    for state in STATES:
        frequency, y = buffer_yparameters(folder, state)
        measured[state] = (frequency, y)
        for port, pair in (("in", ("y11", "y21")), ("out", ("y12", "y22"))):
            taus, coefficients = fit_admittances(frequency, [y[name] for name in pair])
            for name, values in zip(pair, coefficients):
                model = partial_fraction_response(frequency, values, taus)
                scale = np.maximum(np.abs(y[name]), 0.05 * np.max(np.abs(y[name])))
                error = np.abs(model - y[name]) / scale
                band = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
                if error[band].max() > BUFFER_BAND_ERROR or error[frequency <= WIDE_TOP].max() > WIDE_ERROR:
                    raise FitError(f"{source}: {name} with loop_en {state} is off by {error[band].max():.4f} in band "
                                   f"(bound {BUFFER_BAND_ERROR}) and {error[frequency <= WIDE_TOP].max():.4f} up to "
                                   f"{WIDE_TOP:g} Hz (bound {WIDE_ERROR})")
                for key, value in zip(("g", "c", "a1", "a2"), values):
                    out.append(Parameter(f"{name}_{key}_{state}", float(value), source))
            for index, tau in enumerate(taus, 1):
                out.append(Parameter(f"t{port}{index}_{state}", float(tau), source))

    # gm and go at 915 MHz, on which the cubic terms act
    frequency, y = measured["on"]
    index = int(np.argmin(np.abs(frequency - 915e6)))
    gm, go = float(-y["y21"][index].real), float(y["y22"][index].real)
    if not (gm > 0 and go > 0):
        raise FitError(f"{source}: gm {gm:g} S and go {go:g} S with the loop on must both be positive")
    out += [Parameter("gm", gm, source), Parameter("go", go, source)]

    source = "leerx_buffer, model/blocks/buffer_tran.sp"
    for kind, name, drive in (("gm", "c_gm", "v(in)"), ("ro", "c_ro", "v(out)")):
        amplitudes, gains = tone_gains(transient_folder, f"buffer_{kind}_tone", drive, "i(vout)")
        _, k3, residual = cubic_fit(amplitudes, gains)
        if residual > CUBIC_ERROR:
            raise FitError(f"{source}: the {kind} tones leave a cubic residual of {residual:.2e} (bound {CUBIC_ERROR})")
        # i = gm (v - c_gm v^3) compresses like f; i = go (v + c_ro v^3) grows
        out.append(Parameter(name, k3 if kind == "gm" else -k3, source))

    # Both cubic terms come from the followers' gate-source voltage, so
    # c_ro = -c_gm (go/gm)^2 within the bound.
    c_gm, c_ro = out[-2].value, out[-1].value
    expected = -c_gm * (go / gm) ** 2
    if not abs(c_ro - expected) <= FOLLOWER_ERROR * max(abs(c_ro), abs(expected)):
        raise FitError(f"{source}: c_ro {c_ro:g} is not -c_gm (go/gm)^2 = {expected:g} within {FOLLOWER_ERROR:.0%}")
    return out, measured


def core_hybrid(folder, label):
    """Hybrid parameters of the core: rfin by voltage, outp and outn by current."""
    names = ("v(outp)", "v(outn)", "i(vin)")
    runs = [joined(folder, f"core_{label}_{drive}", names) for drive in ("rfin", "outp", "outn")]
    frequency = runs[0][0]
    if not all(np.allclose(frequency, run[0]) for run in runs):
        raise FitError(f"core {label}: the three drives ran on different frequencies")
    hybrid = np.zeros((len(frequency), 3, 3), complex)
    for column, (_, values) in enumerate(runs):
        hybrid[:, 0, column] = -values["i(vin)"]
        hybrid[:, 1, column] = values["v(outp)"]
        hybrid[:, 2, column] = values["v(outn)"]
    return frequency, hybrid


def interpolate(frequency, values, at):
    return np.interp(at, frequency, values.real) + 1j * np.interp(at, frequency, values.imag)


def fit_core(folder, transient_folder, loopoff_load):
    """Core input admittance, reverse term, both paths and their compression, in both ranges."""
    out, notes = [], {}
    for suffix, label in RANGES.items():
        source = f"leerx_core, model/blocks/core_ac.sp ({label} range)"
        frequency, hybrid = core_hybrid(folder, label)

        # Loading outn with the loop-off buffer input moves the input admittance
        # through the core's reverse transfer.
        moved = []
        for at in (915e6, 1015e6):
            h = [[interpolate(frequency, hybrid[:, row, column], at) for column in range(3)] for row in range(3)]
            load = loopoff_load(at)
            change = -h[0][2] * h[2][0] * load / (1 + h[2][2] * load)
            moved.append(abs(change) / abs(h[0][0]))
        notes[f"reverse_share_{label}"] = max(moved)
        reverse = bool(max(moved) > REVERSE_SHARE)

        y_reverse = hybrid[:, 0, 2] / hybrid[:, 2, 2] if reverse else np.zeros(len(frequency), complex)
        y_in = hybrid[:, 0, 0] - y_reverse * hybrid[:, 2, 0]
        gm_cs, gm_cg = hybrid[:, 1, 0] / hybrid[:, 1, 1], hybrid[:, 2, 0] / hybrid[:, 2, 2]
        y_cs, y_cg = 1 / hybrid[:, 1, 1], 1 / hybrid[:, 2, 2]

        fitted = [("yin", y_in), ("ycs", y_cs), ("ycg", y_cg)]
        if reverse:
            fitted.append(("yrev", y_reverse))
        for name, target in fitted:
            taus, (values,) = fit_admittances(frequency, [target])
            check_error(f"{source}: {name}", frequency, partial_fraction_response(frequency, values, taus), target)
            for key, value in zip(("g", "c", "a1", "a2"), values):
                out.append(Parameter(f"{name}_{key}_{suffix}", float(value), source))
            out += [Parameter(f"{name}_t{index}_{suffix}", float(tau), source) for index, tau in enumerate(taus, 1)]
        if not reverse:
            out += [Parameter(f"yrev_{key}_{suffix}", 0.0, source + ", no reverse term needed")
                    for key in ("g", "c", "a1", "a2")]
            out += [Parameter(f"yrev_t{index}_{suffix}", 1e-12, source + ", no reverse term needed") for index in (1, 2)]
        out.append(Parameter(f"gin_{suffix}", float(interpolate(frequency, y_in, 915e6).real), source))

        for name, target, sign in (("cs", gm_cs, 1), ("cg", gm_cg, -1)):
            (gain, tau_zero, tau_pole, tau_second, a1, a2), errors = fit_gain(f"{source}: {name} gm", frequency, target)
            if sign * gain <= 0:
                raise FitError(f"{source}: the {name} path has the wrong sign ({gain:g} S)")
            out.append(Parameter(f"{name}_gm_{suffix}", sign * gain, source))
            for key, value in (("tz", tau_zero), ("tp", tau_pole), ("tq", tau_second), ("a1", a1), ("a2", a2)):
                out.append(Parameter(f"{name}_{key}_{suffix}", value, source))
            notes[f"{name}_band_error_{label}"] = errors[0]

        source = f"leerx_core, model/blocks/core_tran.sp ({label} range)"
        for name, node in (("cs", "v(outp)"), ("cg", "v(outn)")):
            amplitudes, gains = tone_gains(transient_folder, f"core_{label}_tone", "v(rfin)", node)
            _, k3, residual = cubic_fit(amplitudes, gains)
            if residual > CUBIC_ERROR:
                raise FitError(f"{source}: {name} leaves a cubic residual of {residual:.2e} (bound {CUBIC_ERROR})")
            out.append(Parameter(f"{name}_k3_{suffix}", k3, source))
    return out, notes


# =============================================================================
# Parameter file
# =============================================================================

def fit_all(run):
    """Every model parameter from the block folders of one run, as {block: [Parameter]}, and notes."""
    run = Path(run)
    buffer, measured = fit_buffer(run / "buffer_ac", run / "buffer_tran")
    frequency, y = measured["off"]

    def loopoff_load(at):
        return interpolate(frequency, y["y11"], at)

    core, notes = fit_core(run / "core_ac", run / "core_tran", loopoff_load)
    blocks = {"core": core, "buffer": buffer, "bank": fit_bank(run / "bank"), "passives": fit_passives(run / "passives")}
    for parameters in blocks.values():
        for parameter in parameters:
            if not math.isfinite(parameter.value):
                raise FitError(f"{parameter.name} came out as {parameter.value}")
    return blocks, notes


def parameter_name(block, name):
    return f"branch_{name}" if block == "passives" else f"{block}_{name}"


def write_parameters(path, blocks, corner):
    """The .param file of one corner, each value with its block and deck."""
    lines = [
        "* " + "-" * 77,
        f"* {Path(path).name}    leerx model parameters at {corner}",
        "* " + "-" * 77,
    ]
    width = max(len(parameter_name(block, parameter.name)) for block, parameters in blocks.items() for parameter in parameters)
    for block, parameters in blocks.items():
        lines += ["", f"* {block}"]
        for parameter in parameters:
            name = parameter_name(block, parameter.name)
            lines.append(f".param {name:<{width}} = {parameter.value:+.9e}  $ {parameter.source}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.fit", description="model parameters from block runs")
    parser.add_argument("run", help="folder holding core_ac, core_tran, buffer_ac, buffer_tran, bank and passives")
    parser.add_argument("out", help="parameter file to write")
    parser.add_argument("--corner", default="", help="corner named in the file's banner")
    args = parser.parse_args(argv)
    try:
        blocks, notes = fit_all(args.run)
    except FitError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    write_parameters(args.out, blocks, args.corner or "an unnamed corner")
    for name, value in notes.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
