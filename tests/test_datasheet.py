from pathlib import Path

import pytest

from hagro import datasheet
from hagro.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"


def test_values_keep_every_sample_and_temperature():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["coarse_step"]["tt"] == [0.8685, 0.90449]
    assert values["jitter"]["slow_cold"] == [5.02, 7.26]
    assert values["in_range_low"] == {"tt": [15.1261], "slow_cold": [14.9023]}


def test_garbled_or_missing_values_fail():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")
    with pytest.raises(DatasheetError):
        datasheet.read_values(CASES / "no_such_values.csv")
    with pytest.raises(DatasheetError, match="not a values file"):
        datasheet.read_values(CASES / "square_16mhz.txt")


@pytest.mark.parametrize("found", [[0.8, 0.95, 0.9], [0.95, 0.8, 0.9], [0.9, 0.8, 0.95]])
def test_worst_is_nearest_the_limit_in_any_order(found):
    assert datasheet.worst({"max": 2.0}, found) == 0.95
    assert datasheet.worst({"min": 0.5}, found) == 0.8


def test_table_gives_each_corner_and_marks_rows_not_run():
    rows = [{"name": "in_range_low", "figure": "trim.fine_low_mhz", "max": 16.0, "unit": "MHz"},
            {"name": "frequency_typical", "figure": "osc.freq_mhz", "min": 15.2, "max": 16.8,
             "unit": "MHz", "corners": ["tt"]},
            {"name": "model_agreement", "figure": "model.mid_error_pct", "max": 1.0, "unit": "%"},
            {"name": "coarse_step", "figure": "coarse.step_max_pct", "max": 2.0, "unit": "%",
             "samples": 10}]
    lines = datasheet.table(rows, datasheet.read_values(CASES / "datasheet_values.csv")).splitlines()
    assert lines[2] == "| in_range_low | max 16 | MHz | 15.13 | 14.9 | not run | circuit |"
    assert lines[3] == "| frequency_typical | min 15.2, max 16.8 | MHz | 16 |  |  | circuit |"
    assert lines[4].startswith("| model_agreement | max 1 | % | not run | not run | not run |")
    assert lines[5] == "| coarse_step, worst of 10 samples | max 2 | % | 0.9045 |  |  | circuit |"


def test_table_goes_between_its_marks_once(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text(f"head\n{datasheet.TABLE_START}\nold\n{datasheet.TABLE_END}\ntail\n")
    datasheet.write_table(page, "new")
    assert page.read_text() == f"head\n{datasheet.TABLE_START}\nnew\n{datasheet.TABLE_END}\ntail\n"
    page.write_text("no marks\n")
    with pytest.raises(DatasheetError, match="must appear once"):
        datasheet.write_table(page, "new")


def test_figures_of_a_bench_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("coarse code 8, seeded at 7\ncoarse_code = 8\nfine_low_mhz = 14.9023\n")
    assert datasheet.read_figures(log) == {"coarse_code": 8.0, "fine_low_mhz": 14.9023}
    log.write_text("fine_low_mhz = 14.9o23\n")
    with pytest.raises(DatasheetError, match="not a figure"):
        datasheet.read_figures(log)
