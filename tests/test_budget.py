# -----------------------------------------------------------------------------
# test_budget.py    known answers of the loop budget and g a factors
# -----------------------------------------------------------------------------

import csv
import math
import shutil

import numpy as np
import pytest

from leerx import budget, measure

# =============================================================================
# Ideal loop of tests/cases/budget_loop.sp
# =============================================================================


def ideal_loop(frequency, forward_gain):
    s = 2j * np.pi * np.asarray(frequency)
    node = 25 / (60 + 500 * s * 3e-12)
    buffer = 0.8 / (1 + s * 20 * 2e-12)
    branch = s * 1e-9 / (1 + s * 1e-9)
    ring = forward_gain * node * branch * buffer
    voltage = ring + s * 300 * 1e-12
    loop = ring / (1 + s * 300 * 1e-12)
    return {"forward": voltage / (node * branch * buffer), "buffer": buffer, "branch": branch, "node": node,
            "voltage": voltage, "break": loop / voltage, "loop": loop}


# forward gain of each mismatched source of the ideal deck, source 1 first
SOURCE_GAINS = (6.5, 7, 7.5, 8, 8.5, 9, 9.5, 10, 5, 5.5, 12, 4.5, 11, 6, 7, 8)


def unity_crossings(forward_gain):
    fine = np.logspace(7, 10, 600001)
    level = np.log(np.abs(ideal_loop(fine, forward_gain)["loop"]))
    return fine[np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]]


@pytest.fixture
def loop_folder(run_deck):
    return run_deck("budget_loop.sp", "budget_full_v.raw").parent


@pytest.fixture
def tia_folder(run_deck):
    return run_deck("budget_tia.sp", "budget_tia_path.raw").parent


def assert_close(value, expected, rel):
    assert abs(value / expected - 1) < rel, f"{value} against {expected}"


def test_segments_at_each_crossing_and_spot(loop_folder):
    rows = budget.budget_rows(loop_folder, "full")
    crossings = unity_crossings(6.0)
    assert [row["point"] for row in rows] == ["crossing_1", "crossing_2", "at_915mhz", "at_1015mhz"]
    for row, hz in zip(rows, list(crossings) + [915e6, 1015e6]):
        assert row["frequency_mhz"] == pytest.approx(hz / 1e6, rel=1e-4)
        expected = ideal_loop(row["frequency_mhz"] * 1e6, 6.0)
        for name in budget.SEGMENTS:
            value = row[f"{name}_mag"] * np.exp(1j * math.radians(row[f"{name}_deg"]))
            assert_close(value, expected[name], 1e-4)
        assert row["t_deg"] == pytest.approx(math.degrees(np.angle(expected["loop"])), abs=0.01)
    assert rows[1]["margin_deg"] == pytest.approx(180 - abs(rows[1]["t_deg"]))
    assert rows[1]["margin_deg"] == pytest.approx(112.26, abs=0.05)
    assert rows[2]["margin_deg"] is None


def test_peak_stands_in_where_nothing_crosses(loop_folder):
    rows = budget.budget_rows(loop_folder, "lowpower")
    fine = np.logspace(7, 10, 600001)
    peak = fine[np.argmax(np.abs(ideal_loop(fine, 1.0)["loop"]))]
    assert rows[0]["point"] == "peak"
    assert rows[0]["frequency_mhz"] == pytest.approx(peak / 1e6, rel=0.012)
    assert rows[0]["t_mag"] < 1


def test_closed_loop_factors(loop_folder):
    factors = budget.closed_loop_factors(loop_folder, "full")
    s = 2j * np.pi * 915e6
    assert_close(factors["g"], 6 / (1 + s * 300e-12), 1e-6)
    assert_close(factors["a"], 0.8 / (1 + s * 40e-12), 1e-6)
    assert_close(factors["ga"], 4.8 / ((1 + s * 300e-12) * (1 + s * 40e-12)), 1e-6)


# =============================================================================
# Least margin over the sources
# =============================================================================


def test_least_margin_picks_the_source_and_crossing(loop_folder):
    least, matched = budget.least_margin_rows(loop_folder, "full")
    gain = max(SOURCE_GAINS)
    hz = unity_crossings(gain)[-1]
    expected = ideal_loop(least["frequency_mhz"] * 1e6, gain)
    assert (least["point"], least["source"], matched["point"], matched["source"]) == \
        ("least_margin", SOURCE_GAINS.index(gain) + 1, "least_margin_matched", 0)
    assert least["frequency_mhz"] == pytest.approx(hz / 1e6, rel=1e-4)
    assert least["margin_deg"] == pytest.approx(180 - abs(math.degrees(np.angle(expected["loop"]))), abs=0.05)
    assert least["margin_deg"] == pytest.approx(71.96, abs=0.05)
    assert matched["frequency_mhz"] == least["frequency_mhz"]
    assert matched["margin_deg"] is None
    for row, gain in ((least, gain), (matched, 6.0)):
        expected = ideal_loop(row["frequency_mhz"] * 1e6, gain)
        for name in budget.SEGMENTS:
            value = row[f"{name}_mag"] * np.exp(1j * math.radians(row[f"{name}_deg"]))
            assert_close(value, expected[name], 1e-3)


