# Row cells used by the block

import collections
import os
import re
import subprocess
import sys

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


def run(root, *arguments):
    return subprocess.run([sys.executable, "-m", "clatchet.block.uses", *arguments],
                          cwd=root, capture_output=True, text=True)


def without_cell(text, cell):
    kept, inside = [], False
    for line in text.split("\n"):
        inside = inside or line.startswith(f" {cell} ")
        if not inside:
            kept.append(line)
        elif line.endswith(";"):
            inside = False
    return "\n".join(kept)


# Row cells of a sign-off configuration

def test_row_cells_leave_out_cells_off_the_row(root):
    cells = uses.row_cells(case(root, "rows.toml"))
    print(f"rows  {' '.join(cells)}")
    assert cells == ["clatchet_inv_x1", "clatchet_tap", "clatchet_fill_x1", "clatchet_buf_x2"]


def test_config_without_cells_list_is_refused(root):
    path = case(root, "no_cells.toml")
    with pytest.raises(ValueError, match=re.escape(f"{path}: no [library] cells list")):
        uses.row_cells(path)


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = []\n', "no [library] cells list"),
    ('cells = ["clatchet_inv_x1"]\n', "no [library] cells list"),
    ('[library]\ncells = "clatchet_inv_x1"\n', "no [library] cells list"),
    ('[library]\ncells = ["clatchet_inv_x1", 4]\n', "something other than cell names"),
    ('[library]\ncells = ["clatchet_inv_x1"]\n[[cell]]\nname = "clatchet_inv_x1"\nrow = "no"\n',
     "row = 'no'"),
    ('[library]\ncells = ["clatchet_inv_x1"]\n[[cell]]\nrow = false\n', "has no name"),
    ('[library]\ncells = ["clatchet_inv_x1"]\n[[cell]]\nname = "a"\n[[cell]]\nname = "a"\n',
     "given twice"),
    ('[library]\ncells = ["clatchet_inv_x1"\n', "not readable as TOML"),
])
def test_spoiled_config_is_refused(tmp_path, text, message):
    path = tmp_path / "clatchet.toml"
    path.write_text(text)
    with pytest.raises(ValueError) as caught:
        uses.row_cells(str(path))
    print(f"refused  {caught.value}")
    assert str(caught.value).startswith(f"{path}: ")
    assert message in str(caught.value)


def test_missing_config_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        uses.row_cells(str(tmp_path / "absent.toml"))


# Instances of the routed-style netlist

def test_routed_netlist_counts(root):
    counts = uses.instances(read(case(root, "routed.v")))
    print(f"counts  {dict(counts)}")
    assert counts == collections.Counter(ROUTED_COUNTS)


def test_routed_netlist_uses_every_row_cell(root):
    cells = uses.row_cells(os.path.join(root, CONFIG))
    counts = uses.instances(read(case(root, "routed.v")))
    print(f"rows  {len(cells)}, missing {uses.missing(cells, counts)}")
    assert uses.missing(cells, counts) == []


def test_netlist_without_one_cell_names_it(root):
    text = read(case(root, "routed_no_celem.v"))

    # check that the case is the full netlist less the C-elements
    full = read(case(root, "routed.v"))
    assert text.split("\n")[1:] == without_cell(full, "clatchet_celem_x1").split("\n")[1:]

    cells = uses.row_cells(os.path.join(root, CONFIG))
    absent = uses.missing(cells, uses.instances(text))
    print(f"missing  {absent}")
    assert absent == ["clatchet_celem_x1"]


def test_missing_lists_each_absent_cell_once_sorted():
    counts = collections.Counter({"clatchet_inv_x1": 3, "clatchet_tap": 0})
    cells = ["clatchet_tielo", "clatchet_inv_x1", "clatchet_tap", "clatchet_tiehi", "clatchet_tielo"]
    assert uses.missing(cells, counts) == ["clatchet_tap", "clatchet_tiehi", "clatchet_tielo"]


# Hand-off netlist of the block

