# Sequential cells without ngspice

import copy
import os
import re
import subprocess

import pytest

from clatchet.characterise import constraint, corners, decks, grid, liberty, library, logic, run, specify

TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = TYPICAL.vdd
LATCH = "clatchet_latn_x1"
CELEM = "clatchet_celem_x1"


def netlist(root, name):
    return run.netlist(name, os.path.join(root, run.EXTRACTED))


def changed(monkeypatch, name, number, **fields):
    """The cell's entry with fields of one sequence replaced."""
    entry = copy.deepcopy(library.LIBRARY[name])
    entry["sequences"][number].update(fields)
    monkeypatch.setitem(library.LIBRARY, name, entry)


# Sequences

def test_latch_clock_sequence_writes_at_each_clock_fall():
    sequence = library.sequences(LATCH)[1]
    falls = [index for index, event in enumerate(sequence.events) if event["pin"] == "CK" and event["edge"] == "fall"]
    assert [sequence.events[index]["output"] for index in falls] == ["rise", "fall"]
    assert sequence.measured == falls
    assert all(event["output"] is None for index, event in enumerate(sequence.events) if index not in falls)


def test_c_element_switches_only_at_its_own_pin():
    sequence = library.sequences(CELEM)[0]
    assert sequence.pin == "A"
    assert [(event["pin"], event["output"]) for event in sequence.events] == \
        [("B", None), ("A", "rise"), ("B", None), ("A", "fall")]


@pytest.mark.parametrize("number, fields, message", [
    (1, {"start": "CK=1 D=0"}, "starts in a state that holds"),
    (1, {"events": "CK=1 E=1 CK=0"}, "'E=1' in 'E=1' is no level of an input"),
    (1, {"start": "CK=0 Q=0"}, "'Q=0' in 'CK=0 Q=0' is no level of an input"),
    (1, {"events": "CK=1 CK=1"}, "CK=1 in the sequence of CK moves nothing"),
    (0, {"events": "CK=1 D=1 CK=0"}, "CK switches the output in the sequence of D"),
], ids=["holding start", "unknown pin", "output as input", "no move", "side pin switches"])
def test_bad_sequence_fails(monkeypatch, number, fields, message):
    changed(monkeypatch, LATCH, number, **fields)
    with pytest.raises(library.LibraryError, match=re.escape(f"{LATCH}: ") + ".*" + re.escape(message)):
        library.sequences(LATCH)


@pytest.mark.parametrize("fields", [{"output": "QN"}, {"sense": "postive"}, {"timing": "falling_egde"}],
                         ids=["output", "sense", "timing"])
def test_misspelt_arc_field_fails_before_any_deck(monkeypatch, fields):
    changed(monkeypatch, LATCH, 1, **fields)
    with pytest.raises(library.LibraryError, match=LATCH):
        library.sequences(LATCH)


# Leakage states

def states(name):
    return sorted((logic.when(pins), stored) for pins, stored in library.leakage_states(name))


def test_latch_holds_both_values_while_the_clock_is_high():
    assert states(LATCH) == [("!D&!CK", False), ("!D&CK", False), ("!D&CK", True),
                             ("D&!CK", True), ("D&CK", False), ("D&CK", True)]


def test_c_element_holds_both_values_while_its_inputs_differ():
    assert states(CELEM) == [("!A&!B", False), ("!A&B", False), ("!A&B", True),
                             ("A&!B", False), ("A&!B", True), ("A&B", True)]


def test_combinational_cell_has_its_input_states_only():
    assert library.leakage_states("clatchet_inv_x1") == [({"A": False}, None), ({"A": True}, None)]


# Decks

ELEMENT = re.compile(r"^(Vvdd|Vvss|Vin|Vside|X|Cload)(\d)")


def sequence_deck(root, name, number, slew, loads):
    path, ports = netlist(root, name)
    text, _, _ = decks.sequence_deck(name, TYPICAL, path, ports, library.sequences(name)[number], slew, loads)
    return ports, text


