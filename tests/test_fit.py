# -----------------------------------------------------------------------------
# test_fit.py    known answers and input checks of the model fit
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from leerx import measure
from model import bench, fit


# =============================================================================
# Cubic fit
# =============================================================================


def cubic_gains(gain, k3, amplitudes, frequency=1015e6):
    """Fundamental gain of gain (x - k3 x^3) for sine drives, read from the waveform."""
    time = np.linspace(0, 10 / frequency, 20001)
    gains = []
    for amplitude in amplitudes:
        x = amplitude * np.sin(2 * np.pi * frequency * time)
        y = gain * (x - k3 * x ** 3)
        gains.append(measure.tone(time, y, frequency, 0, 10 / frequency) / amplitude)
    return gains


@pytest.mark.parametrize("k3", [7.2, -12.0])
def test_cubic_fit_known_answer(k3):
    amplitudes = (0.015, 0.030, 0.045, 0.060)
    gain, found, residual = fit.cubic_fit(amplitudes, cubic_gains(5.6, k3, amplitudes))
    assert gain == pytest.approx(5.6, rel=1e-4)
    assert found == pytest.approx(k3, rel=0.01)
    assert residual < 1e-5


def test_cubic_fit_needs_three_amplitudes():
    with pytest.raises(fit.FitError):
        fit.cubic_fit((0.01, 0.02), (1.0, 0.99))


def test_cubic_fit_rejects_nan():
    with pytest.raises(fit.FitError):
        fit.cubic_fit((0.01, 0.02, 0.03), (1.0, math.nan, 0.98))


# =============================================================================
# Pole and admittance fits
# =============================================================================

FREQUENCY = np.geomspace(50e6, 6e9, 90)


def test_cascade_known_answer():
    # one zero, one real pole and a complex pair
    known = (0.048, 3.0e-10, 2.0e-11, 0.0, 1.0e-10, 2.1e-20)
    target = fit.cascade_response(FREQUENCY, *known)
    found, errors = fit.fit_gain("known", FREQUENCY, target)
    assert found == pytest.approx(known, rel=0.01)
    assert errors[0] < 1e-3


def test_cascade_keeps_the_inverting_sign():
    target = fit.cascade_response(FREQUENCY, -0.048, 0.0, 0.0, 0.0, 1.0e-10, 2.0e-21)
    (gain, *_), _ = fit.fit_gain("inverting", FREQUENCY, target)
    assert gain == pytest.approx(-0.048, rel=1e-3)


def test_cascade_rejects_an_unstable_fit():
    with pytest.raises(fit.FitError):
        fit.cascade(np.array([1.0]), np.array([1.0, -0.5, 0.1]))


def test_admittance_known_answer():
    taus = [6.4e-11, 2.3e-10]
    known = [0.0149, 8.8e-13, -5.8e-3, -2.4e-3]
    target = fit.partial_fraction_response(FREQUENCY, known, taus)
    found_taus, (found,) = fit.fit_admittances(FREQUENCY, [target])
    assert found_taus == pytest.approx(taus, rel=0.02)
    assert found == pytest.approx(known, rel=0.02)


# =============================================================================
# Block results
# =============================================================================


def passives_results(folder, cdc=43.63e-12, rser=37.39, cpar=3.26e-15):
    """The two ASCII raw files of passives.sp for a known Cdc, and Rser with cpar at each end."""
    frequency = np.linspace(815e6, 1215e6, 5)
    capacitor = 2j * np.pi * frequency * cdc
    resistor = 1 / rser + 2j * np.pi * frequency * cpar
    # source currents with the near end driven, then the far end
    runs = {"near": (-capacitor, capacitor, -resistor, np.full(5, 1 / rser)),
            "far": (capacitor, -capacitor, np.full(5, 1 / rser), -resistor)}
    names = ("i(vc1)", "i(vc2)", "i(vr1)", "i(vr2)")
    for run, currents in runs.items():
        lines = ["Title: passives block", "Date: none", "Plotname: AC Analysis", "Flags: complex",
                 "No. Variables: 5", "No. Points: 5", "Variables:", "\t0\tfrequency\tfrequency"]
        lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names, start=1)]
        lines.append("Values:")
        for point, hertz in enumerate(frequency):
            lines.append(f" {point}\t{hertz:.10e},0.0")
            lines += [f"\t{value.real:.10e},{value.imag:.10e}" for value in (column[point] for column in currents)]
        (Path(folder) / f"passives_{run}.raw").write_text("\n".join(lines) + "\n")


