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


def phases_case(folder, label, frequencies):
    write_raw(folder / f"loop_{label}_phases.raw", "unknown", ["phase_list"], [np.asarray(frequencies, float)])


def matched_crossings(second_pole):
    frequency = np.logspace(7, 10, 301)
    return [at for at, _ in measure.phase_margins(frequency, two_pole_loop(frequency, 100.0, 1e7, second_pole))]


def exact_margin(second_pole):
    fine = np.logspace(8, 10, 200001)
    crossing = fine[np.argmin(np.abs(np.abs(two_pole_loop(fine, 100.0, 1e7, second_pole)) - 1))]
    return 180 - np.degrees(np.arctan(crossing / 1e7) + np.arctan(crossing / second_pole))


@pytest.mark.parametrize("worst", [1, 8])
def test_loop_margin_is_least_over_sources_in_both_orders(tmp_path, worst):
    for label in ("full", "lowpower"):
        loop_case(tmp_path, label, 0, 100.0, 1e9)
        for source in range(1, 9):
            loop_case(tmp_path, label, source, 100.0, 3e8 if source == worst else 2e9)
        phases_case(tmp_path, label, matched_crossings(1e9))
        zin_case(tmp_path, label, 12.0)
    figures = measure.post_loop(tmp_path)
    assert figures["pm_full_deg"] == pytest.approx(exact_margin(3e8), abs=0.2)
    assert figures["pm_crossing_1_full_deg"] == pytest.approx(exact_margin(3e8), abs=0.2)
    assert figures["crossing_1_full_mhz"] == pytest.approx(matched_crossings(1e9)[0] / 1e6)
    assert figures["crossings_full"] == 9
    assert figures["sources_full"] == 9
    assert figures["rezin_full_ohm"] == pytest.approx(12.0, abs=1e-6)


def test_loop_margin_keeps_a_worse_matched_crossing(tmp_path):
    for label in ("full", "lowpower"):
        loop_case(tmp_path, label, 0, 100.0, 3e8)
        for source in range(1, 9):
            loop_case(tmp_path, label, source, 100.0, 1e9)
        phases_case(tmp_path, label, matched_crossings(3e8))
        zin_case(tmp_path, label, 12.0)
    assert measure.post_loop(tmp_path)["pm_lowpower_deg"] == pytest.approx(exact_margin(3e8), abs=0.2)


def band_pass_loop(frequency):
    return 4 * (1j * frequency / 1e8) / ((1 + 1j * frequency / 1e8) * (1 + 1j * frequency / 2e9) ** 2)


def band_pass_case(folder, label, sources):
    frequency = np.logspace(7, 10, 301)
    gain = band_pass_loop(frequency)
    for source in range(sources):
        write_raw(folder / f"loop_{label}_{source}_v.raw", "AC Analysis", ["frequency", "v(bufin)", "v(outn)"],
                  [frequency, np.ones_like(gain), -gain], complex_data=True)
        write_raw(folder / f"loop_{label}_{source}_i.raw", "AC Analysis", ["frequency", "i(vt)"],
                  [frequency, np.full_like(gain, 1 - 1e-9)], complex_data=True)
    crossings = [at for at, _ in measure.phase_margins(frequency, gain)]
    if sources > 12:
        loop_case(folder, label, 12, 100.0, 3e8)
    phases_case(folder, label, crossings)
    zin_case(folder, label, 12.0)
    return crossings


def test_loop_runs_eight_sources_for_each_crossing(tmp_path):
    for label in ("full", "lowpower"):
        crossings = band_pass_case(tmp_path, label, 17)
    figures = measure.post_loop(tmp_path)
    assert len(crossings) == 2
    assert figures["sources_full"] == 17
    assert figures["crossings_full"] == 33
    # Source 12, of the second crossing's set, is the worst.
    fine = np.logspace(8.5, 10, 200001)
    upper = band_pass_loop(fine)[np.argmin(np.abs(np.abs(band_pass_loop(fine)) - 1))]
    assert figures["pm_crossing_1_full_deg"] == pytest.approx(180 - abs(np.degrees(np.angle(upper))), abs=0.1)
    assert figures["pm_crossing_2_full_deg"] == pytest.approx(exact_margin(3e8), abs=0.2)
    assert figures["pm_full_deg"] == figures["pm_crossing_2_full_deg"]
    # Re(Zin) of the test input rises by 100 ohm over three decades.
    for index, frequency in enumerate(crossings):
        expected = 12.0 + 100 * (math.log10(frequency) - 7) / 3
        assert figures[f"rezin_crossing_{index + 1}_full_ohm"] == pytest.approx(expected, abs=0.01)
    assert figures["rezin_100mhz_full_ohm"] == pytest.approx(12.0 + 100 / 3, abs=1e-6)


