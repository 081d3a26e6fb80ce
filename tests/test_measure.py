# -----------------------------------------------------------------------------
# test_measure.py    known answers of the measurement module
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from leerx import measure

# =============================================================================
# S11 and noise figure from ngspice runs
# =============================================================================


def test_s11_of_25_ohm_load(run_deck):
    plot = measure.plot_named(measure.read_raw(run_deck("s11_load.sp", "s11_load.raw")), "AC")
    worst = measure.worst_s11_db(plot.scale, plot["v(port)"], plot["v(emf)"], 902e6, 928e6)
    assert worst == pytest.approx(-9.54, abs=0.05)


def test_ascii_and_binary_raw_agree(run_deck):
    binary = measure.read_raw(run_deck("s11_load.sp", "s11_load.raw"))[0]
    ascii_ = measure.read_raw(run_deck("s11_load.sp", "s11_load_ascii.raw"))[0]
    assert binary.variables == ascii_.variables
    assert np.allclose(binary.data, ascii_.data, rtol=1e-12, atol=0)
    assert binary.scale[0].real == pytest.approx(902e6)


def test_pad_noise_figure_at_290_k(run_deck):
    plot = measure.read_raw(run_deck("pad_noise_290k.sp", "pad_noise_290k.raw"))[0]
    assert measure.noise_figure_db(plot["inoise_spectrum"])[0] == pytest.approx(6.0, abs=0.1)


def test_pad_noise_figure_at_85_c_with_port_at_290_k(run_deck):
    # F = 1 + (L - 1) T / T0 with L = 4 and T = 358.15 K
    plot = measure.read_raw(run_deck("pad_noise_85c.sp", "pad_noise_85c.raw"))[0]
    assert measure.noise_figure_db(plot["inoise_spectrum"])[0] == pytest.approx(6.73, abs=0.02)


def test_noise_figure_rejects_zero_noise():
    with pytest.raises(ValueError):
        measure.noise_figure_db([0.0])


# =============================================================================
# Tones and rejection
# =============================================================================


def uneven_time(stop, steps, seed=7):
    generator = np.random.default_rng(seed)
    gaps = generator.uniform(0.3, 1.7, steps)
    return np.concatenate(([0.0], np.cumsum(gaps) / gaps.sum() * stop))


def test_tone_known_answer_on_uneven_steps():
    time = uneven_time(220e-9, 40000)
    signal = 0.25 * np.sin(2 * np.pi * 915e6 * time + 0.4) + 0.75 * np.cos(2 * np.pi * 1015e6 * time) + 0.9
    assert measure.tone(time, signal, 915e6, 20e-9, 220e-9) == pytest.approx(0.25, rel=2e-3)
    assert measure.tone(time, signal, 1015e6, 20e-9, 220e-9) == pytest.approx(0.75, rel=2e-3)


def test_tone_sign_and_phase_do_not_change_amplitude():
    time = uneven_time(220e-9, 40000, seed=3)
    positive = measure.tone(time, 0.2 * np.sin(2 * np.pi * 915e6 * time), 915e6, 20e-9, 220e-9)
    negative = measure.tone(time, -0.2 * np.cos(2 * np.pi * 915e6 * time), 915e6, 20e-9, 220e-9)
    assert positive == pytest.approx(negative, rel=2e-3)
    assert positive == pytest.approx(0.2, rel=2e-3)


def test_tone_window_outside_run_fails():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(ValueError):
        measure.tone(time, np.sin(2 * np.pi * 915e6 * time), 915e6, 20e-9, 220e-9)


def test_rejection_from_transient_raw(run_deck):
    plot = measure.plot_named(measure.read_raw(run_deck("tones.sp", "tones.raw")), "Transient")
    rejection = measure.tone_rejection_db(plot.scale, plot["v(offt)"], plot.scale, plot["v(ont)"], 1015e6, 20e-9, 220e-9)
    assert rejection == pytest.approx(20 * math.log10(3), abs=0.02)
    assert measure.tone(plot.scale, plot["v(tone)"], 915e6, 20e-9, 220e-9) == pytest.approx(0.05, rel=3e-3)


def test_rejection_unchanged_with_tones_in_either_order():
    time = uneven_time(220e-9, 40000, seed=11)
    first = 2 * np.pi * 915e6 * time
    second = 2 * np.pi * 1015e6 * time
    off_a = 0.05 * np.sin(first) + 0.3 * np.sin(second)
    on_a = 0.05 * np.sin(first) + 0.1 * np.sin(second)
    off_b = 0.3 * np.sin(second) + 0.05 * np.sin(first)
    on_b = 0.1 * np.sin(second) + 0.05 * np.sin(first)
    forward = measure.tone_rejection_db(time, off_a, time, on_a, 1015e6, 20e-9, 220e-9)
    backward = measure.tone_rejection_db(time, off_b, time, on_b, 1015e6, 20e-9, 220e-9)
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward == pytest.approx(9.542, abs=0.02)


