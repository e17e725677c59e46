import math
import re

import numpy as np
import pytest

from hagro import model, model_bench, waveform
from hagro.sim import SimulationError
from hagro.waveform import WaveformError

POLE_HZ = 700e3
T_LOOP = {1: 3.7e-9, 2: 3.8e-9}
RC_BASE = {1: 18.6e-9, 2: 18.8e-9}
RC_PER_CODE = 0.17e-9
LOOP_PER_CODE = 4e-12


def tap_alpha(code, temp):
    return 0.327 + 0.046 * code / 255 + 1e-5 * (temp - 27)


def square(time_edges, stop, vdd):
    """A table column that rises at each of time_edges, as a comparator or pulse would."""
    time = [0.0]
    value = [0.0]
    for edge in time_edges:
        time += [edge - 0.1e-9, edge + 0.1e-9]
        value += [0.0, vdd]
    time.append(stop)
    value.append(value[-1])
    return time, value


class BlockRunner:
    """Stands in for sim.Runner: answers the DAC deck with taps along a straight line and a
    single pole on VC, and each core ramp with t_loop + R C ln(VDD / V_C) for the deck's code."""

    def __init__(self, folder, vdd=1.8, temp=27, vc_offset=0.0, lost_trip=None):
        self.folder = folder
        self.vdd = vdd
        self.temp = temp
        self.vc_offset = vc_offset
        self.lost_trip = lost_trip
        self.names = []
        self.bodies = []

    def run(self, name, body, vdd, temp):
        stem = f"{len(self.names):02d}_{name}"
        self.names.append(name)
        self.bodies.append(body)
        body = body.replace("STEM", stem)
        if name == "dac":
            return stem, self.dac(body, vdd, temp)
        return stem, self.ramps(body, vdd, temp)

    def table(self, stem, names):
        return waveform.read_table(self.folder / f"{stem}.txt", names)

    def dac(self, body, vdd, temp):
        log = []
        for line in body.splitlines():
            if line.startswith("alterparam vdd="):
                vdd = float(line.split("=")[1])
            elif line.startswith("option temp="):
                temp = float(line.split("=")[1])
            elif line.startswith("echo "):
                log.append(line[5:])
            elif line.startswith("print "):
                taps = [vdd * tap_alpha(code, temp) for code in range(256)]
                log.append(f"v(vc) = {taps[128] + self.vc_offset:.10e}")
                log += [f"v({model_bench.tap_node(code)}) = {tap:.10e}" for code, tap in enumerate(taps)]
            elif line.startswith("wrdata "):
                freq = np.logspace(3, 9, 121)
                gain = 20e3 / np.sqrt(1 + (freq / POLE_HZ) ** 2)
                rows = [" frequency mag(v(vc))"] + [f" {f:.10e} {g:.10e}" for f, g in zip(freq, gain)]
                (self.folder / line.split()[1]).write_text("\n".join(rows) + "\n")
        return "\n".join(log) + "\n"

    def ramps(self, body, vdd, temp):
        values = {"vdd": vdd}
        cells = [cell for cell in (1, 2) if f"Xcmp{cell} " in body]
        for line in body.splitlines():
            if line.startswith("alterparam "):
                key, number = line.split()[1].split("=")
                values[key] = float(number)
            elif line.startswith("option temp="):
                temp = float(line.split("=")[1])
            elif line.startswith("wrdata "):
                vdd, vref = values["vdd"], values["vref"]
                coarse = sum(int(values[f"b{bit}"]) << bit for bit in range(7))
                stop = model_bench.RAMP_STOP_NS * 1e-9
                start = model_bench.RAMP_START_NS * 1e-9 + 0.1e-9
                edges = {}
                for cell in cells:
                    rc = RC_BASE[cell] + RC_PER_CODE * coarse
                    trip = start + T_LOOP[cell] + LOOP_PER_CODE * coarse + rc * math.log(vdd / vref)
                    start_node, trip_node = model_bench.trip_nodes(cell)
                    edges[start_node] = [start]
                    edges[trip_node] = [] if cell == self.lost_trip else [trip]
                time = sorted({0.0, stop} | {edge + shift for each in edges.values()
                                             for edge in each for shift in (-0.1e-9, 0.1e-9)})
                columns = {node: np.interp(time, *square(each, stop, vdd)) for node, each in edges.items()}
                names = line.split()[2:]
                rows = [" time " + " ".join(names)]
                for index, moment in enumerate(time):
                    rows.append(f" {moment:.12e} " + " ".join(
                        f"{columns[name[2:-1]][index]:.6e}" for name in names))
                (self.folder / line.split()[1]).write_text("\n".join(rows) + "\n")
        return ""


