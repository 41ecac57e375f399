# Characteriser without ngspice

import glob
import itertools
import os
import re
import subprocess

import pytest

from clatchet import build, cells
from clatchet.characterise import corners, decks, grid, liberty, library, logic, ngspice, run, specify

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "characterise")
DECK = "build/char/typ_1p20V_25C/clatchet_inv_x1/leakage/deck.sp"
TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def case(name):
    return os.path.join(CASES, name)


def good_log():
    with open(case("leakage_good.out")) as handle:
        return handle.read()


def characterised_cells():
    return [name for name in library.LIBRARY if library.timed(name)]


def arc_count(name):
    """Timing arcs of a cell: one for each sequence with an output, or for each arc of its function."""
    if library.sequential(name):
        return sum(1 for sequence in library.sequences(name) if sequence.output)
    return len(logic.arcs(library.inputs(name), library.outputs(name)))


# Reading ngspice output

def test_good_log_gives_the_leakage_of_both_states():
    values = ngspice.read(good_log(), decks.leakage_names(2), DECK, 25.0)
    assert values == {"leakage_0": pytest.approx(3.73012e-11, rel=1e-9),
                      "leakage_1": pytest.approx(7.81218e-11, rel=1e-9)}


@pytest.mark.parametrize("old, new, message", [
    ("clatchet leakage_1 7.81218E-11",
     "Error: measure  delay_rise_0  trig(TARG) : out of interval\nclatchet leakage_1 7.81218E-11",
     "ngspice reports: Error: measure  delay_rise_0  trig(TARG) : out of interval"),
    ("clatchet leakage_1 7.81218E-11\n", "", "missing results leakage_1"),
    ("clatchet leakage_1 7.81218E-11", "clatchet leakage_1", "garbled result line 'clatchet leakage_1'"),
    ("clatchet leakage_1 7.81218E-11", "clatchet leakage_1 nan", "garbled result line 'clatchet leakage_1 nan'"),
    ("clatchet leakage_1 7.81218E-11", "clatchet leakage_1 7.81218E-11W", "garbled result line"),
    ("clatchet leakage_1 7.81218E-11", "clatchet leakage_1 7.81218E-11 W", "garbled result line"),
    ("clatchet leakage_1 7.81218E-11", "clatchet leakage_1 7.81218E-", "garbled result line"),
    ("clatchet leakage_1 7.81218E-11", "clatchet leakage_1 7.81218E-11\nclatchet leakage_2 1E-11",
     "unexpected result leakage_2"),
    ("clatchet leakage_1 7.81218E-11", "clatchet leakage_1 7.81218E-11\nclatchet leakage_1 7.8E-11",
     "leakage_1 is given twice"),
    ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", "", "ran at no stated temperature, not 25 C"),
    ("TEMP = 25.000000", "TEMP = 125.000000", "ran at [125.0], not 25 C"),
])
def test_spoiled_log_fails_naming_the_deck(old, new, message):
    text = good_log()
    assert old in text
    with pytest.raises(ngspice.SimulationError) as caught:
        ngspice.read(text.replace(old, new), decks.leakage_names(2), DECK, 25.0)
    assert str(caught.value).startswith(DECK + ": ")
    assert message in str(caught.value)


def test_many_missing_results_are_counted():
    names = decks.leakage_names(2) + decks.transition_names(5)
    with pytest.raises(ngspice.SimulationError) as caught:
        ngspice.read(good_log(), names, DECK, 25.0)
    assert str(caught.value) == (f"{DECK}: missing results delay_rise_0, slew_rise_0, supply_rise_0, "
                                 "input_rise_0 and 56 more")


# Functions and arcs

@pytest.mark.parametrize("text, expected", [
    ("!A&B", "(not A) and B"),
    ("!(A&B)", "not (A and B)"),
    ("A|B&C", "A or (B and C)"),
    ("A&B|C", "(A and B) or C"),
    ("A^B&C", "A != (B and C)"),
    ("A&B^C", "(A and B) != C"),
    ("A|B^C", "A or (B != C)"),
    ("A^B|C", "(A != B) or C"),
    ("(A|B)&C", "(A or B) and C"),
    ("!!A", "A"),
    ("A&1", "A"),
    ("A|0", "A"),
    ("A&0|B", "B"),
    ("!0&A", "A"),
    ("1", "True"),
    ("0", "False"),
])
def test_function_binds_not_and_xor_or_in_that_order(text, expected):
    function = logic.Function(text)
    for values in itertools.product((False, True), repeat=3):
        state = dict(zip("ABC", values))
        assert function(state) == eval(expected, {}, state), (text, state)


def test_function_names_its_inputs():
    assert logic.Function("!(B&A)|C").names == ["A", "B", "C"]
    assert logic.Function("1").names == []


