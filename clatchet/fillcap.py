# Decoupling capacitance of the fills

import argparse
import math
import os
import re
import sys

from clatchet import template as t
from clatchet.cells import CELLS, capacitors_of
from clatchet.characterise import decks, ngspice

CORNER = "mos_tt"
SUPPLY = 1.2
TEMPERATURE = 25
FREQUENCY = 1e6

# The hand value is the channel under each gate, drawn width times the drawn
# length less the model's lateral diffusion (lap) on both sides, times Cox.
# Gate overlap, fringe and the extracted wiring raise the simulated value, and
# the inversion layer's depth lowers it. 40 % still catches a fill that has
# half or twice its gate area.
TOLERANCE = 0.40
EXTRACTED = os.path.join("build", "extracted")
OUT = os.path.join("build", "fillcap")

# Oxide of the sg13_lv devices. toxo and epsroxo are read from the PSP cards
# sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in the kit's sg13g2_moslv_parm.lib
# (libs.tech/ngspice/models). The corner factors sg13g2_lv_nmos_toxo and
# sg13g2_lv_pmos_toxo are 1.0 in section mos_tt of cornerMOSlv.lib.
EPSILON_0 = 8.8541878128e-12       # F/m
EPSROXO = 3.9
TOXO_NMOS = 2.2404e-9              # m
TOXO_PMOS = 1.9704e-9              # m
COX_NMOS = EPSROXO * EPSILON_0 / TOXO_NMOS * 1e3   # fF/um2, 15.41
COX_PMOS = EPSROXO * EPSILON_0 / TOXO_PMOS * 1e3   # fF/um2, 17.52

# Lateral diffusion lap of the same cards, on each side of the gate
LAP_NMOS = 0.029423                # um
LAP_PMOS = 0.025254                # um

NUMBER = re.compile(r"^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$")
MEASURE = re.compile(r"^fillcap\b(.*)$")
NGSPICE_FAULT = ngspice.FAULT
MEASUREMENTS = ("leakage", "capacitance")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = ([-+0-9.eE]+) and TNOM = [-+0-9.eE]+$")
NGSPICE_CHATTER = [re.compile(pattern) for pattern in (
    r"^$",
    r"^\*",
    r"^Note: No compatibility mode selected!$",
    r"^Circuit: \*",
    r"^Using (SPARSE [0-9.]+|KLU) as Direct Linear Solver$",
    r"^No\. of Data Rows : [0-9]+$",
    r"^Reference value :\s+[-+0-9.eE]+$",
    r"^ngspice-[0-9]+ done$",
)]


class FillcapError(RuntimeError):
    pass


def decap_cells():
    return [name for name, spec in CELLS.items() if spec.get("function") == "decap"]


def gate_areas(name):
    """NMOS and PMOS gate area of a fill in um2, from its capacitor banks as drawn."""
    banks = capacitors_of(name)
    if not banks:
        raise FillcapError(f"{name} has no capacitor banks")
    nmos = sum(bank.count * bank.width * t.GATE_LENGTH for bank in banks)
    pmos = sum(bank.count * bank.pmos_width * t.GATE_LENGTH for bank in banks)
    return nmos, pmos


def hand_capacitance(name):
    """Channel area times oxide capacitance, in fF."""
    nmos, pmos = gate_areas(name)
    nmos_channel = nmos * (t.GATE_LENGTH - 2 * LAP_NMOS) / t.GATE_LENGTH
    pmos_channel = pmos * (t.GATE_LENGTH - 2 * LAP_PMOS) / t.GATE_LENGTH
    return nmos_channel * COX_NMOS + pmos_channel * COX_PMOS


def netlist_ports(path, name, deck):
    if not os.path.isfile(path):
        raise FillcapError(f"{deck}: the extracted netlist {path} is missing; run signoff extract first")
    ports = decks.subcircuit_ports(path, name)
    if ports is None:
        raise FillcapError(f"{deck}: {path} holds no .subckt {name}")
    if sorted(ports) != ["VDD", "VSS"]:
        raise FillcapError(f"{deck}: {name} in {path} has ports {' '.join(ports)}, not VDD and VSS")
    return ports


