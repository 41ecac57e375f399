# PDKMaster layout trial
import argparse
import sys
from pathlib import Path

try:
    from pdkmaster.design import cell as pdk_cell, layout as pdk_layout
    from pdkmaster.design import library as pdk_library
    from pdkmaster.io import klayout as pdk_klayout
    from c4m.pdk import ihpsg13g2
except ImportError as error:
    sys.exit(
        f"error: cannot import PDKMaster or c4m-pdk-ihpsg13g2 ({error}). "
        "Install pdkmaster, c4m-pdk-ihpsg13g2 and c4m-flexcell in this Python."
    )

LENGTH = 0.13
TRANSISTORS = (
    ("lv_nmos", "sg13g2_lv_nmos", 0.74),
    ("lv_pmos", "sg13g2_lv_pmos", 1.12),
)
INVERTER = "inv_x1"


def write_gds(obj, name, folder):
    layout = pdk_klayout.export2db(
        obj,
        gds_layers=ihpsg13g2.gds_layers,
        textgds_layers=ihpsg13g2.textgds_layers,
        add_pin_label=True,
    )
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(f"wrote {path} (top cell {name})", flush=True)


def transistor_cell(library, name, primitive_name, width):
    tech = ihpsg13g2.tech
    mosfet = tech.primitives[primitive_name]
    contact = tech.primitives["Cont"]
    cell = pdk_cell.Cell(
        name=name, tech=tech,
        cktfab=ihpsg13g2.cktfab, layoutfab=ihpsg13g2.layoutfab,
    )
    library.cells += cell

    # Connect every terminal to its own port
    circuit = cell.new_circuit()
    device = circuit.instantiate(mosfet, name="device", l=LENGTH, w=width)
    for port in ("sourcedrain1", "gate", "sourcedrain2", "bulk"):
        circuit.new_net(name=port, external=True, childports=device.ports[port])

    # Draw the gate with a contact row on each side
    layouter = cell.new_circuitlayouter()
    layouter.layout += layouter.transistors_layout(trans_specs=(
        pdk_layout.MOSFETInstSpec(
            inst=device, contact_left=contact, contact_right=contact,
        ),
    ))
    return cell


def main():
    parser = argparse.ArgumentParser(description="Write PDKMaster layouts as GDS.")
    parser.add_argument(
        "folder", nargs="?", default="build/pdkmaster_trial",
        help="output folder (default build/pdkmaster_trial)",
    )
    folder = Path(parser.parse_args().folder)
    folder.mkdir(parents=True, exist_ok=True)
    failed = []

    # Generate single transistors
    library = pdk_library.Library(name="PDKMasterTrial", tech=ihpsg13g2.tech)
    for name, primitive_name, width in TRANSISTORS:
        print(f"generating {name}: {primitive_name} W={width} L={LENGTH}", flush=True)
        try:
            write_gds(transistor_cell(library, name, primitive_name, width), name, folder)
        except Exception as error:
            print(f"failed {name}: {type(error).__name__}: {error}", flush=True)
            failed.append(name)

    # Generate the standard cell inverter
    print(f"generating {INVERTER} from the c4m-flexcell library", flush=True)
    try:
        write_gds(ihpsg13g2.stdcelllib.cells[INVERTER], INVERTER, folder)
    except Exception as error:
        print(f"failed {INVERTER}: {type(error).__name__}: {error}", flush=True)
        failed.append(INVERTER)

    if failed:
        sys.exit(f"error: could not generate {', '.join(failed)}")
    print("done", flush=True)


if __name__ == "__main__":
    main()
