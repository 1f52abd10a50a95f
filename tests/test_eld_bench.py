from pathlib import Path

import numpy as np
import pytest

from model import eld_bench, toplevel
from model.eld_bench import BenchError, Record
from model.ngspice import Corner

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "cells"


def record(tmp_path, time, waves):
    columns = []
    for wave in waves.values():
        columns += [time, wave]
    path = tmp_path / "record.txt"
    np.savetxt(path, np.column_stack(columns))
    return Record(path, list(waves))


def test_break_points_leave_the_ramps_unchanged():
    crossings = np.array([6e-9, 16e-9, 26e-9])
    plain = eld_bench.ramp_points(crossings, 30e-9, [])
    breaks = list(np.arange(10e-9, 18e-9, 40e-12))
    dense = eld_bench.ramp_points(crossings, 30e-9, breaks)
    assert len(dense) > len(plain) + 150
    times, volts = zip(*plain)
    for t, v in dense:
        assert v == pytest.approx(np.interp(t, times, volts), abs=1e-12)
    assert np.interp(crossings, times, volts) == pytest.approx([0, 0, 0], abs=1e-12)
    assert np.all(np.diff([t for t, _ in dense]) > 0)


def test_ramps_that_overlap_fail():
    with pytest.raises(BenchError, match="overlap"):
        eld_bench.ramp_points(np.array([6e-9, 7e-9]), 20e-9, [])


def test_crossings_are_interpolated(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    r = record(tmp_path, time, {"v(a)": time * 1e8})
    assert r.crossing(r["v(a)"], 0.25, True, 0, 10e-9) == pytest.approx(2.5e-9)
    with pytest.raises(BenchError, match="no falling crossing"):
        r.crossing(r["v(a)"], 0.25, False, 0, 10e-9)


def test_rail_settling_finds_the_settled_value(tmp_path):
    time = np.linspace(0, 400e-9, 8001)
    rail = 1.736 + 0.064 * np.exp(-time / 65e-9) + 0.002 * np.sign(np.sin(2 * np.pi * time / 20e-9))
    r = record(tmp_path, time, {"v(rail)": rail})
    settled, constant = eld_bench.rail_settling(r, "rail", 21e-9, 391e-9)
    assert settled == pytest.approx(1.736, abs=2e-4)
    assert constant == pytest.approx(65e-9, rel=0.1)
    with pytest.raises(BenchError, match="too few periods"):
        eld_bench.rail_settling(r, "rail", 321e-9, 391e-9)


def test_settled_state_is_the_fixed_point_of_a_linear_map():
    rng = np.random.default_rng(1)
    modes = np.diag([0.9, -0.8, 0.5])
    mixing = rng.normal(size=(4, 3))
    fixed = np.array([1.8, 0.9, 0.0, 1.65])
    start = rng.normal(size=3) * 0.05
    states = [fixed + mixing @ np.linalg.matrix_power(modes, k) @ start for k in range(8)]
    names = ["time", "v(a)", "b", "c", "xd.rail", "xm.m1#body", "vdd#branch"]
    table = np.column_stack([np.arange(8) * 2e-8, np.array(states), np.ones(8), np.ones(8)])
    found = eld_bench.settled_state(names, table)
    assert list(found) == ["v(a)", "b", "c", "xd.rail"]
    assert list(found.values()) == pytest.approx(fixed, abs=1e-6)


def test_state_lines_set_the_nodes_only():
    final = {"time": 8e-8, "v(a)": 1.0, "xd.rail": 1.6, "vdd#branch": -1e-3, "i(vx)": 2e-6,
             "m.xd.xm1.msky130_fd_pr__nfet_01v8#body": 0.0}
    lines = eld_bench.state_lines(final, ".ic", {"xd.rail": 0.01})
    assert lines == [".ic v(a)=1", ".ic v(xd.rail)=1.61"]
    assert eld_bench.state_lines(final, ".nodeset")[0] == ".nodeset v(a)=1"


@pytest.mark.skipif(not (CELLS / "dac.spice").exists(), reason="cells are not netlisted (make cells)")
def test_fixture_is_the_top_level_with_the_comparator_inputs_cut(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(p.read_text() for p in sorted(CELLS.glob("*.spice"))))
    corner = Corner("tt", 1.8, 27, tmp_path / "header.spice", netlist, tmp_path)
    fixture = eld_bench.build_fixture(corner)
    top = toplevel.Netlist.read()

    names = {line.split()[0].lower() for line in fixture.lines}
    assert {e.name.lower() for e in top.elements} <= names
    quant = next(l.split() for l in fixture.lines if l.split()[0] == top.instances_of("quantizer")[0].name)
    assert quant[3:5] == list(fixture.inputs)
    assert len(fixture.dacs) == len(top.instances_of("dac"))
    assert {d.kind for d in fixture.dacs} == {"rz", "hrz"}

    # every other element keeps its nets, ammeters aside
    kept = {l.split()[0]: l.split() for l in fixture.lines}
    for element in top.elements:
        if element.model in ("dac", "quantizer", "clkgen"):
            continue
        assert kept[element.name][1:len(element.nets) + 1] == \
            ["0" if n == "vss" else n for n in element.nets]