def test_sequence_deck_copies_have_their_own_nodes(root):
    loads = grid.loads(1)
    ports, text = sequence_deck(root, LATCH, 1, grid.SLEWS[2], loads)
    found = {}
    for line in text.splitlines():
        match = ELEMENT.match(line)
        if match:
            found.setdefault(int(match.group(2)), {})[line.split()[0]] = line.split()[1:]
    assert sorted(found) == list(range(len(loads)))
    for number, elements in found.items():
        nodes = [f"{port.lower()}{number}" for port in ports]
        assert {name: words[:2] for name, words in elements.items() if name[0] == "V"} == {
            f"Vvdd{number}": [f"vdd{number}", "0"], f"Vvss{number}": [f"vss{number}", "0"],
            f"Vin{number}": [f"ck{number}", "0"], f"Vside{number}D": [f"d{number}", "0"]}
        assert elements[f"X{number}"] == nodes + [LATCH]
        assert elements[f"Cload{number}"] == [f"q{number}", f"vss{number}", f"{loads[number]:g}p"]


@pytest.mark.parametrize("name", [LATCH, CELEM])
def test_every_pwl_corner_is_a_whole_picosecond(root, name):
    for number in range(len(library.sequences(name))):
        for slew in grid.SLEWS:
            _, text = sequence_deck(root, name, number, slew, grid.loads(1))
            sources = re.findall(r"pwl\(([^)]*)\)", text)
            assert sources
            for source in sources:
                times = [float(word.rstrip("n")) * 1000 for word in source.split()[::2]]
                assert times == sorted(times)
                assert all(abs(time - round(time)) < 1e-6 for time in times), source


@pytest.mark.parametrize("name", [LATCH, CELEM])
def test_measured_slots_last_the_slew_window(name):
    for sequence in library.sequences(name):
        for slew in grid.SLEWS:
            found, stop = decks.slots(sequence, slew)
            time = grid.LEAD
            for index, slot in enumerate(found):
                measured = index in sequence.measured
                assert slot["start"] == pytest.approx(time)
                assert slot["length"] == pytest.approx(grid.window(slew) if measured else grid.PREPARE_TIME)
                assert slot["ramp"] == pytest.approx(grid.ramp(slew if measured else grid.PREPARE_SLEW))
                time += slot["length"]
            assert stop == pytest.approx(time + grid.LEAD)


@pytest.mark.parametrize("name, output, follows", [
    (LATCH, "Q", {"s": True, "sb": False}),
    (CELEM, "Y", {"s": False}),
])
def test_stored_leakage_deck_sets_output_and_storage_nodes(root, name, output, follows):
    path, ports = netlist(root, name)
    states = library.leakage_states(name)
    text, names = decks.stored_leakage_deck(name, TYPICAL, path, ports, states, output, library.storage(name))
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(nodesets) == len(states) == 6
    for number, (line, (_, stored)) in enumerate(zip(nodesets, states)):
        levels = [f"v({output.lower()}{number})={VDD if stored else 0:g}"]
        levels += [f"v(x{number}.{node})={VDD if stored == same else 0:g}" for node, same in follows.items()]
        assert line.split()[1:] == levels
    assert names == [f"leakage_{number}" for number in range(6)] + [f"held_{number}" for number in range(6)]


# Storage node labels

def test_committed_latch_netlist_labels_its_storage_nodes(root):
    path, _ = netlist(root, LATCH)
    run.labelled(LATCH, path)


def renamed_storage(root, tmp_path, kinds):
    """A copy of the latch netlist with the net s renamed on the lines of the given element kinds."""
    path, _ = netlist(root, LATCH)
    with open(path) as handle:
        lines = [" ".join("store" if word == "s" and line[0] in kinds else word for word in line.split())
                 for line in handle]
    renamed = tmp_path / f"{LATCH}.spice"
    renamed.write_text("\n".join(lines) + "\n")
    return str(renamed)