def test_handoff_netlist_counts(root):
    text = read(os.path.join(root, HANDOFF))

    # count the one-line instances of the hand-off style apart from the parser
    expected = collections.Counter(line.split()[0] for line in text.split("\n")
                                   if line.startswith("  clatchet_"))
    counts = uses.instances(text)
    print(f"{HANDOFF}  {sum(counts.values())} instances of {len(counts)} cells")
    assert expected
    assert counts == expected


# Forms of a statement

HEADER = "module top (a, y);\n input a;\n output y;\n"


@pytest.mark.parametrize("body, expected", [
    (" clatchet_fill_x1 FILLER_0_1 ();\n", {"clatchet_fill_x1": 1}),
    (" clatchet_fill_x4 FILLER_0_2 (.VDD(VDD),\n    .VSS(VSS));\n", {"clatchet_fill_x4": 1}),
    (" clatchet_tap TAP_0 (.VDD(VDD), .VSS(VSS));\n", {"clatchet_tap": 1}),
    (" clatchet_inv_x1 u1 (.A(a), .Y());\n", {"clatchet_inv_x1": 1}),
    (" clatchet_inv_x1\n   u1\n   (\n   .A ( a ) ,\n   .Y ( y )\n   )\n   ;\n", {"clatchet_inv_x1": 1}),
    (" clatchet_latn_x1 \\lat[0]  (.CK(1'b0), .D({ \\bus[1] , a }), .Q(w[3]));\n",
     {"clatchet_latn_x1": 1}),
    (" clatchet_inv_x1 \\u//1  (.A(\\n/*x ), .Y(\\module ));\n", {"clatchet_inv_x1": 1}),
    (" wire [3:0] w;\n wire b,\n   \\c[0] ,\n   d;\n assign y = a;\n assign w[0] = 1'b1;\n",
     {}),
    (" supply1 VDD;\n supply0 VSS;\n inout VPW;\n clatchet_tiehi t (.H(y));\n", {"clatchet_tiehi": 1}),
    (" // clatchet_inv_x1 u9 (.A(a), .Y(y));\n /* clatchet_inv_x1 u8\n (.A(a)); */\n"
     " clatchet_inv_x4 u7 (.A(a), /* drive */ .Y(y)); // out\n", {"clatchet_inv_x4": 1}),
])
def test_statement_forms(body, expected):
    counts = uses.instances(HEADER + body + "endmodule\n")
    print(f"read  {dict(counts)}")
    assert counts == collections.Counter(expected)


def test_module_without_ports():
    assert uses.instances("module top;\n clatchet_tap t ();\nendmodule") == {"clatchet_tap": 1}


# Netlists that must not be read

def test_garbled_netlist_raises_naming_the_line(root):
    with pytest.raises(NetlistError) as caught:
        uses.instances(read(case(root, "garbled.v")))
    print(f"refused  {caught.value}")
    assert str(caught.value).startswith("line 50: ")


def test_empty_netlist_raises(root):
    with pytest.raises(NetlistError, match="no module"):
        uses.instances(read(case(root, "empty.v")))


def test_comments_alone_raise():
    with pytest.raises(NetlistError, match="no module"):
        uses.instances("// nothing here\n/* nor here */\n")