@pytest.mark.parametrize("text, message", [
    ("A &", "does not parse at item 3"),
    ("(A", "unclosed parenthesis"),
    ("A $ B", "unknown symbol '$'"),
    ("A B", "does not parse past item 2"),
    ("A)", "does not parse past item 2"),
    ("", "an empty function"),
    ("   ", "an empty function"),
])
def test_garbled_function_fails(text, message):
    with pytest.raises(logic.FunctionError, match=re.escape(message)):
        logic.Function(text)


def test_inverter_has_one_negative_arc_with_no_side_state():
    arcs = logic.arcs(["A"], {"Y": "!A"})
    assert len(arcs) == 1
    arc = arcs[0]
    assert (arc.pin, arc.output, arc.states, arc.sense) == ("A", "Y", [{}], "negative")
    assert arc.timing_sense == "negative_unate"
    assert arc.output_edge("rise") == "fall"
    assert arc.output_edge("fall") == "rise"


def test_buffer_has_one_positive_arc():
    arc, = logic.arcs(["A"], {"Y": "A"})
    assert (arc.pin, arc.states, arc.sense, arc.timing_sense) == ("A", [{}], "positive", "positive_unate")
    assert arc.output_edge("rise") == "rise"


def test_nand_arcs_switch_with_the_other_input_high():
    arcs = logic.arcs(["A", "B"], {"Y": "!(A&B)"})
    assert [(arc.pin, arc.states, arc.sense) for arc in arcs] == [
        ("A", [{"B": True}], "negative"),
        ("B", [{"A": True}], "negative"),
    ]


def test_nor_arcs_switch_with_the_other_input_low():
    arcs = logic.arcs(["A", "B"], {"Y": "A|B"})
    assert [(arc.pin, arc.states, arc.sense) for arc in arcs] == [
        ("A", [{"B": False}], "positive"),
        ("B", [{"A": False}], "positive"),
    ]


def test_exclusive_or_is_not_unate():
    with pytest.raises(logic.FunctionError, match="A to Y is not unate"):
        logic.arcs(["A", "B"], {"Y": "A^B"})


def test_function_of_a_pin_that_is_no_input_fails():
    with pytest.raises(logic.FunctionError, match="the function of Y names C, which is no input"):
        logic.arcs(["A", "B"], {"Y": "!(A&C)"})


def test_tie_outputs_have_no_arc():
    assert logic.arcs([], {"H": "1"}) == []
    assert logic.arcs([], {"L": "0"}) == []


@pytest.mark.parametrize("first, second", [
    ([[1.0, 5.0], [3.0, 2.0]], [[2.0, 4.0], [1.0, 6.0]]),
    ([[2.0, 4.0], [1.0, 6.0]], [[1.0, 5.0], [3.0, 2.0]]),
])
def test_slowest_takes_the_greater_entry(first, second):
    assert logic.slowest([first, second]) == [[2.0, 5.0], [3.0, 6.0]]


def test_slowest_of_one_table_is_that_table():
    assert logic.slowest([[[1.0, 2.0]]]) == [[1.0, 2.0]]


@pytest.mark.parametrize("second", [
    [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]],
    [[1.0, 2.0]],
    [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]],
])
def test_slowest_of_unequal_tables_fails(second):
    with pytest.raises(ValueError, match="unequal shape"):
        logic.slowest([[[1.0, 2.0], [3.0, 4.0]], second])


def test_slowest_of_no_table_fails():
    with pytest.raises(ValueError, match="no table"):
        logic.slowest([])


@pytest.mark.parametrize("rise, fall", [(0.002, 0.003), (0.003, 0.002)])
def test_worst_takes_the_greater(rise, fall):
    assert logic.worst(rise, fall) == 0.003


@pytest.mark.parametrize("state, text", [
    ({}, ""),
    ({"A": True}, "A"),
    ({"A": False}, "!A"),
    ({"A": True, "B": False}, "A&!B"),
    ({"A": False, "B": False, "C": True}, "!A&!B&C"),
])
def test_when(state, text):
    assert logic.when(state) == text


def test_input_states_count_up():
    assert [logic.when(state) for state in logic.input_states(["A", "B"])] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert logic.input_states([]) == [{}]


# Cell results from fabricated measurements

NAND = "fabricated_nand2"
MINORITY = "fabricated_min3"


@pytest.fixture
def fabricated(monkeypatch, tmp_path):
    """A two-input NAND and an inverted three-input majority, with netlists of their ports only."""
    made = {
        NAND: ("!(A&B)", ["A", "B", "Y", "VDD", "VSS"]),
        MINORITY: ("!(A&B|A&C|B&C)", ["A", "B", "C", "Y", "VDD", "VSS"]),
    }
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name, (function, ports) in made.items():
        monkeypatch.setitem(library.LIBRARY, name, {"outputs": {"Y": function}, "drive": 1, "footprint": name})
        monkeypatch.setitem(cells.CELLS, name, {"sites": 3, "ports": ports, "outputs": ["Y"]})
        (extracted / f"{name}.spice").write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")
    return str(extracted), str(tmp_path / "runs")


