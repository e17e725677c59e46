import re

import numpy as np
import pytest

from hagro import sim, trim, waveform
from hagro.waveform import WaveformError

VDD = 1.8


class SquareRunner:
    """Stands in for sim.Runner: each run of a whole-circuit session gives a square CLK of the
    period that period_of returns for its pins, first rising one period after the start, as
    long as the run's tran asks."""

    def __init__(self, folder, period_of):
        self.folder = folder
        self.period_of = period_of
        self.stops = []
        self.codes = []
        self.temps = []
        self.sessions = 0

    def run(self, name, body, vdd, temp):
        stem = f"{self.sessions:02d}_{name}"
        self.sessions += 1
        levels = dict(re.findall(r"^(vpin_\w+) \w+ 0 (\S+)$", body, re.M))
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["alter"]:
                levels[words[1]] = words[2].removeprefix("dc=")
            elif words[:1] == ["option"]:
                temp = float(words[1].removeprefix("temp="))
            elif words[:1] == ["tran"]:
                stop = float(words[2].removesuffix("n")) * 1e-9
            elif words[:1] == ["wrdata"]:
                def code(prefix, bits):
                    return sum(1 << bit for bit in range(bits) if float(levels[f"vpin_{prefix}{bit}"]) > 0)
                fine, coarse = code("c", 8), code("t", 7)
                self.stops.append(stop)
                self.codes.append(coarse)
                self.temps.append(temp)
                self.write(words[1].replace("STEM", stem), self.period_of(fine, coarse), stop)
        return stem, ""

    def write(self, name, period, stop):
        # a period may also be a function of the time at which it starts
        period_at = period if callable(period) else lambda start: period
        time = [0.0]
        value = [VDD]
        edge = period_at(0.0) / 2
        while edge < stop:
            time += [edge - 0.1e-9, edge + 0.1e-9]
            value += value[-1:] + [VDD - value[-1]]
            edge += period_at(edge) / 2
        time.append(stop)
        value.append(value[-1])
        rows = [" time v(clk)"] + [f" {t:.12e} {v:.6e}" for t, v in zip(time, value)]
        (self.folder / name).write_text("\n".join(rows) + "\n")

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


def test_whole_frequencies_share_one_session(tmp_path):
    # unequal periods in both orders of the points, each point at its own codes and temperature
    def period(fine, coarse):
        return 62.5e-9 * (1 + 0.001 * (fine - 128)) * (1 + 0.01 * (coarse - 40))

    for points in ([(0, 40, -40, 13e6), (255, 41, 125, 13e6)], [(255, 41, 125, 13e6), (0, 40, -40, 13e6)]):
        runner = SquareRunner(tmp_path, period)
        freqs = sim.whole_frequencies(runner, VDD, points)
        assert runner.sessions == 1
        assert runner.temps == [point[2] for point in points]
        for (fine, coarse, _, _), freq in zip(points, freqs):
            assert freq == pytest.approx(1 / period(fine, coarse), rel=1e-6)


def test_whole_deck_sets_every_pin_and_temperature():
    deck = sim.whole_deck(1.62, [(0b10000001, 0b0100101, -40, 400), (128, 0, 125, 500)])
    assert "vpin_c0 c0_drive 0 1.62" in deck and "vpin_c1 c1_drive 0 0" in deck
    assert "vpin_t5 t5_drive 0 1.62" in deck and "vpin_t6 t6_drive 0 0" in deck
    second = deck[deck.index("* run 1"):]
    assert "alter vpin_c7 dc=1.62" in second and "alter vpin_c0 dc=0" in second
    assert "option temp=125" in second and "tran 0.5n 500n" in second
    assert "wrdata STEM_1.txt v(clk)" in second


def test_whole_frequency_garbled_table_fails(tmp_path):
    class Garbled(SquareRunner):
        def run(self, name, body, vdd, temp):
            stem, log = super().run(name, body, vdd, temp)
            path = self.folder / f"{stem}_0.txt"
            path.write_text(path.read_text().replace("e-", "x-", 1))
            return stem, log

    with pytest.raises(WaveformError, match="not a number"):
        sim.whole_frequency(Garbled(tmp_path, lambda fine, coarse: 62.5e-9), 128, 36, VDD, 27, 16e6)


# SETTLED RECORDS

def test_settled_frequency_reads_only_after_the_settling(tmp_path):
    # 70 ns while settling, 62.5 ns after it
    runner = SquareRunner(tmp_path, lambda fine, coarse: lambda t: 70e-9 if t < 1e-6 else 62.5e-9)
    [(freq, change)] = sim.settled_frequencies(runner, VDD, [(128, 36, 125, 16e6)], 1000)
    assert freq == pytest.approx(16e6, rel=1e-6)
    assert change == pytest.approx(0, abs=1e-3)
    assert runner.stops == [pytest.approx(1392e-9)]


@pytest.mark.parametrize("slope", [1e-3, -1e-3])
def test_settled_change_has_the_sign_of_the_drift(tmp_path, slope):
    # The period moves by slope per microsecond. The record holds five or six periods after
    # the settling, centred near 1.2 us, and the centres of its halves lie three periods apart.
    runner = SquareRunner(tmp_path, lambda fine, coarse: lambda t: 62.5e-9 * (1 + slope * t / 1e-6))
    [(freq, change)] = sim.settled_frequencies(runner, VDD, [(128, 36, 125, 16e6)], 1000)
    assert freq == pytest.approx(16e6 / (1 + slope * 1.2), rel=2e-4)
    assert change == pytest.approx(slope * 0.1875e6, rel=0.05)


def test_settled_frequency_reruns_a_short_record(tmp_path):
    runner = SquareRunner(tmp_path, lambda fine, coarse: lambda t: 75e-9)
    [(freq, _)] = sim.settled_frequencies(runner, VDD, [(128, 36, 125, 16e6)], 1000)
    assert freq == pytest.approx(1 / 75e-9, rel=1e-6)
    assert len(runner.stops) == 2
    assert runner.stops[1] >= 1e-6 + 6 * 75e-9


def test_settled_frequency_without_clock_fails(tmp_path):
    runner = SquareRunner(tmp_path, lambda fine, coarse: lambda t: 62.5e-9 if t < 1e-6 else 10e-6)
    with pytest.raises(WaveformError, match="fewer than the 4 required"):
        sim.settled_frequencies(runner, VDD, [(128, 36, 125, 16e6)], 1000)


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


def test_grid_names_carry_sign_and_supply():
    assert trim.grid_name(-40, 1.62) == "grid_m40c_1v62_mhz"
    assert trim.grid_name(125, 1.98) == "grid_125c_1v98_mhz"
    assert trim.grid_name(27, 1.8) == "grid_27c_1v80_mhz"


def test_range_figures_take_each_side_from_the_mid_code(capsys):
    trim.range_figures("hot", 95e6, 100e6, 106e6)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hot_down_pct"]) == pytest.approx(5.0)
    assert float(printed["hot_up_pct"]) == pytest.approx(6.0)
    assert float(printed["hot_low_mhz"]) == pytest.approx(95.0)
    assert float(printed["hot_high_mhz"]) == pytest.approx(106.0)
