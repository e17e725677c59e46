import re

import numpy as np
import pytest

from hagro import sim, trim, waveform
from hagro.waveform import WaveformError

VDD = 1.8


class SquareRunner:
    """Stands in for sim.Runner: each whole-circuit deck gives a square CLK of the period that
    period_of returns for its pins, first rising one period after the start, as long as the
    deck's .tran asks."""

    def __init__(self, folder, period_of):
        self.folder = folder
        self.period_of = period_of
        self.stops = []
        self.codes = []

    def run(self, name, body, vdd, temp):
        stop = float(re.search(r"^\.tran 0\.5n (\d+)n$", body, re.M).group(1)) * 1e-9
        fine = sum(1 << bit for bit in range(8) if f"Rc{bit} hi" in body)
        coarse = sum(1 << bit for bit in range(7) if f"Rt{bit} hi" in body)
        period = self.period_of(fine, coarse)
        stem = f"{len(self.stops):02d}_{name}"
        self.stops.append(stop)
        self.codes.append(coarse)
        time = [0.0]
        value = [VDD]
        edge = period / 2
        while edge < stop:
            time += [edge - 0.1e-9, edge + 0.1e-9]
            value += value[-1:] + [VDD - value[-1]]
            edge += period / 2
        time.append(stop)
        value.append(value[-1])
        rows = [" time v(clk)"] + [f" {t:.12e} {v:.6e}" for t, v in zip(time, value)]
        (self.folder / f"{stem}.txt").write_text("\n".join(rows) + "\n")
        return stem, ""

    def table(self, stem, names):
        return waveform.read_table(self.folder / f"{stem}.txt", names)


# RECORD LENGTH

def test_record_holds_the_measured_periods():
    # six periods of 62.5 ns with 4% slack and 2 ns for the last edge
    assert sim.record_ns(62.5e-9) == 392
    assert sim.record_ns(100e-9) == 626


def test_whole_frequency_of_known_period(tmp_path):
    runner = SquareRunner(tmp_path, lambda fine, coarse: 62.5e-9)
    freq = sim.whole_frequency(runner, 128, 36, VDD, 27, 16e6)
    assert freq == pytest.approx(16e6, rel=1e-6)
    assert runner.stops == [392e-9]


def test_whole_frequency_reruns_a_short_record(tmp_path):
    runner = SquareRunner(tmp_path, lambda fine, coarse: 70e-9)
    freq = sim.whole_frequency(runner, 128, 36, VDD, 27, 16e6)
    assert freq == pytest.approx(1 / 70e-9, rel=1e-6)
    assert len(runner.stops) == 2
    assert runner.stops[1] >= 6 * 70e-9


def test_whole_frequency_without_clock_fails(tmp_path):
    runner = SquareRunner(tmp_path, lambda fine, coarse: 10e-6)
    with pytest.raises(WaveformError, match="fewer than the 3 required"):
        sim.whole_frequency(runner, 128, 36, VDD, 27, 16e6)
    assert len(runner.stops) == 2


def test_whole_frequency_garbled_table_fails(tmp_path):
    class Garbled(SquareRunner):
        def run(self, name, body, vdd, temp):
            stem, log = super().run(name, body, vdd, temp)
            path = self.folder / f"{stem}.txt"
            path.write_text(path.read_text().replace("e-", "x-", 1))
            return stem, log

    with pytest.raises(WaveformError, match="not a number"):
        sim.whole_frequency(Garbled(tmp_path, lambda fine, coarse: 62.5e-9), 128, 36, VDD, 27, 16e6)


# CONFIRMATION OF THE SEED

def coarse_period(step=0.0125, crossing=36.4, offset=0.02e-9):
    """Whole-circuit period rising by step per code, 16 MHz at the crossing, and core half
    periods short of it by offset."""
    def whole(fine, coarse):
        return 62.5e-9 * (1 + step * (coarse - crossing))

    halves = {code: whole(128, code) / 2 - offset for code in range(128)}
    return whole, halves


@pytest.mark.parametrize("seed", [36, 37, 35, 38])
def test_confirm_finds_the_closest_code_from_either_side(tmp_path, seed):
    whole, halves = coarse_period()
    runner = SquareRunner(tmp_path, whole)
    best, measured = trim.confirm(runner, seed, dict(halves), 0.63)
    assert best == 36
    assert 36 in measured and set(measured) <= {34, 35, 36, 37, 38}


def test_confirm_skips_a_neighbour_that_is_clearly_farther(tmp_path):
    whole, halves = coarse_period()
    runner = SquareRunner(tmp_path, whole)
    best, measured = trim.confirm(runner, 36, dict(halves), 0.63)
    assert best == 36 and list(measured) == [36]


@pytest.mark.parametrize("crossing, expected", [(36.55, 37), (36.45, 36)])
def test_confirm_runs_a_neighbour_too_close_to_call(tmp_path, crossing, expected):
    # near the midpoint the prediction cannot clear the margin, so both codes are run
    whole, halves = coarse_period(crossing=crossing, offset=0)
    runner = SquareRunner(tmp_path, whole)
    best, measured = trim.confirm(runner, 36, halves, 0.63)
    assert set(measured) == {36, 37}
    assert best == expected


def test_confirm_needs_core_halves_it_lacks(tmp_path, monkeypatch):
    whole, halves = coarse_period()
    del halves[35]
    asked = []

    def core(runner, code, vref, vdd, temp):
        asked.append(code)
        return whole(128, code) / 2

    monkeypatch.setattr(sim, "core_half_period", core)
    best, _ = trim.confirm(SquareRunner(tmp_path, whole), 36, halves, 0.63)
    assert best == 36 and asked == [35]


def test_confirm_stops_at_the_run_limit(tmp_path):
    # a seed far from the target walks one code per run and gives the best of four
    whole, halves = coarse_period()
    runner = SquareRunner(tmp_path, whole)
    best, measured = trim.confirm(runner, 44, dict(halves), 0.63)
    assert len(measured) == trim.CONFIRM_RUNS
    assert best == 41 and np.all(np.diff(sorted(measured)) == 1)
