# Kit comparison table of the README

import os

import pytest

from clatchet.characterise import compare, liberty

START = "<!-- kit comparison: python -m clatchet.characterise.compare -->\n"
END = "<!-- end of kit comparison -->"


def kit_liberty():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, compare.KIT_LIBERTY)
    if not os.path.isfile(path):
        pytest.fail(f"the kit's Liberty {path} is missing")
    return liberty.read(path)


def readme_block(root, start, end):
    with open(os.path.join(root, "README.md")) as handle:
        text = handle.read()
    assert start in text and end in text
    return text.split(start, 1)[1].split(end, 1)[0]


def test_readme_table_is_the_output_of_the_comparison(root):
    ours = liberty.read(os.path.join(root, compare.OURS))
    assert readme_block(root, START, END) == compare.table_text(compare.rows(ours, kit_liberty()))


SEQUENTIAL_START = "<!-- sequential comparison: python -m clatchet.characterise.compare -->\n"
SEQUENTIAL_END = "<!-- end of sequential comparison -->"


def test_readme_sequential_table_is_the_output_of_the_comparison(root):
    ours = liberty.read(os.path.join(root, compare.OURS))
    assert readme_block(root, SEQUENTIAL_START, SEQUENTIAL_END) == \
        compare.sequential_text(compare.sequential_rows(ours, kit_liberty()))


def test_inverter_figures_are_read_at_the_grid_point(root):
    ours = liberty.read(os.path.join(root, compare.OURS))
    inverter = ours.one("cell", "clatchet_inv_x1")
    timing = inverter.one("pin", "Y").find("timing")[0]
    _, _, rise = liberty.read_table(timing.one("cell_rise"))
    _, _, fall = liberty.read_table(timing.one("cell_fall"))
    figures = compare.figures(ours, "clatchet_inv_x1", 0.3294, 0.0648)
    assert figures["delay"] == pytest.approx((rise[3][3] + fall[3][3]) / 2)
    assert figures["area"] == pytest.approx(7.2576)


def test_ratio_is_ours_over_the_kit():
    assert compare.cell_text("area", {"area": 3.0}, {"area": 2.0}) == "3.00 / 2.00 (1.50)"
    assert compare.cell_text("area", {"area": 2.0}, {"area": 3.0}) == "2.00 / 3.00 (0.67)"
    assert compare.cell_text("leakage", {"leakage": 5.0}, {"leakage": 0.0}) == "5 / 0"
    assert compare.cell_text("delay", {}, {"delay": 1.0}) == ""


def test_a_point_off_the_grid_fails():
    with pytest.raises(compare.CompareError, match="the load 0.05 is no grid point"):
        compare.lookup([0.1, 0.2], [0.01, 0.1], [[1, 2], [3, 4]], 0.1, 0.05)
    assert compare.lookup([0.1, 0.2], [0.01, 0.1], [[1, 2], [3, 4]], 0.2, 0.01) == 3


def test_an_unknown_cell_fails(root):
    ours = liberty.read(os.path.join(root, compare.OURS))
    with pytest.raises(compare.CompareError, match="0 cells named nokit_inv"):
        compare.figures(ours, "nokit_inv", 0.3294, 0.0648)


def test_a_missing_liberty_fails(tmp_path, capsys):
    assert compare.main(["--ours", str(tmp_path / "none.lib")]) == 1
    assert "none.lib is missing" in capsys.readouterr().err


# Sequential cells

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "compare")

SEQUENTIAL_TABLE = (
    "| Cell | Kit cell | Area (um²) | Data to output (ns) | Clock to output (ns) | Setup (ns) | Hold (ns) "
    "| Pulse width (ns) | Leakage (pW) | Energy (fJ) |\n"
    "|---|---|---|---|---|---|---|---|---|---|\n"
    "| `clatchet_latn_x1` | sg13g2_dllrq_1 | 30.00 / 24.00 (1.25) | 0.400 / 0.500 (0.80) | 0.500 / 0.400 (1.25) "
    "| 0.120 / 0.100 (1.20) | -0.020 / -0.010 (2.00) | 0.150 / 0.100 (1.50) | 150 / 300 (0.50) "
    "| 12.00 / 8.00 (1.50) |\n"
    "| `clatchet_celem_x1` |  | 20.00 | 0.500 |  |  |  |  | 100 | 40.00 |\n"
)


def case_pair():
    return (liberty.read(os.path.join(CASES, "ours.lib")), liberty.read(os.path.join(CASES, "kit.lib")))


def timing(library, cell, pin, timing_type):
    return next(group for group in library.one("cell", cell).one("pin", pin).find("timing")
                if group.attributes["timing_type"] == timing_type)


def test_sequential_table_of_the_hand_written_pair():
    ours, kit = case_pair()
    assert compare.sequential_text(compare.sequential_rows(ours, kit)) == SEQUENTIAL_TABLE


