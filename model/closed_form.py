# -----------------------------------------------------------------------------
# closed_form.py    interferer-reflection predictions of rejection and linearity
# -----------------------------------------------------------------------------

# The analysis is that of "Field-Programmable LNAs With Interferer-Reflecting
# Loop for Input Linearity Enhancement" (IEEE JSSC 2015), Section III. A is
# the loop's forward gain g a from rfin to the buffer output, taken with the
# loop's inversion, so the buffer output is -A times rfin. Every function
# takes numpy arrays and complex values, and a value given as a function is
# called with the frequency in Hz.

from dataclasses import dataclass
from typing import Any

import numpy as np

SOURCE_OHM = 50.0
CHANNEL_HZ = 915e6
COMPRESSION_DB = 1.0
SIDES = {"above": 1, "below": -1}

# =============================================================================
# Input impedance and rejection (Sections III-A and III-B)
# =============================================================================


def parallel(first, second):
    first, second = np.asarray(first, complex), np.asarray(second, complex)
    return first * second / (first + second)


def loop_impedance(z_tank, r_ser, z_o, gain):
    """The reflecting branch seen from rfin, (Z_tank + R_ser + Z_o) / (1 + A)."""
    return (np.asarray(z_tank, complex) + r_ser + np.asarray(z_o, complex)) / (1 + np.asarray(gain, complex))


def input_impedance(z_lna, z_tank, r_ser, z_o, gain):
    """Z_in with the loop on, Z_lna in parallel with the reflecting branch."""
    return parallel(z_lna, loop_impedance(z_tank, r_ser, z_o, gain))


def divider(z_in, r_s=SOURCE_OHM):
    """V_in over the source EMF, Z_in / (R_s + Z_in)."""
    z_in = np.asarray(z_in, complex)
    return z_in / (r_s + z_in)


def vrr(z_in, r_s=SOURCE_OHM):
    """|V_in| of a matched input over |V_in|, |(R_s + Z_in) / (2 Z_in)|."""
    return np.abs(0.5 / divider(z_in, r_s))


def vrr_db(z_in, r_s=SOURCE_OHM):
    return 20 * np.log10(vrr(z_in, r_s))


def vrr_limit(gain, r_o, r_s=SOURCE_OHM):
    """VRR with Z_tank and R_ser at zero and Z_lna = R_s, eq. (2)."""
    return 1 + (1 + np.asarray(gain)) * r_s / (2 * np.asarray(r_o))


def rejection_db(z_on, z_off, r_s=SOURCE_OHM):
    """VRR with the loop on over VRR with it off, as the rejection rows measure it."""
    return vrr_db(z_on, r_s) - vrr_db(z_off, r_s)


# =============================================================================
# Cubic core (Section III-D-1)
# =============================================================================


def _compressive(a1, a3):
    a1, a3 = np.asarray(a1, float), np.asarray(a3, float)
    if np.any(a1 == 0) or np.any(a3 * a1 >= 0):
        raise ValueError("a compressive cubic needs a1 and a3 nonzero and of opposite signs")
    return a1, a3


def iip3_amplitude(a1, a3):
    """Peak input of each tone at which IM3 meets the fundamental, sqrt(4/3 |a1/a3|)."""
    a1, a3 = _compressive(a1, a3)
    return np.sqrt(4 / 3 * np.abs(a1 / a3))


def b1db_amplitude(a1, a3, compression_db=COMPRESSION_DB):
    """Peak blocker at the input that takes the small-signal gain a1 + 3/2 a3 B^2 down by the compression."""
    a1, a3 = _compressive(a1, a3)
    return np.sqrt(2 / 3 * (1 - 10 ** (-compression_db / 20)) * np.abs(a1 / a3))


def available_dbm(emf, r_s=SOURCE_OHM):
    """Available power of a source of the given peak EMF."""
    return 10 * np.log10(np.abs(emf) ** 2 / (8 * r_s) / 1e-3)


