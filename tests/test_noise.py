import math

import numpy as np
import pytest

from hagro import noise
from hagro.waveform import WaveformError, read_table

FREQ = np.logspace(5, 10, 401)
FIRST_POLE = 90e6
SECOND_POLE = 450e6


def single_pole(gain, pole):
    return gain / np.sqrt(1 + (FREQ / pole) ** 2)


# CORNER FREQUENCY

@pytest.mark.parametrize("pole", [20e6, 90e6, 450e6])
def test_corner_of_a_single_pole(pole):
    assert noise.corner_frequency(FREQ, single_pole(4.0, pole)) == pytest.approx(pole, rel=0.01)


def test_corner_needs_a_falling_gain():
    with pytest.raises(WaveformError, match="does not fall 3 dB"):
        noise.corner_frequency(FREQ, np.full_like(FREQ, 3.0))


def test_corner_refuses_falling_frequencies():
    with pytest.raises(WaveformError, match="must rise"):
        noise.corner_frequency(FREQ[::-1], single_pole(4.0, FIRST_POLE))


def test_corner_refuses_a_garbled_gain():
    gain = single_pole(4.0, FIRST_POLE)
    gain[100] = np.nan
    with pytest.raises(WaveformError, match="non-finite"):
        noise.corner_frequency(FREQ, gain)


# INTEGRATION

def test_white_density_integrates_to_density_times_band():
    density = np.full_like(FREQ, 4e-17)
    assert noise.integrate(FREQ, density, 1e5, 9e7) == pytest.approx(4e-17 * (9e7 - 1e5), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(WaveformError, match="outside the spectrum"):
        noise.integrate(FREQ, np.full_like(FREQ, 1e-17), 1e5, 2e10)


def test_negative_density_fails():
    density = np.full_like(FREQ, 1e-17)
    density[10] = -1e-17
    with pytest.raises(WaveformError, match="negative"):
        noise.integrate(FREQ, density, 1e5, 1e8)


# STAGE SHARES

def synthetic(first_white, second_white, first_gain=4.0, second_gain=4.0):
    """Gains and densities of a two-stage comparator whose first stage has a white input
    noise and whose second stage has a white noise at its own input."""
    first = single_pole(first_gain, FIRST_POLE)
    second = first * single_pole(second_gain, SECOND_POLE)
    first_density = np.full_like(FREQ, first_white)
    total_density = first_density + second_white / first ** 2
    return first, second, first, first_density, total_density


def test_shares_of_white_stages():
    stages = noise.stage_shares(FREQ, *synthetic(5e-17, 1.2e-16), 1.0, 1.0)
    assert stages["first_bandwidth_mhz"] == pytest.approx(90, rel=0.01)
    assert stages["second_bandwidth_mhz"] == pytest.approx(450, rel=0.01)
    assert stages["input_uv"] == pytest.approx(math.sqrt(5e-17 * (FIRST_POLE - 1e5)) * 1e6, rel=0.01)
    assert stages["second_stage_uv"] == pytest.approx(math.sqrt(1.2e-16 / 16 * (SECOND_POLE - 1e5)) * 1e6, rel=0.01)
    assert stages["first_stage_uv"] == pytest.approx(math.sqrt(5e-17 * FIRST_POLE) * 1e6, rel=0.01)


def test_second_share_falls_with_the_first_gain():
    low = noise.stage_shares(FREQ, *synthetic(5e-17, 1.2e-16, first_gain=4.0), 1.0, 1.0)
    high = noise.stage_shares(FREQ, *synthetic(5e-17, 1.2e-16, first_gain=8.0), 1.0, 1.0)
    assert high["second_stage_uv"] == pytest.approx(low["second_stage_uv"] / 2, rel=0.01)
    assert high["input_uv"] == pytest.approx(low["input_uv"], rel=1e-6)


def test_factors_widen_each_stage_alone():
    plain = noise.stage_shares(FREQ, *synthetic(5e-17, 1.2e-16), 1.0, 1.0)
    first = noise.stage_shares(FREQ, *synthetic(5e-17, 1.2e-16), 2.0, 1.0)
    second = noise.stage_shares(FREQ, *synthetic(5e-17, 1.2e-16), 1.0, 2.0)
    assert first["input_uv"] == pytest.approx(plain["input_uv"] * math.sqrt(2), rel=0.01)
    assert first["second_stage_uv"] == pytest.approx(plain["second_stage_uv"], rel=1e-9)
    assert second["second_stage_uv"] == pytest.approx(plain["second_stage_uv"] * math.sqrt(2), rel=0.01)
    assert second["input_uv"] == pytest.approx(plain["input_uv"], rel=1e-9)


def test_factor_below_one_is_refused():
    with pytest.raises(ValueError):
        noise.stage_shares(FREQ, *synthetic(5e-17, 1.2e-16), 0.9, 1.0)


def test_second_output_quieter_than_first_fails():
    first, second, own, first_density, total_density = synthetic(5e-17, 1.2e-16)
    with pytest.raises(WaveformError, match="less noise"):
        noise.stage_shares(FREQ, first, second, own, total_density, first_density, 1.0, 1.0)


def test_first_bandwidth_comes_from_the_stage_itself():
    # a 3.5 dB dip near 10 MHz in the gain from the series source must not set the bandwidth
    first, second, own, first_density, total_density = synthetic(5e-17, 1.2e-16)
    dip = 1 - 0.33 * np.exp(-np.log(FREQ / 10e6) ** 2)
    stages = noise.stage_shares(FREQ, first * dip, second * dip, own, first_density,
                                total_density, 1.0, 1.0)
    assert stages["first_bandwidth_mhz"] == pytest.approx(90, rel=0.01)


# PERIOD JITTER

def test_period_jitter_from_two_trips():
    # 100 uV at each trip on a 20 mV/ns ramp is 5 ps, and two trips make sqrt(2) of it
    assert noise.period_jitter(60.0, 80.0, 20e6) == pytest.approx(math.sqrt(2) * 5e-12, rel=1e-9)
    assert noise.period_jitter(80.0, 60.0, 20e6) == pytest.approx(math.sqrt(2) * 5e-12, rel=1e-9)


def test_period_jitter_refuses_a_slope_that_is_not_positive():
    with pytest.raises(WaveformError, match="not positive"):
        noise.period_jitter(60.0, 80.0, -20e6)


# TABLES FROM NGSPICE

def test_noise_table_is_read_by_its_frequency_scale(tmp_path):
    rows = [" frequency first_density"] + [f" {f:.8e} {4e-17:.8e}" for f in FREQ[:50]]
    (tmp_path / "first.txt").write_text("\n".join(rows) + "\n")
    table = read_table(tmp_path / "first.txt", ["first_density"], "frequency")
    assert table["frequency"][0] == pytest.approx(1e5)
    assert np.all(table["first_density"] == pytest.approx(4e-17))


def test_noise_table_with_a_time_scale_fails(tmp_path):
    rows = [" time first_density", " 0 1e-17", " 1e-9 1e-17"]
    (tmp_path / "first.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformError, match="starting with 'frequency'"):
        read_table(tmp_path / "first.txt", ["first_density"], "frequency")
