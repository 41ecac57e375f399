# Table readings between index points

import os
import tomllib

import pytest

from clatchet.characterise import corners, decks, grid, interpolation, logic, run
from clatchet.characterise.interpolation import InterpolationError, Point

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "interpolation")

TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)

INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [0.01, 0.02, 0.06]
# A plane in both indices, which a straight-line reading gives exactly
PLANE = [[1 + 2 * slew + 30 * load for load in INDEX_2] for slew in INDEX_1]


def point(simulated, read, kind="cell_rise"):
    return Point("clatchet_inv_x4", "typ_1p20V_25C", kind, 0.25, 0.04, simulated, read, (0, 0))


# Straight-line reading

def test_reading_at_index_points_is_the_entry():
    for row, slew in enumerate(INDEX_1):
        for column, load in enumerate(INDEX_2):
            assert interpolation.reading(INDEX_1, INDEX_2, PLANE, slew, load) == pytest.approx(PLANE[row][column])


def test_reading_of_a_plane_is_exact_between_points():
    for slew, load in ((0.2, 0.015), (0.5, 0.04), (0.65, 0.011), (0.31, 0.059)):
        assert interpolation.reading(INDEX_1, INDEX_2, PLANE, slew, load) == pytest.approx(1 + 2 * slew + 30 * load)


def test_reading_half_way_is_the_mean_of_four_entries():
    values = [[1.0, 2.0, 0.0], [5.0, 11.0, 0.0], [0.0, 0.0, 0.0]]
    assert interpolation.reading(INDEX_1, INDEX_2, values, 0.2, 0.015) == pytest.approx(19 / 4)


def test_reading_weights_the_nearer_entry():
    # A quarter of the way along the slew index, at the first load: 0.75 * 1 + 0.25 * 5
    values = [[1.0, 1.0, 1.0], [5.0, 5.0, 5.0], [9.0, 9.0, 9.0]]
    assert interpolation.reading(INDEX_1, INDEX_2, values, 0.15, 0.01) == pytest.approx(2.0)
    # Slew and load indices are not swapped: a table that grows with load only
    values = [[1.0, 3.0, 11.0]] * 3
    assert interpolation.reading(INDEX_1, INDEX_2, values, 0.15, 0.04) == pytest.approx(7.0)


@pytest.mark.parametrize("slew, load, message", [
    (0.09, 0.02, "0.09 lies outside the index 0.1 to 0.7"),
    (0.71, 0.02, "0.71 lies outside the index 0.1 to 0.7"),
    (0.2, 0.061, "0.061 lies outside the index 0.01 to 0.06"),
])
def test_point_outside_the_index_fails(slew, load, message):
    with pytest.raises(InterpolationError, match=message):
        interpolation.reading(INDEX_1, INDEX_2, PLANE, slew, load)


@pytest.mark.parametrize("index", [[0.1], [0.1, 0.1, 0.7], [0.7, 0.3, 0.1]])
def test_index_that_does_not_rise_fails(index):
    with pytest.raises(InterpolationError, match="does not rise"):
        interpolation.bracket(index, 0.2)


@pytest.mark.parametrize("values", [
    [[1.0, 2.0, 3.0], [4.0, 5.0], [7.0, 8.0, 9.0]],
    [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]],
])
def test_table_with_a_missing_entry_fails(values):
    with pytest.raises(InterpolationError, match="does not fill"):
        interpolation.reading(INDEX_1, INDEX_2, values, 0.2, 0.015)


def test_midpoints_lie_half_way():
    assert interpolation.midpoints([0.0186, 0.0966, 0.174]) == pytest.approx([0.0576, 0.1353])
    assert len(interpolation.midpoints(grid.SLEWS)) == len(grid.SLEWS) - 1


# The limit

@pytest.mark.parametrize("read, passes", [
    (1.0199, True), (0.9801, True),
    (1.0201, False), (0.9799, False),
    (2.0, False), (0.5, False),
])
def test_limit_of_two_percent_either_way(read, passes):
    assert interpolation.within(1.0, read) is passes


def test_error_is_taken_against_ngspice():
    assert interpolation.relative_error(0.5, 0.51) == pytest.approx(0.02)
    assert interpolation.relative_error(0.51, 0.5) == pytest.approx(-0.01 / 0.51)


