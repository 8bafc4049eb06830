import numpy as np
import pytest

from doolatch.readpath import ReadpathError, differential, margin_ratio, parse_cells, states, ROWS, COLUMNS


def test_differential_follows_stored_value():
    stored = np.array([[1, 0]])
    bitline = np.array([[20e-6, 1e-9]])
    complement = np.array([[1e-9, 18e-6]])
    result = differential(bitline, complement, stored)
    assert result[0] == pytest.approx([20e-6 - 1e-9, 18e-6 - 1e-9])


def test_flipped_cell_reads_negative():
    stored = np.array([[1]])
    result = differential(np.array([[1e-9]]), np.array([[15e-6]]), stored)
    assert result[0, 0] < 0


def test_worst_of_unequal_cells_in_both_orders():
    stored = np.array([[1, 1]])
    for pair in ((8e-6, 17e-6), (17e-6, 8e-6)):
        result = differential(np.array([pair]), np.zeros((1, 2)), stored)
        assert result.min() == pytest.approx(8e-6)


def test_margin_ratio_of_known_values():
    assert margin_ratio(8e-6, 0.8e-6) == pytest.approx(10.0)
    assert margin_ratio(8e-6, 1.6e-6) == pytest.approx(5.0)
    with pytest.raises(ReadpathError):
        margin_ratio(8e-6, 0.0)


def test_parse_cells_complete_and_missing():
    lines = [f"cell {row} {column} {1e-6 * (row + 1):.6E} {2e-9:.6E}" for row in range(ROWS) for column in range(COLUMNS)]
    bitline, complement = parse_cells("\n".join(lines) + "\n")
    assert bitline[3, 5] == pytest.approx(4e-6)
    assert complement[15, 15] == pytest.approx(2e-9)
    with pytest.raises(ReadpathError):
        parse_cells("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ReadpathError):
        parse_cells("cell 0 0 garbled 1e-9\n")


def test_states_are_fixed_and_mixed():
    first = states()
    assert np.array_equal(first, states())
    assert 0 < first.sum() < ROWS * COLUMNS


def test_printed_reads_a_figure_and_refuses_missing_or_garbled():
    from doolatch.readpath import printed
    log = "reads_ok = 3\none_static_mv = 153.2\nzero_static_mv = 12.5\n"
    assert printed(log, "one_static_mv") == pytest.approx(153.2)
    assert printed(log, "zero_static_mv") == pytest.approx(12.5)
    with pytest.raises(ReadpathError):
        printed(log, "headroom_mv")
    with pytest.raises(ReadpathError):
        printed("headroom_mv = nan-ish\n", "headroom_mv")


def test_cell_deck_holds_the_one_side_at_the_read_level(tmp_path):
    from pathlib import Path
    from doolatch.readpath import cell_deck
    root = Path(__file__).resolve().parent.parent
    stored = np.zeros((ROWS, COLUMNS), dtype=int)
    stored[0, 3] = 1
    text = cell_deck("header.inc", "netlist.inc", root, stored, 1.2, one_level=0.15, zero_level=0.01)
    row0 = text.split("alter VWL0 dc=1.2")[0]
    assert "alter VBL3 dc=0.15000" in row0 and "alter VBLB3 dc=0.01000" in row0
    assert "alter VBL2 dc=0.01000" in row0 and "alter VBLB2 dc=0.15000" in row0


def test_slice_read_deck_reads_through_the_schematic_slice():
    from pathlib import Path
    from doolatch.readpath import SCHEMATIC_SLICE, slice_read_deck
    root = Path(__file__).resolve().parent.parent
    text = slice_read_deck("header.inc", "netlist.inc", root)
    assert f".subckt {SCHEMATIC_SLICE} " in text
    instances = [line for line in text.splitlines() if line.startswith("+") and line.split()[-1].startswith("doolatch_datapath")]
    assert instances and all(line.split()[-1] == SCHEMATIC_SLICE for line in instances)
    assert ".include netlist.inc" in text
