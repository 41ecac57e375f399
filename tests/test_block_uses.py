# Row cells used by the block

import collections
import os

import pytest

from clatchet.block import uses
from clatchet.block.uses import NetlistError

CASES = os.path.join("tests", "cases", "block")
CONFIG = os.path.join("signoff", "clatchet.toml")
HANDOFF = os.path.join("block", "micropipeline.v")
FLOW = os.path.join("block", "config.mk")

ROUTED_COUNTS = {
    "clatchet_inv_x1": 8, "clatchet_inv_x4": 2, "clatchet_buf_x2": 2, "clatchet_celem_x1": 2,
    "clatchet_latn_x1": 6, "clatchet_tiehi": 1, "clatchet_tielo": 1, "clatchet_tap": 4,
    "clatchet_fill_x16": 1, "clatchet_fill_x4": 2, "clatchet_fill_x1": 3,
}


def case(root, name):
    return os.path.join(root, CASES, name)


def read(path):
    with open(path) as handle:
        return handle.read()


# Row cells of a sign-off configuration

def test_row_cells_of_the_library(root):
    cells = uses.row_cells(os.path.join(root, CONFIG))
    print(f"row cells  {cells}")
    assert "clatchet_latn_x1" in cells and "clatchet_fill_x16" in cells


def test_row_cells_leave_out_cells_off_the_row(root):
    cells = uses.row_cells(case(root, "rows.toml"))
    print(f"row cells  {cells}")
    assert cells == ["clatchet_inv_x1", "clatchet_tap", "clatchet_fill_x1", "clatchet_buf_x2"]


def test_config_without_cells_list_is_refused(root):
    with pytest.raises(ValueError, match="no \\[library\\] cells list"):
        uses.row_cells(case(root, "no_cells.toml"))


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = ["clatchet_inv_x1", 3]\n', "something other than cell names"),
    ('[library]\ncells = ["clatchet_inv_x1"]\n[[cell]]\nrow = false\n', "has no name"),
    ('[library]\ncells = ["clatchet_inv_x1"]\n[[cell]]\nname = "a"\n[[cell]]\nname = "a"\n', "given twice"),
    ('[library]\ncells = ["clatchet_inv_x1"]\n[[cell]]\nname = "a"\nrow = "no"\n', "not true or false"),
    ('[library\ncells = []\n', "not readable as TOML"),
])
def test_spoiled_config_is_refused(tmp_path, text, message):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        uses.row_cells(path)


def test_missing_config_fails(tmp_path):
    with pytest.raises(OSError):
        uses.row_cells(tmp_path / "absent.toml")


# Instances of a netlist

def test_routed_netlist_counts(root):
    counts = uses.instances(read(case(root, "routed.v")))
    print(f"routed.v  {dict(counts)}")
    assert counts == collections.Counter(ROUTED_COUNTS)


def test_handoff_netlist_counts(root):
    text = read(os.path.join(root, HANDOFF))

    # count the one-line instances of the hand-off style apart from Yosys
    expected = collections.Counter(line.split()[0] for line in text.split("\n") if line.startswith("  clatchet_"))
    counts = uses.instances(text)
    print(f"{HANDOFF}  {sum(counts.values())} instances of {len(counts)} cells")
    assert expected and counts == expected


def test_instance_forms():
    text = ("module top (a, y);\n input a;\n output y;\n wire [3:0] w;\n"
            " clatchet_fill_x1 FILLER_0_1 ();\n"
            " clatchet_inv_x1\n   u1\n   (\n   .A ( a ) ,\n   .Y ( w[0] )\n   )\n   ;\n"
            " clatchet_latn_x1 \\lat[0]  (.CK(1'b0), .D(a), .Q(w[3]));\n"
            " // clatchet_inv_x1 u9 (.A(a), .Y(y));\n /* clatchet_inv_x1 u8 (.A(a)); */\n"
            " clatchet_inv_x4 u7 (.A(a), .Y(y));\nendmodule\n")
    counts = uses.instances(text)
    print(f"read  {dict(counts)}")
    assert counts == collections.Counter({"clatchet_fill_x1": 1, "clatchet_inv_x1": 1,
                                          "clatchet_latn_x1": 1, "clatchet_inv_x4": 1})