def test_rejection_has_its_sign():
    assert measure.rejection_db(0.3, 0.1) == pytest.approx(9.542, abs=1e-3)
    assert measure.rejection_db(0.1, 0.3) == pytest.approx(-9.542, abs=1e-3)
    with pytest.raises(ValueError):
        measure.rejection_db(0.3, 0.0)


def test_worst_s11_picked_in_both_orders():
    frequency = np.array([902e6, 915e6, 928e6])
    emf = np.ones(3)
    # S11 of -20, -6 and -12 dB, from port voltages of (1 + S11) / 2
    port = (1 + 10 ** (np.array([-20.0, -6.0, -12.0]) / 20)) / 2
    assert measure.worst_s11_db(frequency, port, emf, 902e6, 928e6) == pytest.approx(-6.0, abs=1e-9)
    assert measure.worst_s11_db(frequency[::-1], port[::-1], emf, 902e6, 928e6) == pytest.approx(-6.0, abs=1e-9)
    assert measure.worst_s11_db(frequency, port, emf, 910e6, 928e6) == pytest.approx(-6.0, abs=1e-9)
    assert measure.worst_s11_db(frequency, port, emf, 920e6, 928e6) == pytest.approx(-12.0, abs=1e-9)


def test_worst_s11_with_empty_band_fails():
    with pytest.raises(ValueError):
        measure.worst_s11_db([800e6, 1e9], [0.5, 0.5], [1, 1], 902e6, 928e6)


# =============================================================================
# Damaged input
# =============================================================================