def test_tap_nodes():
    assert model_bench.tap_node(0) == "xdac.s0"
    assert model_bench.tap_node(17) == "xdac.xslice1.t1"
    assert model_bench.tap_node(128) == "xdac.s8"
    assert model_bench.tap_node(255) == "xdac.xslice15.t15"
    assert len({model_bench.tap_node(code) for code in range(256)}) == 256


def test_parameters_at_two_points(tmp_path):
    runner = BlockRunner(tmp_path, vdd=1.62, temp=-40)
    trimmed, corner, coarse = model_bench.measure(runner, cells=(1, 2))
    assert runner.names == ["dac", "ramps"]
    assert trimmed.vdd == 1.8 and trimmed.temp == 27
    assert corner.vdd == 1.62 and corner.temp == -40
    assert corner.alpha[0] == pytest.approx(tap_alpha(0, -40), rel=1e-8)
    assert corner.alpha[255] == pytest.approx(tap_alpha(255, -40), rel=1e-8)
    assert corner.vc_tau == pytest.approx(1 / (2 * math.pi * POLE_HZ), rel=0.01)
    assert corner.t_loop == pytest.approx((3.75e-9, 3.75e-9 + 127 * LOOP_PER_CODE), abs=5e-13)
    assert corner.rc[0] == pytest.approx(18.7e-9, rel=1e-4)
    assert corner.rc[1] == pytest.approx(18.7e-9 + 127 * RC_PER_CODE, rel=1e-4)
    assert coarse == model.closest_coarse(trimmed, 128, 16e6)
    # V_C reaches each ramp through the DAC's own resistance and decap
    ramps = runner.bodies[1]
    assert ramps.count("alterparam vc_ohms=20000\n") == 8
    farads = [float(value) for value in re.findall(r"alterparam vc_farads=(\S+)", ramps)]
    assert farads == [pytest.approx(1 / (2 * math.pi * POLE_HZ) / 20e3, rel=0.01)] * 8


def test_one_cell_at_the_trim_point(tmp_path):
    runner = BlockRunner(tmp_path)
    trimmed, corner, _ = model_bench.measure(runner, cells=(1,))
    assert trimmed == corner
    assert corner.t_loop == pytest.approx((T_LOOP[1], T_LOOP[1] + 127 * LOOP_PER_CODE), abs=5e-13)
    assert corner.rc[0] == pytest.approx(RC_BASE[1], rel=1e-4)


def test_vc_off_its_tap_fails(tmp_path):
    with pytest.raises(SimulationError, match="is not the tap"):
        model_bench.measure(BlockRunner(tmp_path, vc_offset=50e-6), cells=(1,))


def test_lost_trip_fails(tmp_path):
    with pytest.raises(WaveformError, match="cell 2 shows 1 starts and 0 trips"):
        model_bench.measure(BlockRunner(tmp_path, lost_trip=2), cells=(1, 2))


def test_missing_operating_point_fails(tmp_path):
    runner = BlockRunner(tmp_path, vdd=1.98, temp=125)
    dac = runner.dac

    def one_point(body, vdd, temp):
        return re.sub(r"dac_point 1\n.*", "", dac(body, vdd, temp), flags=re.S)

    runner.dac = one_point
    with pytest.raises(SimulationError, match="1 operating points printed, 2 expected"):
        model_bench.measure(runner, cells=(1,))