def emf_of_dbm(power_dbm, r_s=SOURCE_OHM):
    return np.sqrt(8 * r_s * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def iip3_improvement_db(vrr_1_db, vrr_2_db):
    """IIP3 gain of eq. (13): IM3 at f0 grows with V1^2 V2 at the input, and IIP3 with half of that in dB."""
    return (2 * np.asarray(vrr_1_db) + np.asarray(vrr_2_db)) / 2


def b1db_improvement_db(vrr_blocker_db):
    """B1dB gain of eq. (14), one dB for each dB of blocker rejection."""
    return np.asarray(vrr_blocker_db, float)


def blocker_frequency(offset, side):
    return CHANNEL_HZ + SIDES[side] * np.asarray(offset, float)


def tone_frequencies(offset, side):
    """f1 and f2 of the two-tone test, whose IM3 at 2 f1 - f2 falls on the channel."""
    step = SIDES[side] * np.asarray(offset, float)
    return CHANNEL_HZ + step, CHANNEL_HZ + 2 * step


def loop_off_iip3_dbm(a1, a3, z_lna_1, z_lna_2, z_lna_0, r_s=SOURCE_OHM):
    """IIP3 in available power of each tone, with Z_lna at f1, f2 and the channel.

    The IM3 output, 3/4 a3 V1^2 V2, is referred to the source through the
    channel gain a1 D0, where D is the input divider, so the tone EMF at the
    intercept is V_IIP3 sqrt(|D0| / (|D1|^2 |D2|)).
    """
    share = np.abs(divider(z_lna_0, r_s)) / (np.abs(divider(z_lna_1, r_s)) ** 2 * np.abs(divider(z_lna_2, r_s)))
    return available_dbm(iip3_amplitude(a1, a3) * np.sqrt(share), r_s)


def loop_off_b1db_dbm(a1, a3, z_lna_blocker, r_s=SOURCE_OHM, compression_db=COMPRESSION_DB):
    """B1dB in available power, with Z_lna at the blocker frequency."""
    return available_dbm(b1db_amplitude(a1, a3, compression_db) / np.abs(divider(z_lna_blocker, r_s)), r_s)


# =============================================================================
# Buffer distortion (Section III-D-2)
# =============================================================================


def buffer_iip3_dbm(offset, side, v_buffer, gain, r_o, z_s, z_lna, r_s=SOURCE_OHM):
    """IIP3 of a linear core with a cubic transconductor buffer (g_m = 1/R_o).

    This is derived here from the circuit of Section III-D-2, not copied from
    its eq. (19). v_buffer is the buffer's own IIP3 amplitude when it drives
    an AC short, z_s the series branch Z_tank + R_ser. At each tone the
    buffer's gate-source voltage is (1 + A) V_in R_o / (R_o + Z_s), and its
    IM3 current reaches rfin at the channel as V_in = i3 R_o Z_L / (R_o + Z_s
    + (1 + A) Z_L), with Z_L = R_s || Z_lna. The result is referred to the
    source through the loop-on divider at the channel.
    """
    values = {}
    for name, frequency in zip(("1", "2", "0"), (*tone_frequencies(offset, side), np.full(np.shape(offset), CHANNEL_HZ))):
        a, z_series, z_input = (_at(value, frequency) for value in (gain, z_s, z_lna))
        z_in = input_impedance(z_input, z_series, 0.0, r_o, a)
        values[name] = (a, z_series, z_input, divider(z_in, r_s))

    def gate_share(name):
        a, z_series, _, share = values[name]
        return np.abs((1 + a) * r_o * share / (r_o + z_series))

    a, z_series, z_input, share = values["0"]
    z_load = parallel(r_s, z_input)
    returned = np.abs(z_load / (r_o + z_series + (1 + a) * z_load))
    emf_squared = v_buffer ** 2 * np.abs(share) / (returned * gate_share("1") ** 2 * gate_share("2"))
    return available_dbm(np.sqrt(emf_squared), r_s)


# =============================================================================
# Predictions at an offset
# =============================================================================


def _at(value, frequency):
    """A value, or a function of frequency, at the given frequencies."""
    result = value(frequency) if callable(value) else value
    return np.broadcast_to(np.asarray(result, complex), np.shape(frequency))


@dataclass
class Loop:
    """The reflecting branch: each entry a number or a function of frequency in Hz."""

    z_tank: Any
    r_ser: Any
    z_o: Any
    gain: Any

    def impedance(self, z_lna, frequency):
        """Z_in with the loop on, at the given frequencies."""
        z_tank, r_ser, z_o, gain = (_at(value, frequency) for value in (self.z_tank, self.r_ser, self.z_o, self.gain))
        return input_impedance(_at(z_lna, frequency), z_tank, r_ser, z_o, gain)


def rejection_at_db(frequency, z_lna, loop, r_s=SOURCE_OHM):
    """Rejection loop on against off at the given frequencies."""
    return rejection_db(loop.impedance(z_lna, frequency), _at(z_lna, frequency), r_s)


def b1db_dbm(offset, side, a1, a3, z_lna, loop=None, r_s=SOURCE_OHM):
    """B1dB at a blocker offset, loop off (loop None) or improved by eq. (14)."""
    frequency = blocker_frequency(offset, side)
    found = loop_off_b1db_dbm(a1, a3, _at(z_lna, frequency), r_s)
    if loop is not None:
        found = found + b1db_improvement_db(rejection_at_db(frequency, z_lna, loop, r_s))
    return found


def iip3_dbm(offset, side, a1, a3, z_lna, loop=None, r_s=SOURCE_OHM):
    """Out-of-band IIP3 at a tone offset, loop off (loop None) or improved by eq. (13)."""
    first, second = tone_frequencies(offset, side)
    channel = np.full(np.shape(first), CHANNEL_HZ)
    found = loop_off_iip3_dbm(a1, a3, _at(z_lna, first), _at(z_lna, second), _at(z_lna, channel), r_s)
    if loop is not None:
        found = found + iip3_improvement_db(rejection_at_db(first, z_lna, loop, r_s),
                                            rejection_at_db(second, z_lna, loop, r_s))
    return found
