import sys

from hagro import noise, sim, trim, waveform
from hagro.sim import SimulationError
from hagro.waveform import WaveformError

# Bandwidth factors from the seeded transient-noise run of the core (design review, jitter
# calibration). They are never below 1.
FIRST_FACTOR = 1.49
SECOND_FACTOR = 1.0

FIRST_OUTPUT = ("xcmp.out1a", "xcmp.out1b")
SECOND_OUTPUT = ("xcmp.out2a", "xcmp.out2b")
NOISE_BAND = "dec 40 100k 10g"
TIMING_OHMS = 17.5e3  # the half-cell resistor at 27 C, the centre of the first trip sweep
SLOPE_WINDOW_V = 0.01
# The second stage's outputs swing 0.7 V apart when it is fully steered. At the trip they sit
# up to 85 mV apart, the output stage's systematic offset seen through its low gain.
LINEAR_WINDOW_V = 0.15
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
    Newton lands. Vseries, in series with the comparator's input, is the noise input."""
    return f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
{sim.pin_sources(trim.MID_CODE, coarse)}
Xbias vdd 0 pd vbp vbn hagro_bias
{ref}
Vseries x1 xin 0 ac 1
Xcmp vdd 0 xin vc trip1 vbp vbn hagro_comparator
Ctrip1 trip1 0 5f
Xhc vdd 0 pd x1 x2 latch1 latch2 clk hagro_halfcells
Vlatch1 latch1 0 0
Vlatch2 latch2 0 {vdd:g}
Xtrim vdd 0 x1 {sim.TRIMS} hagro_trim
Cw_x1 x1 0 12f
Cw_vc vc 0 20f
Cclk clk 0 50f
Ix vdd x1 dc {current:.9e}"""


def trip_deck(coarse, vref, vdd):
    """The trip point, with V_C from a source at the DAC's own DC output: the comparator's
    input draws no DC current, so the point is the same as with the DAC, and the sweeps run
    without the DAC's 600 devices."""
    guess = vref / TIMING_OHMS
    circuit = comparator_at_x1(coarse, vdd, f"Vref vc 0 {vref:.9f}", guess)
    return f"""{circuit}
.control
{trip_sweeps(guess, vdd)}.endc"""


def differential(nodes):
    return f"v({nodes[0]},{nodes[1]})"


DAC_REF = f"Xdac vdd 0 pd {sim.CODES} vc hagro_dac"


def noise_deck(coarse, current, vdd, ref=DAC_REF):
    """Comparator 1 held at its trip point by the current found without the DAC, REF from the
    DAC at mid code. The gains and input-referred densities to both stages' outputs are
    written as tables."""
    circuit = comparator_at_x1(coarse, vdd, ref, current)
    first, second = FIRST_OUTPUT, SECOND_OUTPUT
    return f"""{circuit}
.control
op
let second_offset = v({second[0]}) - v({second[1]})
print second_offset
set wr_singlescale
set wr_vecnames

* gains from the series source
ac {NOISE_BAND}
let first_gain = abs(v({first[0]}) - v({first[1]}))
let second_gain = abs(v({second[0]}) - v({second[1]}))
let first_own = first_gain / abs(v(xin) - v(vc))
wrdata STEM_gain.txt first_gain second_gain first_own

* densities referred to the series source
noise {differential(first)} vseries {NOISE_BAND}
setplot noise1
let first_density = inoise_spectrum^2
wrdata STEM_first.txt first_density
noise {differential(second)} vseries {NOISE_BAND}
setplot noise3
let total_density = inoise_spectrum^2
wrdata STEM_total.txt total_density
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


def spectra(runner, stem):
    """Frequency, the gains and both densities from the tables of one noise run."""
    folder = runner.folder
    gain = waveform.read_table(folder / f"{stem}_gain.txt", ["first_gain", "second_gain", "first_own"],
                               "frequency")
    first = waveform.read_table(folder / f"{stem}_first.txt", ["first_density"], "frequency")
    total = waveform.read_table(folder / f"{stem}_total.txt", ["total_density"], "frequency")
    freq = gain["frequency"]
    for table in (first, total):
        if table["frequency"].shape != freq.shape or (table["frequency"] != freq).any():
            raise WaveformError(f"{stem}: the ac and noise tables have different frequencies")
    return (freq, gain["first_gain"], gain["second_gain"], gain["first_own"], first["first_density"],
            total["total_density"])


def shares(runner, stem):
    """Both stages' noise from the tables of one noise run."""
    return noise.stage_shares(*spectra(runner, stem), FIRST_FACTOR, SECOND_FACTOR)


def main():
    try:
        runner = sim.Runner()
        coarse = trim.coarse_seed(runner)
        vdd, temp = runner.vdd, runner.temp
        vref = sim.dac_output(runner, trim.MID_CODE, vdd, temp)
        ramp = slope(runner, coarse, vref, vdd, temp)

        _, log = runner.run("trip", trip_deck(coarse, vref, vdd), vdd, temp)
        current = sim.value(log, "trip_current")
        stem, log = runner.run("noise", noise_deck(coarse, current, vdd), vdd, temp)
        offset = sim.value(log, "second_offset")
        if abs(offset) > LINEAR_WINDOW_V:
            raise SimulationError(f"the second stage sits {offset * 1e3:.1f} mV off balance with "
                                  f"the DAC, outside its linear range")
        stages = shares(runner, stem)
        period = noise.period_jitter(stages["input_uv"], stages["second_stage_uv"], ramp)
    except (SimulationError, WaveformError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    print(f"coarse code {coarse}; an estimate from .noise and the ramp slope, "
          f"not a transient noise simulation")
    sim.figure("coarse_code", coarse)
    sim.figure("slope_mv_per_ns", ramp * 1e-6)
    for name, number in stages.items():
        sim.figure(name, number)
    sim.figure("period_estimate_ps", period * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
