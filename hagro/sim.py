import math
import os
import subprocess
from pathlib import Path

import numpy as np

from hagro import waveform
from hagro.waveform import WaveformError

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(Exception):
    """An ngspice run that failed or printed no usable result."""


class Runner:
    """Writes decks around the sign-off header and cell netlist and runs them one at a time."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this through signoff") from None
        self.top = Path.cwd() / "spice" / "hagro.spice"
        if not self.top.is_file():
            raise SimulationError(f"{self.top}: top cell not found")
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.count = 0

    def run(self, name, body, vdd, temp):
        """Run one deck; the header's supply and temperature are replaced by vdd and temp.

        STEM in the body becomes the run's own file stem, for the tables it writes.
        """
        self.count += 1
        return self.run_as(f"{self.count:02d}_{name}", name, body, vdd, temp)

    def run_as(self, stem, name, body, vdd, temp, include=None):
        """Run one deck under the given file stem, including include in place of the top cell."""
        body = body.replace("STEM", stem)
        deck = (f"{name}\n{self.header}\n.param vdd={vdd:g}\n.temp {temp:g}\n"
                f".include {self.netlist}\n.include {include or self.top}\n{body}\n.end\n")
        (self.folder / f"{stem}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{stem}.log").write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"{stem}: ngspice exited with {result.returncode}")
        for line in log.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "failed" in lowered and "meas" in lowered:
                raise SimulationError(f"{stem}: {line.strip()}")
        return stem, log

    def table(self, stem, names):
        return waveform.read_table(self.folder / f"{stem}.txt", names)


def value(log, name):
    """The number ngspice printed as 'name = number' (meas or print)."""
    for line in log.splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[0].lower() == name.lower() and fields[1] == "=":
            try:
                return float(fields[2])
            except ValueError:
                break
    raise SimulationError(f"no value printed for {name}")


def figure(name, number):
    """Print a figure as the sign-off reads it."""
    print(f"{name} = {number:.6g}")


# PINS

def pin_states(fine, coarse):
    """High or low for each CODE pin c0..c7 and TRIM pin t0..t6."""
    if not 0 <= fine <= 255 or not 0 <= coarse <= 127:
        raise ValueError(f"codes out of range: fine {fine}, coarse {coarse}")
    states = {f"c{bit}": bool(fine >> bit & 1) for bit in range(8)}
    states.update({f"t{bit}": bool(coarse >> bit & 1) for bit in range(7)})
    return states


def pin_sources(fine, coarse):
    """Static CODE and TRIM pins through 1 kohm, from the hi and lo rails."""
    lines = ["Vhi hi 0 {vdd}", "Vlo lo 0 0"]
    for pin, high in pin_states(fine, coarse).items():
        lines.append(f"R{pin} {'hi' if high else 'lo'} {pin} 1k")
    return "\n".join(lines)


CODES = " ".join(f"c{bit}" for bit in range(8))
TRIMS = " ".join(f"t{bit}" for bit in range(7))


# WHOLE CIRCUIT

SKIPPED_PERIODS = 2
MEASURED_PERIODS = 3
# CLK first rises one period after the start, at the end of cell 2's first discharge, so a
# record of this many periods holds every edge of the skipped and measured periods.
RECORD_PERIODS = SKIPPED_PERIODS + MEASURED_PERIODS + 1
RECORD_MARGIN = 0.04
EDGE_MARGIN_NS = 2


def record_ns(period):
    """Record length in ns that holds RECORD_PERIODS of a period up to RECORD_MARGIN longer."""
    return math.ceil(round(RECORD_PERIODS * period * (1 + RECORD_MARGIN) * 1e9, 3)) + EDGE_MARGIN_NS


def pin_levels(fine, coarse, vdd):
    """Source name and level of every CODE and TRIM pin's driver."""
    return {f"vpin_{pin}": vdd if high else 0.0 for pin, high in pin_states(fine, coarse).items()}