@pytest.mark.parametrize("old, new, line, message", [
    ("    .B(an1),\n", "    .B(an1)\n", 40, "expected ',' or ')' after pin B in instance celem1"),
    ("    .Y(rd1));\n", "    .Y(rd1))\n", 36, "expected ';' after instance reqdly1_0 of clatchet_inv_x1"),
    ("    .Y(rd1));\n", "    .Y(rd1);\n", 35, "expected ',' or ')' after pin Y"),
    (" clatchet_inv_x1 reqdly1_1 (.A(rd1),\n", " clatchet_inv_x1 reqdly1_1 (rd1,\n", 36,
     "only named connections"),
    (" clatchet_inv_x1 reqdly1_1 (", " clatchet_inv_x1 reqdly1_0 (", 36, "instance reqdly1_0 is given twice"),
    ("    .Y(rd1));\n", "    .Y(rd1), .A(req_in));\n", 35, "pin A is connected twice"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " initial y = 1'b0;\n", 84, "starts with 'initial'"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " reg y;\n", 84, "starts with 'reg'"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " clatchet_tap #(1) t ();\n", 84,
     "unexpected character '#'"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " (* keep *) clatchet_tap t ();\n", 84,
     "unexpected character '*'"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " clatchet_tap t [1:0] ();\n", 84, "expected '('"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " clatchet_tap ();\n", 84, "expected an instance name"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " clatchet_tap wire ();\n", 84, "expected an instance name"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " clatchet_tap t ()\n", 85, "expected ';' after instance t of clatchet_tap"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " /* clatchet_tap t ();\n", 84, "never closed"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " `include \"cells.v\"\n", 84, "unexpected character '`'"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " clatchet_tap t\u00e9 ();\n", 84, "unexpected character"),
    (" clatchet_tap TAP_TAPCELL_ROW_0_0 ();\n", " \\ clatchet_tap t ();\n", 84, "unexpected character '\\\\'"),
    (" wire an1;\n", " wire an1\n", 19, "expected ';' in the wire declaration"),
    (" wire an1;\n", " wire [1:] an1;\n", 18, "expected a bit index"),
    (" wire an1;\n", " wire an1 = c1;\n", 18, "expected ';' in the wire declaration"),
    (" input ack_in;\n", " input wire ack_in;\n", 9, "expected a net name in the input declaration"),
    ("    q);\n", "    q;\n", 8, "expected ')' in the header"),
    ("    q);\n", "    input q);\n", 8, "expected a port name"),
    ("endmodule\n", "endmodule\nmodule other;\nendmodule\n", 95, "a second module"),
    ("endmodule\n", "endmodule\n clatchet_tap t ();\n", 95, "outside a module"),
    ("endmodule\n", "endmodule\nendmodule\n", 95, "endmodule without a module"),
    ("endmodule\n", "", 2, "module clatchet_pipeline has no endmodule"),
])
def test_altered_netlist_raises_naming_the_line(root, old, new, line, message):
    text = read(case(root, "routed.v"))
    assert text.count(old) == 1
    with pytest.raises(NetlistError) as caught:
        uses.instances(text.replace(old, new))
    print(f"refused  {caught.value}")
    assert str(caught.value).startswith(f"line {line}: ")
    assert message in str(caught.value)


# Command line

def test_cli_lists_every_row_cell(root):
    done = run(root, os.path.join(CASES, "routed.v"))
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    for cell in uses.row_cells(os.path.join(root, CONFIG)):
        assert re.search(rf"^{cell} +{ROUTED_COUNTS[cell]}$", done.stdout, re.MULTILINE)


def test_cli_fails_naming_the_absent_cell(root):
    netlist = os.path.join(CASES, "routed_no_celem.v")
    done = run(root, netlist)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert done.stderr.strip().split("\n") == [f"block: no instance of clatchet_celem_x1 in {netlist}"]


