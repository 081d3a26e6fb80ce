# -----------------------------------------------------------------------------
# test_frontier.py    gathering and plotting of the rejection frontier
# -----------------------------------------------------------------------------

import csv
import re
import subprocess
import sys
from pathlib import Path

import pytest

from model import characterise

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "sweep_rejection_frontier.csv"
CORNERS = ("tt", "ss_hot", "ff_cold")
TARGET = 3.9


def case_rows():
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def write_runs(folder, rows, comments):
    """One signoff sim folder with a CSV for each corner, its run folder named with the --at value as signoff does."""
    for corner in CORNERS:
        path = folder / "spec" / "model_frontier" / f"{corner}_ga_tt_{TARGET:g}" / "rejection_frontier.csv"
        path.parent.mkdir(parents=True)
        with open(path, "w", newline="") as stream:
            for comment in [f"Written by a test at {corner}."] + comments.get(corner, []):
                stream.write(f"# {comment}\n")
            writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(row for row in rows if row["corner"] == corner)
    return folder


def standard_comments(target=TARGET):
    comments = {corner: [f"ga_target = {target:g}"] for corner in CORNERS}
    comments["tt"].append(f"ga_built = {TARGET:g}")
    return comments


def gather(tmp_path, rows=None, comments=None):
    runs = write_runs(tmp_path / "runs", rows or case_rows(), standard_comments() if comments is None else comments)
    out = tmp_path / "frontier.csv"
    code = characterise.main(["gather", "frontier", "--runs", str(runs), "--corners", ",".join(CORNERS),
                              "--out", str(out), "--made-by", "a test"])
    return code, out


@pytest.fixture
def gathered(tmp_path):
    code, out = gather(tmp_path)
    assert code == 0
    comments = [line[2:] for line in out.read_text().splitlines() if line.startswith("# ")]
    rows = list(csv.DictReader(line for line in out.read_text().splitlines() if not line.startswith("#")))
    return out, comments, rows


def figures(comments):
    return {name: text for name, text in (re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in comments
                                          if re.fullmatch(r"(\w+) = (\S+)", line))}


# =============================================================================
# Known answers
# =============================================================================

# The repaired loop-off state and a setting failed at one corner both beat
# the answers, so counting either would show.
def test_held_and_as_built_apart_at_45_and_48_deg(gathered):
    _, comments, _ = gathered
    found = figures(comments)
    assert float(found["best_as_built_45deg_db"]) == pytest.approx(4.30)
    assert float(found["best_as_built_48deg_db"]) == pytest.approx(4.15)
    assert float(found["best_held_45deg_db"]) == pytest.approx(5.19)
    assert float(found["best_held_48deg_db"]) == pytest.approx(4.96)


def test_only_as_built_counts_and_figures_name_the_model(gathered):
    _, comments, _ = gathered
    text = " ".join(comments)
    assert "Only g a as built counts" in text
    assert "g a as built, counts: 45 deg 4.30 dB (g a 1.2, Rser 0.25, Ro 1.5, gin 1.5 times" in text
    assert "g a held, does not count: 45 deg 5.19 dB" in text
    assert "fitted Verilog-A model" in comments[1]
    assert "holds the other knobs of this map's best as-built setting" in text


def test_frontier_is_judged_within_each_g_a_mode(gathered):
    _, _, rows = gathered
    marks = {(row["study"], row["ga_mode"], row["ga_scale"], row["rser_scale"], row["ro_scale"], row["gin_scale"],
              row["loopoff"]): row["on_frontier"] for row in rows if row["corner"] == "tt"}
    # held settings would push this one off a frontier shared by both modes
    assert marks[("grid", "as_built", "1.2", "0.25", "1.5", "1.5", "built")] == "true"
    assert marks[("grid", "as_built", "1", "0.5", "1", "1", "built")] == "false"
    assert marks[("grid", "as_built", "1.6", "0.25", "1.5", "1.5", "built")] == "false"


def test_forward_lag_table(gathered):
    _, comments, _ = gathered
    table = {}
    for line in comments:
        words = line.split()
        if len(words) == 8 and words[0] in ("as_built", "within_10_percent"):
            table[tuple(words[:5])] = tuple(words[5:])
    assert table[("as_built", "1", "1", "1", "1")] == ("-29.1", "3.80", "3.80")
    assert table[("as_built", "1", "1", "1", "2")] == ("-12.1", "4.60", "4.20")
    assert table[("as_built", "1", "1", "1", "1.5")] == ("no_run", "no_run", "no_run")