@pytest.mark.parametrize("gains", [(6, 12, 8, 10), (12, 10, 8, 6), (6, 8, 10, 12)])
def test_least_of_several_sources_in_either_order(gains):
    frequency = np.logspace(7, 10, 601)
    sources = {source: (frequency, ideal_loop(frequency, gain)) for source, gain in enumerate(gains)}
    source, hz, margin = budget.least_margin(sources)
    assert gains[source] == 12
    assert hz == pytest.approx(unity_crossings(12.0)[-1], rel=1e-4)
    assert margin == pytest.approx(71.96, abs=0.05)


def test_least_margin_follows_its_files(loop_folder, tmp_path):
    for raw in loop_folder.glob("budget_full_*.raw"):
        shutil.copy(raw, tmp_path)
    for injection in ("v", "i"):
        least, other = (tmp_path / f"budget_full_{source}_{injection}.raw" for source in (11, 3))
        least.rename(tmp_path / "swap.raw")
        other.rename(least)
        (tmp_path / "swap.raw").rename(other)
    least, _ = budget.least_margin_rows(tmp_path, "full")
    assert least["source"] == 3
    assert least["margin_deg"] == pytest.approx(71.96, abs=0.05)


def test_missing_source_fails(loop_folder, tmp_path):
    for raw in loop_folder.glob("budget_full_*.raw"):
        shutil.copy(raw, tmp_path)
    (tmp_path / "budget_full_16_i.raw").unlink()
    with pytest.raises(measure.RawError):
        budget.least_margin_rows(tmp_path, "full")


def test_no_crossing_anywhere_fails():
    frequency = np.logspace(7, 10, 601)
    with pytest.raises(measure.RawError):
        budget.least_margin({0: (frequency, ideal_loop(frequency, 1.0)), 1: (frequency, ideal_loop(frequency, 2.0))})


# =============================================================================
# Ideal TIA of tests/cases/budget_tia.sp
# =============================================================================


def test_tia_poles_and_factors(tia_folder):
    factors = budget.ga_factors(tia_folder)
    assert factors["z0_ohm"] == pytest.approx(400, rel=1e-5)
    assert factors["f0_mhz"] == pytest.approx(2000, rel=1e-5)
    assert factors["q"] == pytest.approx(0.9, rel=1e-5)
    assert factors["fit_error_pct"] < 1e-3
    for spot, hz in budget.SPOTS:
        s = 2j * np.pi * hz / (2 * np.pi * 2e9)
        section = 1 / (1 + s / 0.9 + s**2)
        buffer = 0.85 / (1 + 2j * np.pi * hz * 100e-12)
        assert_close(factors[f"zt_{spot}"], 400 * section, 1e-6)
        assert_close(factors[f"g_{spot}"], 4 * section, 1e-6)
        assert_close(factors[f"gm_{spot}"], 10e-3, 1e-6)
        assert_close(factors[f"a_{spot}"], buffer, 1e-6)
        assert_close(factors[f"ga_{spot}"], 4 * section * buffer, 1e-6)


def test_fit_of_a_third_pole_reports_its_error():
    frequency = np.logspace(7, 10, 601)
    s = 1j * frequency / 2e9
    impedance = 400 / ((1 + s / 0.9 + s**2) * (1 + 1j * frequency / 4e9))
    fit = budget.second_order_fit(frequency, impedance)
    assert fit["fit_error_pct"] > 1


# =============================================================================
# Missing or damaged input
# =============================================================================


def test_missing_injection_fails(loop_folder, tmp_path):
    for raw in loop_folder.glob("budget_*.raw"):
        shutil.copy(raw, tmp_path)
    (tmp_path / "budget_lowpower_i.raw").unlink()
    with pytest.raises(measure.RawError):
        budget.post_budget(tmp_path)


def test_value_that_is_not_a_number_fails(loop_folder, tmp_path):
    blob = bytearray((loop_folder / "budget_full_v.raw").read_bytes())
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    blob[start + 16 * 20 + 16: start + 16 * 20 + 24] = np.array([np.nan]).tobytes()
    (tmp_path / "budget_full_v.raw").write_bytes(bytes(blob))
    shutil.copy(loop_folder / "budget_full_i.raw", tmp_path)
    with pytest.raises(measure.RawError):
        budget.budget_rows(tmp_path, "full")


