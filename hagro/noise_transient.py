import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hagro import jitter, kit, noise, sim, trim, waveform
from hagro.sim import SimulationError
from hagro.waveform import WaveformError

BOLTZMANN = 1.380649e-23
FOLDER = Path("build/jitter_transient")

STEP_S = 50e-12
DELAY_S = 1e-9
STOP_S = 3.6e-6
SKIPPED_PERIODS = 2
MINIMUM_PERIODS = 48
SEED = 7
VC_SOURCE_OHMS = 1e3
WORKERS = int(os.environ.get("JITTER_WORKERS", "2"))

# Each run injects some of the sources: first stage, second stage, timing resistors
RUNS = {"floor": (0, 0, 0), "first": (1, 0, 0), "second": (0, 1, 0), "resistor": (0, 0, 1),
        "all": (1, 1, 1)}


# NOISE SOURCES

def noisy_comparator():
    """The comparator with a source in series with the second pair's gate on the OUT1B side,
    behind the first stage's pole."""
    text = (Path("spice") / "hagro_comparator.spice").read_text()
    text, found = re.subn(r"^\.subckt hagro_comparator (.*)$",
                          r".subckt hagro_comparator_noisy \1 sigma=0", text, flags=re.M)
    text, gates = re.subn(r"^(XM2B \S+) OUT1B ", r"\1 OUT1B_NOISY ", text, flags=re.M)
    if found != 1 or gates != 1:
        raise SimulationError("the comparator's second pair was not found for the noise source")
    text = text.replace(".ends hagro_comparator",
                        f"VNOISE OUT1B_NOISY OUT1B dc 0 trrandom(2 {STEP_S:g} {DELAY_S:g} {{sigma}} 0)\n"
                        ".ends hagro_comparator_noisy")
    return text


def sigma(density):
    """Standard deviation of a Gaussian trrandom whose one-sided density is density (per Hz)."""
    return math.sqrt(density / (2 * STEP_S))


