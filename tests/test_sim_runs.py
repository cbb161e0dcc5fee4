# ============================================================================
# test_sim_runs.py    Run count and row table of a signoff sim
# ============================================================================

import pytest

from conftest import load_script

sim_runs = load_script("sim_runs", "signoff/sim_runs.py")

LIMITS = """
[[corner]]
name    = "slow"
process = "ss"
res     = "high"
cap     = "high"

[[corner]]
name    = "typical"
process = "tt"

[[corner]]
name    = "fast"
process = "ff"

[[spec]]
name   = "error"
figure = "cal.error_pct"
max    = 5

[[spec]]
name    = "budget"
figure  = "cal.idd_ua"
max     = 120
corners = ["typical"]
"""

CONFIG = """
include = "limits.toml"

[[bench]]
name = "cal"
deck = "cal.sp"

[[bench]]
name = "spare"
deck = "spare.sp"

[[spec]]
name    = "beside"
figure  = "cal.error_pct"
max     = 2
corners = ["typical"]
at      = {vref = [0.7, 0.9], Temp = 50}

[[spec]]
name    = "spread"
figure  = "cal.error_pct"
max     = 5
samples = 4

[[spec]]
name    = "spread_corners"
figure  = "cal.error_pct"
max     = 5
samples = 4
corners = ["typical", "fast"]
"""


@pytest.fixture
def settings(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)
    return sim_runs.load("config.toml")


# ----------------------------------------------------------------------------
# Count
# ----------------------------------------------------------------------------

def test_rows_at_the_same_point_share_a_run(settings):
    found, rows = sim_runs.runs(settings, "cal")
    # Three plain corners, two at conditions, four samples at typical and
    # four more at fast
    assert len(found) == 3 + 2 + 8
    assert [row["name"] for row in rows] == ["beside", "spread", "spread_corners", "error", "budget"]
    assert ("typical", (("temp", 50), ("vref", 0.7)), None) in found


def test_samples_without_corners_run_at_the_typical_corner(settings):
    found, _ = sim_runs.runs(settings, "cal")
    assert sorted(sample for corner, _, sample in found if corner == "typical" and sample is not None) == [0, 1, 2, 3]
    assert not [sample for corner, _, sample in found if corner == "slow" and sample is not None]


def test_corners_and_samples_given_as_signoff_sim_takes_them(settings):
    assert len(sim_runs.runs(settings, "cal", ["fast"])[0]) == 1 + 2 + 4
    assert len(sim_runs.runs(settings, "cal", samples=0)[0]) == 3 + 2
    assert len(sim_runs.runs(settings, "cal", samples=10)[0]) == 3 + 2 + 20


def test_a_bench_without_rows_runs_once_at_every_corner(settings):
    found, rows = sim_runs.runs(settings, "spare")
    assert [corner for corner, _, _ in found] == ["slow", "typical", "fast"]
    assert rows == []


def test_the_line_names_runs_cores_rows_and_corners(settings):
    order = [corner["name"] for corner in settings["corner"]]
    found, rows = sim_runs.runs(settings, "cal")
    assert sim_runs.describe("cal", found, rows, 8, order) == \
        "cal: 13 runs on 8 cores, for 5 rows (slow 1, typical 7, fast 5; 8 of them mismatch samples)"
    found, rows = sim_runs.runs(settings, "cal", ["slow"], 0)
    assert sim_runs.describe("cal", found, rows, 8, order) == "cal: 3 runs on 3 cores, for 3 rows (slow 3)"
    found, rows = sim_runs.runs(settings, "spare", ["fast"])
    assert sim_runs.describe("spare", found, rows, 8, order) == "spare: 1 run on 1 core, for no row (fast 1)"


@pytest.mark.parametrize("bench, corners, message", [("nope", None, "there is no bench nope"),
                                                     ("cal", ["cold"], "there is no corner cold")])
def test_an_unknown_bench_or_corner_is_an_error(settings, bench, corners, message):
    with pytest.raises(sim_runs.ConfigError, match=message):
        sim_runs.runs(settings, bench, corners)


def test_a_missing_include_is_an_error(settings, tmp_path):
    (tmp_path / "limits.toml").unlink()
    with pytest.raises(sim_runs.ConfigError, match="limits.toml"):
        sim_runs.load("config.toml")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_the_table_is_printed_with_its_run_count(tmp_path, capsys):
    (tmp_path / "spec" / "cal" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "cal" / "ss_cold").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| error | at most 5 |\n")
    assert sim_runs.main(["table", str(tmp_path), "cal"]) == 0
    printed = capsys.readouterr().out
    assert "from 2 runs of cal" in printed
    assert printed.rstrip().endswith("| error | at most 5 |")


def test_a_missing_table_fails(tmp_path, capsys):
    assert sim_runs.main(["table", str(tmp_path), "cal"]) == 1
    assert "was not written" in capsys.readouterr().out
