import numpy as np
import pytest

from hagro import post, sim
from hagro.waveform import WaveformError

VDD = 1.8


def write_edges(path, names, edges_per_vector, stop):
    """A table of square pulses 2 ns wide at the given rising edges, one column per name."""
    time = np.unique(np.concatenate(
        [[0.0, stop]] + [np.concatenate([edges - 0.1e-9, edges + 0.1e-9, edges + 1.9e-9, edges + 2.1e-9])
                         for edges in edges_per_vector]))
    columns = []
    for edges in edges_per_vector:
        high = np.zeros_like(time, dtype=bool)
        for edge in edges:
            high |= (time >= edge + 0.1e-9) & (time <= edge + 1.9e-9)
        columns.append(np.where(high, VDD, 0.0))
    rows = [" time " + " ".join(names)]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(rows) + "\n")


# WAKEUP

def wakeup_edges(error_at_two_us):
    """Periods settling towards 62.5 ns; the first period starting after 2.1 us is off by the given share."""
    edges, time = [], post.RELEASE_S + 0.3e-6
    while time < 3.6e-6:
        edges.append(time)
        period = 62.5e-9 * (1 + (error_at_two_us if len(edges) == 32 else 0.0))
        time += period
    return np.array(edges)


def test_wakeup_reports_worst_period(tmp_path, capsys):
    edges = wakeup_edges(0.004)
    write_edges(tmp_path / "wakeup.txt", ["v(clk)"], [edges], 3.7e-6)
    assert edges[31] > post.RELEASE_S + post.SETTLED_FROM_S
    post.wakeup(tmp_path, VDD)
    assert capsys.readouterr().out.strip() == "period_error_pct = 0.4"


def test_wakeup_ignores_periods_before_two_us(tmp_path, capsys):
    edges = wakeup_edges(0.0)
    edges[3:] += 10e-9
    write_edges(tmp_path / "wakeup.txt", ["v(clk)"], [edges], 3.7e-6)
    post.wakeup(tmp_path, VDD)
    assert float(capsys.readouterr().out.split("=")[1]) < 1e-6


def test_wakeup_too_short_fails(tmp_path):
    edges = wakeup_edges(0.0)[:20]
    write_edges(tmp_path / "wakeup.txt", ["v(clk)"], [edges], 3.7e-6)
    with pytest.raises(WaveformError):
        post.wakeup(tmp_path, VDD)


# COARSE

def coarse_edges(half):
    starts = 220e-9 + 120e-9 * np.arange(len(half))
    return starts, starts + np.array(half)


@pytest.mark.parametrize("bump, expected", [(2, 1.5), (125, 1.5)])
def test_coarse_finds_largest_step_anywhere(tmp_path, capsys, bump, expected):
    half = list(30e-9 + 0.1e-9 * np.arange(post.SLOTS))
    for code in range(bump, post.SLOTS):
        half[code] += 0.015 * half[bump - 1]
    starts, trips = coarse_edges(half)
    write_edges(tmp_path / "coarse.txt", ["v(trip1)", "v(trip2)"], [trips, starts], 16e-6)
    post.coarse(tmp_path, VDD)
    step = float(capsys.readouterr().out.split("=")[1])
    assert step == pytest.approx(expected + 0.1 / 30 * 100 * (30 / (30 + 0.1 * (bump - 1))), rel=1e-3)


def test_coarse_missing_trip_fails(tmp_path):
    starts, trips = coarse_edges(list(30e-9 + 0.1e-9 * np.arange(post.SLOTS)))
    write_edges(tmp_path / "coarse.txt", ["v(trip1)", "v(trip2)"], [np.delete(trips, 40), starts], 16e-6)
    with pytest.raises(WaveformError, match="0 trips"):
        post.coarse(tmp_path, VDD)


# NGSPICE OUTPUT

def test_value_reads_printed_number():
    log = "gain = 1.234500e+02\nonoise_total = 4.5e-05\n"
    assert sim.value(log, "gain") == pytest.approx(123.45)
    assert sim.value(log, "onoise_total") == pytest.approx(4.5e-5)


def test_value_missing_fails():
    with pytest.raises(sim.SimulationError):
        sim.value("gain = nan-ish\n", "onoise_total")


def test_pin_sources_codes():
    lines = sim.pin_sources(0b10000001, 0b0100101).splitlines()
    assert "Rc0 hi c0 1k" in lines and "Rc7 hi c7 1k" in lines and "Rc1 lo c1 1k" in lines
    assert "Rt0 hi t0 1k" in lines and "Rt5 hi t5 1k" in lines and "Rt6 lo t6 1k" in lines
    with pytest.raises(ValueError):
        sim.pin_sources(256, 0)
