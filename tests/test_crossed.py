import tomllib
from pathlib import Path

import pytest

from hagro import crossed
from hagro.crossed import CrossedError

CASES = Path(__file__).parent / "cases"


# CONFIGURATIONS

def test_config_includes_the_project_and_adds_every_crossing():
    config = tomllib.loads(crossed.config_text("hagro_halfcells"))
    assert config["include"] == "signoff/hagro_halfcells.toml"
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert list(corners) == list(crossed.CORNERS)
    assert corners["ff_low_supply"] == {"name": "ff_low_supply", "process": "ff", "vdd": 1.62,
                                        "temp": 125, "res": "low", "cap": "low"}


def test_typical_passives_leave_res_and_cap_out():
    config = tomllib.loads(crossed.config_text("hagro"))
    sf_cold = next(corner for corner in config["corner"] if corner["name"] == "sf_cold")
    assert sf_cold == {"name": "sf_cold", "process": "sf", "vdd": 1.62, "temp": -40}


# CPU SECONDS

def test_cpu_is_user_plus_system():
    assert crossed.read_cpu(CASES / "crossed_time.txt") == pytest.approx(432.06)


def test_cpu_of_a_run_that_missed_a_row():
    assert crossed.read_cpu(CASES / "crossed_time_failed_row.txt") == pytest.approx(320.67)


@pytest.mark.parametrize("name", ["crossed_time_killed.txt", "empty.txt", "no_such_file.txt"])
def test_cpu_without_seconds_fails(name):
    with pytest.raises(CrossedError):
        crossed.read_cpu(CASES / name)


# FIGURES AND VERDICTS

def test_values_by_row_in_order():
    values = crossed.read_values(CASES / "crossed_values.csv")
    assert [number for number, _, _ in values["discharge_in_trim_range"]] == [22.3306, 22.3176]
    assert values["power_down_current"] == [(0.0348741, "uA", "ss_hot")]


@pytest.mark.parametrize("name", ["crossed_values_garbled.csv", "crossed_values_nan.csv",
                                  "crossed_values_no_unit.csv", "empty.txt", "no_such_file.csv"])
def test_unreadable_values_fail(name):
    with pytest.raises(CrossedError):
        crossed.read_values(CASES / name)


def test_verdicts_as_printed():
    verdicts = crossed.read_verdicts((CASES / "crossed_signoff.txt").read_text())
    assert verdicts == {"frequency_typical": "missed", "frequency_every_corner": "met",
                        "running_current": "met"}


def test_unknown_verdict_fails():
    with pytest.raises(CrossedError):
        crossed.read_verdicts((CASES / "crossed_signoff_unknown_verdict.txt").read_text())


def write_run(folder, name, values):
    """A run folder as make crossed leaves it: time, printed output and values."""
    (folder / name / "spec").mkdir(parents=True)
    (folder / f"{name}.time").write_text((CASES / "crossed_time.txt").read_text())
    (folder / f"{name}.out").write_text((CASES / "crossed_signoff.txt").read_text())
    (folder / name / "spec" / "values.csv").write_text(values)


def test_run_without_its_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path)
    write_run(tmp_path, "ss_hot_pd",
              (CASES / "crossed_values.csv").read_text().replace("power_down_current", "other_row"))
    with pytest.raises(CrossedError, match="no figure for power_down_current"):
        crossed.summary("ss_hot", "pd")


def test_run_summary_keeps_reported_rows_unjudged(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path)
    write_run(tmp_path, "ss_hot_osc",
              "row,where,value,unit,netlist\n"
              "frequency_every_corner,ss_hot,12.6634,MHz,schematic\n"
              "running_current,ss_hot,445.739,uA,schematic\n")
    lines = crossed.summary("ss_hot", "osc")
    assert [(line["row"], line["verdict"]) for line in lines] == [
        ("frequency_every_corner", "met"), ("running_current", "reported")]
    assert lines[0]["cpu_s"] == pytest.approx(432.06)


# LIMITS

@pytest.mark.parametrize("bounds, text", [((13.0, 26.4, "ns"), "13 to 26.4 ns"),
                                          ((None, 5.0, "uA"), "at most 5 uA"),
                                          ((10.0, None, "MHz"), "at least 10 MHz"),
                                          ((None, 0, "steps"), "at most 0 steps")])
def test_limit_text(bounds, text):
    assert crossed.limit_text(*bounds) == text


def test_row_without_bounds_fails():
    with pytest.raises(CrossedError):
        crossed.limit_text(None, None, "ns")


def test_every_row_of_the_table_has_bounds(monkeypatch):
    monkeypatch.chdir(Path(__file__).parent.parent)
    bounds = crossed.limits()
    for _, judged, reported in crossed.BENCHES.values():
        for row in judged + reported:
            crossed.limit_text(*bounds[row])
