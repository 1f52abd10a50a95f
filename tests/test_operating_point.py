import pytest

from model import ngspice
from model.operating_point import check, nodeset_lines, read_nodes

RUNNING = {"xbias.degen": 0.076, "xbias.forced": 1.2, "vcm": 0.9}


def test_read_nodes_keeps_voltages_only(tmp_path):
    listing = tmp_path / "nodes.txt"
    listing.write_text("a1p = 9.010000e-01\nv(a1n) = 8.990000e-01\n"
                       "vdd#branch = -2.1e-03\ni(vmeter) = 1e-06\n@m.x1.m1[id] = 1e-6\n")
    assert read_nodes(listing) == {"a1p": 0.901, "a1n": 0.899}


def test_read_nodes_fails_without_its_file(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        read_nodes(tmp_path / "nodes.txt")


def test_check_passes_a_running_balanced_point():
    check({**RUNNING, "a1p": 0.91, "a1n": 0.89}, [("a1p", "a1n")], 0.05)


@pytest.mark.parametrize("nodes, why", [
    ({**RUNNING, "xbias.degen": 0.0, "a1p": 0.9, "a1n": 0.9}, "xbias.degen"),
    ({**RUNNING, "a1p": 1.2, "a1n": 1.2}, "common mode"),
    ({**RUNNING, "a1p": 1.0, "a1n": 0.8}, "apart"),
])
def test_check_fails_a_dead_or_unbalanced_point(nodes, why):
    with pytest.raises(ngspice.SimulationError, match=why):
        check(nodes, [("a1p", "a1n")], 0.05)


def test_common_mode_alone_ignores_balance():
    check({**RUNNING, "a1p": 1.0, "a1n": 0.8}, [("a1p", "a1n")])


def test_nodesets_leave_out_whole_instances():
    lines = nodeset_lines({"xd4r.rail": 1.5, "xd4r_d": 0.0, "a1p": 0.9}, ["xd4r"])
    assert lines.splitlines() == [".nodeset v(xd4r_d)=0", ".nodeset v(a1p)=0.9"]
