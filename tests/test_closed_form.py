# -----------------------------------------------------------------------------
# test_closed_form.py    known answers of the interferer-reflection predictions
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from leerx import measure
from model import closed_form

A1 = 5.0
A3 = -200 / 3

# =============================================================================
# Rejection
# =============================================================================


def test_vrr_of_the_reflection_examples():
    # A 50 ohm input, 9.4 ohm and 266 ohm: 0 dB, 10 dB of rejection, 4.5 dB of gain.
    assert closed_form.vrr_db(50.0) == pytest.approx(0.0, abs=1e-12)
    assert closed_form.vrr_db(9.4) == pytest.approx(10.0, abs=0.05)
    assert closed_form.vrr_db(266.0) == pytest.approx(-4.5, abs=0.05)


def test_rejection_limit_of_twenty_db_core_and_unity_buffer():
    # 20 dB of core gain, a unity buffer and Ro of 20 ohm give 23.4 dB.
    assert 20 * np.log10(closed_form.vrr_limit(10.0, 20.0)) == pytest.approx(23.4, abs=0.05)
    shorted = closed_form.input_impedance(50.0, 0.0, 0.0, 20.0, 10.0)
    assert closed_form.vrr(shorted) == pytest.approx(closed_form.vrr_limit(10.0, 20.0), rel=1e-12)


def test_loop_impedance_divides_the_branch_by_one_plus_gain():
    assert closed_form.loop_impedance(300.0, 10.0, 20.0, 10.0) == pytest.approx(30.0)
    assert closed_form.input_impedance(50.0, 300.0, 10.0, 20.0, 10.0) == pytest.approx(50 * 30 / 80)


def test_rejection_is_zero_without_a_change_and_signed_with_one():
    assert closed_form.rejection_db(np.array([50.0, 20 + 5j]), np.array([50.0, 20 + 5j])) == pytest.approx([0.0, 0.0])
    assert closed_form.rejection_db(9.4, 50.0) == pytest.approx(10.0, abs=0.05)
    assert closed_form.rejection_db(50.0, 9.4) == pytest.approx(-10.0, abs=0.05)


def test_rejection_agrees_with_the_measurement_module():
    z_on, z_off = 12 - 7j, 48 + 15j
    incident = 1.0
    on, off = (2 * incident * closed_form.divider(z) for z in (z_on, z_off))
    assert closed_form.rejection_db(z_on, z_off) == pytest.approx(measure.rejection_db(off, on), abs=1e-9)


# =============================================================================
# Cubic core
# =============================================================================


def test_cubic_intercept_and_compression_of_a_matched_core():
    # |a1/a3| = 0.075: V_IIP3 = 0.316 V at the input, 0.632 V of EMF, 0 dBm.
    assert closed_form.iip3_amplitude(A1, A3) == pytest.approx(np.sqrt(0.1))
    assert closed_form.loop_off_iip3_dbm(A1, A3, 50.0, 50.0, 50.0) == pytest.approx(0.0, abs=1e-9)
    assert closed_form.loop_off_b1db_dbm(A1, A3, 50.0) == pytest.approx(-12.65, abs=0.01)


def test_compression_takes_the_gain_down_by_one_db():
    blocker = closed_form.b1db_amplitude(A1, A3)
    assert 20 * np.log10((A1 + 1.5 * A3 * blocker ** 2) / A1) == pytest.approx(-1.0, abs=1e-9)


def test_dividers_enter_each_tone_once():
    # Twice the input voltage at f2 alone lowers the intercept by 3 dB of power.
    z_double = 1e12
    assert closed_form.loop_off_iip3_dbm(A1, A3, 50.0, z_double, 50.0) == pytest.approx(-3.01, abs=0.01)
    assert closed_form.loop_off_iip3_dbm(A1, A3, z_double, 50.0, 50.0) == pytest.approx(-6.02, abs=0.01)
    assert closed_form.loop_off_iip3_dbm(A1, A3, 50.0, 50.0, z_double) == pytest.approx(3.01, abs=0.01)


def test_expanding_cubic_fails():
    with pytest.raises(ValueError):
        closed_form.b1db_amplitude(5.0, 66.0)
    with pytest.raises(ValueError):
        closed_form.iip3_amplitude(5.0, 0.0)


# =============================================================================
# Loop improvements
# =============================================================================


