# -----------------------------------------------------------------------------
# measure.py    raw-file reader and RF figures for the benches
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class RawError(ValueError):
    """A raw file that is missing, cut short or not in ngspice's form."""


# =============================================================================
# Raw files
# =============================================================================

@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    data: np.ndarray = field(repr=False)

    def __getitem__(self, name):
        key = name.lower()
        for index, variable in enumerate(self.variables):
            if variable.lower() == key:
                return self.data[:, index]
        raise KeyError(f"{name} is not in plot '{self.name}' (it holds {', '.join(self.variables)})")

    @property
    def scale(self):
        return self.data[:, 0]


def read_raw(path):
    """Every plot in an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    plots, offset = [], 0
    while offset < len(blob):
        if not blob[offset:].strip():
            break
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: holds no plot")
    return plots


def _read_plot(blob, offset, path):
    header, count, variables = {}, None, []
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = blob[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line.startswith(("Binary:", "Values:")):
            break
        if count is not None and len(variables) < count:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(variables):
                raise RawError(f"{path}: variable line '{line}' is garbled")
            variables.append(words[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line '{line}' is garbled")
        header[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError):
                raise RawError(f"{path}: no variable count before the variables") from None
    try:
        points = int(header["no. points"])
        flags = header["flags"].lower().split()
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks its point count or flags") from None
    if count is None or len(variables) != count or count < 1 or points < 1:
        raise RawError(f"{path}: header lists {len(variables)} of {count} variables and {points} points")
    complex_data = "complex" in flags
    width = 2 if complex_data else 1
    if line.startswith("Binary:"):
        size = points * count * width * 8
        if len(blob) - offset < size:
            raise RawError(f"{path}: data cut short ({len(blob) - offset} of {size} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=offset)
        offset += size
    else:
        values, offset = _ascii_values(blob, offset, points, count, complex_data, path)
    values = values.reshape(points, count, width)
    data = values[..., 0] + 1j * values[..., 1] if complex_data else values[..., 0]
    plot = Plot(header.get("title", ""), header.get("plotname", ""), complex_data, variables, data)
    return plot, offset


def _ascii_values(blob, offset, points, count, complex_data, path):
    text = blob[offset:].decode("latin-1")
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    item = rf"({number}),({number})" if complex_data else rf"({number})"
    values, position = [], 0
    pattern = re.compile(rf"\s*(?:(\d+)\s+)?{item}[ \t]*\r?\n?")
    for point in range(points):
        for variable in range(count):
            match = pattern.match(text, position)
            if not match or (variable == 0) != (match[1] is not None) or match.end() == position:
                raise RawError(f"{path}: ASCII data garbled or cut short at point {point}, variable {variable}")
            if variable == 0 and int(match[1]) != point:
                raise RawError(f"{path}: ASCII point {match[1]} stands where point {point} belongs")
            values += [float(group) for group in match.groups()[1:]]
            position = match.end()
    consumed = len(text[:position].encode("latin-1"))
    return np.array(values), offset + consumed


def plot_named(plots, name):
    """The last plot whose name starts with the given words, as ngspice names them."""
    found = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if not found:
        raise RawError(f"no plot named '{name}' (there are: {', '.join(plot.name for plot in plots)})")
    return found[-1]


# =============================================================================
# Figures
# =============================================================================

def tone(time, signal, frequency, start, stop):
    """Peak amplitude of one tone, by correlation over whole periods of a non-uniform transient."""
    time, signal = np.asarray(time, float).real, np.asarray(signal, float).real
    if not (stop > start and frequency > 0):
        raise ValueError("the window and the frequency must be positive")
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise ValueError(f"the window holds no whole period of {frequency:g} Hz")
    stop = start + periods / frequency
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise ValueError(f"the run from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    in_phase = np.trapezoid(values * np.cos(phase), grid)
    quadrature = np.trapezoid(values * np.sin(phase), grid)
    return 2 * math.hypot(in_phase, quadrature) / (stop - start)


def s11(port_voltage, emf):
    """Reflection from the port voltage of a 50 ohm source of the given EMF."""
    return 2 * np.asarray(port_voltage) / np.asarray(emf) - 1


def input_impedance(port_voltage, emf, source_ohm=50.0):
    """Impedance at the port, driven from the given EMF through the source resistance."""
    port_voltage, emf = np.asarray(port_voltage), np.asarray(emf)
    return source_ohm * port_voltage / (emf - port_voltage)


def db(magnitude):
    return 20 * np.log10(np.abs(magnitude))


def worst_s11_db(frequency, port_voltage, emf, low, high):
    """Highest |S11| in dB between two frequencies, inclusive."""
    frequency = np.asarray(frequency).real
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not band.any():
        raise ValueError(f"no point lies between {low:g} and {high:g} Hz")
    port_voltage = np.asarray(port_voltage)
    emf = np.broadcast_to(np.asarray(emf), port_voltage.shape)
    return float(np.max(db(s11(port_voltage[band], emf[band]))))


def noise_figure_db(input_noise, source_ohm=50.0):
    """NF from the input-referred noise density (V/sqrt(Hz)) at the EMF of a source at 290 K."""
    density = np.abs(np.asarray(input_noise)) ** 2
    if np.any(density <= 0):
        raise ValueError("input noise is zero or negative, so the run is no noise run")
    return 10 * np.log10(density / (4 * BOLTZMANN * T0 * source_ohm))


def rejection_db(input_off, input_on):
    """Input voltage with the loop off over the same with it on, in dB."""
    if abs(input_on) == 0 or abs(input_off) == 0:
        raise ValueError("a zero input voltage gives no rejection")
    return float(db(abs(input_off) / abs(input_on)))


def tone_rejection_db(time_off, rfin_off, time_on, rfin_on, frequency, start, stop):
    """Rejection of one tone of a multi-tone transient."""
    return rejection_db(tone(time_off, rfin_off, frequency, start, stop), tone(time_on, rfin_on, frequency, start, stop))


def tian_loop_gain(amplifier_input, returned, probe_current):
    """Loop gain from Tian's two injections at one break.

    amplifier_input and returned are the node voltages on either side of the
    series probe with its voltage injection on. probe_current is the current
    through that probe, from the amplifier side, with the current injection
    of 1 A into the amplifier side on instead.
    """
    voltage_ratio = -np.asarray(returned) / np.asarray(amplifier_input)
    current_ratio = np.asarray(probe_current) / (1 - np.asarray(probe_current))
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margins(frequency, loop_gain):
    """(frequency, margin in degrees) at every unity crossing of |T|, interpolated in log frequency."""
    frequency = np.asarray(frequency).real
    order = np.argsort(frequency)
    frequency, loop_gain = frequency[order], np.asarray(loop_gain)[order]
    level = np.log(np.abs(loop_gain))
    found = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        at = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
        turn = loop_gain[index + 1] / loop_gain[index]
        value = loop_gain[index] * np.exp(share * np.log(turn))
        found.append((at, 180.0 - abs(math.degrees(np.angle(value)))))
    return found


def settle_time(time, signal, tolerance, end=None, target=None):
    """Time from which the signal stays within the tolerance of target until end.

    target defaults to the signal's own value at end, and end to the last
    point. A signal still outside at end never settled, and gives inf.
    """
    time, signal = np.asarray(time).real, np.asarray(signal).real
    end = time[-1] if end is None else end
    if not time[0] <= end <= time[-1]:
        raise ValueError(f"{end:g} s lies outside the run")
    final = np.interp(end, time, signal) if target is None else target
    if abs(np.interp(end, time, signal) - final) > tolerance:
        return math.inf
    inside = time <= end
    outside = np.nonzero(np.abs(signal[inside] - final) > tolerance)[0]
    if not len(outside):
        return float(time[0])
    if outside[-1] + 1 >= np.count_nonzero(inside):
        return float(end)
    return float(time[inside][outside[-1] + 1])


# =============================================================================
# Bench post-processing
# =============================================================================

def ac_point(plot, node, frequency):
    scale = plot.scale.real
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > 1e-6 * frequency:
        raise RawError(f"plot '{plot.name}' has no point at {frequency:g} Hz")
    return plot[node][index]


def ac_plot(folder, name):
    return plot_named(read_raw(Path(folder) / name), "AC")


def _path_gains(plot):
    """CS and CG path gains from rfin to outp and to -outn at 915 MHz."""
    rfin, outp, outn = (ac_point(plot, name, 915e6) for name in ("v(rfin)", "v(outp)", "v(outn)"))
    return outp / rfin, -outn / rfin


def _gain_db(plot):
    """Gain from the incident voltage (half the EMF) to the differential output at 915 MHz."""
    differential = ac_point(plot, "v(outp)", 915e6) - ac_point(plot, "v(outn)", 915e6)
    return float(db(differential / (ac_point(plot, "v(emf)", 915e6) / 2)))


def post_ac(folder):
    out = {}
    for label in ("full", "lowpower"):
        plot = ac_plot(folder, f"ac_{label}.raw")
        out[f"s11_{label}_db"] = worst_s11_db(plot.scale, plot["v(rfin)"], plot["v(emf)"], 902e6, 928e6)
        out[f"gain_{label}_db"] = _gain_db(plot)
        common_source, common_gate = _path_gains(plot)
        out[f"cs_gain_{label}"] = float(abs(common_source))
        out[f"cg_gain_{label}"] = float(abs(common_gate))
        out[f"cs_phase_{label}_deg"] = float(np.degrees(np.angle(common_source)))
        out[f"forward_phase_{label}_deg"] = float(np.degrees(np.angle(common_gate)))

        # loop_en low, same code
        plot = ac_plot(folder, f"ac_{label}_loopoff.raw")
        out[f"s11_{label}_loopoff_db"] = worst_s11_db(plot.scale, plot["v(rfin)"], plot["v(emf)"], 902e6, 928e6)
        out[f"gain_{label}_loopoff_db"] = _gain_db(plot)
        out[f"cg_gain_{label}_loopoff"] = float(abs(_path_gains(plot)[1]))
    return out


def post_noise(folder):
    out = {}
    for label in ("full", "lowpower"):
        plot = plot_named(read_raw(Path(folder) / f"noise_{label}.raw"), "Noise Spectral")
        out[f"nf_{label}_db"] = float(np.max(noise_figure_db(plot["inoise_spectrum"])))
        plot = plot_named(read_raw(Path(folder) / f"noise_{label}_loopoff.raw"), "Noise Spectral")
        out[f"nf_{label}_loopoff_db"] = float(np.max(noise_figure_db(plot["inoise_spectrum"])))

        # CS/CG balance at 915 MHz
        common_source, common_gate = (abs(gain) for gain in _path_gains(ac_plot(folder, f"paths_{label}.raw")))
        out[f"cs_path_gain_{label}"] = float(common_source)
        out[f"cg_path_gain_{label}"] = float(common_gate)
        out[f"cs_over_cg_{label}"] = float(common_source / common_gate)
    return out


def post_reject(folder):
    out = {}
    for label in ("full", "lowpower"):
        on, off = ac_plot(folder, f"reject_{label}_on.raw"), ac_plot(folder, f"reject_{label}_off.raw")
        out[f"rejection_{label}_db"] = rejection_db(ac_point(off, "v(rfin)", 1015e6), ac_point(on, "v(rfin)", 1015e6))
        on_off = [1 / input_impedance(ac_point(plot, "v(rfin)", 915e6), ac_point(plot, "v(emf)", 915e6)) for plot in (on, off)]
        loop = on_off[0] - on_off[1]
        out[f"yloop_re_{label}_ms"] = float(1e3 * loop.real)
        out[f"yloop_im_{label}_ms"] = float(1e3 * loop.imag)
        # g a is the gain from rfin through the CG path and the buffer.
        forward = -ac_point(on, "v(xdut.xtop.bout)", 915e6) / ac_point(on, "v(rfin)", 915e6)
        out[f"ga_{label}"] = float(abs(forward))
        out[f"ga_phase_{label}_deg"] = float(np.degrees(np.angle(forward)))
    return out


def _loop_margins(folder, label, source):
    voltage = ac_plot(folder, f"loop_{label}_{source}_v.raw")
    current = ac_plot(folder, f"loop_{label}_{source}_i.raw")
    if not np.allclose(voltage.scale.real, current.scale.real):
        raise RawError(f"loop_{label}_{source}: the two injections ran on different frequencies")
    return phase_margins(voltage.scale, tian_loop_gain(voltage["v(bufin)"], voltage["v(outn)"], current["i(vt)"]))


def _least_real(frequency, impedance, low, high):
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not band.any():
        raise ValueError(f"no point lies between {low:g} and {high:g} Hz")
    return float(np.min(impedance.real[band]))


def check_phase_frequencies(name, matched, frequencies):
    """The reflection phases must sit at the matched source's crossings, or at its one peak without any."""
    if matched:
        agree = len(matched) == len(frequencies) and all(
            abs(at / frequency - 1) < 1e-3 for (at, _), frequency in zip(matched, frequencies))
    else:
        agree = len(frequencies) == 1
    if not agree:
        raise RawError(f"{name}: the deck set {len(frequencies)} phase frequencies "
                       f"for {len(matched)} crossings of the matched source")


