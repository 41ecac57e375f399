# PDKMaster layout trial
import argparse
import sys
import traceback
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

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

import klayout.db as db

from clatchet import cells as clatchet_cells
from clatchet import template as t
from clatchet.drawing import LAYERS, Drawing, dbu

LENGTH = 0.13
LAYER_NAMES = {number: name for name, number in LAYERS.items()}
TRANSISTORS = (
    ("lv_nmos", "sg13g2_lv_nmos", 0.74),
    ("lv_pmos", "sg13g2_lv_pmos", 1.12),
)
INVERTER = "inv_x1"
TEMPLATE_CELL = "clatchet_inv_x1"
NARROW_CELL = "clatchet_inv_w015"
NARROW_SPEC = {
    "slices": [("inverter", {"W": "0.15u", "nf": "1", "drive": "1"})],
    "ports": ["A", "Y", "VDD", "VSS"],
    "function": "inverter",
}
TEMPLATE_CASES = (
    (TEMPLATE_CELL, "tpl_inv_x1_pdkm"),
    (NARROW_CELL, "tpl_inv_w015_pdkm"),
)
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "pSD")


def export(obj):
    return pdk_klayout.export2db(
        obj,
        gds_layers=ihpsg13g2.gds_layers,
        textgds_layers=ihpsg13g2.textgds_layers,
        add_pin_label=True,
    )


def write_gds(obj, name, folder):
    layout = export(obj)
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


def device_shapes(name):
    """Device shapes of the cell's single slice, drawn alone the way clatchet.cells places it."""
    drawing = clatchet_cells.draw(name)
    (item,) = clatchet_cells.slices_of(name)
    probe = Drawing(drawing.width)
    item.draw(probe, 0.0)
    heads = (t.NMOS_HEAD_Y, t.PMOS_HEAD_Y)
    device = []
    for shape in probe.shapes:
        layer, (x1, y1, x2, y2), _ = shape
        if shape not in drawing.shapes:
            raise RuntimeError(f"{name}: slice shape {shape} is not in the cell")
        if layer == "GatPoly" and round(x2 - x1, 4) != t.GATE_LENGTH:
            continue
        if layer == "Cont" and any(abs((y1 + y2) / 2 - y) < 1e-6 for y in heads):
            continue
        if layer in DEVICE_LAYERS:
            device.append(shape)
    return drawing, item, device


def row_targets(device):
    """Gate centre and Activ band of each row, read from the removed shapes."""
    middle = t.HEIGHT / 2
    targets = {}
    for kind, below in (("nmos", True), ("pmos", False)):
        activ = [box for layer, box, _ in device
                 if layer == "Activ" and ((box[1] + box[3]) / 2 < middle) == below]
        gates = [box for layer, box, _ in device
                 if layer == "GatPoly" and ((box[1] + box[3]) / 2 < middle) == below]
        if len(gates) != 1 or not activ:
            raise RuntimeError(f"{kind}: expected one gate finger, found {len(gates)}")
        gate = gates[0]
        targets[kind] = {
            "gate_x": round((gate[0] + gate[2]) / 2, 4),
            "activ_top": max(box[3] for box in activ),
            "activ_bottom": min(box[1] for box in activ),
        }
    return targets


def pdkmaster_row(library, cell_name, kind, width, target):
    """PDKMaster transistor as a flat layout with its offset into the cell, in dbu."""
    primitive_name = "sg13g2_lv_nmos" if kind == "nmos" else "sg13g2_lv_pmos"
    layout = export(transistor_cell(library, f"{cell_name}_{kind}", primitive_name, width))
    top = layout.top_cell()
    gate = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))).bbox()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox()
    dx = dbu(target["gate_x"]) - gate.center().x
    if kind == "nmos":
        dy = dbu(target["activ_top"]) - activ.top
    else:
        dy = dbu(target["activ_bottom"]) - activ.bottom
    return layout, db.Trans(dx, dy)


def print_boxes(title, boxes):
    print(f"  {title}")
    for layer, (x1, y1, x2, y2) in sorted(boxes, key=lambda item: (item[0], item[1][1], item[1][0])):
        print(f"    {layer:8s} {x1:7.3f} {y1:7.3f} {x2:7.3f} {y2:7.3f}")


def template_cell(library, cell_name, top_name, folder):
    drawing, item, device = device_shapes(cell_name)
    targets = row_targets(device)
    rows = (("nmos", item.nmos.width), ("pmos", item.pmos.width))

    # PDKMaster devices
    placed = []
    for kind, width in rows:
        edge = ("Activ top", targets[kind]["activ_top"]) if kind == "nmos" else \
            ("Activ bottom", targets[kind]["activ_bottom"])
        print(f"  {kind}: W={width} L={LENGTH} gate x={targets[kind]['gate_x']} "
              f"{edge[0]} y={edge[1]}", flush=True)
        placed.append(pdkmaster_row(library, top_name, kind, width, targets[kind]))

    # project template without its devices
    print_boxes("project device shapes removed", [(layer, box) for layer, box, _ in device])
    drawing.shapes = [shape for shape in drawing.shapes if shape not in device]
    layout = db.Layout()
    layout.dbu = t.DBU
    cell = layout.create_cell(top_name)
    drawing.write(layout, cell)

    # PDKMaster shapes in their place
    boxes = []
    touched = set()
    for source, trans in placed:
        top = source.top_cell()
        for index in source.layer_indexes():
            info = source.get_info(index)
            region = db.Region(top.begin_shapes_rec(index)).transformed(trans)
            if region.is_empty():
                continue
            name = LAYER_NAMES.get((info.layer, info.datatype), str(info))
            for polygon in region.each():
                box = polygon.bbox()
                boxes.append((name, tuple(round(v * t.DBU, 4) for v in (box.left, box.bottom, box.right, box.top))))
            target = layout.layer(info.layer, info.datatype)
            cell.shapes(target).insert(region)
            touched.add(target)
    print_boxes("PDKMaster device shapes placed", boxes)

    # merge each touched layer
    for index in touched:
        merged = db.Region(cell.shapes(index)).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(merged)

    path = folder / f"{top_name}.gds"
    layout.write(str(path))
    print(f"wrote {path} (top cell {top_name})", flush=True)


def project_cell(cell_name, folder):
    path = folder / f"{cell_name}.gds"
    clatchet_cells.write_gds(cell_name, str(path))
    print(f"wrote {path} (top cell {cell_name})", flush=True)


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

    # Substitute PDKMaster devices into the row template
    clatchet_cells.CELLS.setdefault(NARROW_CELL, NARROW_SPEC)
    template_library = pdk_library.Library(name="PDKMasterTemplate", tech=ihpsg13g2.tech)
    for cell_name, top_name in TEMPLATE_CASES:
        print(f"generating {top_name} from {cell_name} with PDKMaster devices", flush=True)
        project_cell(cell_name, folder)
        try:
            template_cell(template_library, cell_name, top_name, folder)
        except Exception as error:
            frame = traceback.extract_tb(error.__traceback__)[-1]
            detail = f": {error}" if str(error) else ""
            print(f"failed {top_name}: {type(error).__name__}{detail} "
                  f"in {frame.name} ({Path(frame.filename).name}:{frame.lineno})", flush=True)
            if cell_name == TEMPLATE_CELL:
                failed.append(top_name)

    if failed:
        sys.exit(f"error: could not generate {', '.join(failed)}")
    print("done", flush=True)


if __name__ == "__main__":
    main()
