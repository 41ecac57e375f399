# C-element keeper charge against load

import os
import re

import pytest

from clatchet.characterise import corners, decks, grid, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NAME = "clatchet_celem_x1"
EXTRACTED = os.path.join(ROOT, "build", "extracted", f"{NAME}.spice")
TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
LOADS = (grid.FIRST_LOAD, grid.LOADS_PER_DRIVE[-1])
SLEW = grid.SLEWS[3]

# The keeper's PMOS (source on VDD, gate on Y) gets a source of its own
KEEPER = re.compile(r"^(X\d+ s Y )VDD( VDD sg13_lv_pmos .*w=0\.225u)", re.MULTILINE)

pytestmark = pytest.mark.skipif(not os.path.isfile(EXTRACTED), reason="no extracted netlist; make extract first")


def probe_netlist(folder):
    with open(EXTRACTED) as handle:
        text = handle.read()
    text, count = KEEPER.subn(r"\1vk\2", text)
    assert count == 1, "the keeper PMOS is not in the extracted netlist"
    text = text.replace(f".ends {NAME}", f"Vkeeper VDD vk 0\n.ends {NAME}")
    path = os.path.join(folder, f"{NAME}_keeper.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def deck(netlist):
    """A rising with B high, one copy for each load, the supply and keeper charge over the edge."""
    ramp, start = grid.ramp(SLEW), grid.LEAD + grid.PREPARE_TIME
    end = start + grid.window(SLEW)
    lines = decks.header(f"{NAME} keeper charge", TYPICAL, netlist)
    measures, names = [], []
    for copy, load in enumerate(LOADS):
        nodes = decks.copy_nodes(copy, ["A", "B", "Y", "VDD", "VSS"])
        lines += decks.supplies(copy, nodes, TYPICAL.vdd)
        lines.append(f"Vin{copy} {nodes['A']} 0 pwl(0 0 {start:g}n 0 {start + ramp:.6g}n {TYPICAL.vdd:g})")
        lines.append(f"Vside{copy} {nodes['B']} 0 pwl(0 0 {grid.LEAD:g}n 0 "
                     f"{grid.LEAD + grid.ramp(grid.PREPARE_SLEW):.6g}n {TYPICAL.vdd:g})")
        lines.append(decks.instance(copy, NAME, ["A", "B", "Y", "VDD", "VSS"], nodes))
        lines.append(f"Cload{copy} {nodes['Y']} {nodes['VSS']} {load:g}p")
        measures += [f"meas tran supply_{copy} integ i(Vvdd{copy}) from={start:g}n to={end:.6g}n",
                     f"meas tran keeper_{copy} integ i(v.x{copy}.vkeeper) from={start:g}n to={end:.6g}n"]
        names += [f"supply_{copy}", f"keeper_{copy}"]
    lines += decks.control(grid.STEP, end + grid.LEAD, measures, [(name, f"&{name}") for name in names])
    return "\n".join(lines), names


@pytest.fixture(scope="module")
def charges(tmp_path_factory):
    folder = tmp_path_factory.mktemp("keeper")
    text, names = deck(probe_netlist(str(folder)))
    path = os.path.join(str(folder), "deck.sp")
    ngspice.write(path, text)
    values = ngspice.read(ngspice.run(path), names, path, TYPICAL.temperature)
    found = {}
    for copy, load in enumerate(LOADS):
        internal = -values[f"supply_{copy}"] - load * 1e-12 * TYPICAL.vdd
        found[load] = {"internal": internal * 1e15, "keeper": abs(values[f"keeper_{copy}"]) * 1e15}
        print(f"load {load:g} pF: internal supply charge {found[load]['internal']:.2f} fC, "
              f"through the keeper {found[load]['keeper']:.2f} fC")
    return found


def test_keeper_carries_the_charge_that_grows_with_load(charges):
    light, heavy = (charges[load] for load in LOADS)
    growth = heavy["internal"] - light["internal"]
    assert growth > 0
    assert heavy["keeper"] - light["keeper"] == pytest.approx(growth, rel=0.2)
