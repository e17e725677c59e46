FINE_BITS = 10
FINE_LOW = 4  # lowest word passed on; the code then stays at 0 or above
FINE_HIGH = 1015  # highest word passed on; the code then stays at 255 or below
RESET_CODE = 128


def limit(word):
    """The fine word as the modulator takes it."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << FINE_BITS:
        raise ValueError(f"fine word {word!r} is not a {FINE_BITS}-bit integer")
    return min(max(word, FINE_LOW), FINE_HIGH)


def codes(words):
    """CODE after each CLK edge, from reset, for one fine word per edge.

    The error feedback has the noise transfer (1 - z^-1)^2. The quantiser drops the two
    fractional bits, and its error, 0 to 3 quarter steps, is taken before the clamp.
    """
    first = second = 0
    out = []
    for word in words:
        level = limit(word) + 2 * first - second
        code = level >> 2
        first, second = level & 3, first
        out.append(min(max(code, 0), 255))
    return out
