# ============================================================================
# test_netlist.py
# Run-time board assembly for command benches
# ============================================================================

import shutil
from pathlib import Path

import pytest

from eurygain import netlist

CASES = Path(__file__).resolve().parent / "cases" / "netlist"


@pytest.fixture
def kit(tmp_path):
    library = tmp_path / netlist.KIT_CELLS
    library.parent.mkdir(parents=True)
    shutil.copy(CASES / "kit.spice", library)
    return tmp_path


def cells(text):
    return dict(netlist.blocks(netlist.joined_lines(text)))


# ---------------------------------------------------------------- known answers

def test_supplied_cell_replaces_the_project_copy(kit):
    text = netlist.board(CASES / "supplied.spice", CASES / "top.spice", kit)
    board = cells(text)
    assert "stage" not in board
    assert "chain" in board
    assert text.splitlines()[1] == f".include {(CASES / 'supplied.spice').resolve()}"
    assert "r1 a b 1k" not in text


def test_only_the_kit_cells_used_are_copied(kit):
    board = cells(netlist.board(CASES / "supplied.spice", CASES / "top.spice", kit))
    assert "sky130_fd_sc_hd__conb_1_stub" in board
    assert "sky130_fd_sc_hd__inv_1" not in board


def test_top_level_lines_are_kept_once(kit):
    text = netlist.board(CASES / "supplied.spice", CASES / "top.spice", kit)
    assert text.count("vsup   vdd 0 1.8") == 1
    assert text.count("xdut   vdd out chain") == 1


def test_inline_comments_and_continuations():
    assert netlist.joined_lines("r1 a b 1k   $ note\n+ tc1=0\n* whole\n") == ["r1 a b 1k tc1=0"]


# ---------------------------------------------------------------- bad input

def test_missing_netlist_fails(kit, tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing signoff netlist"):
        netlist.board(tmp_path / "none.spice", CASES / "top.spice", kit)


def test_unclosed_subcircuit_fails(kit):
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.board(CASES / "unclosed.spice", CASES / "top.spice", kit)


def test_netlist_without_subcircuits_fails(kit, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\nr1 a 0 1k\n")
    with pytest.raises(netlist.NetlistError, match="defines no subcircuit"):
        netlist.board(empty, CASES / "top.spice", kit)


def test_undefined_cell_fails(kit, tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("xdut a b nowhere\n")
    with pytest.raises(netlist.NetlistError, match="defined nowhere: nowhere"):
        netlist.board(CASES / "supplied.spice", top, kit)


def test_kit_cell_missing_from_the_kit_fails(kit, tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("xdut a b c d sky130_fd_sc_hd__nand9_1\n")
    with pytest.raises(netlist.NetlistError, match="not in the kit"):
        netlist.board(CASES / "supplied.spice", top, kit)


def test_missing_include_fails(kit, tmp_path):
    top = tmp_path / "top.spice"
    top.write_text('.include "absent.spice"\n')
    with pytest.raises(netlist.NetlistError, match="missing netlist"):
        netlist.board(CASES / "supplied.spice", top, kit)


# ---------------------------------------------------------------- replaced subcircuits

def test_replacement_stands_in_for_the_project_cell(kit):
    text = netlist.board(CASES / "supplied.spice", CASES / "top.spice", kit,
                         replace=[CASES / "chain_swap.spice"])
    board = cells(text)
    assert board["chain"] == [".subckt chain a b", "r9     a b 5k", ".ends chain"]
    assert "sky130_fd_sc_hd__conb_1_stub" not in board
    assert text.count(".subckt chain") == 1


def test_replacement_with_other_ports_fails(kit, tmp_path):
    swap = tmp_path / "swap.spice"
    swap.write_text(".subckt chain b a\nr1 a b 1k\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="has ports b a, the board's has a b"):
        netlist.board(CASES / "supplied.spice", CASES / "top.spice", kit, replace=[swap])


def test_replacement_of_an_absent_cell_fails(kit, tmp_path):
    swap = tmp_path / "swap.spice"
    swap.write_text(".subckt nowhere a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no subcircuit nowhere to replace"):
        netlist.board(CASES / "supplied.spice", CASES / "top.spice", kit, replace=[swap])


def test_replacement_of_a_supplied_cell_fails(kit, tmp_path):
    swap = tmp_path / "swap.spice"
    swap.write_text(".subckt stage a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="supplies the replaced subcircuits stage"):
        netlist.board(CASES / "supplied.spice", CASES / "top.spice", kit, replace=[swap])


def test_replacement_file_with_two_cells_fails(kit, tmp_path):
    swap = tmp_path / "swap.spice"
    swap.write_text(".subckt chain a b\nr1 a b 1k\n.ends\n.subckt other a\nr1 a 0 1k\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="exactly one subcircuit, it defines 2"):
        netlist.board(CASES / "supplied.spice", CASES / "top.spice", kit, replace=[swap])
