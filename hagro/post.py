import os
import sys
from pathlib import Path

import numpy as np

from hagro import waveform
from hagro.sim import figure
from hagro.waveform import WaveformError

# Thresholds as fractions of the supply
CLK_LEVEL = 0.5
TRIP_LEVEL = 0.5


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise WaveformError("SIGNOFF_VDD is not set")
    return float(value)


# OSC

CODE_BITS = [f"v(c{bit})" for bit in range(8)]
CODE_DELAY_S = 5e-9  # CODE settles this long after the CLK edge that changes it


def osc(folder, vdd):
    table = waveform.read_table(folder / "osc.txt", ["v(clk)", "i(vdd)"] + CODE_BITS)
    edges = waveform.crossings(table["time"], table["v(clk)"], CLK_LEVEL * vdd, "rise")
    period = waveform.periods(table["time"], table["v(clk)"], CLK_LEVEL * vdd, skip=2, minimum=3)

    # average over the same whole periods
    used = edges[2:2 + len(period) + 1]
    current = -waveform.mean_over(table["time"], table["i(vdd)"], used[0], used[-1])

    # the modulator must have moved CODE within the measured periods
    codes = [waveform.code_at(table["time"], [table[bit] for bit in CODE_BITS], vdd,
                              edge + CODE_DELAY_S) for edge in used[:-1]]
    if len(set(codes)) < 2:
        raise WaveformError(f"CODE held at {codes[0]} over the measured periods: the modulator did not act")
    print("codes in the measured periods: " + " ".join(str(code) for code in codes))
    figure("freq_mhz", 1e-6 / float(np.mean(period)))
    figure("run_current_ua", current * 1e6)
    figure("mean_code", float(np.mean(codes)))


# WAKEUP

RELEASE_S = 100e-9
SETTLED_FROM_S = 2e-6
SETTLED_PERIODS = 4


def wakeup(folder, vdd):
    table = waveform.read_table(folder / "wakeup.txt", ["v(clk)"])
    starts, period = waveform.period_starts(table["time"], table["v(clk)"], CLK_LEVEL * vdd,
                                            start=RELEASE_S)
    judged = period[starts >= RELEASE_S + SETTLED_FROM_S]
    if len(judged) < SETTLED_PERIODS + 4:
        raise WaveformError(f"{len(judged)} periods after {SETTLED_FROM_S * 1e6:g} us, "
                            f"at least {SETTLED_PERIODS + 4} needed")
    settled = float(np.mean(period[-SETTLED_PERIODS:]))
    error, _ = waveform.worst_deviation_pct(judged, settled)
    figure("period_error_pct", error)


# COARSE

SLOTS = 128


def coarse(folder, vdd):
    table = waveform.read_table(folder / "coarse.txt", ["v(trip1)", "v(trip2)"])
    start = waveform.crossings(table["time"], table["v(trip2)"], TRIP_LEVEL * vdd, "rise")
    stop = waveform.crossings(table["time"], table["v(trip1)"], TRIP_LEVEL * vdd, "rise")
    if len(start) != SLOTS:
        raise WaveformError(f"{len(start)} discharges started, {SLOTS} expected")

    # pair each start with the first trip after it, before the next start
    bounds = np.append(start[1:], np.inf)
    half = []
    for begin, end in zip(start, bounds):
        trips = stop[(stop > begin) & (stop < end)]
        if len(trips) != 1:
            raise WaveformError(f"{len(trips)} trips after the discharge started at {begin * 1e9:.1f} ns")
        half.append(trips[0] - begin)
    step, _ = waveform.largest_step_pct(half)
    figure("step_max_pct", step)


# STARTUP

BIAS_RELEASE_S = 100e-9
RAMP_END_S = 10e-3
WHOLE_RAMP_END_S = 1e-6
SETTLE_BAND = 0.01


def settling_time(time, value, final, after):
    """Time from after until value last lies outside the band around final."""
    outside = np.abs(value - final) > SETTLE_BAND * abs(final)
    index = np.nonzero(outside & (time >= after))[0]
    if len(index) == 0:
        return 0.0
    last = index[-1]
    if last == len(time) - 1:
        raise WaveformError("the current is still outside the band at the end of the record")
    return float(time[last + 1] - after)


def startup(folder, vdd):
    release = waveform.read_table(folder / "release.txt", ["i(vbias_a)"])
    ramp = waveform.read_table(folder / "ramp.txt", ["i(vbias_b)"])
    whole = waveform.read_table(folder / "whole.txt", ["v(clk)"])

    final = float(release["i(vbias_a)"][-1])
    if final <= 0:
        raise WaveformError(f"bias current after release is {final:g} A, not positive")
    settle_release = settling_time(release["time"], release["i(vbias_a)"], final, BIAS_RELEASE_S)

    ramp_final = float(ramp["i(vbias_b)"][-1])
    if abs(ramp_final - final) > SETTLE_BAND * final:
        raise WaveformError(f"after the slow ramp the bias current is {ramp_final:g} A, "
                            f"against {final:g} A after release")
    settle_ramp = settling_time(ramp["time"], ramp["i(vbias_b)"], final, RAMP_END_S)

    # the whole circuit must run after its own ramp
    period = waveform.periods(whole["time"], whole["v(clk)"], CLK_LEVEL * vdd, skip=2, minimum=5,
                              start=WHOLE_RAMP_END_S)
    if not 5e6 < 1.0 / float(np.mean(period)) < 50e6:
        raise WaveformError(f"CLK runs at {1e-6 / float(np.mean(period)):.3g} MHz after the ramp")

    figure("bias_ns", max(settle_release, settle_ramp) * 1e9)


BENCHES = {"osc": osc, "wakeup": wakeup, "coarse": coarse, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m hagro.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_dir(), supply())
    except WaveformError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