def test_tia_without_its_path_run_fails(tia_folder, tmp_path):
    for name in ("budget_tia_zt.raw", "budget_tia_zt_points.raw"):
        shutil.copy(tia_folder / name, tmp_path)
    assert budget.main(["tia", str(tmp_path)]) == 1


# =============================================================================
# Gathered tables
# =============================================================================


def fake_runs(root, loop_folder, tia_folder, corners, extracted=True, bench_margin=72.5):
    marker = budget.EXTRACTED_CORE if extracted else "* leerx_core"
    for corner in corners:
        for bench, source, pattern, printed in (
                ("budget", loop_folder, "budget_[fl]*.raw", ["bank_code_full = 3", "bank_code_lowpower = 4"]),
                ("budget_tia", tia_folder, "budget_tia_*.raw", []),
                ("loop", loop_folder, "", [])):
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            for raw in source.glob(pattern) if pattern else []:
                shutil.copy(raw, folder)
            (folder / "cells.spice").write_text(f"{marker}\n.subckt leerx_core\n.ends\n* leerx_bank\n")
            (folder / "run.log").write_text("\n".join(printed + ["corner_vdd = 1.8", "corner_temp = 27", ""]))
        (root / "spec" / "loop" / corner / "post.log").write_text(f"pm_full_deg = {bench_margin}\n")


def read_rows(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Written by make loop-budget")
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


def test_gather_merges_corners_over_tt(loop_folder, tia_folder, tmp_path):
    fake_runs(tmp_path / "first", loop_folder, tia_folder, ["tt"])
    fake_runs(tmp_path / "second", loop_folder, tia_folder, ["sf"])
    tables = tmp_path / "loop.csv", tmp_path / "factors.csv"
    budget.gather(tmp_path / "first", ["tt"], "first command", *tables)
    budget.gather(tmp_path / "second", ["sf"], "second command", *tables)
    loop, factors = (read_rows(table) for table in tables)
    assert [row["corner"] for row in factors] == ["tt", "sf"]
    assert [row["run"] for row in factors] == ["first command", "second command"]
    assert float(factors[1]["gm_at_915mhz_ratio"]) == pytest.approx(1.0)
    assert float(factors[0]["gm_at_915mhz_ms"]) == pytest.approx(10.0, rel=1e-5)
    assert len(loop) == 2 * (4 + 2 + 3)
    assert {row["bank_code"] for row in loop if row["range"] == "lowpower"} == {"4"}
    least = [row for row in loop if row["point"] == "least_margin"]
    assert [(row["corner"], row["source"], row["range"]) for row in least] == [("tt", "11", "full"), ("sf", "11", "full")]
    assert float(least[0]["margin_deg"]) == pytest.approx(71.96, abs=0.05)
    assert float(least[0]["loop_bench_margin_deg"]) == 72.5
    assert {row["source"] for row in loop if row["point"] != "least_margin"} == {"0"}


def test_gather_fails_where_the_loop_bench_disagrees(loop_folder, tia_folder, tmp_path, capsys):
    fake_runs(tmp_path, loop_folder, tia_folder, ["tt"], bench_margin=69.5)
    with pytest.raises(ValueError, match="differ by more than 2 deg"):
        budget.gather(tmp_path, ["tt"], "command", tmp_path / "loop.csv", tmp_path / "factors.csv")
    assert "least margin 72.0 deg" in capsys.readouterr().out
    assert not (tmp_path / "loop.csv").exists()


def test_gather_without_the_loop_bench_fails(loop_folder, tia_folder, tmp_path):
    fake_runs(tmp_path, loop_folder, tia_folder, ["tt"])
    (tmp_path / "spec" / "loop" / "tt" / "post.log").unlink()
    with pytest.raises(measure.RawError):
        budget.gather(tmp_path, ["tt"], "command", tmp_path / "loop.csv", tmp_path / "factors.csv")


def test_gather_without_tt_fails(loop_folder, tia_folder, tmp_path):
    fake_runs(tmp_path, loop_folder, tia_folder, ["sf"])
    with pytest.raises(ValueError):
        budget.gather(tmp_path, ["sf"], "command", tmp_path / "loop.csv", tmp_path / "factors.csv")


def test_gather_of_a_schematic_core_fails(loop_folder, tia_folder, tmp_path):
    fake_runs(tmp_path, loop_folder, tia_folder, ["tt"], extracted=False)
    with pytest.raises(measure.RawError):
        budget.gather(tmp_path, ["tt"], "command", tmp_path / "loop.csv", tmp_path / "factors.csv")
