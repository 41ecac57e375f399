# Characteriser against ngspice

import os
import re
import signal
from concurrent.futures import ThreadPoolExecutor

import pytest

from clatchet.characterise import corners, decks, grid, liberty, library, logic, ngspice, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted")
TYPICAL_LIBERTY = os.path.join(ROOT, "lib", "clatchet_typ_1p20V_25C.lib")
CORNERS = {corner.name: corner for corner in corners.read(os.path.join(ROOT, corners.LIMITS))}
TYPICAL = CORNERS["typ_1p20V_25C"]
OUTPUTS = ("clatchet_inv_x1", "clatchet_inv_x4", "clatchet_buf_x2")

# Largest change of a delay or slew when the time step is halved, in ns
STEP_TOLERANCE = 0.0002

# Specify delays against a single-copy deck, relative or absolute in ns
SPECIFY_RELATIVE = 0.03
SPECIFY_ABSOLUTE = 0.001

# Slew at max_capacitance against C times the integral of dV / I(V). The
# cell's own output capacitance is left out of C, so the hand figure reads
# about 1 % low.
SLEW_RELATIVE = 0.03


# Shared helpers

def netlist(name):
    path = os.path.join(EXTRACTED, f"{name}.spice")
    if not os.path.isfile(path):
        pytest.fail(f"{path} is missing; run make gds extract first")
    return path


def port_order(path, name):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", name]:
                return words[2:]
    raise AssertionError(f"{path} holds no .subckt {name}")


def transition_job(folder, name, corner, slew, loads, step=grid.STEP):
    """A characteriser transition deck of a one-input cell, as the job that run.plan would make."""
    path = netlist(name)
    arc = logic.arcs(library.inputs(name), library.outputs(name))[0]
    text, names, timing = decks.transition_deck(name, corner, path, decks.subcircuit_ports(path, name), arc, {},
                                                slew, list(loads), step=step)
    return run.Job("transition", name, corner, str(folder), text, names, arc=arc, state=0,
                   slew=grid.SLEWS.index(slew), input_slew=slew, loads=list(loads), timing=timing)


def simulate(job, text=None):
    print(f"sim   {job.deck}", flush=True)
    ngspice.write(job.deck, job.text if text is None else text)
    return ngspice.read(ngspice.run(job.deck), job.names, job.deck, job.corner.temperature)


def simulate_all(items):
    """Results of (job, text) pairs, two decks at a time, each in its own folder."""
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda item: simulate(*item), items))


def own_job(folder, corner, text, names):
    return run.Job("check", "", corner, str(folder), text, names)


def deck_head(title, corner, path):
    return [f"* {title}, {corner.name}", f".lib cornerMOSlv.lib {corner.section}", f".include {path}",
            f".temp {corner.temperature:g}"]


def strays(folder):
    """Process ids of ngspice runs whose working folder lies under a folder."""
    found = []
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/comm") as handle:
                command = handle.read().strip()
            cwd = os.readlink(f"/proc/{entry}/cwd")
        except OSError:
            continue
        if command == "ngspice" and cwd.startswith(str(folder) + os.sep):
            found.append(int(entry))
    return found


def characterise_with(monkeypatch, tmp_path, spoil, workers=1):
    """Characterise clatchet_inv_x1 at the typical corner with its first transition deck spoiled."""
    netlist("clatchet_inv_x1")
    real = decks.transition_deck
    spoiled = {}

    # Spoil the text as plan() writes it
    def transition_deck(name, corner, path, ports, arc, state, slew, loads, step=grid.STEP):
        text, names, timing = real(name, corner, path, ports, arc, state, slew, loads, step)
        if slew == grid.SLEWS[0]:
            spoiled["text"] = spoil(text)
            assert spoiled["text"] != text
            return spoiled["text"], names, timing
        return text, names, timing

    monkeypatch.setattr(decks, "transition_deck", transition_deck)
    runs, out = tmp_path / "runs", tmp_path / "out"
    deck = os.path.join(runs, TYPICAL.name, "clatchet_inv_x1", "A_Y_state0_slew0", "deck.sp")
    with pytest.raises(run.CharacteriseError) as caught:
        run.characterise(["clatchet_inv_x1"], [TYPICAL], EXTRACTED, runs=str(runs), out=str(out), workers=workers)
    print(f"stop  {caught.value}")

    # End any ngspice left running, so that a failure here leaves none behind
    left = strays(runs)
    for pid in left:
        os.kill(pid, signal.SIGTERM)

    with open(deck) as handle:
        assert handle.read() == spoiled["text"]
    return str(caught.value), deck, out, left


# Copies on their own sources