def jobs_of(name, extracted, runs):
    return run.plan([name], [TYPICAL], extracted, runs)


def measured(job, delay=None, charge=None, supply=None, leak=(0.0, 0.0)):
    """Results of one transition deck; delays in ns, charges in C, currents in A."""
    values = {}
    state, slew = job.context["state"], job.context["slew"]
    for copy in range(len(job.context["loads"])):
        for edge in ("rise", "fall"):
            label = f"{edge}_{copy}"
            values[f"delay_{label}"] = (delay(edge, state, slew, copy) if delay else 0.1) * 1e-9
            values[f"slew_{label}"] = 0.05e-9
            values[f"supply_{label}"] = -(supply(edge, copy) if supply else 1e-14)
            drawn = charge(edge, state, slew, copy) if charge else 1e-15
            values[f"input_{label}"] = -drawn if edge == "rise" else drawn
            values[f"leak_before_{label}"], values[f"leak_after_{label}"] = leak
    return values


def leakage_values(job):
    return {name: (copy + 1) * 1e-11 for copy, name in enumerate(job.names)}


def result_of(name, jobs, **figures):
    done = [(job, leakage_values(job) if job.kind == "leakage" else measured(job, **figures)) for job in jobs]
    return run.cell_result(name, TYPICAL, done)


def arc_of(result, pin):
    arcs = [arc for arc in result["outputs"]["Y"]["arcs"] if arc["pin"] == pin]
    assert len(arcs) == 1
    return arcs[0]


def test_plan_of_the_minority_gate_has_two_side_states_for_each_input(fabricated):
    jobs = jobs_of(MINORITY, *fabricated)
    transitions = [job for job in jobs if job.kind == "transition"]
    assert len(transitions) == 3 * 2 * len(grid.SLEWS)
    assert sorted({job.context["state"] for job in transitions}) == [0, 1]
    assert [job.kind for job in jobs].count("leakage") == 1


def checkerboard(flip, rise_offset):
    """Delays of two side states, each the slower at every other entry."""
    def delay(edge, state, slew, copy):
        slower = ((slew + copy) % 2 == state) != flip
        return 0.1 + 0.01 * slew + 0.001 * copy + (0.05 if slower else 0.0) + (rise_offset if edge == "fall" else 0.0)
    return delay


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_delay_tables_hold_the_slower_side_state(fabricated, flip, reverse):
    jobs = jobs_of(MINORITY, *fabricated)
    if reverse:
        jobs = jobs[::-1]
    result = result_of(MINORITY, jobs, delay=checkerboard(flip, 0.2))
    for pin in ("A", "B", "C"):
        arc = arc_of(result, pin)
        assert arc["timing_sense"] == "negative_unate"
        for slew, copy in itertools.product(range(len(grid.SLEWS)), range(len(grid.loads(1)))):
            slowest = 0.15 + 0.01 * slew + 0.001 * copy
            # an input rise gives the inverting gate's output fall
            assert arc["cell_fall"][slew][copy] == pytest.approx(slowest, abs=1e-12)
            assert arc["cell_rise"][slew][copy] == pytest.approx(slowest + 0.2, abs=1e-12)


def capacitance_charges(rise, fall):
    """Input charge giving the stated pin capacitances (pF) of each side state at the grid point."""
    def charge(edge, state, slew, copy):
        capacitance = (rise if edge == "rise" else fall)[state]
        if (slew, copy) != grid.CAPACITANCE_POINT:
            capacitance *= 10
        return capacitance * TYPICAL.vdd * 1e-12
    return charge