def test_improvements_of_intercept_and_compression():
    assert closed_form.iip3_improvement_db(10.0, 14.0) == pytest.approx(17.0)
    assert closed_form.b1db_improvement_db(7.5) == pytest.approx(7.5)


def test_sides_set_the_tone_frequencies():
    assert closed_form.blocker_frequency(100e6, "above") == pytest.approx(1015e6)
    assert closed_form.blocker_frequency(100e6, "below") == pytest.approx(815e6)
    assert closed_form.tone_frequencies(100e6, "below") == pytest.approx((815e6, 715e6))
    assert closed_form.tone_frequencies(np.array([20e6, 300e6]), "above")[1] == pytest.approx([955e6, 1515e6])


def tank(frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (1 / 300 + 1 / (1j * omega * 4e-9) + 1j * omega * 7.5639e-12)


def test_loop_prediction_equals_the_dividers_with_the_loop_on():
    loop = closed_form.Loop(z_tank=tank, r_ser=5.0, z_o=20.0, gain=lambda frequency: 4.0 * np.exp(-0.3j))
    offsets = np.array([20e6, 100e6, 300e6])
    for side in ("above", "below"):
        first, second = closed_form.tone_frequencies(offsets, side)
        on = [loop.impedance(50.0, frequency) for frequency in (first, second)]
        direct = closed_form.loop_off_iip3_dbm(A1, A3, on[0], on[1], 50.0)
        assert closed_form.iip3_dbm(offsets, side, A1, A3, 50.0, loop) == pytest.approx(direct, abs=1e-9)
        blocker = closed_form.blocker_frequency(offsets, side)
        direct = closed_form.loop_off_b1db_dbm(A1, A3, loop.impedance(50.0, blocker))
        assert closed_form.b1db_dbm(offsets, side, A1, A3, 50.0, loop) == pytest.approx(direct, abs=1e-9)


def test_loop_raises_the_figures_out_of_band():
    loop = closed_form.Loop(z_tank=tank, r_ser=5.0, z_o=20.0, gain=4.0)
    offsets = np.array([50e6, 100e6, 300e6])
    gained = closed_form.b1db_dbm(offsets, "above", A1, A3, 50.0, loop) - closed_form.b1db_dbm(offsets, "above", A1, A3, 50.0)
    assert np.all(gained > 0) and np.all(np.diff(gained) > 0)


# =============================================================================
# Buffer distortion against a behavioural run
# =============================================================================


def test_buffer_intercept_matches_a_behavioural_loop(run_deck):
    def rfin(name, frequency):
        plot = measure.plot_named(measure.read_raw(run_deck("cubic_buffer.sp", name)), "Transient")
        return measure.tone(plot.scale, plot["v(rfin)"], frequency, 50e-9, 250e-9)

    channel_share = rfin("cubic_buffer_small.raw", 915e6) / 1e-3
    intercepts = []
    for name, emf in (("cubic_buffer_low.raw", 20e-3), ("cubic_buffer_high.raw", 40e-3)):
        tone_dbm = closed_form.available_dbm(emf)
        product_dbm = closed_form.available_dbm(rfin(name, 915e6) / channel_share)
        intercepts.append(tone_dbm + (tone_dbm - product_dbm) / 2)

    def z_lna(frequency):
        return closed_form.parallel(50.0, 1 / (2j * np.pi * np.asarray(frequency) * 1e-12))

    def z_s(frequency):
        return 5.0 + tank(frequency)

    expected = closed_form.buffer_iip3_dbm(100e6, "above", 1.0, 10.0, 20.0, z_s, z_lna)
    assert intercepts[0] == pytest.approx(intercepts[1], abs=0.1)
    assert intercepts[0] == pytest.approx(expected, abs=0.2)


def test_buffer_intercept_rises_ten_db_a_decade_of_tank_resistance():
    def z_s(resistance):
        return lambda frequency: 1 / (1 / resistance + 1 / (2j * np.pi * frequency * 4e-9) + 2j * np.pi * frequency * 7.5639e-12)

    low, high = (closed_form.buffer_iip3_dbm(100e6, "above", 1.0, 10.0, 20.0, z_s(resistance), 50.0) for resistance in (1e4, 1e5))
    assert high - low == pytest.approx(10.0, abs=0.3)
