import sys
from pathlib import Path

from hagro import kit, sim, trim, waveform
from hagro.sim import SimulationError
from hagro.waveform import WaveformError

CORNERS = ["tt", "slow_cold", "fast_hot"]
FOLDER = Path("build/loop_delay")
SAVED = "x1 vc trip1 trip2 xcmp.out1a xcmp.out1b xhc.ph2"


def first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise WaveformError(f"no {what} after {start * 1e9:.2f} ns")
    return float(later[0])


def split(table, vdd):
    """Pole, second stage and gates of one trip of cell 1, in s.

    The pole runs from the timing node crossing V_C to the first stage's outputs crossing, the
    second stage from there to TRIP1 at mid-supply, and the gates from there to cell 2's
    enable phase at mid-supply.
    """
    time = table["time"]
    start = first_after(waveform.crossings(time, table["v(trip2)"], vdd / 2, "rise"), 0.0, "start")
    cross = first_after(waveform.crossings(time, table["v(x1)"] - table["v(vc)"], 0.0, "fall"),
                        start, "crossing of V_C")
    balance = first_after(waveform.crossings(time, table["v(xcmp.out1a)"] - table["v(xcmp.out1b)"],
                                             0.0, "rise"), cross, "first-stage balance")
    trip = first_after(waveform.crossings(time, table["v(trip1)"], vdd / 2, "rise"), balance, "trip")
    enable = first_after(waveform.crossings(time, table["v(xhc.ph2)"], vdd / 2, "rise"), trip,
                         "enable of cell 2")
    return balance - cross, trip - balance, enable - trip


def measure(name, view):
    entry = kit.corner(name)
    rows = []
    runner = kit.runner_at(entry, trim.TRIM_TEMP, FOLDER / view / name, view=view)
    coarse = trim.coarse_seed(runner)
    for temp, vdd in trim.GRID:
        vref = sim.dac_output(runner, trim.MID_CODE, vdd, temp)
        stem, _ = runner.run("delay", sim.core_deck(coarse, vref, 120, SAVED), vdd, temp)
        table = runner.table(stem, [f"v({node})" for node in SAVED.split()])
        pole, second, gates = split(table, vdd)
        rows.append((temp, vdd, pole, second, gates))
    return coarse, rows


def main(argv):
    view = argv[1] if len(argv) > 1 else "schematic"
    lines = [f"Loop delay of cell 1 in ns, core ramp at the corner's trimmed coarse code and "
             f"mid fine code, {view} view", "",
             "| corner | C | V | pole | second stage | gates | outside the pole |",
             "|---|---|---|---|---|---|---|"]
    summary = []
    try:
        for name in CORNERS:
            coarse, rows = measure(name, view)
            outside = [second + gates for _, _, _, second, gates in rows]
            for temp, vdd, pole, second, gates in rows:
                lines.append(f"| {name} | {temp:g} | {vdd:g} | {pole * 1e9:.3f} | {second * 1e9:.3f} | "
                             f"{gates * 1e9:.3f} | {(second + gates) * 1e9:.3f} |")
            summary.append(f"{name} (coarse code {coarse}): outside the pole "
                           f"{min(outside) * 1e9:.3f} to {max(outside) * 1e9:.3f} ns, "
                           f"swing {(max(outside) - min(outside)) * 1e9:.3f} ns")
    except (SimulationError, WaveformError) as error:
        print(f"loop-delay: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines + [""] + summary) + "\n"
    (FOLDER / view / "loop_delay.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
