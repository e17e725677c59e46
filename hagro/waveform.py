from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform that cannot give the figure asked of it."""


# TABLE READING

def read_table(path, names, scale="time"):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Lines starting with # are skipped. Returns a dict of arrays keyed by the requested names
    plus the scale ("time", or "frequency" for an ac or noise table).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise WaveformError(f"{path}: first line is not a vector-name header starting with '{scale}'")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: vectors {', '.join(missing)} not in header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    # ngspice prints time to 11 digits, and its steps at a source's breakpoint can be closer
    # than that, so two rows may show the same time. Time that runs backwards is an error.
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")

    table = {scale: time}
    for name in names:
        table[name] = data[:, header.index(name)]
    return table


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated.

    A rising crossing goes from below level to at or above it; a falling one the reverse.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise WaveformError("time and value must be one-dimensional and of equal length")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level, skip=2, minimum=3, start=None):
    """Rising-edge to rising-edge periods after dropping the first skip periods.

    Edges before start (if given) are ignored first. At least minimum periods must remain.
    """
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    found = len(edges) - 1
    if found - skip < minimum:
        raise WaveformError(
            f"{max(found, 0)} periods found, {skip} dropped, fewer than the {minimum} required")
    return np.diff(edges)[skip:]


def period_starts(time, value, level, start=None):
    """Rising edges and the periods that begin at each of them."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if len(edges) < 2:
        raise WaveformError(f"{len(edges)} rising edges found, a period needs two")
    return edges[:-1], np.diff(edges)


def frequency(time, value, level, skip=2, minimum=3):
    """Mean frequency over whole periods, after dropping the first skip."""
    return 1.0 / float(np.mean(periods(time, value, level, skip, minimum)))


def mean_over(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the record "
                            f"{time[0]:g} to {time[-1]:g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2.0) / (stop - start))


def code_at(time, bits, vdd, when):
    """The binary word on bits (least significant first) at time when.

    Every bit must lie within 10% of a rail there.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    code = 0
    for weight, bit in enumerate(bits):
        level = float(np.interp(when, time, np.asarray(bit, dtype=float))) / vdd
        if 0.1 < level < 0.9:
            raise WaveformError(f"bit {weight} at {level * vdd:.3f} V at {when:g} s, between the rails")
        code += int(level >= 0.5) << weight
    return code


# WORST CASES

def worst_deviation_pct(values, reference):
    """Largest absolute deviation from reference, in percent of reference, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to judge")
    if reference == 0:
        raise WaveformError("reference is zero")
    deviation = np.abs(values - reference) / abs(reference) * 100.0
    index = int(np.argmax(deviation))
    return float(deviation[index]), index


def largest_step_pct(values):
    """Largest absolute step between neighbours, in percent of the lower-index value, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise WaveformError("a step needs at least two values")
    if np.any(values == 0):
        raise WaveformError("a zero value has no relative step")
    steps = np.abs(np.diff(values)) / np.abs(values[:-1]) * 100.0
    index = int(np.argmax(steps))
    return float(steps[index]), index


def peak_to_peak_pct(values, reference):
    """Peak-to-peak spread of values in percent of reference."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise WaveformError("a spread needs at least two values")
    if reference == 0:
        raise WaveformError("reference is zero")
    return float((values.max() - values.min()) / abs(reference) * 100.0)
