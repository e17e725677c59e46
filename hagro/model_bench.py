import json
import math
import sys

from hagro import model, noise, sim, trim, waveform
from hagro.model import ModelError
from hagro.sim import SimulationError
from hagro.waveform import WaveformError

COARSE_ENDS = (0, 127)
RAMP_CODES = (0, 255)  # V_C of the two ramps, at the ends of the fine range
RAMP_STOP_NS = 150
RAMP_START_NS = 20
# V_C may differ from its tap by the leakage of the off gates times the on path's resistance.
# It was 1.2 uV at fast_hot, where one LSB is 350 uV.
VC_TOLERANCE = 20e-6
POLE_BAND = "dec 20 1k 1g"


def tap_node(code):
    """The string node that the tree selects at a fine code."""
    slice_, unit = divmod(code, 16)
    return f"xdac.s{slice_}" if unit == 0 else f"xdac.xslice{slice_}.t{unit}"


def change_point(point, first):
    """Control lines that move a run to another supply and temperature."""
    if point == first:
        return []
    vdd, temp = point
    return [f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}"]


# DAC

def dac_deck(points):
    """The whole DAC at mid code, one operating point and one impedance sweep at VC for each
    point. The tree carries no DC current, so one operating point gives every tap."""
    taps = " ".join(f"v({tap_node(code)})" for code in range(model.FINE_CODES))
    lines = []
    for number, point in enumerate(points):
        lines += change_point(point, points[0])
        lines += ["op", f"echo dac_point {number}", f"print v(vc) {taps}",
                  f"ac {POLE_BAND}", f"wrdata STEM_pole{number}.txt mag(v(vc))"]
    control = "\n".join(lines)
    return f"""Vdd vdd 0 {{vdd}}
Vpd pd 0 0
{sim.pin_sources(trim.MID_CODE, 0)}
Xdac vdd 0 pd {sim.CODES} vc hagro_dac
Ipole 0 vc dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
{control}
.endc"""


def dac_parameters(runner, points):
    """alpha for every code, V_C's time constant and its source resistance at mid code, at
    each (vdd, temp) point."""
    stem, log = runner.run("dac", dac_deck(points), *points[0])
    sections = log.split("dac_point ")
    if len(sections) != len(points) + 1:
        raise SimulationError(f"{stem}: {len(sections) - 1} operating points printed, "
                              f"{len(points)} expected")
    found = {}
    for number, point in enumerate(points):
        section = sections[number + 1]
        if not section.startswith(f"{number}\n"):
            raise SimulationError(f"{stem}: operating point {number} is out of order")
        vdd = point[0]
        taps = [sim.value(section, f"v({tap_node(code)})") for code in range(model.FINE_CODES)]
        vc = sim.value(section, "v(vc)")
        if abs(vc - taps[trim.MID_CODE]) > VC_TOLERANCE:
            raise SimulationError(f"{stem}: V_C {vc:.6f} V is not the tap of code {trim.MID_CODE}, "
                                  f"{taps[trim.MID_CODE]:.6f} V")
        pole = waveform.read_table(runner.folder / f"{stem}_pole{number}.txt", ["mag(v(vc))"],
                                   "frequency")
        corner = noise.corner_frequency(pole["frequency"], pole["mag(v(vc))"])
        found[point] = ([tap / vdd for tap in taps], 1 / (2 * math.pi * corner),
                        float(pole["mag(v(vc))"][0]))
    return found


# CORE RAMPS