def test_loop_figures_fail_with_a_source_missing(tmp_path):
    for label in ("full", "lowpower"):
        band_pass_case(tmp_path, label, 16)
    with pytest.raises(measure.RawError):
        measure.post_loop(tmp_path)


def test_loop_figures_fail_without_the_phase_list(tmp_path):
    for label in ("full", "lowpower"):
        band_pass_case(tmp_path, label, 17)
    (tmp_path / "loop_lowpower_phases.raw").unlink()
    with pytest.raises(measure.RawError):
        measure.post_loop(tmp_path)


def test_loop_figures_fail_where_the_deck_set_other_phases(tmp_path):
    for label in ("full", "lowpower"):
        crossings = band_pass_case(tmp_path, label, 17)
    phases_case(tmp_path, "full", [crossings[0], 2 * crossings[1]])
    with pytest.raises(measure.RawError):
        measure.post_loop(tmp_path)


def test_loop_without_a_crossing_sets_phases_at_the_peak(tmp_path):
    for label in ("full", "lowpower"):
        loop_case(tmp_path, label, 0, 0.5, 1e9)
        for source in range(1, 9):
            loop_case(tmp_path, label, source, 100.0 if source == 3 else 0.5, 1e9)
        phases_case(tmp_path, label, [1e7])
        zin_case(tmp_path, label, 12.0)
    figures = measure.post_loop(tmp_path)
    assert figures["peak_full_mhz"] == pytest.approx(10.0)
    assert figures["pm_full_deg"] == pytest.approx(exact_margin(1e9), abs=0.2)
    assert "rezin_crossing_1_full_ohm" not in figures


def startup_case(folder, columns, working=(0.9, 0.9, -0.01)):
    """A start-up run of two nodes and the supply current, with its working point in both ranges."""
    time = np.linspace(0, 20e-6, 20001)
    names = ["v(a)", "v(b)", "i(vdd)"]
    write_raw(folder / "startup.raw", "Transient Analysis", ["time", *names], [time, *(column(time) for column in columns)])
    for name in ("startup_working.raw", "startup_working_lowpower.raw"):
        # ngspice writes an operating point with the plot's first vector as its scale
        write_raw(folder / name, "Operating Point", ["v(b3)", *names], [[0.0], *([value] for value in working)])


def rising(level, tau):
    return lambda time: level * (1 - np.exp(-time / tau))


@pytest.mark.parametrize("first_slow", [True, False])
def test_startup_takes_the_slowest_node_in_both_orders(tmp_path, first_slow):
    slow, fast = rising(0.9, 1e-6), rising(0.9, 0.2e-6)
    startup_case(tmp_path, [slow, fast, rising(-0.01, 0.1e-6)] if first_slow else [fast, slow, rising(-0.01, 0.1e-6)])
    figures = measure.post_startup(tmp_path, 12e-6)
    assert figures["settle_us"] == pytest.approx(np.log(0.9 / 0.01), rel=2e-3)
    assert figures["slowest_index"] == (0 if first_slow else 1)
    assert figures["a_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert figures["vdd_current_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_startup_settles_against_the_working_point(tmp_path):
    # The supply current sets the figure: within 1 % once exp(-t/tau) < 0.01.
    startup_case(tmp_path, [rising(0.9, 0.2e-6), rising(0.9, 0.2e-6), rising(-0.01, 0.5e-6)])
    figures = measure.post_startup(tmp_path, 12e-6)
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(100), rel=2e-3)
    assert figures["slowest_index"] == 2


