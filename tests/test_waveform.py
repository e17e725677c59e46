from pathlib import Path

import numpy as np
import pytest

from hagro import waveform
from hagro.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
PERIOD = 62.5e-9
VDD = 1.8


def square():
    return waveform.read_table(CASES / "square_16mhz.txt", ["v(clk)"])


# PERIOD AND FREQUENCY

def test_period_of_known_square_wave():
    table = square()
    period = waveform.periods(table["time"], table["v(clk)"], VDD / 2, skip=2, minimum=3)
    assert len(period) == 9
    assert np.all(np.abs(period / PERIOD - 1) < 1e-3)


def test_frequency_of_known_square_wave():
    table = square()
    freq = waveform.frequency(table["time"], table["v(clk)"], VDD / 2)
    assert freq == pytest.approx(16e6, rel=1e-3)


def test_rising_and_falling_edges_are_not_swapped():
    table = square()
    rises = waveform.crossings(table["time"], table["v(clk)"], VDD / 2, "rise")
    falls = waveform.crossings(table["time"], table["v(clk)"], VDD / 2, "fall")
    assert rises[0] == pytest.approx(10e-9, abs=1e-12)
    assert falls[0] == pytest.approx(10e-9 + 0.3 * PERIOD, abs=1e-12)
    assert np.all(falls - rises == pytest.approx(0.3 * PERIOD, abs=1e-12))


def test_period_starts_after_start_time():
    table = square()
    starts, period = waveform.period_starts(table["time"], table["v(clk)"], VDD / 2, start=100e-9)
    assert starts[0] == pytest.approx(10e-9 + 2 * PERIOD, abs=1e-12)
    assert np.all(np.abs(period / PERIOD - 1) < 1e-3)


def test_truncated_waveform_fails():
    table = waveform.read_table(CASES / "square_truncated.txt", ["v(clk)"])
    with pytest.raises(WaveformError, match="fewer than the 3 required"):
        waveform.periods(table["time"], table["v(clk)"], VDD / 2, skip=2, minimum=3)


def test_flat_waveform_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(WaveformError):
        waveform.frequency(time, np.zeros_like(time), VDD / 2)


# READING

@pytest.mark.parametrize("name, message", [
    ("garbled_value.txt", "not a number"),
    ("missing_column.txt", "fields where the header has"),
    ("no_header.txt", "header"),
    ("empty.txt", "empty"),
    ("absent.txt", "no such waveform file"),
    ("time_backwards.txt", "time runs backwards"),
])
def test_bad_input_fails_clearly(name, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read_table(CASES / name, ["v(clk)"])


def test_repeated_time_stamps_keep_the_period():
    table = waveform.read_table(CASES / "square_repeated_time.txt", ["v(clk)"])
    period = waveform.periods(table["time"], table["v(clk)"], VDD / 2, skip=2, minimum=3)
    assert len(period) == 9
    assert np.all(np.abs(period / PERIOD - 1) < 1e-3)


def test_missing_vector_fails():
    with pytest.raises(WaveformError, match="i\\(vdd\\) not in header"):
        waveform.read_table(CASES / "square_16mhz.txt", ["v(clk)", "i(vdd)"])


# AVERAGES

def test_mean_over_whole_periods():
    table = square()
    start, stop = 10e-9, 10e-9 + 4 * PERIOD
    assert waveform.mean_over(table["time"], table["v(clk)"], start, stop) == pytest.approx(0.3 * VDD, rel=1e-3)


def test_mean_outside_record_fails():
    table = square()
    with pytest.raises(WaveformError, match="outside the record"):
        waveform.mean_over(table["time"], table["v(clk)"], 0, 1)


# WORST CASES, BOTH ORDERS

@pytest.mark.parametrize("values, index", [([0.99, 1.02, 1.0, 0.97], 3), ([0.97, 1.0, 1.02, 0.99], 0)])
def test_worst_deviation_either_order(values, index):
    worst, found = waveform.worst_deviation_pct(values, 1.0)
    assert worst == pytest.approx(3.0)
    assert found == index


@pytest.mark.parametrize("values, size, index", [([1.0, 1.01, 1.04, 1.05], 2.970297, 1),
                                                   ([1.05, 1.04, 1.01, 1.0], 2.884615, 1)])
def test_largest_step_either_order(values, size, index):
    step, found = waveform.largest_step_pct(values)
    assert step == pytest.approx(size, rel=1e-5)
    assert found == index


def test_largest_step_takes_the_sign_off():
    step, _ = waveform.largest_step_pct([1.0, 0.97, 0.98])
    assert step == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[16.2, 15.8, 16.0], [15.8, 16.0, 16.2]])
def test_peak_to_peak_either_order(values):
    assert waveform.peak_to_peak_pct(values, 16.0) == pytest.approx(2.5)


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        waveform.worst_deviation_pct([], 1.0)
    with pytest.raises(WaveformError):
        waveform.largest_step_pct([1.0])


def test_code_at_reads_bits_least_significant_first():
    time = [0.0, 1e-9, 2e-9]
    high, low = [1.8, 1.8, 1.8], [0.0, 0.0, 0.0]
    bits = [high, low, low, low, low, low, low, high]
    assert waveform.code_at(time, bits, 1.8, 1.5e-9) == 129
    assert waveform.code_at(time, list(reversed(bits)), 1.8, 1.5e-9) == 129
    bits[1] = high
    assert waveform.code_at(time, bits, 1.8, 1.5e-9) == 131


def test_code_at_follows_an_edge():
    time = [0.0, 1e-9, 1.2e-9, 3e-9]
    bit = [0.0, 0.0, 1.8, 1.8]
    assert waveform.code_at(time, [bit], 1.8, 0.5e-9) == 0
    assert waveform.code_at(time, [bit], 1.8, 2e-9) == 1


def test_code_at_fails_between_rails_or_outside_record():
    time = [0.0, 1e-9]
    with pytest.raises(WaveformError, match="between the rails"):
        waveform.code_at(time, [[0.9, 0.9]], 1.8, 0.5e-9)
    with pytest.raises(WaveformError, match="outside the record"):
        waveform.code_at(time, [[0.0, 0.0]], 1.8, 2e-9)
