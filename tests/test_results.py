# ============================================================================
# test_results.py    README results table from a sign-off run
# ============================================================================

import shutil
from pathlib import Path

import pytest

from benches import results

CASES = Path(__file__).parent / "cases"
RUN = CASES / "results_run"
CONFIG = CASES / "results_config.toml"
PENDING = CASES / "results_pending"


def test_rows_with_corners_and_status():
    table, netlists = results.build_table(RUN, CONFIG, PENDING)
    lines = table.splitlines()
    assert lines[2] == ("| monitor_low_window | vtune_lo threshold about 0.8 V | at least 0.7, at most 0.9 "
                        "| V | 0.777 | 0.729 | 0.823 | met |")
    assert lines[3].endswith("| 29.5 | 36.2 | 20.9 | pending |")
    assert netlists == ["schematic"]


def test_unmet_row_not_pending(tmp_path):
    empty = tmp_path / "pending"
    empty.write_text("faults   none built\n")
    table, _ = results.build_table(RUN, CONFIG, empty)
    assert table.splitlines()[3].endswith("| unmet |")


def test_printed_figures_by_corner():
    table = results.figures_table(RUN, [("monitor", "supply_ua", "Monitor supply (uA)")])
    assert table.splitlines()[2] == "| Monitor supply (uA) | monitor | 73.5 | 74.5 | 74.5 |"


def test_missing_figure_fails():
    with pytest.raises(results.ResultsError):
        results.figures_table(RUN, [("monitor", "no_such_figure", "x")])


def test_not_measured_stays_visible():
    assert results.status_word("not measured", pending=False) == "not measured"


def test_unknown_status_fails():
    with pytest.raises(results.ResultsError):
        results.status_word("skipped", pending=False)


def test_garbled_table_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    table = tmp_path / "run" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| V | slow |", "| V |"))
    with pytest.raises(results.ResultsError):
        results.build_table(tmp_path / "run", CONFIG, PENDING)


def test_row_unknown_to_config_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.read_text().replace("vtune_lo threshold", "vtune threshold"))
    with pytest.raises(results.ResultsError):
        results.build_table(RUN, config, PENDING)


def test_missing_values_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(OSError):
        results.build_table(tmp_path / "run", CONFIG, PENDING)


def test_rows_sharing_an_about_fail(tmp_path):
    text = CONFIG.read_text()
    abouts = [line for line in text.splitlines() if line.startswith("about")]
    config = tmp_path / "config.toml"
    config.write_text(text.replace(abouts[1], abouts[0]))
    with pytest.raises(results.ResultsError):
        results.build_table(RUN, config, PENDING)


def test_sampled_row_shows_its_worst_sample():
    table, _ = results.build_table(RUN, CONFIG, PENDING)
    assert table.splitlines()[4] == ("| reference_spur | reference spur at the output | at most -45 | dBc "
                                     "| -81.3 (worst of 3 samples) |  |  | met |")


@pytest.mark.parametrize("limits, worst", [
    ({"max": 0.9}, "0.88"),
    ({"min": 0.7}, "0.71"),
    ({"min": 0.7, "max": 0.9}, "0.71"),
    ({"min": 0.5, "max": 0.9}, "0.88"),
])
def test_worst_sample_has_the_least_room(limits, worst):
    row = {"name": "window", **limits}
    assert results.worst_sample(row, ["0.85", "0.71", "0.88"]) == (worst, 3)


@pytest.mark.parametrize("row, samples", [
    ({"name": "window", "max": 0.9, "statistic": "mean"}, ["0.85", "0.71"]),
    ({"name": "window"}, ["0.85", "0.71"]),
    ({"name": "window", "max": 0.9}, ["0.85", "x"]),
    ({"name": "window", "max": 0.9}, ["0.85", "nan"]),
])
def test_sample_that_cannot_be_judged_fails(row, samples):
    with pytest.raises(results.ResultsError):
        results.worst_sample(row, samples)


def test_samples_beside_a_plain_value_fail(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "reference_spur,typ,-85.0,dBc,schematic\n")
    with pytest.raises(results.ResultsError):
        results.build_table(tmp_path / "run", CONFIG, PENDING)