def post_loop(folder):
    """Least margin over every crossing of every source, with the source sets the deck chose.

    The deck sets eight reflection phases at each unity crossing of the
    matched source (source 0), or at its loop-gain peak where it has none,
    and lists those frequencies in loop_LABEL_phases.raw. Sources 1 + 8 c to
    8 + 8 c belong to frequency c.
    """
    out = {}
    for label in ("full", "lowpower"):
        phases = read_raw(Path(folder) / f"loop_{label}_phases.raw")[-1]
        frequencies = np.sort(np.atleast_1d(phases["phase_list"].real))
        matched = _loop_margins(folder, label, 0)
        check_phase_frequencies(f"loop_{label}", matched, frequencies)

        # A loop gain under one everywhere has no crossing, so no margin to lose.
        least, crossings = min([180.0] + [margin for _, margin in matched]), len(matched)
        for index, frequency in enumerate(frequencies):
            name = f"crossing_{index + 1}" if matched else "peak"
            group = [matched[index][1]] if matched else []
            for step in range(8):
                margins = _loop_margins(folder, label, 1 + 8 * index + step)
                crossings += len(margins)
                group += [margin for _, margin in margins]
            out[f"{name}_{label}_mhz"] = float(frequency / 1e6)
            out[f"pm_{name}_{label}_deg"] = min(group, default=180.0)
            least = min(least, out[f"pm_{name}_{label}_deg"])
        out[f"pm_{label}_deg"] = float(least)
        out[f"crossings_{label}"] = float(crossings)
        out[f"sources_{label}"] = float(1 + 8 * len(frequencies))

        zin = ac_plot(folder, f"zin_{label}.raw")
        scale = zin.scale.real
        impedance = input_impedance(zin["v(rfin)"], zin["v(emf)"])
        out[f"rezin_{label}_ohm"] = _least_real(scale, impedance, 10e6, 10e9)
        out[f"rezin_100mhz_{label}_ohm"] = _least_real(scale, impedance, 100e6, 10e9)
        if matched:
            order = np.argsort(scale)
            for index, frequency in enumerate(frequencies):
                resistance = np.interp(math.log(frequency), np.log(scale[order]), impedance.real[order])
                out[f"rezin_crossing_{index + 1}_{label}_ohm"] = float(resistance)
    return out


