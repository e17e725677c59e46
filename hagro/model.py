import math
from dataclasses import dataclass

import numpy as np

from hagro import dsm, noise, waveform

FINE_CODES = 256
COARSE_CODES = 128
AVERAGED_PERIODS = 256
FIELDS = ("vdd", "temp", "alpha", "coarse", "rc", "t_loop", "vc_tau")


class ModelError(Exception):
    """Model parameters that are missing, garbled or out of their range."""


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


@dataclass(frozen=True)
class Parameters:
    """The model at one supply and temperature.

    alpha holds V_C / VDD for every fine code. rc and t_loop hold the means of the two cells
    at the two coarse codes in coarse, and both are linear in the code between and beyond
    them. vc_tau is the time constant of V_C's pole (tap resistance and decap). Times are in
    seconds.

    rc and t_loop are the slope and intercept of the half period against ln(1 / alpha), so
    a comparator delay that moves with V_C goes into both. t_loop also moves with the coarse
    code, because that delay depends on the ramp's slope at the trip. Over the bank it moved
    by +0.5 ns at slow_cold and -1.0 ns at fast_hot, so one t_loop for every code would put
    up to 1% into the period.
    """
    vdd: float
    temp: float
    alpha: tuple
    coarse: tuple
    rc: tuple
    t_loop: tuple
    vc_tau: float

    def __post_init__(self):
        set_ = object.__setattr__
        set_(self, "vdd", _number("vdd", self.vdd))
        set_(self, "temp", _number("temp", self.temp))
        if self.vdd <= 0:
            raise ModelError(f"vdd {self.vdd:g} V is not positive")

        try:
            alpha = tuple(_number(f"alpha[{code}]", each) for code, each in enumerate(self.alpha))
        except TypeError:
            raise ModelError("alpha is not a table") from None
        if len(alpha) != FINE_CODES:
            raise ModelError(f"alpha holds {len(alpha)} codes, not {FINE_CODES}")
        if not all(0 < each < 1 for each in alpha):
            raise ModelError("alpha lies outside 0 to 1")
        set_(self, "alpha", alpha)

        pairs = []
        for name in ("coarse", "rc", "t_loop"):
            try:
                pair = tuple(_number(name, each) for each in getattr(self, name))
            except TypeError:
                raise ModelError(f"{name} is not a pair") from None
            if len(pair) != 2:
                raise ModelError(f"{name} holds {len(pair)} values, not 2")
            pairs.append(pair)
        coarse, rc, t_loop = pairs
        if not all(each.is_integer() and 0 <= each < COARSE_CODES for each in coarse):
            raise ModelError(f"coarse codes {coarse} are not codes of the bank")
        if coarse[0] == coarse[1]:
            raise ModelError("R C needs two different coarse codes")
        if not all(each > 0 for each in rc):
            raise ModelError("R C is not positive")
        set_(self, "coarse", tuple(int(each) for each in coarse))
        if not all(each >= 0 for each in t_loop):
            raise ModelError("t_loop is negative")
        set_(self, "rc", rc)
        set_(self, "t_loop", t_loop)

        set_(self, "vc_tau", _number("vc_tau", self.vc_tau))
        if self.vc_tau < 0:
            raise ModelError("vc_tau is negative")

    @classmethod
    def from_mapping(cls, mapping):
        """Parameters from a mapping such as a parsed JSON file, with every field present."""
        missing = [name for name in FIELDS if name not in mapping]
        unknown = [name for name in mapping if name not in FIELDS]
        if missing or unknown:
            raise ModelError(f"parameters missing: {missing}, unknown: {unknown}")
        return cls(**{name: mapping[name] for name in FIELDS})

    def as_mapping(self):
        return {name: getattr(self, name) for name in FIELDS}


