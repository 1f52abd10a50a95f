import numpy as np
import pytest

from model import ngspice
from model.ngspice import SimulationError

DIVIDER = """* divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
wrdata out.txt v(b)
.endc
.end
"""


def test_a_clean_deck_runs(tmp_path):
    ngspice.run(DIVIDER, tmp_path, "divider")
    table = ngspice.read_table(tmp_path / "out.txt", 2)
    assert table[0, 1] == pytest.approx(0.75)


def test_an_unknown_subcircuit_fails(tmp_path):
    deck = DIVIDER.replace("r2 b 0 3k", "x2 b 0 nosuchcell")
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "broken")


def test_a_failed_measure_fails(tmp_path):
    deck = DIVIDER.replace("wrdata out.txt v(b)", "meas dc never when v(b)=5")
    deck = deck.replace("op\n", "dc v1 0 1 0.1\n")
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "measure")


def test_tables_must_be_whole(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        ngspice.read_table(tmp_path / "missing.txt", 2)
    (tmp_path / "ragged.txt").write_text("1 2\n3\n")
    with pytest.raises(SimulationError, match="columns"):
        ngspice.read_table(tmp_path / "ragged.txt", 2)
    (tmp_path / "text.txt").write_text("1 x\n")
    with pytest.raises(SimulationError, match="not numeric"):
        ngspice.read_table(tmp_path / "text.txt", 2)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(SimulationError, match="empty"):
        ngspice.read_table(tmp_path / "empty.txt", 2)


def test_codes_to_bits():
    assert ngspice.bits_of(5, 3) == [1, 0, 1]
    with pytest.raises(ValueError):
        ngspice.bits_of(8, 3)


def test_points_of_a_binary_raw_file(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
              "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tvdd#branch\tcurrent\n"
              "Binary:\n")
    path = tmp_path / "run.raw"
    path.write_bytes(header.encode() + np.array([0, 1, 2, 1e-9, 3, 4], dtype="<f8").tobytes())
    names, table = ngspice.read_raw(path)
    assert names == ["time", "v(a)", "vdd#branch"]
    assert table.tolist() == [[0, 1, 2], [1e-9, 3, 4]]
    path.write_bytes(header.encode() + np.array([0, 1, 2, 1e-9], dtype="<f8").tobytes())
    with pytest.raises(ngspice.SimulationError, match="cut short"):
        ngspice.read_raw(path)