@pytest.mark.parametrize("rise, fall, expected", [
    ((0.002, 0.004), (0.003, 0.001), (0.004, 0.003, 0.004)),
    ((0.004, 0.002), (0.001, 0.003), (0.004, 0.003, 0.004)),
    ((0.002, 0.001), (0.003, 0.005), (0.002, 0.005, 0.005)),
    ((0.001, 0.002), (0.005, 0.003), (0.002, 0.005, 0.005)),
])
def test_pin_capacitance_is_the_greater_of_rise_and_fall(fabricated, rise, fall, expected):
    result = result_of(MINORITY, jobs_of(MINORITY, *fabricated), charge=capacitance_charges(rise, fall))
    for pin in ("A", "B", "C"):
        figures = result["inputs"][pin]
        assert (figures["rise"], figures["fall"], figures["capacitance"]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("rise, fall", [(0.002, 0.003), (0.003, 0.002)])
def test_nand_pin_capacitance_is_the_greater_of_rise_and_fall(fabricated, rise, fall):
    result = result_of(NAND, jobs_of(NAND, *fabricated), charge=capacitance_charges((rise,), (fall,)))
    assert result["inputs"]["A"] == pytest.approx({"rise": rise, "fall": fall, "capacitance": 0.003}, rel=1e-9)


def test_output_rise_energy_has_the_load_charge_taken_off(fabricated):
    # the supply gives the load's charge plus 10 fC on both edges; 10 fC at 1.2 V is 0.012 pJ
    loads = grid.loads(1)
    result = result_of(NAND, jobs_of(NAND, *fabricated),
                       supply=lambda edge, copy: loads[copy] * 1.2e-12 + 1e-14)
    arc = arc_of(result, "A")
    rise_row = [0.012] * 7
    fall_row = [0.01344, 0.045696, 0.06816, 0.105312, 0.16752, 0.2712, 0.444]
    for slew in range(len(grid.SLEWS)):
        assert arc["rise_power"][slew] == pytest.approx(rise_row, abs=1e-12)
        assert arc["fall_power"][slew] == pytest.approx(fall_row, abs=1e-12)


def test_leakage_before_and_after_an_edge_is_taken_off(fabricated):
    # 2 uA of mean leakage over the window of 10.031 ns (fastest slew) and 14.179 ns (slowest)
    # takes 20.062 fC and 28.358 fC off the 50 fC that the supply gives
    result = result_of(NAND, jobs_of(NAND, *fabricated), supply=lambda edge, copy: 5e-14, leak=(-1e-6, -3e-6))
    arc = arc_of(result, "A")
    assert grid.window(grid.SLEWS[0]) == pytest.approx(10.031)
    assert grid.window(grid.SLEWS[-1]) == pytest.approx(14.179)
    load_energies = [1.44 * load for load in grid.loads(1)]
    assert arc["fall_power"][0] == pytest.approx([0.0359256] * 7, abs=1e-12)
    assert arc["fall_power"][-1] == pytest.approx([0.0259704] * 7, abs=1e-12)
    assert arc["rise_power"][0] == pytest.approx([0.0359256 - energy for energy in load_energies], abs=1e-12)
    assert arc["rise_power"][-1] == pytest.approx([0.0259704 - energy for energy in load_energies], abs=1e-12)


def test_nand_leakage_of_every_input_state(fabricated):
    result = result_of(NAND, jobs_of(NAND, *fabricated))
    assert [when for when, _ in result["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert [value for _, value in result["leakage"]] == pytest.approx([10.0, 20.0, 30.0, 40.0])


def test_fabricated_result_reads_back_from_its_liberty(fabricated):
    result = result_of(MINORITY, jobs_of(MINORITY, *fabricated), delay=checkerboard(False, 0.2))
    top = liberty.parse(liberty.text(TYPICAL, [result], "fabricated measurements"))
    cell = top.one("library").one("cell", MINORITY)
    assert float(cell.attributes["area"]) == pytest.approx(result["area"])
    for pin in ("A", "B", "C"):
        timing, = [group for group in cell.one("pin", "Y").find("timing") if group.attributes["related_pin"] == pin]
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            index_1, index_2, values = liberty.read_table(timing.one(kind))
            assert (index_1, index_2) == (list(grid.SLEWS), list(grid.loads(1)))
            for read, written in zip(values, arc_of(result, pin)[kind], strict=True):
                assert read == pytest.approx(written, rel=1e-5)


# Corners of the limits file

def test_committed_limits_give_both_corners(root):
    found = corners.read(os.path.join(root, corners.LIMITS))
    assert [(corner.name, corner.process, corner.vdd, corner.temperature) for corner in found] == [
        ("typ_1p20V_25C", "tt", 1.2, 25.0),
        ("slow_1p08V_125C", "ss", 1.08, 125.0),
    ]
    assert [corner.section for corner in found] == ["mos_tt", "mos_ss"]


def test_select_gives_the_named_corner(root):
    chosen = corners.select(["slow_1p08V_125C"], os.path.join(root, corners.LIMITS))
    assert [corner.name for corner in chosen] == ["slow_1p08V_125C"]
    assert len(corners.select(None, os.path.join(root, corners.LIMITS))) == 2


def test_select_of_an_undefined_corner_fails(root):
    with pytest.raises(corners.CornerError, match="the corner nokit_corner is not defined"):
        corners.select(["nokit_corner"], os.path.join(root, corners.LIMITS))


@pytest.mark.parametrize("name, message", [
    ("limits_missing.toml", "is missing"),
    ("limits_garbled.toml", "limits_garbled.toml: "),
    ("limits_no_vdd.toml", "corner slow_1p08V_125C has no vdd"),
    ("limits_unknown_process.toml", "corner nokit_corner has the unknown process 'nokit'"),
    ("limits_no_corner.toml", "defines no corner"),
    ("limits_corner_table.toml", "corner must be an array of tables"),
    ("limits_vdd_text.toml", "has the vdd '1.2 V', which is no number"),
])
def test_bad_limits_file_fails(name, message):
    with pytest.raises(corners.CornerError, match=re.escape(message)):
        corners.read(case(name))


# Command line on bad input

@pytest.fixture
def folders(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return tmp_path / "out", tmp_path / "runs"


def fails_naming(capsys, argv, out, message):
    assert run.main(argv) == 1
    error = capsys.readouterr().err
    assert message in error
    assert "nothing was written" in error
    assert not glob.glob(os.path.join(str(out), "*.lib"))


def test_undefined_corner_fails(folders, capsys):
    out, runs = folders
    fails_naming(capsys, ["--corner", "nokit_corner", "--out", str(out), "--runs", str(runs)], out,
                 "the corner nokit_corner is not defined")


def test_missing_extracted_netlist_fails(folders, tmp_path, capsys):
    out, runs = folders
    empty = tmp_path / "extracted"
    empty.mkdir()
    fails_naming(capsys, ["--cell", "clatchet_inv_x1", "--corner", "typ_1p20V_25C", "--extracted", str(empty),
                          "--out", str(out), "--runs", str(runs)], out,
                 f"the extracted netlist {empty / 'clatchet_inv_x1.spice'} of clatchet_inv_x1 is missing")


def test_missing_kit_fails(folders, tmp_path, monkeypatch, capsys):
    out, runs = folders
    kitless = tmp_path / "pdk"
    kitless.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(kitless))
    fails_naming(capsys, ["--cell", "clatchet_inv_x1", "--corner", "typ_1p20V_25C",
                          "--out", str(out), "--runs", str(runs)], out,
                 f"the kit folder {kitless / 'ihp-sg13g2'} is missing")


def test_unknown_cell_fails(folders, capsys):
    out, runs = folders
    fails_naming(capsys, ["--cell", "nokit_cell", "--out", str(out), "--runs", str(runs)], out,
                 "nokit_cell is not a characterised cell")


# Committed Liberty

LIBERTY = {corner: os.path.join("lib", f"clatchet_{corner}.lib") for corner in ("typ_1p20V_25C", "slow_1p08V_125C")}


def committed_liberty(root, corner):
    return liberty.read(os.path.join(root, LIBERTY[corner]))


def limits_corner(root, name):
    corner, = corners.select([name], os.path.join(root, corners.LIMITS))
    return corner


def output_pins(cell):
    return [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]


def input_pins(cell):
    return [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]


@pytest.mark.parametrize("corner", list(LIBERTY))
def test_liberty_holds_every_cell_at_its_area(root, corner):
    top = committed_liberty(root, corner)
    assert top.arguments == [f"clatchet_{corner}"]
    assert [cell.arguments[0] for cell in top.find("cell")] == list(library.LIBRARY)
    for name in library.LIBRARY:
        assert float(top.one("cell", name).attributes["area"]) == library.area(name)


@pytest.mark.parametrize("corner", list(LIBERTY))
def test_liberty_tables_follow_the_grid(root, corner):
    top = committed_liberty(root, corner)
    tables = 0
    for name in library.LIBRARY:
        cell = top.one("cell", name)
        loads = list(grid.loads(library.drive(name)))
        for pin in output_pins(cell):
            for arc in pin.find("timing") + pin.find("internal_power"):
                for group in arc.groups:
                    index_1, index_2, values = liberty.read_table(group)
                    assert index_1 == list(grid.SLEWS), (name, group.kind)
                    assert index_2 == loads, (name, group.kind)
                    assert [len(row) for row in values] == [len(grid.SLEWS)] * len(grid.SLEWS)
                    tables += 1
    assert tables == sum(arc_count(name) for name in characterised_cells()) * 6


@pytest.mark.parametrize("corner", list(LIBERTY))
def test_liberty_pin_limits(root, corner):
    top = committed_liberty(root, corner)
    for name in library.LIBRARY:
        cell = top.one("cell", name)
        assert sorted(pin.arguments[0] for pin in input_pins(cell)) == sorted(library.inputs(name))
        assert sorted(pin.arguments[0] for pin in output_pins(cell)) == sorted(library.outputs(name))
        for pin in input_pins(cell):
            assert float(pin.attributes["max_transition"]) == grid.SLEWS[-1]
        for pin in output_pins(cell):
            function = pin.attributes.get("function", pin.attributes.get("state_function"))
            assert function == library.outputs(name)[pin.arguments[0]]
            if pin.find("timing"):
                assert float(pin.attributes["max_capacitance"]) == grid.loads(library.drive(name))[-1]
            else:
                # a tie output switches with no input, so it has no timing and no load limit
                assert "max_capacitance" not in pin.attributes
                assert not library.inputs(name)


@pytest.mark.parametrize("corner", list(LIBERTY))
def test_liberty_header(root, corner):
    with open(os.path.join(root, LIBERTY[corner])) as handle:
        first = handle.readline()
    assert first.startswith(f"/* clatchet_{corner}: generated by python -m clatchet.characterise ")
    top = committed_liberty(root, corner)
    attributes = top.attributes
    assert attributes["time_unit"] == "1ns"
    assert top.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert attributes["leakage_power_unit"] == "1pW"
    assert attributes["voltage_unit"] == "1V"
    for edge in ("rise", "fall"):
        assert attributes[f"input_threshold_pct_{edge}"] == "50"
        assert attributes[f"output_threshold_pct_{edge}"] == "50"
        assert attributes[f"slew_lower_threshold_pct_{edge}"] == "20"
        assert attributes[f"slew_upper_threshold_pct_{edge}"] == "80"
    assert attributes["slew_derate_from_library"] == "1"
    assert attributes["default_max_transition"] == "2.5074"

    expected = limits_corner(root, corner)
    conditions = top.one("operating_conditions", corner)
    assert attributes["default_operating_conditions"] == corner
    for figures in (conditions.attributes, {"voltage": attributes["nom_voltage"],
                                            "temperature": attributes["nom_temperature"]}):
        assert float(figures["voltage"]) == expected.vdd
        assert float(figures["temperature"]) == expected.temperature


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "group library is not closed"),
    ("library (x) {\n  area :", "ends inside a statement"),
    ("library (x) {\n}\n}\n", "stray '}'"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        liberty.parse(text)


def table_text(values):
    return ('library (x) { cell (a) { pin (Y) { timing () { cell_rise (delay_2x2) {\n'
            '  index_1 ("0.1, 0.2");\n  index_2 ("0.01, 0.02");\n'
            f'  values ({values});\n}} }} }} }} }}\n')


def test_short_values_list_fails():
    group = liberty.parse(table_text('"1, 2", \\\n "3"')).one("library").one("cell").one("pin").one("timing")
    with pytest.raises(liberty.LibertyError, match="cell_rise has 3 values for a 2 by 2 table"):
        liberty.read_table(group.one("cell_rise"))


def test_full_values_list_reads():
    group = liberty.parse(table_text('"1, 2", \\\n "3, 4"')).one("library").one("cell").one("pin").one("timing")
    assert liberty.read_table(group.one("cell_rise")) == ([0.1, 0.2], [0.01, 0.02], [[1.0, 2.0], [3.0, 4.0]])


def test_table_entry_that_is_no_number_fails():
    group = liberty.parse(table_text('"1, 2", \\\n "3, x"')).one("library").one("cell").one("pin").one("timing")
    with pytest.raises(liberty.LibertyError, match="'x' is no number"):
        liberty.read_table(group.one("cell_rise"))


# Verilog specify delays

SPECIFY_LINE = re.compile(r"^\s*\((?:(?:posedge|negedge) )?(\w+) => \(?(\w+)(?: : \w+\))?\) = \(([-0-9.]+), ([-0-9.]+)\);$")


def committed_verilog(root, name):
    with open(os.path.join(root, "verilog", f"{name}.v")) as handle:
        return handle.read()


def specify_lines(text):
    return [SPECIFY_LINE.match(line).groups() for line in text.splitlines() if SPECIFY_LINE.match(line)]


@pytest.mark.parametrize("name", characterised_cells())
def test_specify_delays_are_the_typical_tables_at_the_point(root, name):
    top = committed_liberty(root, "typ_1p20V_25C")
    slew, load = grid.SPECIFY_POINT
    expected = []
    for pin in output_pins(top.one("cell", name)):
        for timing in pin.find("timing"):
            rise = liberty.read_table(timing.one("cell_rise"))[2][slew][load]
            fall = liberty.read_table(timing.one("cell_fall"))[2][slew][load]
            expected.append((timing.attributes["related_pin"], pin.arguments[0], f"{rise:.4f}", f"{fall:.4f}"))
    assert expected
    assert specify_lines(committed_verilog(root, name)) == expected
    lines = specify.block(top, name, specify.TYPICAL)
    assert [SPECIFY_LINE.match(line).groups() for line in lines if SPECIFY_LINE.match(line)] == expected
    assert f"input slew {grid.SLEWS[slew]:g} ns, load {grid.loads(library.drive(name))[load]:g} pF" in lines[0]


@pytest.mark.parametrize("name", [name for name in cells.CELLS if not library.timed(name)])
def test_cells_without_arcs_get_no_specify_lines(root, name):
    assert specify_lines(committed_verilog(root, name)) == []
    assert "@SPECIFY@" not in committed_verilog(root, name)


def test_tie_and_physical_cells_are_not_characterised():
    for name, entry in library.LIBRARY.items():
        if "physical" in entry or not library.inputs(name):
            assert not library.timed(name), name


def test_missing_typical_liberty_stops_the_verilog(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    missing = str(tmp_path / "clatchet_typ_1p20V_25C.lib")
    with pytest.raises(SystemExit, match=re.escape(f"the typical Liberty {missing} is missing")):
        build.build_verilog(str(tmp_path / "verilog"), ["clatchet_inv_x1"], typical=missing)
    assert not (tmp_path / "verilog").exists()


def test_cells_without_arcs_need_no_typical_liberty(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    build.build_verilog(str(tmp_path), ["clatchet_tap", "clatchet_tiehi"], typical=str(tmp_path / "missing.lib"))
    for name in ("clatchet_tap", "clatchet_tiehi"):
        assert (tmp_path / f"{name}.v").read_text() == committed_verilog(root, name)


def test_committed_verilog_is_what_the_build_writes(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    build.build_verilog(str(tmp_path), list(cells.CELLS))
    assert sorted(os.listdir(os.path.join(root, "verilog"))) == sorted(f"{name}.v" for name in cells.CELLS)
    for name in cells.CELLS:
        assert (tmp_path / f"{name}.v").read_text() == committed_verilog(root, name), name


# LEF pin directions

def lef_pins(path):
    """Direction and use of every pin of the one macro of a LEF file."""
    macro, pins, current = None, {}, None
    with open(path) as handle:
        for line in handle:
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "MACRO":
                macro = words[1]
            elif words[0] == "PIN":
                current = words[1]
                pins[current] = {}
            elif current and words[0] in ("DIRECTION", "USE"):
                pins[current][words[0]] = words[1]
            elif words == ["END", current]:
                current = None
    return macro, pins


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_lef_pin_directions(root, name):
    macro, pins = lef_pins(os.path.join(root, "lef", f"{name}.lef"))
    assert macro == name
    outputs = cells.CELLS[name].get("outputs", [])
    signals = {pin: figures["DIRECTION"] for pin, figures in pins.items() if figures["USE"] == "SIGNAL"}
    assert sorted(signals) == sorted(port for port in cells.CELLS[name]["ports"] if port not in library.RAILS)
    for pin, direction in signals.items():
        assert direction == ("OUTPUT" if pin in outputs else "INPUT"), pin


def test_every_lef_file_is_a_cell(root):
    names = [os.path.basename(path)[:-len(".lef")] for path in glob.glob(os.path.join(root, "lef", "clatchet_*.lef"))]
    assert sorted(names) == sorted(list(cells.CELLS) + ["clatchet_site"])


@pytest.mark.parametrize("name", [name for name in library.LIBRARY if library.outputs(name)])
def test_library_outputs_are_the_cell_outputs(name):
    assert list(library.outputs(name)) == cells.CELLS[name]["outputs"]


# Decks

ELEMENT = re.compile(r"^(Vvdd|Vvss|Vin|Vside|X|Cload)(\d)")


def elements(text):
    """Element lines of a deck by kind, as (copy, words)."""
    found = {}
    for line in text.splitlines():
        match = ELEMENT.match(line)
        if match:
            found.setdefault(match.group(1), []).append((int(match.group(2)), line.split()))
    return found


def nand_arc():
    return logic.arcs(["A", "B"], {"Y": "!(A&B)"})[0]


def test_transition_deck_copies_have_their_own_nodes():
    ports = ["A", "B", "Y", "VDD", "VSS"]
    loads = grid.loads(2)
    text, names, timing = decks.transition_deck("fabricated_nand2", TYPICAL, "/x/fabricated_nand2.spice", ports,
                                                nand_arc(), {"B": True}, grid.SLEWS[1], loads)
    found = elements(text)
    for kind in ("Vvdd", "Vvss", "Vin", "Vside", "X", "Cload"):
        assert [copy for copy, _ in found[kind]] == list(range(7)), kind
    assert len({words[0] for _, words in found["Vvdd"] + found["Vvss"]}) == 14
    assert len({words[1] for _, words in found["Vvdd"] + found["Vvss"]}) == 14
    assert [float(words[3].rstrip("p")) for _, words in found["Cload"]] == list(loads)

    # every node but ground belongs to one copy only
    owners = {}
    for kind, lines in found.items():
        for copy, words in lines:
            last = -1 if kind == "X" else 3
            for node in words[1:last]:
                if node != "0":
                    owners.setdefault(node, set()).add(copy)
    assert all(len(copies) == 1 for copies in owners.values()), owners

    for copy, words in found["X"]:
        assert words[1:] == [f"a{copy}", f"b{copy}", f"y{copy}", f"vdd{copy}", f"vss{copy}", "fabricated_nand2"]
    for copy, words in found["Cload"]:
        assert words[1:3] == [f"y{copy}", f"vss{copy}"]
    for copy, words in found["Vside"]:
        assert words[:4] == [f"Vside{copy}B", f"b{copy}", "0", "1.2"]

    # every measurement reads its own copy's nodes and sources
    for line in text.splitlines():
        if line.startswith("meas "):
            copy = line.split()[2].rsplit("_", 1)[1]
            for node in re.findall(r"[vi]\((\w+)\)", line):
                assert node.endswith(copy), line
    assert len(names) == 7 * 2 * 6
    assert timing["window"] == pytest.approx(grid.window(grid.SLEWS[1]))


def test_every_deck_runs_on_one_thread():
    ports = ["A", "Y", "VDD", "VSS"]
    inverter, = logic.arcs(["A"], {"Y": "!A"})
    texts = [decks.transition_deck("clatchet_inv_x1", TYPICAL, "inv.spice", ports, inverter, {}, slew, grid.loads(1))[0]
             for slew in grid.SLEWS]
    texts.append(decks.leakage_deck("clatchet_inv_x1", TYPICAL, "inv.spice", ports,
                                    logic.input_states(["A"]))[0])
    for text in texts:
        lines = text.splitlines()
        assert "set num_threads=1" in lines
        assert lines.index("set num_threads=1") == lines.index(".control") + 1
        for line in (".lib cornerMOSlv.lib mos_tt", ".include inv.spice", ".temp 25"):
            assert line in lines


def test_leakage_deck_has_one_copy_for_each_state():
    ports = ["A", "B", "Y", "VDD", "VSS"]
    text, names = decks.leakage_deck("fabricated_nand2", TYPICAL, "nand.spice", ports,
                                     logic.input_states(["A", "B"]))
    found = elements(text)
    assert [copy for copy, _ in found["Vvdd"]] == list(range(4))
    assert names == ["leakage_0", "leakage_1", "leakage_2", "leakage_3"]
    assert "let leakage_3 = -(1.2 * i(Vvdd3) + 1.2 * i(Vin3A) + 1.2 * i(Vin3B))" in text.splitlines()


# Worker count

def test_workers_follow_the_cores_that_nproc_reports():
    nproc = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    assert run.cores() == int(nproc)


# Putting fresh cells into a Liberty

def two_cells(first, second):
    return ("library (x) {\n  delay_model : table_lookup;\n"
            f'  cell (a) {{\n    area : {first};\n    pin (A) {{ function : "{{}}"; }}\n  }}\n'
            f"  cell (b) {{\n    area : {second};\n  }}\n}}\n")


def test_splice_replaces_only_the_named_cell():
    kept, fresh = two_cells(1, 2), two_cells(3, 4)
    assert liberty.splice(kept, fresh, ["b"]) == two_cells(1, 4)
    assert liberty.splice(kept, fresh, ["a"]) == two_cells(3, 2)
    assert liberty.splice(kept, fresh, []) == kept


@pytest.mark.parametrize("kept, fresh, names, message", [
    (two_cells(1, 2), two_cells(3, 4), ["c"], "the fresh Liberty holds no cell c"),
    (two_cells(1, 2).replace("  cell (b)", "  cell (c)"), two_cells(3, 4), ["b"], "the Liberty to update holds no cell b"),
    (two_cells(1, 2)[:-4], two_cells(3, 4), ["b"], "the cell group b is not closed"),
    (two_cells(1, 2).replace("area : 2;", 'area : "2;'), two_cells(3, 4), ["b"], "holds an unclosed string"),
])
def test_splice_of_a_missing_or_open_cell_fails(kept, fresh, names, message):
    with pytest.raises(liberty.LibertyError, match=re.escape(message)):
        liberty.splice(kept, fresh, names)


def line_group(body):
    text = f"library (x) {{\n  cell (a) {{\n    pin (CK) {{\n      timing () {{\n        fall_constraint (w) {{\n{body}\n        }}\n      }}\n    }}\n  }}\n}}\n"
    return liberty.parse(text).one("library").one("cell").one("pin").one("timing").one("fall_constraint")


def test_line_table_reads():
    group = line_group('          index_1 ("0.1, 0.2");\n          values ("1, 2");')
    assert liberty.read_line_table(group) == ([0.1, 0.2], [1.0, 2.0])


@pytest.mark.parametrize("body, message", [
    ('          index_1 ("0.1, 0.2");', "fall_constraint has no values"),
    ('          index_1 ("0.1, 0.2");\n          values ("1");', "1 values for 2 index points"),
])
def test_short_or_missing_line_table_fails(body, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read_line_table(line_group(body))