def test_garbled_netlist_raises(root):
    with pytest.raises(NetlistError) as caught:
        uses.instances(read(case(root, "garbled.v")))
    print(f"refused  {caught.value}")
    assert "syntax error" in str(caught.value)


def test_empty_netlist_raises(root):
    with pytest.raises(NetlistError, match="one module, not 0"):
        uses.instances(read(case(root, "empty.v")))


def test_two_modules_raise():
    with pytest.raises(NetlistError, match="one module, not 2"):
        uses.instances("module a;\n clatchet_tap t ();\nendmodule\nmodule b;\n clatchet_tap t ();\nendmodule\n")


def test_behavioural_netlist_raises():
    with pytest.raises(NetlistError, match="not a gate-level netlist"):
        uses.instances("module a (x, y);\n input x;\n output y;\n assign y = ~x;\nendmodule\n")


def test_missing_cells_sorted_once():
    counts = collections.Counter({"clatchet_inv_x1": 3, "clatchet_tap": 0})
    cells = ["clatchet_tielo", "clatchet_inv_x1", "clatchet_tap", "clatchet_tiehi", "clatchet_tielo"]
    assert uses.missing(cells, counts) == ["clatchet_tap", "clatchet_tiehi", "clatchet_tielo"]


# Cells the flow places

def test_flow_cells_of_config_mk(root):
    cells = uses.flow_cells(case(root, "config.mk"))
    print(f"flow  {sorted(cells)}")
    assert cells == {"clatchet_tap", "clatchet_fill_x16", "clatchet_fill_x4", "clatchet_fill_x1"}


def test_config_mk_without_fill_cells_fails(root):
    with pytest.raises(ValueError, match="sets no FILL_CELLS"):
        uses.flow_cells(case(root, "config_no_fill.mk"))


@pytest.mark.parametrize("old, new, message", [
    ("export TAP_CELL_NAME = clatchet_tap\n", "", "sets no TAP_CELL_NAME"),
    ("export TAP_CELL_NAME = clatchet_tap\n", "export TAP_CELL_NAME = clatchet_tap clatchet_fill_x1\n",
     "TAP_CELL_NAME must name one cell"),
    ("export TAP_CELL_NAME = clatchet_tap\n", "export TAP_CELL_NAME = clatchet_tap\nifeq (\n", "make cannot read it"),
])
def test_altered_config_mk_fails(root, tmp_path, old, new, message):
    text = read(case(root, "config.mk"))
    assert text.count(old) == 1
    path = tmp_path / "config.mk"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError) as caught:
        uses.flow_cells(path)
    print(f"refused  {caught.value}")
    assert message in str(caught.value)


def test_missing_config_mk_fails(tmp_path):
    with pytest.raises(ValueError, match="make cannot read it"):
        uses.flow_cells(tmp_path / "absent.mk")


# The block as handed to the flow (design review R1)

def test_block_netlist_and_flow_cover_row_cells(root):
    cells = uses.row_cells(os.path.join(root, CONFIG))
    counts = uses.instances(read(os.path.join(root, HANDOFF)))
    placed = uses.flow_cells(os.path.join(root, FLOW))
    for cell in cells:
        print(f"{cell:24s} {counts.get(cell, 0):4d} in {HANDOFF}{', placed by the flow' if cell in placed else ''}")
    left = uses.uncovered(cells, counts, placed)
    assert left == [], f"no instance in {HANDOFF} and not placed by {FLOW}: {', '.join(left)}"


def test_netlist_without_one_cell_is_found(root):
    cells = uses.row_cells(os.path.join(root, CONFIG))
    counts = uses.instances(read(case(root, "routed_no_celem.v")))
    placed = uses.flow_cells(os.path.join(root, FLOW))
    left = uses.uncovered(cells, counts, placed)
    print(f"uncovered  {left}")
    assert left == ["clatchet_celem_x1"]


def test_flow_without_its_fills_is_found(root):
    cells = uses.row_cells(os.path.join(root, CONFIG))
    counts = uses.instances(read(os.path.join(root, HANDOFF)))
    left = uses.uncovered(cells, counts, {"clatchet_tap"})
    print(f"uncovered  {left}")
    assert left == ["clatchet_fill_x1", "clatchet_fill_x16", "clatchet_fill_x4"]