def transient_deck(coarse, vref, sources, densities, resistor, temp):
    first, second, timing = sources
    first_sigma = sigma(densities["first"]) * first
    second_sigma = sigma(densities["second"]) * second
    # ngspice draws nothing from a trrandom current source, so a VCCS carries the resistor noise
    current_sigma = sigma(4 * BOLTZMANN * (temp + 273.15) / resistor) * timing
    return f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
{sim.pin_sources(trim.MID_CODE, coarse)}
Vref vc_source 0 {vref:.9f}
Rref vc_source vc {VC_SOURCE_OHMS:g} noisy=0
XCvc vc 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 m=4
Xbias vdd 0 pd vbp vbn hagro_bias
Vn1 x1 in1 dc 0 trrandom(2 {STEP_S:g} {DELAY_S:g} {first_sigma:.6e} 0)
Vn2 x2 in2 dc 0 trrandom(2 {STEP_S:g} {DELAY_S:g} {first_sigma:.6e} 0)
Xcmp1 vdd 0 in1 vc trip1 vbp vbn hagro_comparator_noisy sigma={second_sigma:.6e}
Xcmp2 vdd 0 in2 vc trip2 vbp vbn hagro_comparator_noisy sigma={second_sigma:.6e}
Vr1 r1 0 dc 0 trrandom(2 {STEP_S:g} {DELAY_S:g} {current_sigma * 1e6:.6e} 0)
Vr2 r2 0 dc 0 trrandom(2 {STEP_S:g} {DELAY_S:g} {current_sigma * 1e6:.6e} 0)
Gr1 x1 0 r1 0 1u
Gr2 x2 0 r2 0 1u
Xhc vdd 0 pd x1 x2 trip1 trip2 clk hagro_halfcells
Xtrim1 vdd 0 x1 {sim.TRIMS} hagro_trim
Xtrim2 vdd 0 x2 {sim.TRIMS} hagro_trim
Cw_x1 x1 0 12f
Cw_x2 x2 0 12f
Cclk clk 0 50f
.ic v(xhc.q)={{vdd}} v(xhc.qb)=0 v(x1)={{vdd}} v(x2)={{vdd}}
.tran {STEP_S:g} {STOP_S:g}
.control
save clk
run
set wr_singlescale
set wr_vecnames
wrdata STEM.txt v(clk)
.endc"""


def run_transient(runner, name, body, vdd, temp):
    """One transient in its own ngspice process; returns the period jitter in s rms."""
    stem, _ = runner.run_as(f"tran_{name}", name, body, vdd, temp,
                            runner.folder / "comparator_noisy.spice")
    table = runner.table(stem, ["v(clk)"])
    period = waveform.periods(table["time"], table["v(clk)"], vdd / 2, skip=SKIPPED_PERIODS,
                              minimum=MINIMUM_PERIODS)
    return float(np.std(period)), len(period)


# CALIBRATION

def calibrate(name, temp):
    entry = kit.corner(name)
    vdd = float(entry["vdd"])
    runner = kit.runner_at(entry, temp, FOLDER / f"{name}_{temp:g}", SEED)
    (runner.folder / "comparator_noisy.spice").write_text(noisy_comparator())

    coarse = trim.coarse_seed(runner)
    vref = sim.dac_output(runner, trim.MID_CODE, vdd, temp)
    ramp = jitter.slope(runner, coarse, vref, vdd, temp)

    # densities at the source that the transient runs have
    _, log = runner.run("trip", jitter.trip_deck(coarse, vref, vdd), vdd, temp)
    current = sim.value(log, "trip_current")
    source = (f"Vref vc_source 0 {vref:.9f}\nRref vc_source vc {VC_SOURCE_OHMS:g} noisy=0\n"
              "XCvc vc 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 m=4")
    stem, _ = runner.run("noise", jitter.noise_deck(coarse, current, vdd, source), vdd, temp)
    freq, first_gain, second_gain, first_own, first_density, total_density = jitter.spectra(runner, stem)
    plain = noise.stage_shares(freq, first_gain, second_gain, first_own, first_density,
                               total_density, 1.0, 1.0)
    first_corner = plain["first_bandwidth_mhz"] * 1e6
    second_corner = plain["second_bandwidth_mhz"] * 1e6
    gain = plain["first_gain"]

    # both densities are white where the timing node's own noise has rolled off
    at = np.searchsorted(freq, first_corner)
    densities = {"first": float(first_density[at]),
                 "second": float((total_density[at] - first_density[at]) * first_gain[at] ** 2)}
    resistor = vref / current

    bodies = {run: transient_deck(coarse, vref, sources, densities, resistor, temp)
              for run, sources in RUNS.items()}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {run: pool.submit(run_transient, runner, run, body, vdd, temp)
                   for run, body in bodies.items()}
        measured = {run: future.result() for run, future in futures.items()}

    floor = measured["floor"][0]

    def trip_sigma(run):
        spread = measured[run][0]
        if spread <= floor:
            raise WaveformError(f"{name} {temp:g} C: the {run} run is no noisier than the floor")
        return ramp * math.sqrt(spread**2 - floor**2) / math.sqrt(2)

    first_sigma, second_sigma = trip_sigma("first"), trip_sigma("second")
    first_factor = (first_sigma**2 / densities["first"] + noise.LOWEST_HZ) / first_corner
    second_factor = (second_sigma**2 * gain**2 / densities["second"] + noise.LOWEST_HZ) / second_corner
    return {"corner": name, "temp": temp, "coarse": coarse, "slope_mv_per_ns": ramp * 1e-6,
            "periods": min(count for _, count in measured.values()),
            "first_nv": math.sqrt(densities["first"]) * 1e9,
            "second_nv": math.sqrt(densities["second"]) * 1e9, "first_gain": gain,
            "first_bandwidth_mhz": first_corner * 1e-6, "second_bandwidth_mhz": second_corner * 1e-6,
            "jitter_ps": {run: spread * 1e12 for run, (spread, _) in measured.items()},
            "first_uv": first_sigma * 1e6, "second_uv": second_sigma * 1e6,
            "resistor_uv": trip_sigma("resistor") * 1e6, "all_uv": trip_sigma("all") * 1e6,
            "first_factor": first_factor, "second_factor": second_factor}


def report(results):
    lines = ["Seeded transient-noise runs of the core (schematic), seed "
             f"{SEED}, trrandom step {STEP_S * 1e12:g} ps, {STOP_S * 1e6:g} us, "
             f"first {SKIPPED_PERIODS} periods dropped", ""]
    for result in results:
        jitters = ", ".join(f"{run} {value:.2f}" for run, value in result["jitter_ps"].items())
        lines += [f"{result['corner']} at {result['temp']:g} C, coarse code {result['coarse']}, "
                  f"{result['periods']} periods, slope {result['slope_mv_per_ns']:.2f} mV/ns",
                  f"  injected: first stage {result['first_nv']:.2f} nV/rtHz at the input, "
                  f"second stage {result['second_nv']:.2f} nV/rtHz at its input, "
                  f"4kT/R at each timing node",
                  f"  period jitter in ps rms: {jitters}",
                  f"  per trip in uV rms: first {result['first_uv']:.1f}, second "
                  f"{result['second_uv']:.1f}, resistor {result['resistor_uv']:.1f}, "
                  f"all {result['all_uv']:.1f}",
                  f"  bandwidths {result['first_bandwidth_mhz']:.1f} and "
                  f"{result['second_bandwidth_mhz']:.1f} MHz, first-stage gain "
                  f"{result['first_gain']:.2f}",
                  f"  measured factors: first {result['first_factor']:.3f}, "
                  f"second {result['second_factor']:.3f}", ""]
    first = max(1.0, max(result["first_factor"] for result in results))
    second = max(1.0, max(result["second_factor"] for result in results))
    lines.append(f"factors for the estimate (largest measured, never below 1): "
                 f"first {first:.3f}, second {second:.3f}")
    return "\n".join(lines) + "\n"


def main(argv):
    points = []
    for argument in argv[1:]:
        name, _, temp = argument.partition(":")
        try:
            points.append((name, float(temp)))
        except ValueError:
            print(f"usage: python3 -m hagro.noise_transient CORNER:TEMP ...", file=sys.stderr)
            return 2
    if not points:
        print("usage: python3 -m hagro.noise_transient CORNER:TEMP ...", file=sys.stderr)
        return 2
    try:
        results = [calibrate(name, temp) for name, temp in points]
    except (SimulationError, WaveformError) as error:
        print(f"jitter-transient: {error}", file=sys.stderr)
        return 1
    text = report(results)
    (FOLDER / "calibration.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
