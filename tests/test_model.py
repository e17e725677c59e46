import math

import numpy as np
import pytest

from hagro import model
from hagro.model import ModelError

UNIFORM = [0.33 + 0.04 * code / 255 for code in range(256)]


def params(alpha=UNIFORM, coarse=(10, 30), rc=(20e-9, 30e-9), t_loop=(2e-9, 2e-9), vc_tau=0.0):
    return model.Parameters(vdd=1.8, temp=27, alpha=alpha, coarse=coarse, rc=rc, t_loop=t_loop,
                            vc_tau=vc_tau)


def half(alpha, rc=25e-9, t_loop=2e-9):
    return t_loop + rc * math.log(1 / alpha)


# FREQUENCY

def test_frequency_by_hand():
    alpha = list(UNIFORM)
    alpha[128] = math.exp(-1)
    # coarse 20 lies halfway between the two codes, so R C is 25 ns
    # and a period is 2 * (2 ns + 25 ns * 1)
    assert model.frequency(params(alpha), 128, 20) == pytest.approx(1 / 54e-9, rel=1e-9)
    # one coarse code beyond the upper code adds 0.5 ns of R C
    assert model.frequency(params(alpha), 128, 31) == pytest.approx(1 / 2 / (2e-9 + 30.5e-9), rel=1e-9)


def test_loop_delay_follows_the_coarse_code():
    alpha = list(UNIFORM)
    alpha[128] = math.exp(-1)
    slower = params(alpha, t_loop=(2e-9, 3e-9))
    assert model.t_loop(slower, 20) == pytest.approx(2.5e-9)
    assert model.frequency(slower, 128, 20) == pytest.approx(1 / 55e-9, rel=1e-9)
    assert model.frequency(slower, 128, 0) == pytest.approx(1 / 2 / (1.5e-9 + 15e-9), rel=1e-9)


def test_closest_coarse_code():
    alpha = list(UNIFORM)
    alpha[128] = math.exp(-1)
    # R C = 15 ns + 0.5 ns * code, so 16 MHz needs 29.25 ns: code 28.5, and 28 is
    # 0.25 ns short where 29 is 0.25 ns long, so the frequency picks the longer one
    assert model.closest_coarse(params(alpha), 128, 16e6) == 29


# CODE STEPS

@pytest.mark.parametrize("position", [0, 254])
def test_largest_step_found_at_either_end(position):
    alpha = list(UNIFORM)
    wide = 3 * (alpha[1] - alpha[0])
    if position == 0:
        alpha[0] = alpha[1] - wide
    else:
        alpha[255] = alpha[254] + wide
    low, high = alpha[position], alpha[position + 1]
    expected = (half(low) / half(high) - 1) * 1e6
    assert model.max_step_ppm(params(alpha), 20) == pytest.approx(expected, rel=1e-9)


def test_steps_of_a_falling_table_count_as_well():
    alpha = list(reversed(UNIFORM))
    alpha[100] = alpha[101] + 3 * (alpha[0] - alpha[1])
    # a step is taken relative to the lower code's frequency
    expected = (1 - half(alpha[100]) / half(alpha[101])) * 1e6
    assert model.max_step_ppm(params(alpha), 20) == pytest.approx(expected, rel=1e-9)


# PARAMETERS

def mapping(**changes):
    found = params().as_mapping()
    found.update(changes)
    return found


def test_parameters_round_trip():
    assert model.Parameters.from_mapping(mapping()) == params()


@pytest.mark.parametrize("name", model.FIELDS)
def test_missing_parameter_fails(name):
    found = mapping()
    del found[name]
    with pytest.raises(ModelError, match="missing"):
        model.Parameters.from_mapping(found)


def test_unknown_parameter_fails():
    with pytest.raises(ModelError, match="unknown"):
        model.Parameters.from_mapping(mapping(r_tap=20e3))


@pytest.mark.parametrize("changes", [
    {"alpha": UNIFORM[:255]},
    {"alpha": UNIFORM[:128] + [float("nan")] + UNIFORM[129:]},
    {"alpha": UNIFORM[:128] + ["0.35"] + UNIFORM[129:]},
    {"alpha": UNIFORM[:255] + [1.2]},
    {"alpha": 0.35},
    {"rc": (20e-9,)},
    {"rc": (20e-9, -30e-9)},
    {"rc": (20e-9, float("inf"))},
    {"coarse": (10, 10)},
    {"coarse": (10, 128)},
    {"coarse": (10, 20.5)},
    {"t_loop": None},
    {"t_loop": 2e-9},
    {"t_loop": (2e-9, -1e-9)},
    {"vc_tau": "fast"},
    {"vdd": 0},
])
def test_garbled_parameter_fails(changes):
    with pytest.raises(ModelError):
        model.Parameters.from_mapping(mapping(**changes))


