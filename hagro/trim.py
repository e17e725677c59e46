import sys

from hagro import sim, waveform
from hagro.sim import SimulationError
from hagro.waveform import WaveformError

TARGET_HZ = 16e6
TRIM_VDD = 1.8
TRIM_TEMP = 27
MID_CODE = 128
GRID = [(-40, 1.62), (-40, 1.98), (27, 1.62), (27, 1.8), (27, 1.98), (125, 1.62), (125, 1.98)]
CONFIRM_RUNS = 4
# A neighbour predicted this much farther from the target than the best measured code is not
# run on the whole circuit. Predictions from the core were within 0.03% of the whole circuit.
PREDICTION_MARGIN = 0.0015
FINE_SPAN = 0.06  # expected fine range on either side, for the record length
# The fine range is narrowest hot and at the low supply. Those records start as the others do
# and run a microsecond first, because the period still moves by about 0.5% while V_C settles.
HOT = (125, 1.62)
HOT_SETTLE_NS = 1000


def grid_name(temp, vdd):
    """Figure name of one drift grid point, as grid_m40c_1v62_mhz."""
    return f"grid_{'m' if temp < 0 else ''}{abs(temp):g}c_{vdd:.2f}".replace(".", "v") + "_mhz"


def coarse_search(runner):
    """Core-only ramp search at 1.8 V and 27 C, fine code at mid scale.

    Returns the seed code, the core half periods measured on the way and V_C.
    """
    vref = sim.dac_output(runner, MID_CODE, TRIM_VDD, TRIM_TEMP)
    code, halves = sim.ramp_search(runner, vref, TRIM_VDD, TRIM_TEMP, 0.5 / TARGET_HZ)
    return code, halves, vref


def coarse_seed(runner):
    """Coarse code from the core-only ramp search."""
    code, _, _ = coarse_search(runner)
    return code


def predict(halves, code, offset):
    """Whole-circuit frequency at code, from its core half period and the whole circuit's
    offset from the core in half period."""
    return 0.5 / (halves[code] + offset)


def confirm(runner, seed, halves, vref):
    """Whole-circuit frequencies from the seed towards the target.

    The neighbours of the best code measured so far are predicted from their core half periods.
    One that is not clearly farther from the target than that code is run on the whole circuit
    next. Returns the code closest to the target and every frequency measured on the whole
    circuit.
    """
    def distance(freq):
        return abs(freq - TARGET_HZ)

    measured = {}
    code = seed
    while len(measured) < CONFIRM_RUNS:
        measured[code] = sim.whole_frequency(runner, MID_CODE, code, TRIM_VDD, TRIM_TEMP,
                                             0.5 / halves[code])
        best = min(measured, key=lambda each: distance(measured[each]))
        offset = 0.5 / measured[best] - halves[best]
        close = {}
        for neighbour in (best - 1, best + 1):
            if not 0 <= neighbour <= 127 or neighbour in measured:
                continue
            if neighbour not in halves:
                halves[neighbour] = sim.core_half_period(runner, neighbour, vref, TRIM_VDD, TRIM_TEMP)
            predicted = predict(halves, neighbour, offset)
            if distance(predicted) < distance(measured[best]) + PREDICTION_MARGIN * TARGET_HZ:
                close[neighbour] = predicted
        if not close:
            break
        code = min(close, key=lambda each: distance(close[each]))
    best = min(measured, key=lambda each: distance(measured[each]))
    return best, measured


def range_figures(prefix, low, mid, high):
    """Frequencies at fine codes 0, 128 and 255 in MHz, and the range on either side of the
    mid code in percent of it."""
    sim.figure(f"{prefix}_mid_mhz", mid / 1e6)
    sim.figure(f"{prefix}_low_mhz", low / 1e6)
    sim.figure(f"{prefix}_high_mhz", high / 1e6)
    sim.figure(f"{prefix}_down_pct", (mid - low) / mid * 100)
    sim.figure(f"{prefix}_up_pct", (high - mid) / mid * 100)


def main():
    try:
        runner = sim.Runner()
        seed, halves, vref = coarse_search(runner)
        coarse, confirmed = confirm(runner, seed, halves, vref)
        print(f"coarse code {coarse}, seeded at {seed} by the core ramp search; "
              + ", ".join(f"code {code}: {freq / 1e6:.4f} MHz" for code, freq in sorted(confirmed.items())))

        # drift at fixed codes and the fine range at the corner, one session for each supply
        vdd, temp = runner.vdd, runner.temp
        trimmed = confirmed[coarse]
        grid = {(TRIM_TEMP, TRIM_VDD): trimmed}
        wanted = {}
        for point in GRID + [(temp, vdd)]:
            if point not in grid:
                wanted[point + (MID_CODE,)] = trimmed
        wanted[(temp, vdd, 0)] = trimmed * (1 - FINE_SPAN)
        wanted[(temp, vdd, 255)] = trimmed * (1 + FINE_SPAN)
        fine = {}
        for supply in sorted({key[1] for key in wanted}):
            keys = [key for key in wanted if key[1] == supply]
            points = [(key[2], coarse, key[0], wanted[key]) for key in keys]
            for key, freq in zip(keys, sim.whole_frequencies(runner, supply, points)):
                if key[2] == MID_CODE:
                    grid[key[:2]] = freq
                else:
                    fine[key[2]] = freq
        drift = waveform.peak_to_peak_pct([grid[point] for point in GRID], trimmed)
        print("grid " + ", ".join(f"{point[0]} C {point[1]} V: {grid[point] / 1e6:.4f} MHz" for point in GRID))
        mid, low, high = grid[(temp, vdd)], fine[0], fine[255]

        # fine range at the hot end of the low supply, on settled records
        expected = {0: trimmed * (1 - FINE_SPAN), MID_CODE: trimmed, 255: trimmed * (1 + FINE_SPAN)}
        points = [(code, coarse, HOT[0], freq) for code, freq in expected.items()]
        hot = dict(zip(expected, sim.settled_frequencies(runner, HOT[1], points, HOT_SETTLE_NS)))
        print(f"{HOT[0]} C {HOT[1]} V after {HOT_SETTLE_NS} ns: " + ", ".join(
            f"code {code}: {freq / 1e6:.4f} MHz, period moved {change:+.0f} ppm"
            for code, (freq, change) in hot.items()))
        hot_low, hot_mid, hot_high = (hot[code][0] for code in (0, MID_CODE, 255))
        hot_settle = max(abs(change) for _, change in hot.values())
    except (SimulationError, WaveformError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    sim.figure("coarse_code", coarse)
    range_figures("fine", low, mid, high)
    sim.figure("drift_pkpk_pct", drift)
    for point in GRID:
        sim.figure(grid_name(*point), grid[point] / 1e6)
    range_figures("hot", hot_low, hot_mid, hot_high)
    sim.figure("hot_settle_ppm", hot_settle)
    return 0


if __name__ == "__main__":
    sys.exit(main())