def share_supply(text):
    """The deck with every copy on copy 0's VDD source."""
    text = re.sub(r"^Vvdd[1-9][0-9]* .*\n", "", text, flags=re.MULTILINE)
    text = re.sub(r"\bvdd[0-9]+\b", "vdd0", text)
    return re.sub(r"i\(Vvdd[0-9]+\)", "i(Vvdd0)", text)


def test_equal_loads_give_equal_figures_and_a_shared_source_would_show(tmp_path):
    loads = [0.0234] * 5
    own = transition_job(tmp_path / "own", "clatchet_inv_x1", TYPICAL, grid.SLEWS[0], loads)
    shared = transition_job(tmp_path / "shared", "clatchet_inv_x1", TYPICAL, grid.SLEWS[0], loads)
    shared_text = share_supply(shared.text)
    assert len(re.findall(r"^Vvdd", shared_text, flags=re.MULTILINE)) == 1
    own_values, shared_values = simulate_all([(own, None), (shared, shared_text)])

    # Check every copy against copy 0
    figures = run.transition_figures(own, own_values, TYPICAL.vdd)
    for edge in ("rise", "fall"):
        copies = figures[edge]["copies"]
        for key in ("energy", "delay", "capacitance"):
            assert [copy[key] for copy in copies] == pytest.approx([copies[0][key]] * 5, rel=1e-3), (edge, key)

    # Check that one source carries five copies' charge
    for edge in ("rise", "fall"):
        one = own_values[f"supply_{edge}_0"]
        print(f"supply {edge}: own {one:.4g} C, shared {shared_values[f'supply_{edge}_0']:.4g} C")
        assert shared_values[f"supply_{edge}_0"] == pytest.approx(5 * one, rel=0.01)


# Faults stop the run

SPOILS = {
    "ngspice_error": lambda text: text.replace("\nquit\n", "\nlet spoiled = nosuchvector\nquit\n"),
    "missing_measurement": lambda text: re.sub(r"^meas tran slew_rise_2 .*\n", "", text, count=1, flags=re.MULTILINE),
    "garbled_measurement": lambda text: re.sub(r"(meas tran delay_fall_3 trig \S+) val=", r"\1 vl=", text, count=1),
}


@pytest.mark.parametrize("kind, older, reported", [
    ("ngspice_error", False, '"nosuchvector" invalid'),
    ("ngspice_error", True, '"nosuchvector" invalid'),
    ("missing_measurement", False, "slew_rise_2"),
    ("garbled_measurement", False, "no such parameter as 'vl'"),
])
def test_spoiled_deck_stops_the_run_and_writes_no_liberty(monkeypatch, tmp_path, kind, older, reported):
    older_text = "/* older Liberty */\n"
    if older:
        os.makedirs(tmp_path / "out")
        (tmp_path / "out" / f"clatchet_{TYPICAL.name}.lib").write_text(older_text)

    message, deck, out, _ = characterise_with(monkeypatch, tmp_path, SPOILS[kind])
    assert message.startswith(deck + ": ")
    assert reported in message

    # Check that the folder holds the older Liberty or none
    written = sorted(os.listdir(out)) if os.path.isdir(out) else []
    if older:
        assert written == [f"clatchet_{TYPICAL.name}.lib"]
        assert (out / written[0]).read_text() == older_text
    else:
        assert written == []


def test_spoiled_deck_leaves_no_ngspice_running(monkeypatch, tmp_path):
    _, _, _, left = characterise_with(monkeypatch, tmp_path, SPOILS["ngspice_error"], workers=3)
    assert left == []


def test_missing_netlist_stops_the_run(monkeypatch, tmp_path):
    missing = str(tmp_path / "extracted" / "clatchet_inv_x1.spice")
    message, deck, out, _ = characterise_with(
        monkeypatch, tmp_path, lambda text: text.replace(netlist("clatchet_inv_x1"), missing))
    assert message == deck + ": ngspice exits with 1"
    with open(os.path.splitext(deck)[0] + ".log") as handle:
        assert f"Could not find include file {missing}" in handle.read()
    assert not os.path.isdir(out) or not os.listdir(out)


# Time step

def test_halved_step_moves_no_delay_or_slew(tmp_path):
    name = "clatchet_inv_x1"
    loads = grid.loads(library.drive(name))
    pairs = []
    for corner in CORNERS.values():
        for slew in grid.SLEWS[:2]:
            pairs.append([transition_job(tmp_path / f"{corner.name}_{slew:g}_{label}", name, corner, slew, loads,
                                         step=step)
                          for label, step in (("half", grid.STEP / 2), ("full", grid.STEP))])

    # Run the long half-step decks first
    jobs = [pair[0] for pair in pairs] + [pair[1] for pair in pairs]
    values = dict(zip(jobs, simulate_all([(job, None) for job in jobs])))

    worst = 0.0
    for half, full in pairs:
        fine = run.transition_figures(half, values[half], half.corner.vdd)
        coarse = run.transition_figures(full, values[full], full.corner.vdd)
        for edge in ("rise", "fall"):
            for small, large in zip(fine[edge]["copies"], coarse[edge]["copies"]):
                for key in ("delay", "slew"):
                    worst = max(worst, abs(small[key] - large[key]))
    print(f"step  worst change {worst * 1000:.4f} ps")
    assert worst <= STEP_TOLERANCE