def test_truncated_raw_file_fails(run_deck, tmp_path):
    whole = run_deck("s11_load.sp", "s11_load.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[: len(whole) - 40])
    with pytest.raises(measure.RawError):
        measure.read_raw(cut)


def test_truncated_ascii_raw_file_fails(run_deck, tmp_path):
    whole = run_deck("s11_load.sp", "s11_load_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(whole[: len(whole) * 2 // 3])
    with pytest.raises(measure.RawError):
        measure.read_raw(cut)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(measure.RawError):
        measure.read_raw(tmp_path / "absent.raw")


def test_garbled_header_fails(run_deck, tmp_path):
    whole = run_deck("s11_load.sp", "s11_load.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(whole.replace(b"No. Variables: 3", b"No. Variables: x"))
    with pytest.raises(measure.RawError):
        measure.read_raw(bad)


def test_garbled_ascii_value_fails(run_deck, tmp_path):
    whole = run_deck("s11_load.sp", "s11_load_ascii.raw").read_text()
    bad = tmp_path / "bad.raw"
    bad.write_text(whole.replace("3.333333333333334e-01", "3.3333#3333e-01", 1))
    with pytest.raises(measure.RawError):
        measure.read_raw(bad)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(measure.RawError):
        measure.read_raw(empty)


def test_post_command_fails_on_missing_raw(tmp_path, capsys):
    assert measure.main(["ac", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().err


# =============================================================================
# Loop gain, margins and settling
# =============================================================================


def test_tian_loop_gain_matches_known_loop(run_deck):
    voltage = measure.read_raw(run_deck("tian_loop.sp", "tian_loop_v.raw"))[0]
    current = measure.read_raw(run_deck("tian_loop.sp", "tian_loop_i.raw"))[0]
    gain = measure.tian_loop_gain(voltage["v(amp)"], voltage["v(back)"], current["i(vt)"])
    omega = 2 * np.pi * voltage.scale.real
    node = 1 / (1e-3 + 1j * omega * 1.2e-12)
    expected = 10 * node / (100 + node)
    assert np.allclose(gain, expected, rtol=1e-6)
    assert gain[0].real == pytest.approx(10 / 1.1, rel=1e-4)


def two_pole_loop(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(6, 11, 2001)
    gain = two_pole_loop(frequency, 100.0, 1e7, 1e9)
    crossing = measure.phase_margins(frequency, gain)
    assert len(crossing) == 1
    fine = np.logspace(8, 10, 200001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole_loop(fine, 100.0, 1e7, 1e9)) - 1))]
    margin = 180 - np.degrees(np.arctan(exact / 1e7) + np.arctan(exact / 1e9))
    assert crossing[0][0] == pytest.approx(exact, rel=2e-3)
    assert crossing[0][1] == pytest.approx(margin, abs=0.1)


def test_phase_margin_finds_every_crossing_in_both_orders():
    frequency = np.logspace(7, 10, 3001)
    # a band-pass loop crosses unity twice, with lead below and lag above
    gain = 4 * (1j * frequency / 1e8) / ((1 + 1j * frequency / 1e8) * (1 + 1j * frequency / 2e9) ** 2)
    forward = measure.phase_margins(frequency, gain)
    backward = measure.phase_margins(frequency[::-1], gain[::-1])
    assert len(forward) == 2
    assert [round(f, -3) for f, _ in forward] == [round(f, -3) for f, _ in backward]
    assert min(m for _, m in forward) == pytest.approx(min(m for _, m in backward), abs=1e-9)
    lower, upper = forward
    assert lower[0] < 1e8 < upper[0]
    assert upper[1] < lower[1]


def test_settle_time_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    signal = 0.9 * (1 - np.exp(-time / 1e-6))
    # within 10 mV of 0.9 V once exp(-t/tau) < 0.01/0.9
    expected = 1e-6 * np.log(0.9 / 0.01)
    settled = measure.settle_time(time, signal, 0.01, end=10e-6)
    assert settled == pytest.approx(expected, rel=2e-3)
    falling = measure.settle_time(time, 0.9 - signal, 0.01, end=10e-6)
    assert falling == pytest.approx(expected, rel=2e-3)


def test_tone_swapped_window_fails():
    time = np.linspace(0, 300e-9, 30001)
    with pytest.raises(ValueError):
        measure.tone(time, np.sin(2 * np.pi * 915e6 * time), 915e6, 220e-9, 20e-9)


# =============================================================================
# Worst of several runs, from raw files written here
# =============================================================================


def write_raw(path, name, variables, columns, complex_data=False):
    """A binary raw file in ngspice's layout, for tests of the bench figures."""
    columns = [np.asarray(column, dtype=complex if complex_data else float) for column in columns]
    header = [f"Title: {path.name}", "Date: none", f"Plotname: {name}",
              f"Flags: {'complex' if complex_data else 'real'}", f"No. Variables: {len(variables)}",
              f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{variable}\tvoltage" for index, variable in enumerate(variables)]
    data = np.stack(columns, axis=1)
    if complex_data:
        data = np.stack([data.real, data.imag], axis=2)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def loop_case(folder, label, source, dc_gain, second_pole):
    frequency = np.logspace(7, 10, 301)
    gain = two_pole_loop(frequency, dc_gain, 1e7, second_pole)
    # one injection pair that gives exactly this loop gain: the voltage ratio
    # equals T and the current ratio is very large
    amplifier_input = np.ones_like(gain)
    write_raw(folder / f"loop_{label}_{source}_v.raw", "AC Analysis", ["frequency", "v(bufin)", "v(outn)"],
              [frequency, amplifier_input, -gain], complex_data=True)
    write_raw(folder / f"loop_{label}_{source}_i.raw", "AC Analysis", ["frequency", "i(vt)"],
              [frequency, np.full_like(gain, 1 - 1e-9)], complex_data=True)


def zin_case(folder, label, least_ohm):
    frequency = np.logspace(7, 10, 31)
    resistance = np.linspace(least_ohm, least_ohm + 100, 31)
    emf = np.ones(31, complex)
    rfin = resistance / (resistance + 50)
    write_raw(folder / f"zin_{label}.raw", "AC Analysis", ["frequency", "v(emf)", "v(rfin)"],
              [frequency, emf, rfin], complex_data=True)


@pytest.mark.parametrize("order", [(1e9, 3e8), (3e8, 1e9)])
def test_loop_margin_is_least_over_sources_in_both_orders(tmp_path, order):
    for label in ("full", "lowpower"):
        for source, pole in enumerate(order):
            loop_case(tmp_path, label, source, 100.0, pole)
        zin_case(tmp_path, label, 12.0)
    figures = measure.post_loop(tmp_path, 2)
    fine = np.logspace(8, 10, 200001)
    crossing = fine[np.argmin(np.abs(np.abs(two_pole_loop(fine, 100.0, 1e7, 3e8)) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e7) + np.arctan(crossing / 3e8))
    assert figures["pm_full_deg"] == pytest.approx(expected, abs=0.2)
    assert figures["crossings_full"] == 2
    assert figures["rezin_full_ohm"] == pytest.approx(12.0, abs=1e-6)


def test_loop_figures_fail_without_a_source(tmp_path):
    for label in ("full", "lowpower"):
        loop_case(tmp_path, label, 0, 100.0, 1e9)
        zin_case(tmp_path, label, 12.0)
    with pytest.raises(measure.RawError):
        measure.post_loop(tmp_path, 2)


@pytest.mark.parametrize("first_slow", [True, False])
def test_startup_takes_the_slowest_node_in_both_orders(tmp_path, first_slow):
    time = np.linspace(0, 12e-6, 12001)
    slow = 0.9 * (1 - np.exp(-time / 1e-6))
    fast = 0.9 * (1 - np.exp(-time / 0.2e-6))
    columns = [slow, fast] if first_slow else [fast, slow]
    write_raw(tmp_path / "startup.raw", "Transient Analysis", ["time", "v(a)", "v(b)"], [time, *columns])
    figures = measure.post_startup(tmp_path, 12e-6)
    assert figures["settle_us"] == pytest.approx(np.log(0.9 / 0.01), rel=2e-3)
    assert figures["slowest_node_index"] == (0 if first_slow else 1)