def whole_deck(vdd, runs):
    """The whole circuit started as in the osc bench, once for each run in one ngspice session.

    Each run is (fine, coarse, temp, stop_ns) and writes STEM_INDEX.txt. The pins are driven
    through 1 kohm from sources that the session alters between runs, and the temperature is
    set by option temp, so the kit is parsed once for all of them.
    """
    first = pin_levels(runs[0][0], runs[0][1], vdd)
    pins = "\n".join(f"{name} {name[5:]}_drive 0 {level:g}\nR{name[5:]} {name[5:]}_drive {name[5:]} 1k"
                      for name, level in first.items())
    steps = []
    for index, (fine, coarse, temp, stop_ns) in enumerate(runs):
        steps.append(f"* run {index}: fine {fine}, coarse {coarse}, {temp:g} C")
        steps += [f"alter {name} dc={level:g}" for name, level in pin_levels(fine, coarse, vdd).items()]
        steps += [f"option temp={temp:g}", f"tran 0.5n {stop_ns}n",
                  f"wrdata STEM_{index}.txt v(clk)", "destroy all"]
    body = "\n".join(steps)
    return f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
{pins}
Xdut vdd 0 pd {CODES} {TRIMS} clk hagro
Cclk clk 0 50f
.ic v(xdut.xhc.q)={{vdd}} v(xdut.xhc.qb)=0 v(xdut.x1)={{vdd}} v(xdut.x2)={{vdd}}
* KLU in place of Sparse 1.3 halves the run time
.option klu
.control
save clk
set wr_singlescale
set wr_vecnames
{body}
.endc"""


def whole_tables(runner, vdd, points, settle_ns=0):
    """CLK tables of the whole circuit at one supply, one for each point
    (fine, coarse, temp, expected_hz), over records that run settle_ns and then hold
    RECORD_PERIODS of expected_hz.

    A point slower than the margin allows is run once more, over a record sized from the
    edges that the first run found after settle_ns.
    """
    start = settle_ns * 1e-9
    runs = [(fine, coarse, temp, settle_ns + record_ns(1 / expected))
            for fine, coarse, temp, expected in points]
    stem, _ = runner.run("whole", whole_deck(vdd, runs), vdd, runs[0][2])
    tables = [runner.table(f"{stem}_{index}", ["v(clk)"]) for index in range(len(runs))]

    again = {}
    for index, table in enumerate(tables):
        edges = waveform.crossings(table["time"], table["v(clk)"], vdd / 2, "rise")
        edges = edges[edges >= start]
        if len(edges) < SKIPPED_PERIODS + MEASURED_PERIODS + 1:
            period = float(np.mean(np.diff(edges))) if len(edges) >= 2 else 2 / points[index][3]
            stop_ns = settle_ns + max(record_ns(period), 2 * (runs[index][3] - settle_ns))
            print(f"{stem}_{index}: {len(edges)} rising edges in {table['time'][-1] * 1e9:.0f} ns, "
                  f"{settle_ns} ns of them settling, run again over {stop_ns} ns")
            again[index] = runs[index][:3] + (stop_ns,)
    if again:
        stem, _ = runner.run("whole", whole_deck(vdd, list(again.values())), vdd, runs[0][2])
        for order, index in enumerate(again):
            tables[index] = runner.table(f"{stem}_{order}", ["v(clk)"])
    return tables


def whole_frequencies(runner, vdd, points):
    """Frequencies of the whole circuit in Hz at one supply, one for each point
    (fine, coarse, temp, expected_hz), over records sized for expected_hz."""
    return [waveform.frequency(table["time"], table["v(clk)"], vdd / 2, skip=SKIPPED_PERIODS,
                               minimum=MEASURED_PERIODS) for table in whole_tables(runner, vdd, points)]


SETTLED_PERIODS = 4


def settled_frequencies(runner, vdd, points, settle_ns):
    """Frequencies of the whole circuit in Hz over the whole periods that start after
    settle_ns, one for each point (fine, coarse, temp, expected_hz). Each comes with the change
    of the mean period from the first half of those periods to the second, in ppm."""
    results = []
    for table in whole_tables(runner, vdd, points, settle_ns):
        periods = waveform.periods(table["time"], table["v(clk)"], vdd / 2, skip=0,
                                   minimum=SETTLED_PERIODS, start=settle_ns * 1e-9)
        half = len(periods) // 2
        change = (float(np.mean(periods[-half:])) / float(np.mean(periods[:half])) - 1) * 1e6
        results.append((1 / float(np.mean(periods)), change))
    return results


def whole_frequency(runner, fine, coarse, vdd, temp, expected_hz):
    """Frequency of the whole circuit in Hz at one point."""
    return whole_frequencies(runner, vdd, [(fine, coarse, temp, expected_hz)])[0]


# DAC ALONE

def dac_output(runner, fine, vdd, temp):
    """V_C of the DAC alone at one code, from an operating point."""
    body = f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
{pin_sources(fine, 0)}
Xdac vdd 0 pd {CODES} vc hagro_dac
.control
op
print v(vc)
.endc"""
    _, log = runner.run("dac", body, vdd, temp)
    return value(log, "v(vc)")