@pytest.mark.parametrize("fine, coarse", [(256, 20), (-1, 20), (128, 128), (128, 2.0)])
def test_codes_out_of_range_fail(fine, coarse):
    with pytest.raises(ModelError):
        model.frequency(params(), fine, coarse)


# MODULATOR AND V_C POLE

def test_dithered_mean_of_a_half_step_word():
    # word 514 is code 128.5: the modulator repeats 128, 129, 129, 128
    period = {code: 2 * half(UNIFORM[code]) for code in (128, 129)}
    expected = 4 / (2 * period[128] + 2 * period[129])
    assert model.mean_frequency(params(), 514, 20) == pytest.approx(expected, rel=1e-12)
    assert model.mean_frequency(params(), 512, 20) == pytest.approx(model.frequency(params(), 128, 20),
                                                                    rel=1e-12)


def test_slow_pole_holds_the_first_code():
    slow = params(vc_tau=1e3)
    assert model.mean_frequency(slow, 514, 20) == pytest.approx(model.frequency(slow, 128, 20), rel=1e-9)


def test_pole_share_by_hand():
    pole = params(vc_tau=100e-9)
    assert model.settled_share(pole, 100e-9 * math.log(2)) == pytest.approx(0.5)
    assert model.settled_share(params(), 30e-9) == 1.0


def test_pole_moves_the_mean_towards_the_first_code():
    # with a share s per half period, V_C trails each step and the word's mean lies
    # between the settled mean and the first code's frequency
    settled = model.mean_frequency(params(), 514, 20)
    trailing = model.mean_frequency(params(vc_tau=100e-9), 514, 20)
    first = model.frequency(params(), 128, 20)
    assert first < trailing < settled


def test_dithered_resolution_is_a_quarter_step():
    step = model.max_step_ppm(params(), 20)
    assert model.dithered_ppm(params(), 20) == pytest.approx(step / 4, rel=0.15)


def test_spectrum_of_a_half_step_word():
    freq, density = model.spectrum(params(), 514, 20, count=1024)
    mean = 1 / np.mean(model.periods(params(), [514] * 1024, 20))
    assert freq[-1] == pytest.approx(mean / 2, rel=1e-3)
    # the sequence repeats every four periods, so its power sits at a quarter of the rate
    assert freq[np.argmax(density)] == pytest.approx(freq[-1] / 2, rel=1e-3)
    deviation = 1 / model.periods(params(), [514] * 1024, 20)
    deviation = deviation / deviation.mean() - 1
    assert np.sum(density) * (freq[1] - freq[0]) == pytest.approx(np.mean(deviation ** 2), rel=1e-6)


def test_spectrum_after_settling_holds_only_the_pattern():
    # from reset V_C settles through its pole, which spreads power below the pattern's lines
    freq, density = model.spectrum(params(), 514, 20, count=1024, settle=1024)
    lines = (np.isclose(freq, freq[-1] / 2, rtol=1e-3)) | (np.isclose(freq, freq[-1], rtol=1e-3))
    assert np.sum(density[~lines]) < 1e-6 * np.sum(density[lines])


# JITTER AND OFFSET

def test_jitter_by_hand():
    alpha = list(UNIFORM)
    alpha[128] = math.exp(-1)
    # slope at the trip 1.8 V / e / 25 ns = 26.5 mV/ns
    slope = 1.8 * math.exp(-1) / 25e-9
    expected = math.sqrt(2) * 100e-6 / slope
    assert model.jitter(params(alpha), 128, 20, 60.0, 80.0) == pytest.approx(expected, rel=1e-9)


def test_offset_spread_by_hand():
    alpha = list(UNIFORM)
    alpha[128] = math.exp(-1)
    shift = 1e-3 * 25e-9 / (1.8 * math.exp(-1))
    expected = math.sqrt(2) * shift / 54e-9
    assert model.offset_spread(params(alpha), 128, 20, 1e-3) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ModelError):
        model.offset_spread(params(alpha), 128, 20, -1e-3)