# Specify delays against a single-copy deck

SPECIFY = re.compile(r"\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);")
PRIMITIVE = re.compile(r"^\s*(not|buf) \((\w+), (\w+)\);", re.MULTILINE)


def verilog_delays(name):
    with open(os.path.join(ROOT, "verilog", f"{name}.v")) as handle:
        text = handle.read()
    (pin, output, rise, fall), = SPECIFY.findall(text)
    (kind, _, _), = PRIMITIVE.findall(text)
    return pin, output, float(rise), float(fall), kind == "not"


def specify_deck(name, corner, slew, load):
    """One copy, input rising then falling as a straight ramp; output-rise and output-fall delays at 50 %."""
    path = netlist(name)
    pin, output, _, _, inverting = verilog_delays(name)
    vdd, ramp, settle = corner.vdd, slew / 0.6, 4.0
    first = 0.2
    second = first + ramp + settle
    stop = second + ramp + settle
    nodes = {pin: "in", output: "out", "VDD": "vdd", "VSS": "vss"}
    lines = deck_head(f"{name} specify check", corner, path)
    lines += [
        f"Vvdd vdd 0 {vdd:g}",
        "Vvss vss 0 0",
        f"Vin in 0 pwl(0 0 {first:g}n 0 {first + ramp:.6g}n {vdd:g} {second:.6g}n {vdd:g} {second + ramp:.6g}n 0)",
        "X1 " + " ".join(nodes[port] for port in port_order(path, name)) + f" {name}",
        f"Cload out vss {load:g}p",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.6g}n 0 1p",
    ]
    half = vdd / 2
    edges = {"rise": (first, "rise"), "fall": (second, "fall")}
    for input_edge, (start, _) in edges.items():
        out_edge = ("fall" if input_edge == "rise" else "rise") if inverting else input_edge
        lines.append(f"meas tran out_{out_edge} trig v(in) val={half:g} td={start:g}n {input_edge}=1 "
                     f"targ v(out) val={half:g} td={start:g}n {out_edge}=1")
    lines += ['echo "clatchet out_rise $&out_rise"', 'echo "clatchet out_fall $&out_fall"',
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), ["out_rise", "out_fall"]


def agrees(hand, written):
    return abs(hand - written) <= max(SPECIFY_RELATIVE * written, SPECIFY_ABSOLUTE)


@pytest.fixture(scope="module")
def specify_checks(tmp_path_factory):
    """Verilog and single-copy delays, in ns, of every cell with specify delays."""
    folder = tmp_path_factory.mktemp("specify")
    slew_index, load_index = grid.SPECIFY_POINT
    items = []
    for name in OUTPUTS:
        slew, load = grid.SLEWS[slew_index], grid.loads(library.drive(name))[load_index]
        text, names = specify_deck(name, TYPICAL, slew, load)
        items.append((own_job(folder / name, TYPICAL, text, names), None))
    checks = {}
    for name, values in zip(OUTPUTS, simulate_all(items)):
        _, _, rise, fall, _ = verilog_delays(name)
        checks[name] = {"verilog": (rise, fall), "hand": (values["out_rise"] * 1e9, values["out_fall"] * 1e9)}
        print(f"{name}: verilog {rise:.4f} {fall:.4f} ns, hand {checks[name]['hand'][0]:.4f} "
              f"{checks[name]['hand'][1]:.4f} ns")
    return checks


@pytest.mark.parametrize("name", OUTPUTS)
def test_specify_comment_names_the_grid_point(name):
    slew_index, load_index = grid.SPECIFY_POINT
    slew, load = grid.SLEWS[slew_index], grid.loads(library.drive(name))[load_index]
    with open(os.path.join(ROOT, "verilog", f"{name}.v")) as handle:
        assert f"input slew {slew:g} ns, load {load:g} pF" in handle.read()


@pytest.mark.parametrize("name", OUTPUTS)
def test_specify_delays_match_a_single_copy_deck(specify_checks, name):
    (rise, fall), (hand_rise, hand_fall) = specify_checks[name]["verilog"], specify_checks[name]["hand"]
    assert agrees(hand_rise, rise), (hand_rise, rise)
    assert agrees(hand_fall, fall), (hand_fall, fall)