# CORE RAMP

CORE_START_NS = 20


def core_deck(coarse, vref, stop_ns, saved):
    """Bias, comparator 1, half-cells and trim bank of cell 1, with V_C from a source.

    TRIP2 is a bench pulse at 20 ns that starts one discharge of cell 1.
    """
    return f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
{pin_sources(0, coarse)}
Vref vref_src 0 {vref:.6f}
Rref vref_src vc 1k
Cw_vc vc 0 20f
Xbias vdd 0 pd vbp vbn hagro_bias
Xcmp vdd 0 x1 vc trip1 vbp vbn hagro_comparator
Xhc vdd 0 pd x1 x2 trip1 trip2 clk hagro_halfcells
Xtrim vdd 0 x1 {TRIMS} hagro_trim
Cw_x1 x1 0 12f
Cclk clk 0 50f
Vtrip2 trip2_src 0 pulse(0 {{vdd}} {CORE_START_NS}n 0.2n 0.2n 3n 1u)
Rtrip2 trip2_src trip2 1k
.ic v(xhc.q)=0 v(xhc.qb)={{vdd}} v(x1)={{vdd}}
.tran 0.2n {stop_ns}n
.control
save {saved}
run
set wr_singlescale
set wr_vecnames
wrdata STEM.txt {" ".join(f"v({node})" for node in saved.split())}
.endc"""


def core_half_period(runner, coarse, vref, vdd, temp):
    """Time from the TRIP2 pulse to the trip of cell 1, in seconds."""
    stem, _ = runner.run("core", core_deck(coarse, vref, 120, "trip1 trip2"), vdd, temp)
    table = runner.table(stem, ["v(trip1)", "v(trip2)"])
    start = waveform.crossings(table["time"], table["v(trip2)"], vdd / 2, "rise")
    stop = waveform.crossings(table["time"], table["v(trip1)"], vdd / 2, "rise")
    if len(start) != 1 or len(stop) < 1 or stop[0] <= start[0]:
        raise WaveformError(f"{stem}: {len(start)} starts and {len(stop)} trips, one of each expected")
    return float(stop[0] - start[0])


def ramp_search(runner, vref, vdd, temp, target_half):
    """Smallest coarse code whose core half period reaches target_half, or its lower neighbour
    where that one is closer. The half period rises with the code."""
    low, high = 0, 127
    measured = {}
    while low < high:
        middle = (low + high) // 2
        measured[middle] = core_half_period(runner, middle, vref, vdd, temp)
        if measured[middle] < target_half:
            low = middle + 1
        else:
            high = middle
    for code in (low, low - 1):
        if 0 <= code <= 127 and code not in measured:
            measured[code] = core_half_period(runner, code, vref, vdd, temp)
    if low > 0 and abs(measured[low - 1] - target_half) < abs(measured[low] - target_half):
        return low - 1, measured
    return low, measured
