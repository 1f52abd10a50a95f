from pathlib import Path

import numpy as np
import pytest

from model import dac_bench
from model.ngspice import Corner, SimulationError
from model.toplevel import Netlist

ROOT = Path(__file__).resolve().parent.parent
CURRENT = 68e-6
VDD = 1.8
OPEN, CLOSE, REOPEN = 3e-9, 8e-9, 13e-9


def record(delay_open=0.0, delay_close=0.0, spike=0.0, swapped=False):
    """An ideal d = 1 pulse, split outside the window, with optional faults."""
    time = np.arange(0, 20e-9, 5e-12)
    ramp = lambda t0: np.clip((time - t0) / 50e-12 + 0.5, 0, 1)
    enable = VDD * (ramp(OPEN) - ramp(CLOSE) + ramp(REOPEN))
    on = ((time >= OPEN + delay_open) & (time < CLOSE + delay_close)) | (time >= REOPEN + delay_open)
    if swapped:
        on = ~on
    sink_p = np.where(on, CURRENT, CURRENT / 2)
    sink_n = np.where(on, 0.0, CURRENT / 2)
    if spike:
        first = int(np.argmax(time >= OPEN + delay_open))
        sink_p = sink_p.copy()
        sink_p[first:first + int(round(spike / 5e-12))] += CURRENT
    tail = np.full_like(time, 0.85)
    return time, enable, sink_p, sink_n, tail


def dipped(time, depth):
    tail = np.full_like(time, 0.85)
    after = time - CLOSE
    inside = (after >= 0) & (after < 0.2e-9)
    return tail - np.where(inside, depth * (1 - np.abs(after - 0.1e-9) / 0.1e-9), 0.0)


def test_an_ideal_pulse_has_no_errors():
    time, enable, sink_p, sink_n, tail = record(delay_open=0.2e-9, delay_close=0.2e-9)
    found = dac_bench.pulse_figures(time, enable, sink_p, sink_n, (tail, tail), VDD, 1)
    assert found["step"] == pytest.approx(CURRENT)
    assert found["window"] == pytest.approx(5e-9, rel=1e-3)
    assert found["charge_error_pct"] == pytest.approx(0.0, abs=0.02)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["tail_dip_mv"] == pytest.approx(0.0, abs=0.01)


def test_a_late_closing_edge_adds_its_charge():
    time, enable, sink_p, sink_n, tail = record(delay_open=0.1e-9, delay_close=0.2e-9)
    found = dac_bench.pulse_figures(time, enable, sink_p, sink_n, (tail, tail), VDD, 1)
    assert found["charge_error_pct"] == pytest.approx(2.0, abs=0.05)


def test_a_spike_shows_as_overshoot_and_charge():
    time, enable, sink_p, sink_n, tail = record(delay_open=0.2e-9, delay_close=0.2e-9, spike=50e-12)
    found = dac_bench.pulse_figures(time, enable, sink_p, sink_n, (tail, tail), VDD, 1)
    assert found["overshoot_pct"] == pytest.approx(100.0, abs=0.5)
    assert found["charge_error_pct"] == pytest.approx(1.0, abs=0.05)


def test_the_deeper_tail_dip_in_both_orders():
    time, enable, sink_p, sink_n, _ = record()
    shallow, deep = dipped(time, 0.02), dipped(time, 0.05)
    for tails in ((shallow, deep), (deep, shallow)):
        found = dac_bench.pulse_figures(time, enable, sink_p, sink_n, tails, VDD, 1)
        assert found["tail_dip_mv"] == pytest.approx(50.0, abs=0.5)


def test_a_pulse_outside_its_window_or_against_its_data_fails():
    time, enable, sink_p, sink_n, tail = record(swapped=True)
    with pytest.raises(ValueError, match="against its data"):
        dac_bench.pulse_figures(time, enable, sink_p, sink_n, (tail, tail), VDD, 1)
    time, enable, sink_p, sink_n, tail = record()
    with pytest.raises(ValueError, match="against its data"):
        dac_bench.pulse_figures(time, enable, sink_p, sink_n, (tail, tail), VDD, 0)


def test_short_or_garbled_records_fail():
    time, enable, sink_p, sink_n, tail = record()
    with pytest.raises(ValueError, match="too short"):
        dac_bench.pulse_figures(time[:50], enable[:50], sink_p[:50], sink_n[:50], (tail, tail), VDD, 1)
    with pytest.raises(ValueError, match="time order"):
        dac_bench.pulse_figures(time[::-1], enable, sink_p, sink_n, (tail, tail), VDD, 1)
    with pytest.raises(ValueError, match="never opens"):
        dac_bench.pulse_figures(time, np.zeros_like(time), sink_p, sink_n, (tail, tail), VDD, 1)
    half = time < 10e-9
    with pytest.raises(ValueError, match="no whole period"):
        dac_bench.pulse_figures(time[half], enable[half], sink_p[half], sink_n[half],
                                (tail[half], tail[half]), VDD, 1)
    flat = np.full_like(time, CURRENT / 2)
    with pytest.raises(ValueError, match="does not switch"):
        dac_bench.pulse_figures(time, enable, flat, flat, (tail, tail), VDD, 1)