def core_cell(cell):
    """Bias, comparator, half-cells and trim bank of one cell, V_C from the shared source
    through the DAC's own resistance and decap. A pulse on the other cell's TRIP starts one
    discharge of this cell.

    The comparator's input pair pulls V_C down by several mV as the ramp nears it, which the
    DAC's decap holds until the trip. Through 1 kohm the dip was half as deep at fast_hot, and
    the half period about 0.5% shorter than in the whole circuit."""
    other = 3 - cell
    prefix = f"c{cell}_"
    discharging = "{vdd}" if cell == 2 else "0"
    holding = "0" if cell == 2 else "{vdd}"
    return f"""Rref{cell} vref_src {prefix}vc {{vc_ohms}}
Cref{cell} {prefix}vc 0 {{vc_farads}}
Cw_vc{cell} {prefix}vc 0 20f
Xbias{cell} vdd 0 pd {prefix}vbp {prefix}vbn hagro_bias
Xcmp{cell} vdd 0 {prefix}x{cell} {prefix}vc {prefix}trip{cell} {prefix}vbp {prefix}vbn hagro_comparator
Xhc{cell} vdd 0 pd {prefix}x1 {prefix}x2 {prefix}trip1 {prefix}trip2 {prefix}clk hagro_halfcells
Xtrim{cell} vdd 0 {prefix}x{cell} {sim.TRIMS} hagro_trim
Cw_x{cell} {prefix}x{cell} 0 12f
Cclk{cell} {prefix}clk 0 50f
Vstart{cell} {prefix}start 0 pulse(0 {{vdd}} {RAMP_START_NS}n 0.2n 0.2n 3n 1u)
Rstart{cell} {prefix}start {prefix}trip{other} 1k
.ic v(xhc{cell}.q)={discharging} v(xhc{cell}.qb)={holding} v({prefix}x{cell})={{vdd}}"""


def trip_nodes(cell):
    """Start and trip nodes of one cell's ramp."""
    return f"c{cell}_trip{3 - cell}", f"c{cell}_trip{cell}"


def ramp_deck(settings, cells):
    """Core ramps of the given cells, one transient for each (point, coarse, V_C, V_C's
    source resistance, its decap).

    Supply, V_C, trim bits and temperature change between the transients inside one run,
    because each ngspice run spends seconds parsing the kit.
    """
    saved = [node for cell in cells for node in trip_nodes(cell)]
    trims = "\n".join(f"Vt{bit} t{bit} 0 {{b{bit} * vdd}}" for bit in range(7))
    defaults = " ".join(f"b{bit}=0" for bit in range(7))
    lines = [f"save {' '.join(saved)}", "set wr_singlescale", "set wr_vecnames"]
    for number, ((vdd, temp), coarse, vref, ohms, farads) in enumerate(settings):
        # alterparam takes one parameter per line
        lines += [f"alterparam vdd={vdd:g}", f"alterparam vref={vref:.6f}",
                  f"alterparam vc_ohms={ohms:.6g}", f"alterparam vc_farads={farads:.6g}"]
        lines += [f"alterparam b{bit}={coarse >> bit & 1}" for bit in range(7)]
        lines += ["reset", f"option temp={temp:g}", "run",
                  f"wrdata STEM_ramp{number}.txt {' '.join(f'v({node})' for node in saved)}"]
    control = "\n".join(lines)
    cores = "\n".join(core_cell(cell) for cell in cells)
    return f""".param vref=0.6 vc_ohms=1k vc_farads=1p {defaults}
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
{trims}
Vref vref_src 0 {{vref}}
{cores}
.tran 0.2n {RAMP_STOP_NS}n
.control
{control}
.endc"""


def ramp_half_period(table, cell, vdd, name):
    """Time from the start pulse to the cell's trip, in seconds."""
    start_node, trip_node = trip_nodes(cell)
    start = waveform.crossings(table["time"], table[f"v({start_node})"], vdd / 2, "rise")
    stop = waveform.crossings(table["time"], table[f"v({trip_node})"], vdd / 2, "rise")
    if len(start) != 1 or len(stop) < 1 or stop[0] <= start[0]:
        raise WaveformError(f"{name}: cell {cell} shows {len(start)} starts and {len(stop)} trips, "
                            f"one of each expected")
    return float(stop[0] - start[0])