def test_plot_draws_the_gathered_csv(gathered, tmp_path):
    out, _, _ = gathered
    png = tmp_path / "frontier.png"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "frontier_plot.py"), str(out), str(png)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert png.stat().st_size > 10000


# =============================================================================
# Held target
# =============================================================================

def test_missing_held_target_fails(tmp_path, capsys):
    comments = standard_comments()
    comments["ss_hot"] = []
    code, out = gather(tmp_path, comments=comments)
    assert code == 1
    assert not out.exists()
    assert "no held g a target" in capsys.readouterr().err


def test_held_target_off_the_tt_g_a_fails(tmp_path, capsys):
    code, out = gather(tmp_path, comments=standard_comments(target=3.5))
    assert code == 1
    assert "not the model's g a at tt" in capsys.readouterr().err


def test_held_row_off_its_target_fails(tmp_path, capsys):
    rows = case_rows()
    for row in rows:
        if (row["corner"], row["ga_mode"], row["ga_scale"], row["rser_scale"]) == ("ss_hot", "held", "1", "1"):
            row["ga"] = "4.2"
    code, _ = gather(tmp_path, rows=rows)
    assert code == 1
    assert "held g a at ss_hot" in capsys.readouterr().err


def test_gather_without_tt_fails(tmp_path, capsys):
    runs = write_runs(tmp_path / "runs", case_rows(), standard_comments())
    code = characterise.main(["gather", "frontier", "--runs", str(runs), "--corners", "ss_hot,ff_cold",
                              "--out", str(tmp_path / "out.csv"), "--made-by", "a test"])
    assert code == 1
    assert "tt must be gathered" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "", "abc", "-3.9", "nan"])
def test_corner_without_a_held_target_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv(characterise.TARGET_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(characterise.TARGET_VARIABLE, text)
    with pytest.raises(characterise.Failed, match="held g a target"):
        characterise.held_target()


def test_frontier_without_a_held_target_writes_failed_rows(monkeypatch, tmp_path):
    monkeypatch.delenv(characterise.TARGET_VARIABLE, raising=False)
    monkeypatch.delenv(characterise.TRIAL_VARIABLE, raising=False)
    assert characterise.run_frontier(None, None, tmp_path, "tt") == 1
    _, rows = characterise.read_rows(tmp_path / "rejection_frontier.csv")
    assert len(rows) == sum(len(point["loopoffs"]) for point in characterise.plan())
    assert all(row["status"].startswith("failed: no held g a target") for row in rows)


def test_held_target_read_from_the_model_ga_run(tmp_path):
    folder = tmp_path / "spec" / "model_ga" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(characterise.Failed):
        characterise.read_target(tmp_path)
    (folder / characterise.GA_FILE).write_text("# Written by a test.\ncorner = tt\nga_built = 3.91693\n")
    assert characterise.read_target(tmp_path) == pytest.approx(3.91693)


def test_aimed_g_a_of_each_mode():
    assert characterise.aimed_ga("as_built", 4.5, 3.9) == 4.5
    assert characterise.aimed_ga("held", 4.5, 3.9) == 3.9
    assert characterise.aimed_ga("within_10_percent", 4.5, 3.9) == pytest.approx(4.29)
    assert characterise.aimed_ga("within_10_percent", 3.3, 3.9) == pytest.approx(3.51)
    assert characterise.aimed_ga("within_10_percent", 4.0, 3.9) == pytest.approx(4.0)


def test_trial_grid_only_when_asked(monkeypatch):
    monkeypatch.delenv(characterise.TRIAL_VARIABLE, raising=False)
    assert not characterise.trial_grid()
    monkeypatch.setenv(characterise.TRIAL_VARIABLE, "1.0")
    assert characterise.trial_grid()
    monkeypatch.setenv(characterise.TRIAL_VARIABLE, "2")
    with pytest.raises(characterise.Failed):
        characterise.trial_grid()
    full, trial = characterise.plan(), characterise.plan(trial=True)
    assert len([point for point in full if point["study"] == "grid"]) == 720
    assert len([point for point in trial if point["study"] == "grid"]) == 32