def test_sensitivity_is_a_ratio_of_magnitudes():
    assert dac_bench.sensitivity_pct(68e-6, 0.68e-6 + 0j) == pytest.approx(1.0)
    assert dac_bench.sensitivity_pct(-68e-6, 0.4e-6 - 0.3e-6j) == pytest.approx(100 * 0.5 / 68)
    with pytest.raises(ValueError):
        dac_bench.sensitivity_pct(0.0, 1e-9 + 0j)
    with pytest.raises(ValueError):
        dac_bench.sensitivity_pct(68e-6, complex(np.nan, 0))


def test_worst_polarity_in_both_orders():
    assert dac_bench.worst({1: 0.2, 0: 0.5}) == (0.5, 0)
    assert dac_bench.worst({0: 0.5, 1: 0.2}) == (0.5, 0)
    with pytest.raises(ValueError):
        dac_bench.worst({})


def test_crossings_of_a_sine():
    time = np.linspace(0, 1, 10001)
    wave = np.sin(2 * np.pi * 2 * (time - 0.1))
    assert dac_bench.crossings(time, wave, 0.0, True) == pytest.approx([0.1, 0.6], abs=1e-4)
    assert dac_bench.crossings(time, wave, 0.0, False) == pytest.approx([0.35, 0.85], abs=1e-4)


def test_prints_must_be_there(tmp_path):
    (tmp_path / "good.txt").write_text("i(va) = 1.5e-05\ni(vb) = -2.0e-06\n")
    assert dac_bench.read_prints(tmp_path / "good.txt") == {"i(va)": 1.5e-05, "i(vb)": -2e-06}
    with pytest.raises(SimulationError):
        dac_bench.read_prints(tmp_path / "missing.txt")
    (tmp_path / "empty.txt").write_text("no values here\n")
    with pytest.raises(SimulationError):
        dac_bench.read_prints(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text("i(va) = abc\n")
    with pytest.raises(ValueError):
        dac_bench.read_prints(tmp_path / "garbled.txt")


def cells_corner(tmp_path) -> Corner:
    netlists = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not netlists:
        pytest.fail("build/cells holds no netlists; run make cells")
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(p.read_text() for p in netlists))
    return Corner("tt", VDD, 27, tmp_path / "header.spice", cells, tmp_path)


def element(lines, name):
    return next(l.split() for l in lines if l.split()[0].lower() == name)


def test_the_fixture_holds_the_loop_open_at_every_dac(tmp_path):
    corner = cells_corner(tmp_path)
    top = Netlist.read()
    dacs = [e.name.lower() for e in top.instances_of("dac")]
    hrz = [e.name.lower() for e in top.instances_of("dac") if e.nets[4] == top.element("xd4h").nets[4]]
    lines, steered = dac_bench.fixture(corner, "xd4h", 1, clocked=False)

    assert sorted(n.lower() for n in steered) == sorted(hrz)
    for name in dacs:
        nets = element(lines, name)[1:9]
        assert nets[2:5] == [f"{name}_d", f"{name}_db", f"{name}_en"]
        assert element(lines, f"v{name}_d")[4] == f"{VDD:.4g}"
        assert element(lines, f"v{name}_db")[4] == "0"
        level = f"{VDD:.4g}" if name in hrz else "0"
        assert element(lines, f"v{name}_en")[4] == level

    # the meters sit between the top-level nets and the steered outputs
    outp, outn = top.element("xd4h").nets[5:7]
    assert element(lines, "vmxd4hp")[1:3] == [outp, "mxd4hp_outp"]
    assert element(lines, "vmxd4hn")[1:3] == [outn, "mxd4hn_outn"]

    names = {l.split()[0].lower() for l in lines if l and not l.startswith(("*", "."))}
    assert {e.name.lower() for e in top.elements} <= names


def test_the_clocked_fixture_keeps_the_clock_path(tmp_path):
    corner = cells_corner(tmp_path)
    top = Netlist.read()
    lines, _ = dac_bench.fixture(corner, "xd4h", 0, clocked=True)
    for e in top.instances_of("dac"):
        name = e.name.lower()
        assert element(lines, name)[5] == e.nets[4]
        assert element(lines, f"v{name}_d")[4] == "0"
    assert any(l.startswith("vclk clocksource 0 pulse(") for l in lines)