def test_unlabelled_storage_node_fails(root, tmp_path):
    with pytest.raises(run.CharacteriseError, match=f"storage node s of {LATCH} is not labelled"):
        run.labelled(LATCH, renamed_storage(root, tmp_path, "XC"))


def test_storage_label_on_capacitors_only_fails(root, tmp_path):
    with pytest.raises(run.CharacteriseError, match=f"storage node s of {LATCH} is not labelled"):
        run.labelled(LATCH, renamed_storage(root, tmp_path, "X"))


# Results from fabricated measurements

def sequential_jobs(root, tmp_path, name):
    path, ports = netlist(root, name)
    return run.sequential_jobs(name, TYPICAL, path, ports, str(tmp_path / "runs" / name))


def leakage_values(job, held=None):
    values = {}
    for number, (_, stored) in enumerate(job.context["states"]):
        values[f"leakage_{number}"] = (number + 1) * 1e-11
        values[f"held_{number}"] = VDD if stored else 0.0
    values.update(held or {})
    return values


def sequence_values(job, delay=0.1, charge=None, supply=None):
    """Results of one sequence deck; delays in ns, charges in C. charge gives pF of (job, event) and
    supply the charge in C that the supply gives into a load in pF."""
    sequence, values = job.context["sequence"], {}
    for name in job.names:
        quantity, index, number = name.rsplit("_", 2)
        event, load = sequence.events[int(index)], job.context["loads"][int(number)]
        if quantity == "delay":
            values[name] = delay * 1e-9
        elif quantity == "slew":
            values[name] = 0.05e-9
        elif quantity == "supply":
            values[name] = -(supply(load) if supply else 1e-14)
        elif quantity == "input":
            drawn = (charge(job, event) if charge else 0.002) * VDD * 1e-12
            values[name] = -drawn if event["edge"] == "rise" else drawn
        else:
            values[name] = 0.0
    return values


def fabricated(root, tmp_path, name, held=None, **made):
    done = []
    for job in sequential_jobs(root, tmp_path, name):
        values = leakage_values(job, held) if job.kind == "leakage" else sequence_values(job, **made)
        assert sorted(values) == sorted(job.names)
        done.append((job, values))
    return run.sequential_result(name, TYPICAL, done)


def arc_of(result, pin):
    arcs = [arc for output in result["outputs"].values() for arc in output["arcs"] if arc["pin"] == pin]
    assert len(arcs) == 1
    return arcs[0]


def test_rise_energy_has_the_load_charge_taken_off(root, tmp_path):
    # the supply gives the load's charge plus 10 fC, and 10 fC at 1.2 V is 0.012 pJ
    result = fabricated(root, tmp_path, LATCH, supply=lambda load: load * VDD * 1e-12 + 1e-14)
    loads = grid.loads(1)
    for pin in ("D", "CK"):
        arc = arc_of(result, pin)
        for slew in range(len(grid.SLEWS)):
            assert arc["rise_power"][slew] == pytest.approx([0.012] * len(loads), abs=1e-12)
            assert arc["fall_power"][slew] == pytest.approx([0.012 + 1.44 * load for load in loads], abs=1e-12)
    for passive in result["passive"]:
        assert passive["rise_power"] == pytest.approx([0.01344] * len(grid.SLEWS), abs=1e-12)
        assert passive["fall_power"] == pytest.approx([0.01344] * len(grid.SLEWS), abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.002, 0.003), (0.003, 0.002)])
def test_pin_capacitance_is_the_greatest_over_sequences(root, tmp_path, first, second):
    # D moves in sequences 0 and 3, CK in 1 and 2; only sequence 2 measures a CK rise
    def charge(job, event):
        value = first if job.context["number"] in (0, 1) else second
        return value if job.context["slew"] == grid.CAPACITANCE_POINT[0] else 10 * value

    inputs = fabricated(root, tmp_path, LATCH, charge=charge)["inputs"]
    assert inputs["D"] == pytest.approx({"rise": 0.003, "fall": 0.003, "capacitance": 0.003}, rel=1e-9)
    assert inputs["CK"] == pytest.approx({"rise": second, "fall": 0.003, "capacitance": 0.003}, rel=1e-9)


