# -----------------------------------------------------------------------------
# test_sweep.py    B1dB and IIP3 measurements on a behavioural cubic LNA
# -----------------------------------------------------------------------------

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import closed_form, sweep

CASES = Path(__file__).parent / "cases"

# cubic_lna.cir on the board: a1, a3, its input R and C, the choke and pads
A1 = 5.0
A3 = -66.6667
R_IN = 55.32
C_IN = 4.62e-12
L_CHOKE = 6e-9
C_PADS = 0.4e-12


def z_lna(frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    choke = 2 * np.pi * 915e6 * L_CHOKE / 15 + 1j * omega * L_CHOKE
    return 1 / (1 / choke + 1j * omega * (C_PADS + C_IN) + 1 / R_IN)


def predict(corner, kind, offset, side):
    figure = closed_form.b1db_dbm if kind == "b1db" else closed_form.iip3_dbm
    return float(figure(offset, side, A1, A3, z_lna))


def kit_header():
    """The typical section of the kit's model library written out, as signoff's header holds it."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the board's mixer has no models")
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    section = re.search(r"(?ms)^\.lib tt[ \t]*$(.*?)^\.endl", library.read_text())
    if section is None:
        pytest.fail(f"{library} has no tt section")
    lines = []
    for line in section[1].split("\n"):
        if line.startswith(".include"):
            lines.append(f".include {library.parent / line.split()[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    return "\n".join(lines + [".temp 27", ".param vdd=1.8"]) + "\n"


@pytest.fixture(scope="module")
def spice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the sweep cannot run")
    return kit_header()


# =============================================================================
# Cubic LNA at 300 MHz on both sides
# =============================================================================

# At 300 MHz the input divider differs by more than 1 dB between the sides,
# so a swapped side cannot pass.
@pytest.fixture(scope="module")
def cubic_rows(spice, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    rows = sweep.sweep([CASES / "cubic_lna.cir"], {"tt": spice}, folder, [300e6], predict=predict, workers=2)
    return {(row["kind"], row["side"]): row for row in rows}


@pytest.mark.parametrize("kind", ["b1db", "iip3"])
def test_sides_differ_enough_to_catch_a_swap(kind):
    assert abs(predict("tt", kind, 300e6, "above") - predict("tt", kind, 300e6, "below")) > 1.0


@pytest.mark.parametrize("kind", ["b1db", "iip3"])
@pytest.mark.parametrize("side", ["above", "below"])
def test_cubic_measures_its_closed_form(cubic_rows, kind, side):
    row = cubic_rows[(kind, side)]
    assert row["status"] == "ok"
    assert row["closed_form_dbm"] == pytest.approx(predict("tt", kind, 300e6, side), abs=1e-9)
    assert row["model_dbm"] == pytest.approx(row["closed_form_dbm"], abs=0.5)


def test_matched_cubic_closed_forms():
    # |a1/a3| = 0.075 into a matched input: 0 dBm and 12.65 dB below it.
    assert closed_form.iip3_dbm(100e6, "above", A1, A3, 50.0) == pytest.approx(0.0, abs=1e-3)
    assert closed_form.b1db_dbm(100e6, "above", A1, A3, 50.0) == pytest.approx(-12.65, abs=0.01)


def test_sweep_rows_and_csv(cubic_rows, tmp_path):
    path = tmp_path / "sweep.csv"
    sweep.write_csv(list(cubic_rows.values()), path, ["Written by a test", "Source at tt: cubic_lna.cir"])
    lines = path.read_text().split("\n")
    assert lines[:2] == ["# Written by a test", "# Source at tt: cubic_lna.cir"]
    assert lines[2] == ",".join(sweep.COLUMNS)
    assert len([line for line in lines[3:] if line]) == 4


# =============================================================================
# Window and search
# =============================================================================


def test_window_holds_whole_periods_of_every_tone():
    start, stop = sweep.tone_window([915e6, 1015e6])
    assert (start, stop) == pytest.approx((50e-9, 250e-9))
    start, stop = sweep.tone_window([915e6, 1215e6, 1515e6])
    for frequency in (915e6, 1215e6, 1515e6):
        periods = (stop - start) * frequency
        assert periods == pytest.approx(round(periods), abs=1e-6)
    with pytest.raises(ValueError, match="grid"):
        sweep.tone_window([915e6, 915.0005e6])
    with pytest.raises(ValueError, match="repeat"):
        sweep.tone_window([915e6, 915.001e6])


def test_search_finds_a_known_crossing_in_its_runs():
    # Gain loss of a cubic, -20 log(1 - k p), with 1 dB at -12.65 dBm.
    share = 1 - 10 ** (-1 / 20)

    def loss(level):
        return -20 * math.log10(1 - share * 10 ** ((level + 12.65) / 10))

    calls = []
    for start in (-30.0, -20.0, -12.0, -5.0):
        found, probes = sweep.bracket_search(lambda level: calls.append(level) or loss(level), start, 6)
        assert found == pytest.approx(-12.65, abs=0.02)
        assert len(probes) == 6
    assert len(calls) == 24


def test_search_without_a_crossing_fails():
    with pytest.raises(sweep.RunError):
        sweep.bracket_search(lambda level: 0.1, -20.0, 4)


# =============================================================================
# Failures
# =============================================================================


def test_deck_error_gives_a_failed_row(spice, tmp_path):
    rows = sweep.sweep([CASES / "sweep_broken.cir"], {"tt": spice}, tmp_path, [300e6], ["above"], ["b1db"], predict)
    assert len(rows) == 1
    assert rows[0]["status"].startswith("failed:") and "leerx_absent" in rows[0]["status"]
    assert math.isnan(rows[0]["model_dbm"])
    assert math.isfinite(rows[0]["closed_form_dbm"])


def test_missing_netlist_gives_failed_rows(spice, tmp_path):
    rows = sweep.sweep([CASES / "sweep_absent.cir"], {"tt": spice}, tmp_path, [300e6], ["above"], ["b1db", "iip3"])
    assert [row["status"].startswith("failed:") for row in rows] == [True, True]
    assert all(math.isnan(row["model_dbm"]) for row in rows)


def test_im3_slope_off_three_fails(spice, tmp_path):
    with pytest.raises(sweep.RunError, match="slope"):
        sweep.iip3([CASES / "sweep_leak.cir"], spice, tmp_path, 300e6, "above")


def test_spice_environment_without_a_startup_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "nowhere"))
    with pytest.raises(sweep.RunError):
        sweep.spice_environment(tmp_path)


def test_spice_environment_of_its_own(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    environment = sweep.spice_environment(tmp_path)
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path)
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text().split("\n")