@pytest.mark.parametrize("simulated", [0.0, -0.1])
def test_simulated_figure_that_is_not_positive_fails(simulated):
    with pytest.raises(InterpolationError, match="no relative error"):
        interpolation.relative_error(simulated, 0.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_furthest_point_either_way(reverse):
    found = [point(1.0, 1.01), point(1.0, 0.97), point(1.0, 1.02)]
    if reverse:
        found.reverse()
    assert interpolation.worst(found).read == 0.97


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_unequal_points(reverse):
    found = [point(1.0, 1.015), point(1.0, 1.005)]
    if reverse:
        found.reverse()
    assert interpolation.worst(found).read == 1.015


def test_worst_of_no_point_fails():
    with pytest.raises(InterpolationError, match="no point was checked"):
        interpolation.worst([])


# Tables from a Liberty file

def inverter_tables(path):
    return interpolation.tables(path, ["clatchet_inv_x4"])["clatchet_inv_x4"]


def test_tables_of_the_committed_typical_liberty(root):
    found = inverter_tables(os.path.join(root, "lib", "clatchet_typ_1p20V_25C.lib"))
    assert sorted(found) == sorted(interpolation.KINDS)
    for index_1, index_2, values in found.values():
        assert index_1 == list(grid.SLEWS)
        assert index_2 == list(grid.loads(4))
        assert len(values) == len(grid.SLEWS)


def test_good_case_reads():
    found = inverter_tables(os.path.join(CASES, "good.lib"))
    index_1, index_2, values = found["cell_rise"]
    assert (index_1, index_2) == (INDEX_1, INDEX_2)
    assert interpolation.reading(index_1, index_2, values, 0.2, 0.015) == pytest.approx(1 + 2 * 0.2 + 30 * 0.015)


@pytest.mark.parametrize("case, message", [
    ("missing_entry.lib", "cell_rise has 8 values for a 3 by 3 table"),
    ("missing_table.lib", "has 0 fall_transition  groups, not one"),
    ("garbled_entry.lib", "'0.1x' is no number"),
    ("missing_cell.lib", "has 0 cell clatchet_inv_x4 groups, not one"),
])
def test_spoiled_liberty_fails(case, message):
    with pytest.raises(InterpolationError, match=message) as caught:
        inverter_tables(os.path.join(CASES, case))
    assert case in str(caught.value)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(InterpolationError, match="cannot be read"):
        inverter_tables(str(tmp_path / "none.lib"))


def test_cell_without_one_arc_is_refused():
    with pytest.raises(InterpolationError, match="has 0 arcs"):
        interpolation.plan("clatchet_tiehi", None, "netlist.spice", [], "runs")


# Points past the limit

def placed(read, place, kind="cell_rise", cell="clatchet_inv_x4"):
    return Point(cell, "typ_1p20V_25C", kind, 0.25, 0.04, 1.0, read, place)


@pytest.mark.parametrize("reverse", [False, True])
def test_misses_give_each_point_once_with_its_worst_reading(reverse):
    found = [placed(1.03, (0, 0), "cell_rise"), placed(0.95, (0, 0), "fall_transition"),
             placed(1.01, (0, 0), "cell_fall"), placed(1.015, (1, 2)), placed(1.025, (2, 1))]
    if reverse:
        found.reverse()
    over = interpolation.misses(found)
    assert [point.key for point in over] == ["typ_1p20V_25C clatchet_inv_x4 slew0 load0",
                                             "typ_1p20V_25C clatchet_inv_x4 slew2 load1"]
    assert [point.read for point in over] == [0.95, 1.025]


def test_misses_text_names_its_command_and_every_point():
    text = interpolation.misses_text([placed(1.03, (0, 0)), placed(1.0, (0, 1))], "the check")
    assert text.splitlines()[1] == "# written by the check"
    assert text.count("[[miss]]") == 1
    listed = tomllib.loads(text)["miss"]
    assert listed == [{"point": "typ_1p20V_25C clatchet_inv_x4 slew0 load0", "kind": "cell_rise",
                       "error_percent": 3.0, "slew": 0.25, "load": 0.04}]


# Ramp corners on time steps

def test_every_index_slew_gives_a_ramp_of_whole_steps():
    assert [grid.whole_steps(grid.ramp(slew)) for slew in grid.SLEWS] == [31, 161, 290, 549, 1068, 2105, 4179]
    for slew in grid.SLEWS:
        grid.whole_steps(grid.ramp(slew), grid.STEP / 2)


@pytest.mark.parametrize("time, step", [(1.5865, 0.001), (4.179, 0.002), (0.0005, 0.001)])
def test_time_between_steps_fails(time, step):
    with pytest.raises(grid.GridError, match="is not a whole number of"):
        grid.whole_steps(time, step)


def test_midpoint_slews_move_onto_whole_steps_by_less_than_a_step():
    for half_way, moved in zip(interpolation.midpoints(grid.SLEWS), interpolation.slew_midpoints()):
        grid.whole_steps(grid.ramp(moved))
        assert abs(half_way - moved) <= grid.STEP * (grid.SLEW_HIGH - grid.SLEW_LOW) / 2 + 1e-12


def test_deck_with_a_ramp_between_steps_is_refused():
    arc, = logic.arcs(["A"], {"Y": "!A"})
    ports = ["A", "Y", "VDD", "VSS"]
    with pytest.raises(grid.GridError, match="2.0865 ns is not a whole number of 0.001 ns time steps"):
        decks.transition_deck("clatchet_inv_x4", TYPICAL, "inv.spice", ports, arc, {}, 0.9519, grid.loads(4))
    decks.transition_deck("clatchet_inv_x4", TYPICAL, "inv.spice", ports, arc, {}, 0.9516, grid.loads(4))


# Points from a fabricated run

def fabricated_results(cell, folder):
    """Jobs of the check with made-up results: delays and slews that name their copy and edge."""
    ports = ["A", "Y", "VDD", "VSS"]
    jobs = interpolation.plan(cell, TYPICAL, "netlist.spice", ports, str(folder))
    results = []
    for job in jobs:
        values = {}
        for copy in range(len(job.context["loads"])):
            for edge, offset in (("rise", 0.0), ("fall", 0.5)):
                label = f"{edge}_{copy}"
                values[f"delay_{label}"] = (0.1 + offset + 0.01 * copy + 0.001 * job.context["position"]) * 1e-9
                values[f"slew_{label}"] = (0.2 + offset + 0.01 * copy) * 1e-9
                values[f"supply_{label}"] = -1e-14
                values[f"input_{label}"] = -1e-15 if edge == "rise" else 1e-15
                values[f"leak_before_{label}"] = values[f"leak_after_{label}"] = 0.0
        results.append((job, values))
    return jobs, results


def test_points_map_edges_and_copies_to_their_tables(root, tmp_path):
    path = os.path.join(root, "lib", "clatchet_typ_1p20V_25C.lib")
    jobs, results = fabricated_results("clatchet_inv_x4", tmp_path)
    found = interpolation.points(results, interpolation.tables(path, ["clatchet_inv_x4"]))
    assert len(found) == len(jobs) * len(grid.LOADS_PER_DRIVE) * 4
    tables = inverter_tables(path)
    slews, loads = interpolation.slew_midpoints(), interpolation.midpoints(grid.loads(4))
    for item in found:
        slew_position, load_position = item.place
        assert (item.slew, item.load) == (slews[slew_position], loads[load_position])

        # an input rise gives the inverter's output fall
        offset = 0.5 if item.kind.startswith("cell_rise") or item.kind.startswith("rise") else 0.0
        if item.kind.startswith("cell"):
            expected = 0.1 + offset + 0.01 * load_position + 0.001 * slew_position
        else:
            expected = 0.2 + offset + 0.01 * load_position
        assert item.simulated == pytest.approx(expected), item
        assert item.read == pytest.approx(interpolation.reading(*tables[item.kind], item.slew, item.load))


def test_checked_cells_are_the_one_arc_cells():
    assert [name for name in interpolation.library.LIBRARY if interpolation.checkable(name)] == \
        ["clatchet_inv_x1", "clatchet_inv_x4", "clatchet_buf_x2"]
    assert not interpolation.checkable("clatchet_tiehi")
    assert not interpolation.checkable("clatchet_fill_x1")


def test_tables_of_several_cells_come_from_one_file(root):
    path = os.path.join(root, "lib", "clatchet_typ_1p20V_25C.lib")
    found = interpolation.tables(path, ["clatchet_inv_x1", "clatchet_buf_x2"])
    assert sorted(found) == ["clatchet_buf_x2", "clatchet_inv_x1"]
    assert found["clatchet_buf_x2"]["cell_rise"][1] == list(grid.loads(2))
    assert found["clatchet_inv_x1"]["cell_rise"][1] == list(grid.loads(1))