@pytest.mark.parametrize("number, level", [(1, 0.12), (2, 0.88)])
def test_held_output_off_its_stored_level_fails(root, tmp_path, number, level):
    # copy 1 holds a stored 0 and copy 2 a stored 1, with the clock high
    assert [stored for _, stored in library.leakage_states(LATCH)[1:3]] == [False, True]
    with pytest.raises(run.CharacteriseError, match=f"copy {number} of {LATCH} settles with Q at"):
        fabricated(root, tmp_path, LATCH, {f"held_{number}": level * VDD})


@pytest.mark.parametrize("number, level", [(1, 0.08), (2, 0.92)])
def test_held_output_within_the_band_passes(root, tmp_path, number, level):
    leakage = fabricated(root, tmp_path, LATCH, {f"held_{number}": level * VDD})["leakage"]
    assert [when for when, _ in leakage[1:3]] == ["!D&CK&!Q", "!D&CK&Q"]


def test_negative_delay_fails(root, tmp_path):
    with pytest.raises(run.CharacteriseError, match="copy 0 gives a delay of -0.1 ns"):
        fabricated(root, tmp_path, LATCH, delay=-0.1)


# Constraint tables

PULSES = {"rise": [0.2, 0.35, 0.4], "fall": [0.3, 0.2, 0.5]}


def made_up_constraint(kind, edge, data, clock):
    """A distinct value for every entry, in ns."""
    return {"setup": 0.1, "hold": -0.05}[kind] + {"rise": 0.0, "fall": 0.002}[edge] + 0.01 * data + 0.001 * clock


def constrained(result, pulses=PULSES):
    settings = run.constraint_settings(result["name"], TYPICAL, result)
    found = {}
    for setting in settings:
        if setting.kind == "pulse":
            found[id(setting)] = list(pulses[setting.edge])
        else:
            data = grid.CONSTRAINT_SLEWS.index(setting.slew)
            found[id(setting)] = [made_up_constraint(setting.kind, setting.edge, data, clock)
                                  for clock in range(len(grid.CONSTRAINT_SLEWS))]
    run.constraint_tables(result, settings, found)
    return result


@pytest.mark.parametrize("pulses", [PULSES, {"rise": PULSES["fall"], "fall": PULSES["rise"]}])
def test_pulse_width_is_the_greater_of_both_stored_values(root, tmp_path, pulses):
    result = constrained(fabricated(root, tmp_path, LATCH), pulses)
    assert result["constraints"]["pulse"] == [0.3, 0.35, 0.5]


def test_setup_and_hold_tables_are_data_slew_by_clock_slew(root, tmp_path):
    found = constrained(fabricated(root, tmp_path, LATCH))["constraints"]
    assert (found["data"], found["clock"], found["closing"]) == ("D", "CK", "rise")
    count = len(grid.CONSTRAINT_SLEWS)
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            assert found[kind][edge] == [[made_up_constraint(kind, edge, data, clock) for clock in range(count)]
                                         for data in range(count)]


# Liberty of the fabricated results

@pytest.fixture
def fabricated_liberty(root, tmp_path):
    latch = constrained(fabricated(root, tmp_path, LATCH))
    text = liberty.text(TYPICAL, [latch, fabricated(root, tmp_path, CELEM)], "fabricated measurements")
    return latch, text


def timing_types(pin):
    return {timing.attributes["timing_type"]: timing for timing in pin.find("timing")}