# Start-up bands about the working point: the row's 10 mV for a node, and
# 1 % of the working value for a source current.
WORKING_VOLTS = 10e-3
WORKING_SHARE = 0.01


def _working_band(name, value):
    return WORKING_VOLTS if name.lower().startswith("v(") else WORKING_SHARE * abs(value)


def _working_label(name):
    kind, inner = name.lower()[0], name[2:-1].split(".")[-1]
    return inner if kind == "v" else f"{inner}_current"


def post_startup(folder, end):
    """Settling of every bias against the working point that the deck found with .op."""
    run = plot_named(read_raw(Path(folder) / "startup.raw"), "Transient")
    working = read_raw(Path(folder) / "startup_working.raw")[-1]
    working_lowpower = read_raw(Path(folder) / "startup_working_lowpower.raw")[-1]
    names = [name for name in run.variables[1:] if name.lower().startswith(("v(", "i("))]
    if not names:
        raise RawError("startup.raw holds no node voltage or source current")
    time = run.scale.real
    out, times, missed = {}, {}, []
    for name in names:
        target = working[name][0].real
        times[name] = settle_time(time, run[name], _working_band(name, target), end, target)
        final = float(np.interp(end, time, run[name].real))
        if target != 0:
            out[f"{_working_label(name)}_ratio"] = final / target
        if not math.isfinite(times[name]):
            missed.append(f"{name} ends at {final:.4g} against {target:.4g}")

        # The low-power range is judged at the last point, after its switch.
        target = working_lowpower[name][0].real
        if abs(run[name][-1].real - target) > _working_band(name, target):
            missed.append(f"{name} ends the low-power range at {run[name][-1].real:.4g} against {target:.4g}")
    supply = next((name for name in names if name.lower() == "i(vdd)"), None)
    if supply is not None:
        out["vdd_current_lowpower_ratio"] = float(run[supply][-1].real / working_lowpower[supply][0].real)
    if missed:
        raise ValueError("bias off its working point: " + "; ".join(missed))
    slowest = max(times, key=times.get)
    return {"settle_us": 1e6 * times[slowest], "slowest_index": float(names.index(slowest)), **out}


