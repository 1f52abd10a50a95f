import numpy as np
import pytest

from model import ngspice
from model.stability_bench import cmfb_loops, phase_margin
from model.startup_bench import consumers, settle_time
from model.toplevel import Netlist

TOP = """
.subckt slate_bandpass vdd vss inp inn clk
xbias vdd vss vcm nbias dbias bias
xgin vdd vss inp inn a1p a1n nbias gm
xres1 vdd vss a1p a1n b1p b1n vcm nbias resonator
xres2 vdd vss a2p a2n b2p b2n vcm nbias resonator
xd vdd vss d db clk a1p a1n dbias dac m=7
.ends slate_bandpass
"""


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    current = 2e-3 * (1 - np.exp(-time / 1e-6))
    # 90% at ln(10) time constants, counted from the end of a 1 us ramp
    assert settle_time(time, current, 1e-6, "nbias") == pytest.approx(np.log(10) * 1e-6 - 1e-6, abs=5e-9)


def test_settle_time_is_zero_within_the_ramp():
    time = np.linspace(0, 20e-6, 2001)
    current = 2e-3 * np.clip(time / 1e-6, 0, 1)
    assert settle_time(time, current, 2e-6, "nbias") == 0


def test_settle_time_takes_the_last_crossing():
    time = np.linspace(0, 20e-6, 20001)
    current = np.full_like(time, 2e-3)
    current[(time > 3e-6) & (time < 4e-6)] = 1e-3
    assert settle_time(time, current, 0, "nbias") == pytest.approx(4e-6, abs=2e-9)


def test_settle_time_fails_on_a_dead_or_moving_reference():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(ngspice.SimulationError, match="floor"):
        settle_time(time, 1e-6 * (1 - np.exp(-time / 1e-6)), 0, "nbias")
    with pytest.raises(ngspice.SimulationError, match="still moves"):
        settle_time(time, 2e-3 * time / time[-1], 0, "nbias")


def test_consumers_are_found_by_net():
    top = Netlist(TOP)
    assert [e.name for e in consumers(top, "nbias")] == ["xgin", "xres1", "xres2"]
    assert [e.name for e in consumers(top, "dbias")] == ["xd"]
    with pytest.raises(ngspice.SimulationError, match="hangs on"):
        consumers(top, "ibias")


def test_cmfb_loops_of_every_resonator():
    top = Netlist(TOP)
    ports = {"resonator": "vdd vss ap an bp bn vcm nbias".split(),
             "ota": "vdd vss inp inn outp outn vcm nbias".split()}
    loops = cmfb_loops(top, ports)
    assert ("xres1", "xa", "a1p", "a1n") in loops
    assert ("xres2", "xb", "b2p", "b2n") in loops
    assert len(loops) == 4


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 3201)
    gain, first, second = 1000, 1e3, 1e6
    loop = gain / (1 + 1j * frequency / first) / (1 + 1j * frequency / second)
    crossover, margin = phase_margin(frequency, loop, "test")
    # |T| = 1 solved for x = (f / second)^2, with first << f
    ratio = second / first
    x = (-1 + np.sqrt(1 + 4 * (gain / ratio) ** 2)) / 2
    expected = np.sqrt(x) * second
    phase = np.degrees(np.arctan(expected / first) + np.arctan(expected / second))
    assert crossover == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(180 - phase, abs=0.1)


def test_phase_margin_fails_on_positive_feedback():
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(ngspice.SimulationError, match="negative feedback"):
        phase_margin(frequency, -100 / (1 + 1j * frequency / 1e5), "test")
