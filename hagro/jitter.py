import math
import sys

from hagro import sim, trim, waveform
from hagro.sim import SimulationError
from hagro.waveform import WaveformError

# The comparator's decision node, which drives its output buffer. At the DC trip point it sits
# at the buffer's threshold, so every stage ahead of the buffer is in its linear range there.
DECISION = "xcmp.detect"
NOISE_BAND = "dec 20 100k 10g"
SLOPE_WINDOW_V = 0.01
TRIP_WINDOW = 0.1
TRIP_SWEEPS = 5


def trip_sweeps(guess, vdd):
    """DC sweeps of the injected current, the first across +-50% of the guess (R moves about
    +-20% over the corners), each later one 20 steps across two steps of the one before, down to
    about 1 uV on the timing node, ending with the current at OUT's mid-supply crossing."""
    lines = [f"dc ix {0.5 * guess:.6e} {1.5 * guess:.6e} {0.02 * guess:.6e}",
             f"meas dc trip0 when v(trip1)={vdd / 2:g} cross=1"]
    step = 0.02 * guess
    for number in range(1, TRIP_SWEEPS):
        span, step = step, step / 10
        lines += [f"let low{number} = trip{number - 1} - {span:.6e}",
                  f"let high{number} = trip{number - 1} + {span:.6e}",
                  f"dc ix $&low{number} $&high{number} {step:.6e}",
                  f"meas dc trip{number} when v(trip1)={vdd / 2:g} cross=1"]
    lines += [f"let trip_current = trip{TRIP_SWEEPS - 1}", "print trip_current"]
    return "* trip point\n" + "\n".join(lines) + "\n"


def comparator_at_x1(coarse, vdd, ref, current):
    """Comparator 1 with cell 1 discharging and a current into its timing node. The latch's
    TRIP2 input is held high, which sets it for cell 1 to discharge without relying on where
    Newton lands."""
    return f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
{sim.pin_sources(trim.MID_CODE, coarse)}
Xbias vdd 0 pd vbp vbn hagro_bias
{ref}
Xcmp vdd 0 x1 vc trip1 vbp vbn hagro_comparator
Ctrip1 trip1 0 5f
Xhc vdd 0 pd x1 x2 latch1 latch2 clk hagro_halfcells
Vlatch1 latch1 0 0
Vlatch2 latch2 0 {vdd:g}
Xtrim vdd 0 x1 {sim.TRIMS} hagro_trim
Cw_x1 x1 0 12f
Cw_vc vc 0 20f
Cclk clk 0 50f
Ix vdd x1 dc {current:.9e} ac 1"""


def trip_deck(coarse, vref, vdd):
    """The trip point, with V_C from a source at the DAC's own DC output: the comparator's
    input draws no DC current, so the point is the same as with the DAC, and the sweeps run
    without the DAC's 600 devices."""
    guess = vref / 22e3
    circuit = comparator_at_x1(coarse, vdd, f"Vref vc 0 {vref:.9f}", guess)
    return f"""{circuit}
.control
{trip_sweeps(guess, vdd)}.endc"""


def noise_deck(coarse, current, vdd):
    """Comparator 1 held at its trip point by the current found without the DAC, REF from the
    DAC at mid code."""
    circuit = comparator_at_x1(coarse, vdd, f"Xdac vdd 0 pd {sim.CODES} vc hagro_dac", current)
    return f"""{circuit}
.control
* gain from the timing node to the decision node
ac lin 1 1k 1k
let gain = abs(v({DECISION}))/abs(v(x1))
print gain
op
let decision_at_trip = v({DECISION})
print decision_at_trip

* integrated noise at the decision node, then on V_C
* each noise run leaves its integrated plot current
noise v({DECISION}) ix {NOISE_BAND}
print onoise_total
noise v(vc) ix {NOISE_BAND}
let vc_noise = onoise_total
print vc_noise
.endc"""


def slope(runner, coarse, vref, vdd, temp):
    """Ramp slope of cell 1 where it crosses V_C, in V/s."""
    stem, _ = runner.run("ramp", sim.core_deck(coarse, vref, 120, "x1 trip2"), vdd, temp)
    table = runner.table(stem, ["v(x1)"])
    upper = waveform.crossings(table["time"], table["v(x1)"], vref + SLOPE_WINDOW_V, "fall")
    lower = waveform.crossings(table["time"], table["v(x1)"], vref - SLOPE_WINDOW_V, "fall")
    if len(upper) < 1 or len(lower) < 1 or lower[0] <= upper[0]:
        raise WaveformError(f"{stem}: the ramp does not pass through V_C")
    return 2 * SLOPE_WINDOW_V / float(lower[0] - upper[0])


def main():
    try:
        runner = sim.Runner()
        coarse = trim.coarse_seed(runner)
        vdd, temp = runner.vdd, runner.temp
        vref = sim.dac_output(runner, trim.MID_CODE, vdd, temp)
        ramp = slope(runner, coarse, vref, vdd, temp)

        _, log = runner.run("trip", trip_deck(coarse, vref, vdd), vdd, temp)
        current = sim.value(log, "trip_current")
        _, log = runner.run("noise", noise_deck(coarse, current, vdd), vdd, temp)
        decision = sim.value(log, "decision_at_trip")
        if not TRIP_WINDOW * vdd < decision < (1 - TRIP_WINDOW) * vdd:
            raise SimulationError(f"the decision node sits at {decision:.3f} V at the trip, "
                                  f"outside its linear range")
        gain = sim.value(log, "gain")
        if not gain > 1:
            raise SimulationError(f"gain from the timing node to the decision node is {gain:g}")
        trip_noise = sim.value(log, "onoise_total") / gain
        vc_noise = sim.value(log, "vc_noise")
    except (SimulationError, WaveformError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    # V_C moves both trips of a period together, so its share adds once more
    period = math.sqrt(2 * trip_noise**2 + 2 * vc_noise**2) / ramp
    print(f"coarse code {coarse}; this is an estimate from .noise and the ramp slope, "
          f"not a transient noise simulation")
    sim.figure("coarse_code", coarse)
    sim.figure("slope_mv_per_ns", ramp * 1e-6)
    sim.figure("trip_noise_uv", trip_noise * 1e6)
    sim.figure("vc_noise_uv", vc_noise * 1e6)
    sim.figure("period_estimate_ps", period * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