def test_the_greater_of_rise_and_fall_constraint_is_taken():
    ours, kit = case_pair()
    mine = compare.sequential_figures(ours, "clatchet_latn_x1", {"data": "D", "clock": "CK", "output": "Q"},
                                      0.3294, 0.0648, 0.0186)
    theirs = compare.sequential_figures(kit, "sg13g2_dllrq_1", {"data": "D", "clock": "GATE_N", "output": "Q"},
                                        0.3294, 0.0648, 0.0186)
    assert (mine["setup"], mine["hold"]) == (0.12, -0.02)
    assert (theirs["setup"], theirs["hold"]) == (0.1, -0.01)

    # Swap the rise and fall tables of every constraint
    for library, cell, pin in ((ours, "clatchet_latn_x1", "D"), (kit, "sg13g2_dllrq_1", "D")):
        for timing_type in ("setup_rising", "hold_rising"):
            for table in timing(library, cell, pin, timing_type).groups:
                table.kind = {"rise_constraint": "fall_constraint", "fall_constraint": "rise_constraint"}[table.kind]
    assert compare.sequential_text(compare.sequential_rows(ours, kit)) == SEQUENTIAL_TABLE


def test_the_kit_latch_is_read_at_the_grid_point():
    kit = kit_liberty()
    figures = compare.sequential_figures(kit, "sg13g2_dllrq_1", {"data": "D", "clock": "GATE_N", "output": "Q"},
                                         0.3294, 0.0648, 0.0186)
    assert figures["area"] == pytest.approx(29.0304)
    assert figures["setup"] == pytest.approx(0.0929172)
    assert figures["hold"] == pytest.approx(-0.0660201)
    assert figures["width"] == pytest.approx(0.108643)


def test_a_missing_constraint_table_fails():
    ours, kit = case_pair()
    hold = timing(ours, "clatchet_latn_x1", "D", "hold_rising")
    hold.groups = [group for group in hold.groups if group.kind != "fall_constraint"]
    with pytest.raises(compare.CompareError,
                       match="the hold_rising arc of clatchet_latn_x1 pin D related to CK has 0 fall_constraint"):
        compare.sequential_rows(ours, kit)


def test_a_missing_pulse_width_table_fails():
    ours, kit = case_pair()
    width = timing(kit, "sg13g2_dllrq_1", "GATE_N", "min_pulse_width")
    width.groups = []
    with pytest.raises(compare.CompareError,
                       match="the min_pulse_width arc of sg13g2_dllrq_1 pin GATE_N related to GATE_N has 0 "
                             "fall_constraint"):
        compare.sequential_rows(ours, kit)

    ours, kit = case_pair()
    width = timing(ours, "clatchet_latn_x1", "CK", "min_pulse_width")
    del width.groups[0].complex["values"]
    with pytest.raises(compare.CompareError, match="the fall_constraint table of the min_pulse_width arc .* no values"):
        compare.sequential_rows(ours, kit)

    ours, kit = case_pair()
    clock = ours.one("cell", "clatchet_latn_x1").one("pin", "CK")
    clock.groups = []
    with pytest.raises(compare.CompareError, match="clatchet_latn_x1 pin CK has 0 min_pulse_width arcs related to CK"):
        compare.sequential_rows(ours, kit)


def test_a_sequential_point_off_the_grid_fails():
    ours, kit = case_pair()
    with pytest.raises(compare.CompareError,
                       match=r"the data slew 0.6408 is no grid point of the table \(0.0186, 0.51636"):
        compare.sequential_rows(ours, kit, constraint_slew=0.6408)
    with pytest.raises(compare.CompareError, match="the slew 0.174 is no grid point"):
        compare.sequential_rows(ours, kit, slew=0.174)

    width = timing(ours, "clatchet_latn_x1", "CK", "min_pulse_width")
    width.groups[0].complex["index_1"] = [["0.05, 0.6408, 2.5074"]]
    with pytest.raises(compare.CompareError, match="the clock slew 0.0186 is no grid point"):
        compare.sequential_rows(ours, kit)


def test_a_missing_sequential_cell_or_arc_fails():
    ours, kit = case_pair()
    kit.groups = [group for group in kit.groups if group.arguments != ["sg13g2_dllrq_1"]]
    with pytest.raises(compare.CompareError, match="0 cells named sg13g2_dllrq_1"):
        compare.sequential_rows(ours, kit)

    ours, kit = case_pair()
    output = ours.one("cell", "clatchet_latn_x1").one("pin", "Q")
    output.groups = [group for group in output.groups if group.attributes.get("timing_type") != "falling_edge"]
    with pytest.raises(compare.CompareError, match="clatchet_latn_x1 pin Q has 0 falling_edge arcs related to CK"):
        compare.sequential_rows(ours, kit)


def test_the_command_prints_the_sequential_table_second(tmp_path, monkeypatch, capsys):
    kit_path = tmp_path / compare.KIT_LIBERTY
    kit_path.parent.mkdir(parents=True)
    with open(os.path.join(CASES, "kit.lib")) as handle:
        kit_path.write_text(handle.read())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(compare, "NEAREST", {})
    assert compare.main(["--ours", os.path.join(CASES, "ours.lib")]) == 0
    assert capsys.readouterr().out == compare.table_text([]) + "\n" + SEQUENTIAL_TABLE