def deck_text(name, netlist, ports):
    # VSS is the ground node, so the source's current is the fill's own.
    # An AC run gives dQ/dV at 1.2 V, which is what supply ripple sees; a ramp
    # from 0 V would average in the depleted channels below threshold.
    nodes = " ".join({"VDD": "vdd", "VSS": "0"}[port] for port in ports)
    omega = 2 * math.pi * FREQUENCY
    return "\n".join([
        f"* {name} decoupling capacitance and leakage, {CORNER}, {SUPPLY} V, {TEMPERATURE} C",
        f".lib cornerMOSlv.lib {CORNER}",
        f".include {netlist}",
        f".temp {TEMPERATURE}",
        f"Vsupply vdd 0 dc {SUPPLY} ac 1",
        f"Xfill {nodes} {name}",
        ".control",
        "set num_threads=1",
        "",
        "* leakage drawn from the supply at the operating point",
        "op",
        "let leakage = -i(vsupply)",
        'echo "fillcap leakage $&leakage"',
        "",
        "* small-signal capacitance at the same point",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let capacitance = -imag(i(vsupply)) / {omega:.9e}",
        'echo "fillcap capacitance $&capacitance"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def read_log(text, deck):
    """Leakage in A and capacitance in F from the ngspice output of a deck."""
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if NGSPICE_FAULT.search(line):
            raise FillcapError(f"{deck}: ngspice reports: {line}")

    # take every line apart, so that a warning or an unknown line is never passed over
    values = {}
    temperatures = set()
    for line in lines:
        match = MEASURE.match(line)
        if match:
            words = match.group(1).split()
            if len(words) != 2 or words[0] not in MEASUREMENTS or not NUMBER.match(words[1]):
                raise FillcapError(f"{deck}: garbled measurement line {line!r}")
            if words[0] in values:
                raise FillcapError(f"{deck}: {words[0]} is measured twice")
            values[words[0]] = float(words[1])
            continue
        match = ANALYSIS.match(line)
        if match:
            temperatures.add(float(match.group(1)))
            continue
        if not any(pattern.match(line) for pattern in NGSPICE_CHATTER):
            raise FillcapError(f"{deck}: unexpected ngspice line {line!r}")

    for quantity in MEASUREMENTS:
        if quantity not in values:
            raise FillcapError(f"{deck}: the {quantity} measurement is missing")
    if temperatures != {TEMPERATURE}:
        raise FillcapError(f"{deck}: ngspice ran at {sorted(temperatures) or 'no stated'} C, not {TEMPERATURE} C")
    return values


def judge(deck, capacitance, leakage, hand):
    """One report row: simulated capacitance in fF and leakage in pA against the hand value in fF."""
    if capacitance <= 0:
        raise FillcapError(f"{deck}: the capacitance of {capacitance:g} fF is not positive")
    if leakage <= 0:
        raise FillcapError(f"{deck}: the leakage of {leakage:g} pA is not drawn from the supply")
    deviation = (capacitance - hand) / hand
    return {
        "capacitance_ff": capacitance,
        "hand_capacitance_ff": hand,
        "deviation": deviation,
        "leakage_pa": leakage,
        "verdict": "pass" if abs(deviation) <= TOLERANCE else "fail",
    }


def overall(rows):
    return "pass" if rows and all(row["verdict"] == "pass" for row in rows.values()) else "fail"


def write_deck(name, extracted, out):
    folder = os.path.join(out, name)
    deck = os.path.join(folder, f"{name}.sp")
    netlist = os.path.join(extracted, f"{name}.spice")
    ports = netlist_ports(netlist, name, deck)
    try:
        ngspice.write(deck, deck_text(name, os.path.relpath(netlist, folder), ports))
    except ngspice.SimulationError as error:
        raise FillcapError(str(error))
    return deck


def run_deck(deck):
    """Run a deck through the characteriser's runner, which keeps its output beside it."""
    try:
        return ngspice.run(deck)
    except ngspice.SimulationError as error:
        raise FillcapError(str(error))


def measure(name, extracted=EXTRACTED, out=OUT):
    deck = write_deck(name, extracted, out)
    values = read_log(run_deck(deck), deck)
    row = judge(deck, values["capacitance"] * 1e15, values["leakage"] * 1e12, hand_capacitance(name))
    nmos, pmos = gate_areas(name)
    row.update(deck=deck, gate_area_um2=nmos + pmos)
    return row


def report_text(rows):
    lines = [
        "# Decoupling capacitance and leakage of the fills, written by python -m clatchet.fillcap",
        f'corner = "{CORNER}"',
        f"supply_v = {SUPPLY}",
        f"temperature_c = {TEMPERATURE}",
        f"frequency_hz = {FREQUENCY:.0f}",
        f"tolerance = {TOLERANCE}",
        f"cox_nmos_ff_per_um2 = {COX_NMOS:.4f}",
        f"cox_pmos_ff_per_um2 = {COX_PMOS:.4f}",
        f'verdict = "{overall(rows)}"',
    ]
    for name, row in rows.items():
        lines += [
            "",
            f"[{name}]",
            f'deck = "{row["deck"]}"',
            f"gate_area_um2 = {row['gate_area_um2']:.4f}",
            f"hand_capacitance_ff = {row['hand_capacitance_ff']:.3f}",
            f"capacitance_ff = {row['capacitance_ff']:.3f}",
            f"deviation = {row['deviation']:.4f}",
            f"leakage_pa = {row['leakage_pa']:.2f}",
            f'verdict = "{row["verdict"]}"',
        ]
    return "\n".join(lines) + "\n"


# Sample output for the parser's tests

SAMPLE_HEADER = "* ngspice output of the {cell} deck of python -m clatchet.fillcap, {how}; written by {command}\n"


def write_samples(folder, extracted=EXTRACTED, out=OUT):
    """Run the real deck of the first fill once and keep its output, whole and spoiled three ways."""
    name = decap_cells()[0]
    command = f"python -m clatchet.fillcap --samples {folder}"
    runs = os.path.join(out, "samples")
    deck = write_deck(name, extracted, runs)
    good = run_deck(deck)
    read_log(good, deck)
    lines = good.splitlines(keepends=True)
    capacitance = next(index for index, line in enumerate(lines) if line.startswith("fillcap capacitance"))

    # spoil the capacitance line by cutting off its exponent or dropping it
    cut = lines[capacitance].rstrip().rstrip("0123456789") + "\n"
    garbled = lines[:capacitance] + [cut] + lines[capacitance + 1:]
    missing = lines[:capacitance] + lines[capacitance + 1:]

    # read an unknown vector after both measurements, so that the output holds good values and a fault
    spoiled = os.path.join(os.path.dirname(deck), f"{name}_fault.sp")
    with open(deck) as handle:
        text = handle.read()
    with open(spoiled, "w") as handle:
        handle.write(text.replace("quit\n", "let spoiled = nosuchvector\nquit\n"))
    faulted = run_deck(spoiled)
    if "fillcap capacitance" not in faulted or not NGSPICE_FAULT.search(faulted):
        raise FillcapError(f"{spoiled}: the spoiled deck did not give both measurements and a fault")

    os.makedirs(folder, exist_ok=True)
    samples = {
        "good": ("as it ran", good),
        "garbled": ("with the capacitance value cut short", "".join(garbled)),
        "missing": ("with the capacitance line taken out", "".join(missing)),
        "fault": ("with a line that reads an unknown vector added after the measurements", faulted),
    }
    for kind, (how, text) in samples.items():
        path = os.path.join(folder, f"fillcap_{kind}.out")
        with open(path, "w") as handle:
            handle.write(SAMPLE_HEADER.format(cell=name, how=how, command=command) + text)
        print(f"sample  {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clatchet.fillcap",
                                     description="Capacitance and leakage of the decoupling fills")
    parser.add_argument("cells", nargs="*", help="fills to measure (default: every decoupling fill)")
    parser.add_argument("--extracted", default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--out", default=OUT, help="folder of the run folders and the report")
    parser.add_argument("--samples", metavar="FOLDER", help="write the parser's sample output instead")
    options = parser.parse_args(argv)

    try:
        if options.samples:
            write_samples(options.samples, options.extracted, options.out)
            return 0
        names = options.cells or decap_cells()
        unknown = [name for name in names if name not in decap_cells()]
        if unknown:
            raise FillcapError(f"{', '.join(unknown)} is not a decoupling fill")

        # drop an old report first, so that a failed run leaves none behind
        report = os.path.join(options.out, "report.toml")
        if os.path.exists(report):
            os.remove(report)

        rows = {}
        for name in names:
            row = measure(name, options.extracted, options.out)
            rows[name] = row
            print(f"fillcap  {name:20s} {row['capacitance_ff']:8.3f} fF  hand {row['hand_capacitance_ff']:8.3f} fF"
                  f"  {row['deviation']:+7.1%}  leakage {row['leakage_pa']:8.2f} pA  {row['verdict']}")
    except FillcapError as error:
        print(f"fillcap: error: {error}", file=sys.stderr)
        return 1

    os.makedirs(options.out, exist_ok=True)
    with open(report, "w") as handle:
        handle.write(report_text(rows))
    print(f"fillcap  report {report}")
    if overall(rows) != "pass":
        print(f"fillcap: error: a simulated capacitance is more than {TOLERANCE:.0%} from its hand value",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