def _fine(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < FINE_CODES:
        raise ModelError(f"fine code {code!r} is not a code of the DAC")
    return int(code)


def _coarse(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < COARSE_CODES:
        raise ModelError(f"coarse code {code!r} is not a code of the bank")
    return int(code)


# HALF PERIOD

def _linear(params, pair, coarse):
    (low, high), (at_low, at_high) = params.coarse, pair
    return at_low + (at_high - at_low) * (_coarse(coarse) - low) / (high - low)


def rc(params, coarse):
    """Mean R C of the two cells at a coarse code."""
    return _linear(params, params.rc, coarse)


def t_loop(params, coarse):
    """Mean loop delay of the two cells at a coarse code."""
    return _linear(params, params.t_loop, coarse)


def half_period(params, alpha, coarse):
    """t_loop + R C ln(1 / alpha), for one cell."""
    if not 0 < alpha < 1:
        raise ModelError(f"alpha {alpha:g} lies outside 0 to 1")
    return t_loop(params, coarse) + rc(params, coarse) * math.log(1 / alpha)


def frequency(params, fine, coarse):
    """Frequency in Hz at a fixed fine code, with V_C settled."""
    return 1 / (2 * half_period(params, params.alpha[_fine(fine)], coarse))


def closest_coarse(params, fine, target_hz):
    """Coarse code whose frequency at the fine code is closest to target_hz."""
    return min(range(COARSE_CODES), key=lambda code: abs(frequency(params, fine, code) - target_hz))


def max_step_ppm(params, coarse):
    """Largest frequency step between adjacent fine codes, in ppm."""
    step, _ = waveform.largest_step_pct([frequency(params, code, coarse) for code in range(FINE_CODES)])
    return step * 1e4


# V_C POLE AND MODULATOR

def settled_share(params, half):
    """Share of a code step that V_C reaches within one half period, first order."""
    if params.vc_tau == 0:
        return 1.0
    return 1 - math.exp(-half / params.vc_tau)


def periods(params, words, coarse):
    """Period by period, in s, for one fine word per CLK edge through the modulator.

    CODE changes at the start of cell 1's ramp. V_C starts settled at the first code and moves
    towards each new tap by settled_share in every half period, and each cell trips at the V_C
    of the end of its own half period.
    """
    codes = dsm.codes(list(words))
    if not codes:
        raise ModelError("no fine words")
    loop, slope_rc = t_loop(params, coarse), rc(params, coarse)
    level = params.alpha[codes[0]]
    out = np.empty(len(codes))
    for index, code in enumerate(codes):
        tap = params.alpha[code]
        share = settled_share(params, loop + slope_rc * math.log(1 / tap))
        period = 0.0
        for _ in range(2):
            level += (tap - level) * share
            period += loop + slope_rc * math.log(1 / level)
        out[index] = period
    return out


def mean_frequency(params, word, coarse, count=AVERAGED_PERIODS):
    """Mean frequency in Hz over count periods from reset, at a constant fine word."""
    return count / float(np.sum(periods(params, [word] * count, coarse)))


def dithered_ppm(params, coarse, count=AVERAGED_PERIODS):
    """Largest step of the mean frequency between adjacent fine words in the modulator's range,
    in ppm."""
    words = range(dsm.FINE_LOW, dsm.FINE_HIGH + 1)
    step, _ = waveform.largest_step_pct([mean_frequency(params, word, coarse, count) for word in words])
    return step * 1e4


def spectrum(params, word, coarse, count=4096, settle=0):
    """One-sided density, in 1/Hz, of the fractional frequency taken period by period at a
    constant fine word, by a plain FFT over count periods after the first settle. The sample
    rate is the mean frequency."""
    freq = 1 / periods(params, [word] * (settle + count), coarse)[settle:]
    mean = float(np.mean(freq))
    deviation = freq / mean - 1
    density = np.abs(np.fft.rfft(deviation)) ** 2 / (count * mean)
    density[1:(count + 1) // 2] *= 2
    return np.fft.rfftfreq(count, 1 / mean), density


# NOISE AND MISMATCH

def slope(params, fine, coarse):
    """Ramp slope at the trip, V_C / R C, in V/s."""
    return params.alpha[_fine(fine)] * params.vdd / rc(params, coarse)


def jitter(params, fine, coarse, input_uv, second_uv):
    """Period jitter in s rms, from both comparator stages' noise at one trip as the jitter
    bench finds it, in uV rms referred to the timing node."""
    return noise.period_jitter(input_uv, second_uv, slope(params, fine, coarse))


def offset_spread(params, fine, coarse, offset_sigma):
    """sigma_f / f from a comparator offset sigma in V.

    An offset moves the trip of its cell by offset / slope, and the two comparators' offsets
    are independent.
    """
    offset_sigma = _number("offset_sigma", offset_sigma)
    if offset_sigma < 0:
        raise ModelError("an offset sigma is not negative")
    shift = offset_sigma / slope(params, fine, coarse)
    return math.sqrt(2) * shift * frequency(params, fine, coarse)