def test_startup_of_a_dead_circuit_fails(tmp_path):
    # Flat at zero, so every node is settled on its own final value.
    startup_case(tmp_path, [np.zeros_like] * 3)
    with pytest.raises(ValueError, match="working point"):
        measure.post_startup(tmp_path, 12e-6)


def test_startup_to_a_wrong_value_fails(tmp_path):
    # v(b) settles cleanly, 30 mV under its working value.
    startup_case(tmp_path, [rising(0.9, 0.2e-6), rising(0.87, 0.2e-6), rising(-0.01, 0.1e-6)])
    with pytest.raises(ValueError, match=r"v\(b\)"):
        measure.post_startup(tmp_path, 12e-6)


def test_startup_current_off_by_two_percent_fails(tmp_path):
    startup_case(tmp_path, [rising(0.9, 0.2e-6), rising(0.9, 0.2e-6), rising(-0.0098, 0.1e-6)])
    with pytest.raises(ValueError, match=r"i\(vdd\)"):
        measure.post_startup(tmp_path, 12e-6)


def test_startup_without_working_point_fails(tmp_path):
    startup_case(tmp_path, [rising(0.9, 0.2e-6)] * 2 + [rising(-0.01, 0.1e-6)])
    (tmp_path / "startup_working.raw").unlink()
    with pytest.raises(measure.RawError):
        measure.post_startup(tmp_path, 12e-6)


# =============================================================================
# Loop-off and path figures, from raw files written here
# =============================================================================


def ac_case(folder, name, reflection, outp, outn):
    frequency = np.linspace(902e6, 928e6, 51)
    emf = np.ones(51, complex)
    rfin = np.full(51, (1 + reflection) / 2, complex)
    write_raw(folder / name, "AC Analysis", ["frequency", "v(emf)", "v(rfin)", "v(outp)", "v(outn)"],
              [frequency, emf, rfin, outp * rfin, outn * rfin], complex_data=True)


def test_loop_off_figures_are_read_from_their_own_runs(tmp_path):
    for label in ("full", "lowpower"):
        ac_case(tmp_path, f"ac_{label}.raw", 0.2, 5.0, -4.0)
        ac_case(tmp_path, f"ac_{label}_loopoff.raw", 0.4, 5.0, -0.5)
    figures = measure.post_ac(tmp_path)
    assert figures["s11_full_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert figures["s11_full_loopoff_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-9)
    # gain = |outp - outn| |rfin| / (emf / 2) = 5.5 (1.4 / 2) / 0.5
    assert figures["gain_lowpower_loopoff_db"] == pytest.approx(20 * math.log10(5.5 * 1.4), abs=1e-9)
    assert figures["cg_gain_lowpower_loopoff"] == pytest.approx(0.5)
    (tmp_path / "ac_full_loopoff.raw").unlink()
    with pytest.raises(measure.RawError):
        measure.post_ac(tmp_path)


def test_noise_prints_loop_off_nf_and_the_path_balance(tmp_path):
    # input noise of twice the source's own power gives 3.01 dB
    source = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 50)
    for label in ("full", "lowpower"):
        for name, share in ((f"noise_{label}.raw", 2.0), (f"noise_{label}_loopoff.raw", 4.0)):
            write_raw(tmp_path / name, "Noise Spectral Density Curves", ["frequency", "inoise_spectrum"],
                      [[915e6], [source * math.sqrt(share)]])
        write_raw(tmp_path / f"paths_{label}.raw", "AC Analysis", ["frequency", "v(rfin)", "v(outp)", "v(outn)"],
                  [[915e6], [0.5], [2.75], [-2.0]], complex_data=True)
    figures = measure.post_noise(tmp_path)
    assert figures["nf_full_db"] == pytest.approx(3.0103, abs=1e-3)
    assert figures["nf_full_loopoff_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["cs_path_gain_full"] == pytest.approx(5.5)
    assert figures["cg_path_gain_full"] == pytest.approx(4.0)
    assert figures["cs_over_cg_lowpower"] == pytest.approx(1.375)