def test_passives_from_block_raw_files(tmp_path):
    passives_results(tmp_path)
    values = {parameter.name: parameter.value for parameter in fit.fit_passives(tmp_path)}
    assert values["cdc"] == pytest.approx(43.63e-12, rel=1e-3)
    assert values["rser"] == pytest.approx(37.39, rel=1e-3)
    assert values["cpar"] == pytest.approx(3.26e-15, rel=0.01)


def test_missing_block_result_fails(tmp_path):
    passives_results(tmp_path)
    (tmp_path / "passives_far.raw").unlink()
    with pytest.raises(fit.FitError, match="passives_far.raw"):
        fit.fit_passives(tmp_path)


def test_garbled_block_result_fails(tmp_path):
    passives_results(tmp_path)
    path = tmp_path / "passives_far.raw"
    path.write_text(path.read_text().replace("\t3\ti(vr1)\tcurrent", "\t3\ti(vr1)"))
    with pytest.raises(fit.FitError, match="garbled"):
        fit.fit_passives(tmp_path)


def test_missing_vector_fails(tmp_path):
    passives_results(tmp_path)
    path = tmp_path / "passives_far.raw"
    path.write_text(path.read_text().replace("i(vr1)", "i(vr9)"))
    with pytest.raises(fit.FitError, match="i\\(vr1\\)"):
        fit.fit_passives(tmp_path)


def test_nan_in_block_result_fails(tmp_path):
    # A binary raw file, as ngspice writes it, carrying one NaN
    header = ("Title: nan case\nDate: none\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 5\n"
              "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\ti(vc1)\tcurrent\n"
              "\t2\ti(vc2)\tcurrent\n\t3\ti(vr1)\tcurrent\n\t4\ti(vr2)\tcurrent\nBinary:\n")
    values = np.ones((2, 5, 2))
    values[:, 0, 0] = (915e6, 1015e6)
    values[1, 3, 1] = math.nan
    for name in ("passives_near.raw", "passives_far.raw"):
        (tmp_path / name).write_bytes(header.encode() + values.astype("<f8").tobytes())
    with pytest.raises(fit.FitError, match="NaN"):
        fit.fit_passives(tmp_path)


# =============================================================================
# Two-tone read-out of the model bench
# =============================================================================


def test_tone_phasors_known_answer():
    generator = np.random.default_rng(3)
    gaps = generator.uniform(0.5, 1.5, 30000)
    time = np.concatenate(([0.0], np.cumsum(gaps) / gaps.sum() * 60e-9))
    signal = (0.3 * np.cos(2 * np.pi * 1015e6 * time + 0.2) + 0.25 * np.sin(2 * np.pi * 1115e6 * time)
              + 1e-4 * np.cos(2 * np.pi * 915e6 * time - 1.0) + 0.05 + 1e-3 * time / 60e-9)
    phasors = bench.tone_phasors(time, signal, [915e6, 1015e6, 1115e6], 20e-9, 60e-9)
    assert abs(phasors[0]) == pytest.approx(1e-4, rel=0.01)
    assert abs(phasors[1]) == pytest.approx(0.3, rel=1e-3)
    assert abs(phasors[2]) == pytest.approx(0.25, rel=1e-3)


def test_tone_levels_must_be_set(tmp_path):
    deck = tmp_path / "iip3.sp"
    deck.write_text("iip3 case\n.param tone_low_dbm = -35\n.end\n")
    with pytest.raises(bench.BenchError, match="tone_high_dbm"):
        bench.tone_levels(deck)