def core_parameters(runner, points, dac, cells):
    """R C and t_loop at both ends of the coarse bank at each point, from two ramps of every
    cell at each end, with V_C at the taps of the fine range's two ends, from the DAC's
    resistance and decap at mid code.

    Returns {point: (rc pair, t_loop pair, per-cell fits)}, the fits as
    {(cell, coarse): (rc, t_loop)}.
    """
    ramps = [(point, coarse, code) for point in points for coarse in COARSE_ENDS
             for code in RAMP_CODES]
    settings = []
    for point, coarse, code in ramps:
        alpha, tau, ohms = dac[point]
        settings.append((point, coarse, alpha[code] * point[0], ohms, tau / ohms))
    stem, _ = runner.run("ramps", ramp_deck(settings, cells), *points[0])
    saved = [f"v({node})" for cell in cells for node in trip_nodes(cell)]
    halves = {}
    for number, (point, coarse, code) in enumerate(ramps):
        name = f"{stem}_ramp{number}"
        table = runner.table(name, saved)
        for cell in cells:
            halves[point, coarse, code, cell] = ramp_half_period(table, cell, point[0], name)

    found = {}
    for point in points:
        logs = [math.log(1 / dac[point][0][code]) for code in RAMP_CODES]
        fits = {}
        for coarse in COARSE_ENDS:
            for cell in cells:
                first, second = (halves[point, coarse, code, cell] for code in RAMP_CODES)
                rc = (first - second) / (logs[0] - logs[1])
                fits[cell, coarse] = (rc, first - rc * logs[0])
        rc_pair, loop_pair = (tuple(sum(fits[cell, coarse][index] for cell in cells) / len(cells)
                                    for coarse in COARSE_ENDS) for index in (0, 1))
        found[point] = (rc_pair, loop_pair, fits)
    return found


def measure(runner, cells):
    """Model parameters at 1.8 V and 27 C and at the corner's own supply and temperature, and
    the coarse code trimmed on the model. Returns the trim point's parameters, the corner's,
    and the code."""
    trim_point = (trim.TRIM_VDD, trim.TRIM_TEMP)
    corner = (runner.vdd, runner.temp)
    points = [trim_point] + ([corner] if corner != trim_point else [])

    dac = dac_parameters(runner, points)
    cores = core_parameters(runner, points, dac, cells)
    params = {}
    for point in points:
        rc_pair, loop_pair, fits = cores[point]
        print(f"{point[0]:g} V {point[1]:g} C: " + ", ".join(
            f"cell {cell} code {coarse}: rc {fit[0] * 1e9:.4f} ns, t_loop {fit[1] * 1e9:.4f} ns"
            for (cell, coarse), fit in sorted(fits.items())))
        params[point] = model.Parameters(vdd=point[0], temp=point[1], alpha=dac[point][0],
                                         coarse=COARSE_ENDS, rc=rc_pair, t_loop=loop_pair,
                                         vc_tau=dac[point][1])
    coarse = model.closest_coarse(params[trim_point], trim.MID_CODE, trim.TARGET_HZ)
    return params[trim_point], params[corner], coarse


def save(runner, name, params):
    path = runner.folder / f"{name}.json"
    path.write_text(json.dumps(params.as_mapping(), indent=1) + "\n")


def main():
    try:
        runner = sim.Runner()
        trimmed, params, coarse = measure(runner, cells=(1, 2))
        save(runner, "model_trim", trimmed)
        save(runner, "model_corner", params)
        predicted = model.frequency(params, trim.MID_CODE, coarse)
        circuit = sim.whole_frequency(runner, trim.MID_CODE, coarse, runner.vdd, runner.temp,
                                      predicted)
    except (SimulationError, WaveformError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    sim.figure("coarse_code", coarse)
    sim.figure("rc_ns", model.rc(params, coarse) * 1e9)
    sim.figure("t_loop_ns", model.t_loop(params, coarse) * 1e9)
    sim.figure("vc_tau_ns", params.vc_tau * 1e9)
    for code in (0, trim.MID_CODE, 255):
        sim.figure(f"alpha_{code}", params.alpha[code])
    sim.figure("model_mhz", predicted / 1e6)
    sim.figure("circuit_mhz", circuit / 1e6)
    sim.figure("mid_error_pct", abs(predicted / circuit - 1) * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
