import math

import numpy as np

from hagro.waveform import WaveformError

LOWEST_HZ = 100e3


def _checked(freq, *columns):
    freq = np.asarray(freq, dtype=float)
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if freq.ndim != 1 or freq.size < 2:
        raise WaveformError("a spectrum needs at least two frequencies")
    if any(array.shape != freq.shape for array in arrays):
        raise WaveformError("frequency and values must be of equal length")
    if np.any(np.diff(freq) <= 0):
        raise WaveformError("frequencies must rise")
    if not all(np.all(np.isfinite(array)) for array in [freq] + arrays):
        raise WaveformError("non-finite value in a spectrum")
    return [freq] + arrays


def corner_frequency(freq, gain):
    """Frequency where |gain| squared first falls to half its value at the lowest frequency."""
    freq, gain = _checked(freq, np.abs(gain))
    if gain[0] <= 0:
        raise WaveformError("no gain at the lowest frequency")
    power = (gain / gain[0]) ** 2
    below = np.nonzero(power <= 0.5)[0]
    if len(below) == 0:
        raise WaveformError(f"the gain does not fall 3 dB below {freq[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise WaveformError("the gain is already 3 dB down at the lowest frequency")
    # interpolate on a log frequency axis between the two points around the crossing
    low, high = np.log(freq[index - 1]), np.log(freq[index])
    share = (power[index - 1] - 0.5) / (power[index - 1] - power[index])
    return float(np.exp(low + share * (high - low)))


def integrate(freq, density, low, high):
    """Integral of a power density (V^2/Hz) from low to high, by the trapezoid rule on the
    points between and linear interpolation at both ends."""
    freq, density = _checked(freq, density)
    if not freq[0] <= low < high <= freq[-1]:
        raise WaveformError(f"band {low:g} to {high:g} Hz lies outside the spectrum "
                            f"{freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(density < 0):
        raise WaveformError("negative noise density")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    values = np.interp(grid, freq, density)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2.0))


def stage_shares(freq, first_gain, second_gain, first_own, first_density, total_density,
                 first_factor, second_factor):
    """Noise of each comparator stage referred to the timing node, in uV rms.

    first_gain and second_gain run from the series source at the comparator input to the
    first and second stages' differential outputs, and first_own from the comparator's own
    inputs to the first stage's outputs, which sets that stage's bandwidth. The series source
    also moves the timing node through the input capacitance, which puts a dip of up to 3 dB
    in first_gain near the node's own corner. first_density is the input-referred power
    density seen at the first stage's output, and total_density the one seen at the second
    stage's output. The difference is the second stage's own noise, which is taken back to its
    input and divided by the first stage's gain at low frequency. input_uv holds everything up
    to the first stage (timing node, V_C and the first stage), first_stage_uv the first stage's
    white density over its bandwidth alone.
    """
    freq, first_gain, second_gain, first_own, first_density, total_density = _checked(
        freq, np.abs(first_gain), np.abs(second_gain), np.abs(first_own), first_density,
        total_density)
    if first_factor < 1 or second_factor < 1:
        raise ValueError("a bandwidth factor is never below 1")
    first_corner = corner_frequency(freq, first_own)
    second_corner = corner_frequency(freq, second_gain / first_gain)

    # a small negative difference is numerical; a large one is a broken deck
    own = total_density - first_density
    if np.any(own < -0.01 * total_density):
        raise WaveformError("the second stage's output shows less noise than its input")
    own = np.clip(own, 0.0, None)
    second_density = own * (first_gain / first_gain[0]) ** 2

    first = integrate(freq, first_density, LOWEST_HZ, first_factor * first_corner)
    second = integrate(freq, second_density, LOWEST_HZ, second_factor * second_corner)

    # the first stage's own share: its white density, read where the timing node has rolled off
    white = float(np.interp(first_corner, freq, first_density))
    return {"input_uv": math.sqrt(first) * 1e6,
            "first_stage_uv": math.sqrt(white * first_factor * first_corner) * 1e6,
            "second_stage_uv": math.sqrt(second) * 1e6,
            "first_bandwidth_mhz": first_corner * 1e-6,
            "second_bandwidth_mhz": second_corner * 1e-6,
            "first_gain": float(first_gain[0]), "second_gain": float(second_gain[0] / first_gain[0])}


def period_jitter(input_uv, second_uv, slope):
    """Period jitter in s rms from the two trips of a period and the ramp slope in V/s."""
    if slope <= 0:
        raise WaveformError(f"ramp slope {slope:g} V/s is not positive")
    trip = math.hypot(input_uv, second_uv) * 1e-6
    return math.sqrt(2.0) * trip / slope