def test_latch_liberty_reads_back(fabricated_liberty):
    result, text = fabricated_liberty
    cell = liberty.parse(text).one("library").one("cell", LATCH)
    latch = cell.one("latch")
    assert latch.arguments == ["IQ", "IQN"]
    assert latch.attributes == {"enable": "!CK", "data_in": "D"}
    clock = cell.one("pin", "CK")
    assert clock.attributes["clock"] == "true"
    assert [group.kind for group in timing_types(clock)["min_pulse_width"].groups] == ["fall_constraint"]
    timings = timing_types(cell.one("pin", "D"))
    for kind in ("setup_rising", "hold_rising"):
        assert [group.kind for group in timings[kind].groups] == ["rise_constraint", "fall_constraint"]
        assert timings[kind].attributes["related_pin"] == "CK"
        for edge in ("rise", "fall"):
            index_1, index_2, values = liberty.read_table(timings[kind].one(f"{edge}_constraint"))
            assert index_1 == index_2 == list(grid.CONSTRAINT_SLEWS)
            for read, written in zip(values, result["constraints"][kind.split("_")[0]][edge], strict=True):
                assert read == pytest.approx(written, abs=1e-9)
    assert cell.one("pin", "Q").attributes["function"] == "IQ"


def test_c_element_liberty_reads_back(fabricated_liberty):
    _, text = fabricated_liberty
    cell = liberty.parse(text).one("library").one("cell", CELEM)
    assert cell.one("statetable").arguments == ["A B", "IQ"]
    assert cell.one("pin", "IQ").attributes["direction"] == "internal"
    assert cell.one("pin", "Y").attributes["state_function"] == "IQ"
    assert "function" not in cell.one("pin", "Y").attributes


def test_opensta_reads_the_fabricated_liberty_quietly(fabricated_liberty, tmp_path):
    _, text = fabricated_liberty
    path = tmp_path / "clatchet_fabricated.lib"
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f'puts "cells [llength [get_lib_cells clatchet_{TYPICAL.name}/*]]"\n')
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "cells 2" in done.stdout.splitlines()
    assert not [line for line in (done.stdout + done.stderr).splitlines() if "Warning" in line or "Error" in line]


# Specify block of the fabricated latch

def test_specify_block_of_the_fabricated_latch(fabricated_liberty):
    latch, text = fabricated_liberty
    lines = specify.block(liberty.parse(text).one("library"), LATCH, "fabricated.lib")
    data, clock = specify.CONSTRAINT_POINT
    found = latch["constraints"]
    assert any(line.strip().startswith("(D => Q) = (") for line in lines)
    assert any(line.strip().startswith("(negedge CK => (Q : D)) = (") for line in lines)
    for edge, word in (("rise", "posedge"), ("fall", "negedge")):
        setup, hold = found["setup"][edge][data][clock], found["hold"][edge][data][clock]
        checks = [line.strip() for line in lines if line.strip().startswith(f"$setuphold(posedge CK, {word} D,")]
        assert checks == [f"$setuphold(posedge CK, {word} D, {setup:.4f}, {hold:.4f});"]
    assert [line.strip() for line in lines if "$width" in line] == \
        [f"$width(negedge CK, {found['pulse'][clock]:.4f});"]


# Bad input to the constraint search

def test_search_whose_steps_all_fail_names_cell_and_constraint(monkeypatch, tmp_path):
    monkeypatch.setattr(constraint, "run_step",
                        lambda setting, netlist, ports, copies, *rest: [(False, None, "made up")] * len(copies))
    setting = constraint.Setting(LATCH, TYPICAL, "setup", "rise", grid.CONSTRAINT_SLEWS[1], {None: 0.1})
    with pytest.raises(constraint.ConstraintError, match=f"{LATCH} {TYPICAL.name} setup of D rise"):
        constraint.search(setting, grid.CONSTRAINT_SLEWS, "latch.spice", ["D", "CK", "Q", "VDD", "VSS"],
                          str(tmp_path), None)


def test_setting_of_a_cell_without_storage_nodes_fails(monkeypatch):
    entry = copy.deepcopy(library.LIBRARY[LATCH])
    del entry["storage"]
    monkeypatch.setitem(library.LIBRARY, LATCH, entry)
    with pytest.raises(constraint.ConstraintError, match=f"{LATCH} names no storage node"):
        constraint.Setting(LATCH, TYPICAL, "hold", "fall", grid.CONSTRAINT_SLEWS[0])
