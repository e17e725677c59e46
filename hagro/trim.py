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


def coarse_seed(runner):
    """Coarse code from the core-only ramp search at 1.8 V and 27 C, fine code at mid scale."""
    vref = sim.dac_output(runner, MID_CODE, TRIM_VDD, TRIM_TEMP)
    code, _ = sim.ramp_search(runner, vref, TRIM_VDD, TRIM_TEMP, 0.5 / TARGET_HZ)
    return code


def confirm(runner, seed):
    """Whole-circuit frequencies around the seed, walking towards the target.

    Returns the code closest to the target and every frequency measured on the way.
    """
    measured = {seed: sim.whole_frequency(runner, MID_CODE, seed, TRIM_VDD, TRIM_TEMP)}
    direction = 1 if measured[seed] > TARGET_HZ else -1
    code = seed
    while len(measured) < CONFIRM_RUNS and 0 <= code + direction <= 127:
        code += direction
        measured[code] = sim.whole_frequency(runner, MID_CODE, code, TRIM_VDD, TRIM_TEMP)
        if (measured[code] > TARGET_HZ) != (direction > 0):
            break
    best = min(measured, key=lambda each: abs(measured[each] - TARGET_HZ))
    return best, measured


def main():
    try:
        runner = sim.Runner()
        seed = coarse_seed(runner)
        coarse, confirmed = confirm(runner, seed)
        print(f"coarse code {coarse}, seeded at {seed} by the core ramp search; "
              + ", ".join(f"code {code}: {freq / 1e6:.4f} MHz" for code, freq in sorted(confirmed.items())))

        # fine range at the corner
        vdd, temp = runner.vdd, runner.temp
        grid = {(TRIM_TEMP, TRIM_VDD): confirmed[coarse]}
        low = sim.whole_frequency(runner, 0, coarse, vdd, temp)
        high = sim.whole_frequency(runner, 255, coarse, vdd, temp)
        if (temp, vdd) not in grid:
            grid[(temp, vdd)] = sim.whole_frequency(runner, MID_CODE, coarse, vdd, temp)
        mid = grid[(temp, vdd)]

        # drift at fixed codes
        for point in GRID:
            if point not in grid:
                grid[point] = sim.whole_frequency(runner, MID_CODE, coarse, point[1], point[0])
        drift = waveform.peak_to_peak_pct([grid[point] for point in GRID], grid[(TRIM_TEMP, TRIM_VDD)])
        print("grid " + ", ".join(f"{point[0]} C {point[1]} V: {grid[point] / 1e6:.4f} MHz" for point in GRID))
    except (SimulationError, WaveformError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    sim.figure("coarse_code", coarse)
    sim.figure("fine_mid_mhz", mid / 1e6)
    sim.figure("fine_low_mhz", low / 1e6)
    sim.figure("fine_high_mhz", high / 1e6)
    sim.figure("fine_down_pct", (mid - low) / mid * 100)
    sim.figure("fine_up_pct", (high - mid) / mid * 100)
    sim.figure("drift_pkpk_pct", drift)
    return 0


if __name__ == "__main__":
    sys.exit(main())
