import numpy as np
import pytest

from hagro import loop_delay
from hagro.waveform import WaveformError

VDD = 1.8
VC = 0.63


def ramp_table(cross=40e-9, pole=1.6e-9, second=1.0e-9, gates=0.45e-9):
    """A trip of cell 1 with the given delays: X1 falls through V_C at cross, the first stage's
    outputs cross a pole later, TRIP1 rises a second-stage delay after that and cell 2's
    enable phase a gate delay after TRIP1."""
    time = np.linspace(0, 80e-9, 80001)

    def step(at):
        return VDD * np.clip((time - at) / 0.2e-9 + 0.5, 0, 1)

    x1 = np.where(time < 20e-9, VDD, VC - (time - cross) * 20e6)
    balance = cross + pole
    return {"time": time, "v(x1)": x1, "v(vc)": np.full_like(time, VC),
            "v(trip2)": step(20e-9) * (time < 23e-9),
            "v(xcmp.out1a)": 0.44 + (time - balance) * 1e8,
            "v(xcmp.out1b)": 0.44 - (time - balance) * 1e8,
            "v(trip1)": step(balance + second), "v(xhc.ph2)": step(balance + second + gates)}


def test_split_returns_each_part():
    pole, second, gates = loop_delay.split(ramp_table(), VDD)
    assert pole == pytest.approx(1.6e-9, abs=2e-12)
    assert second == pytest.approx(1.0e-9, abs=2e-12)
    assert gates == pytest.approx(0.45e-9, abs=2e-12)


def test_split_keeps_the_parts_apart():
    pole, second, gates = loop_delay.split(ramp_table(pole=1.0e-9, second=1.6e-9, gates=0.3e-9), VDD)
    assert pole == pytest.approx(1.0e-9, abs=2e-12)
    assert second == pytest.approx(1.6e-9, abs=2e-12)
    assert gates == pytest.approx(0.3e-9, abs=2e-12)


def test_split_without_a_trip_fails():
    table = ramp_table()
    table["v(trip1)"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError, match="no trip"):
        loop_delay.split(table, VDD)


def test_split_without_a_crossing_of_vc_fails():
    table = ramp_table()
    table["v(x1)"] = np.full_like(table["time"], VDD)
    with pytest.raises(WaveformError, match="crossing of V_C"):
        loop_delay.split(table, VDD)