def _differential_tone(plot, frequency, start, stop):
    return tone(plot.scale, plot["v(outp)"] - plot["v(outn)"], frequency, start, stop)


def post_blocker(folder, start, stop, emf_small):
    quiet = plot_named(read_raw(Path(folder) / "blocker_off.raw"), "Transient")
    loud = plot_named(read_raw(Path(folder) / "blocker_on.raw"), "Transient")
    gain_quiet = db(_differential_tone(quiet, 915e6, start, stop) / (emf_small / 2))
    gain_loud = db(_differential_tone(loud, 915e6, start, stop) / (emf_small / 2))
    return {"gain_quiet_db": float(gain_quiet), "gain_loud_db": float(gain_loud), "gain_change_db": float(gain_quiet - gain_loud)}


def post_function(folder, start, stop, emf):
    plot = plot_named(read_raw(Path(folder) / "function.raw"), "Transient")
    out = {"gain_db": float(db(_differential_tone(plot, 915e6, start, stop) / (emf / 2)))}
    out["blocker_gain_db"] = float(db(_differential_tone(plot, 1015e6, start, stop) / (emf / 2)))
    out["if_15mhz_mv"] = 1e3 * tone(plot.scale, plot["v(ifp)"] - plot["v(ifn)"], 15e6, start, stop)
    out["rfin_1015mhz_mv"] = 1e3 * tone(plot.scale, plot["v(rfin)"], 1015e6, start, stop)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leerx.measure", description="figures from a bench's raw files")
    parser.add_argument("bench", choices=["ac", "noise", "reject", "loop", "startup", "blocker", "function"])
    parser.add_argument("folder")
    parser.add_argument("--start", type=float, default=0.0, help="start of the tone window, s")
    parser.add_argument("--stop", type=float, default=0.0, help="end of the tone window, s")
    parser.add_argument("--emf", type=float, default=0.0, help="peak EMF of the 915 MHz tone, V")
    parser.add_argument("--end", type=float, default=0.0, help="end of the full-range window of the start-up run, s")
    args = parser.parse_args(argv)
    try:
        if args.bench in ("blocker", "function"):
            if not (args.stop > args.start and args.emf > 0):
                raise ValueError(f"the {args.bench} figures need --start, --stop and --emf")
            values = (post_blocker if args.bench == "blocker" else post_function)(args.folder, args.start, args.stop, args.emf)
        elif args.bench == "loop":
            values = post_loop(args.folder)
        elif args.bench == "startup":
            if not args.end > 0:
                raise ValueError("the start-up figures need --end")
            values = post_startup(args.folder, args.end)
        else:
            values = {"ac": post_ac, "noise": post_noise, "reject": post_reject}[args.bench](args.folder)
    except (RawError, KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return print_figures(values, "Error")


def print_figures(values, failure):
    """Print each figure as 'name = value' for signoff; 1 where one is not finite, after a message led by failure."""
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"{failure}: {name} is not a finite number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