def test_cli_names_every_absent_cell(root, tmp_path, capsys):
    text = read(case(root, "routed.v"))
    for cell in ("clatchet_tiehi", "clatchet_fill_x16", "clatchet_celem_x1"):
        text = without_cell(text, cell)
    netlist = tmp_path / "routed.v"
    netlist.write_text(text)
    code = uses.main([str(netlist), "--config", os.path.join(root, CONFIG)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 1
    assert captured.err.strip().split("\n") == [
        f"block: no instance of {cell} in {netlist}"
        for cell in ("clatchet_celem_x1", "clatchet_fill_x16", "clatchet_tiehi")]


def test_cli_lists_only_row_cells(root, capsys):
    code = uses.main([case(root, "routed.v"), "--config", case(root, "rows.toml")])
    captured = capsys.readouterr()
    print(captured.out)
    assert code == 0
    listed = [line.split()[0] for line in captured.out.strip().split("\n")[:-1]]
    assert listed == ["clatchet_inv_x1", "clatchet_tap", "clatchet_fill_x1", "clatchet_buf_x2"]


@pytest.mark.parametrize("name, message", [
    ("absent.v", "cannot read"),
    ("empty.v", "no module"),
    ("garbled.v", "line 50: "),
])
def test_cli_stops_on_a_netlist_it_cannot_read(root, capsys, name, message):
    netlist = case(root, name)
    assert os.path.exists(netlist) == (name != "absent.v")
    code = uses.main([netlist, "--config", os.path.join(root, CONFIG)])
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 2
    assert netlist in captured.err
    assert message in captured.err
    assert captured.out == ""


def test_cli_stops_on_a_config_without_cells(root, capsys):
    code = uses.main([case(root, "routed.v"), "--config", case(root, "no_cells.toml")])
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 2
    assert "no [library] cells list" in captured.err


# Cells the flow places

def test_flow_cells_of_config_mk(root):
    cells = uses.flow_cells(read(case(root, "config.mk")))
    print(f"flow  {sorted(cells)}")
    assert cells == {"clatchet_tap", "clatchet_fill_x16", "clatchet_fill_x4", "clatchet_fill_x1"}


def test_config_mk_without_fill_cells_fails(root):
    with pytest.raises(ValueError, match="sets no FILL_CELLS"):
        uses.flow_cells(read(case(root, "config_no_fill.mk")))


@pytest.mark.parametrize("old, new, message", [
    ("export TAP_CELL_NAME = clatchet_tap\n", "", "sets no TAP_CELL_NAME"),
    ("export TAP_CELL_NAME = clatchet_tap\n", "export TAP_CELL_NAME = clatchet_tap clatchet_fill_x1\n",
     "TAP_CELL_NAME must name one cell"),
    ("export TAP_CELL_NAME = clatchet_tap\n", "export TAP_CELL_NAME =\n", "must list cell names"),
    ("export TAP_CELL_NAME = clatchet_tap\n", "export TAP_CELL_NAME = $(TAP)\n", "must list cell names"),
    ("export TAP_CELL_NAME = clatchet_tap\n", "TAP_CELL_NAME += clatchet_tap\n", "line 6: cannot read"),
    ("export TAP_CELL_NAME = clatchet_tap\n", "override TAP_CELL_NAME = clatchet_tap\n", "line 6: cannot read"),
    ("export TAP_CELL_NAME = clatchet_tap\n",
     "export TAP_CELL_NAME = clatchet_tap\nexport TAP_CELL_NAME = clatchet_tap\n", "line 7: TAP_CELL_NAME is set twice"),
    ("export TAP_CELL_NAME = clatchet_tap\n",
     "ifeq ($(FLOW_VARIANT),taps)\nexport TAP_CELL_NAME = clatchet_tap\nendif\n", "inside a conditional"),
    ("export TAP_CELL_NAME = clatchet_tap\n", "export TAP_CELL_NAME = clatchet_tap\nendif\n",
     "endif without a conditional"),
    ("export FILL_CELLS", "# export FILL_CELLS", "sets no FILL_CELLS"),
])
def test_altered_config_mk_fails(root, old, new, message):
    text = read(case(root, "config.mk"))
    assert text.count(old) == 1
    with pytest.raises(ValueError) as caught:
        uses.flow_cells(text.replace(old, new))
    print(f"refused  {caught.value}")
    assert message in str(caught.value)


def test_config_mk_references_are_not_settings(root):
    text = read(case(root, "config.mk")) + "export PHYSICAL_CELLS = $(FILL_CELLS) $(TAP_CELL_NAME)\n"
    assert uses.flow_cells(text) == {"clatchet_tap", "clatchet_fill_x16", "clatchet_fill_x4",
                                     "clatchet_fill_x1"}


# The block as handed to the flow

def test_block_netlist_and_flow_cover_row_cells(root):
    flow_path = os.path.join(root, FLOW)
    if not os.path.exists(flow_path):
        pytest.fail(f"{FLOW} is missing, so the cells that the flow places are unknown")

    cells = uses.row_cells(os.path.join(root, CONFIG))
    counts = uses.instances(read(os.path.join(root, HANDOFF)))
    placed = uses.flow_cells(read(flow_path), FLOW)
    for cell in cells:
        print(f"{cell:24s} {counts.get(cell, 0):4d} in {HANDOFF}{', placed by the flow' if cell in placed else ''}")
    uncovered = [cell for cell in uses.missing(cells, counts) if cell not in placed]
    assert uncovered == [], f"no instance in {HANDOFF} and not placed by {FLOW}: {', '.join(uncovered)}"