@pytest.mark.parametrize("name", OUTPUTS)
def test_specify_check_catches_a_swap_and_a_factor_of_two(specify_checks, name):
    (rise, fall), (hand_rise, hand_fall) = specify_checks[name]["verilog"], specify_checks[name]["hand"]
    assert not (agrees(hand_rise, fall) and agrees(hand_fall, rise))
    for factor in (0.5, 2.0):
        assert not agrees(hand_rise, rise * factor)
        assert not agrees(hand_fall, fall * factor)


# Slew at max_capacitance by hand

def sweep_deck(name, corner):
    """DC sweeps of the output, input held at the rail that drives it low, then high."""
    path = netlist(name)
    pin, output, _, _, inverting = verilog_delays(name)
    vdd = corner.vdd
    order = port_order(path, name)
    holds = {"fall": vdd if inverting else 0, "rise": 0 if inverting else vdd}
    lines = deck_head(f"{name} output current", corner, path)
    lines += [f"Vvdd vdd 0 {vdd:g}", "Vvss vss 0 0"]
    for edge, level in holds.items():
        nodes = {pin: f"in_{edge}", output: f"out_{edge}", "VDD": "vdd", "VSS": "vss"}
        lines += [f"Vin_{edge} in_{edge} 0 {level:g}", f"Vout_{edge} out_{edge} 0 0",
                  f"X{edge} " + " ".join(nodes[port] for port in order) + f" {name}"]
    lines += [".control", "set num_threads=1"]
    for edge in holds:
        lines += [f"dc Vout_{edge} 0 {vdd:g} 0.001", f"wrdata {edge}.txt i(Vout_{edge})"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def hand_slew(path, load, vdd):
    """Load times the integral of dV / |I(V)| from 20 % to 80 % of VDD, in ns."""
    points = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2:
                points.append((float(words[0]), abs(float(words[1]))))
    low, high = grid.SLEW_LOW * vdd, grid.SLEW_HIGH * vdd
    inside = [(voltage, current) for voltage, current in points if low - 1e-9 <= voltage <= high + 1e-9]
    assert len(inside) > 100
    integral = sum((right[0] - left[0]) * (1 / left[1] + 1 / right[1]) / 2 for left, right in zip(inside, inside[1:]))
    return load * 1e-12 * integral * 1e9


@pytest.fixture(scope="module")
def edge_checks(tmp_path_factory):
    """Liberty and hand slews, in ns, at the fastest input slew and the largest load."""
    folder = tmp_path_factory.mktemp("sweep")
    items = [(own_job(folder / name, TYPICAL, sweep_deck(name, TYPICAL), []), None) for name in OUTPUTS]
    simulate_all(items)
    cells = {cell.arguments[0]: cell for cell in liberty.read(TYPICAL_LIBERTY).find("cell")}
    checks = {}
    for name, (job, _) in zip(OUTPUTS, items):
        output = cells[name].one("pin", "Y")
        load = float(output.attributes["max_capacitance"])
        assert load == grid.loads(library.drive(name))[-1]
        timing = output.one("timing")
        written = {edge: liberty.read_table(timing.one(f"{edge}_transition"))[2][0][-1] for edge in ("rise", "fall")}
        hand = {edge: hand_slew(os.path.join(os.path.dirname(job.deck), f"{edge}.txt"), load, TYPICAL.vdd)
                for edge in ("rise", "fall")}
        checks[name] = {"liberty": written, "hand": hand}
        print(f"{name}: load {load:g} pF, liberty rise {written['rise']:.4f} fall {written['fall']:.4f} ns, "
              f"hand rise {hand['rise']:.4f} fall {hand['fall']:.4f} ns")
    return checks


def within(hand, written):
    return abs(hand / written - 1) <= SLEW_RELATIVE


@pytest.mark.parametrize("name", OUTPUTS)
def test_slew_at_max_capacitance_matches_the_hand_figure(edge_checks, name):
    written, hand = edge_checks[name]["liberty"], edge_checks[name]["hand"]
    for edge in ("rise", "fall"):
        assert within(hand[edge], written[edge]), (edge, hand[edge], written[edge])


@pytest.mark.parametrize("name", OUTPUTS)
def test_slew_check_catches_a_swap_and_a_factor_of_two(edge_checks, name):
    written, hand = edge_checks[name]["liberty"], edge_checks[name]["hand"]
    for edge in ("rise", "fall"):
        for factor in (0.5, 2.0):
            assert not within(hand[edge], written[edge] * factor)
    if not within(written["rise"], written["fall"]):
        assert not (within(hand["rise"], written["fall"]) and within(hand["fall"], written["rise"]))
