# PCell library checks

import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from clatchet import cells, pcell
from clatchet.drawing import LAYERS

GOOD = [
    {"W": "0.74u", "nf": "1", "drive": "1"},
    {"W": "0.74u", "nf": "2", "drive": "1"},
    {"W": "0.15u", "nf": "3", "drive": "2"},
    {"W": "0.93u", "nf": "1", "drive": "4"},
    {"W": "0.5u", "nf": "4", "drive": "1"},
]

BAD = [
    ("W", "abc"),
    ("W", ""),
    ("W", "0.742u"),
    ("W", "0.1u"),
    ("W", "5u"),
    ("nf", "0"),
    ("nf", "1.5"),
    ("drive", "-1"),
    ("drive", "x"),
]

HEADLESS_SCRIPT = """
import pya

print("libraries", " ".join(pya.Library.library_names()))
layout = pya.Layout()
layout.technology_name = "sg13g2"
cell = layout.create_cell("inverter", "clatchet", {"W": "0.74u", "nf": "2", "drive": "1"})
print("shapes", sum(cell.shapes(index).size() for index in layout.layer_indexes()))
"""


@pytest.fixture
def library():
    pcell.register()
    return db.Library.library_by_name("clatchet", "sg13g2")


def variant(library, params):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    index = layout.add_pcell_variant(library, library.layout().pcell_id("inverter"), params)
    return layout, layout.cell(index)


def shapes_by_layer(layout, cell):
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            shapes[name] = sorted(str(shape) for shape in cell.shapes(index).each())
    return {name: items for name, items in shapes.items() if items}


def written(drawing):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("direct")
    drawing.write(layout, cell)
    return shapes_by_layer(layout, cell)


# Check the registration
def test_library_registered(library):
    assert library is not None
    assert library.technologies() == ["sg13g2"]
    assert library.description
    assert library.layout().pcell_names() == ["inverter"]


# Replace the library on a second registration
def test_register_replaces():
    first = pcell.register()
    second = pcell.register()
    assert first.destroyed()
    assert db.Library.library_names().count("clatchet") == 1
    assert db.Library.library_by_name("clatchet", "sg13g2").id() == second.id()


# Compare the PCell with the direct drawing
@pytest.mark.parametrize("params", GOOD, ids=lambda params: "-".join(params.values()))
def test_good_parameters_draw(library, inverter_drawing, params):
    layout, cell = variant(library, params)
    expected = written(inverter_drawing(**params))
    assert shapes_by_layer(layout, cell) == expected
    assert "Activ" in expected and "GatPoly" in expected


# Match the default to clatchet_inv_x1
def test_default_is_inv_x1(library):
    layout, cell = variant(library, {})
    assert shapes_by_layer(layout, cell) == written(cells.draw("clatchet_inv_x1"))


# Draw nothing for a bad parameter
@pytest.mark.parametrize("name, value", BAD)
def test_bad_parameter_draws_nothing(library, name, value):
    layout, cell = variant(library, {name: value})
    assert all(cell.shapes(index).is_empty() for index in layout.layer_indexes())
    errors = [shape.text.string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]
    assert errors, "no error text in the cell"
    assert re.search(rf"\b{name} = {re.escape(repr(value))}", errors[0]), errors[0]


# Load the library in a headless KLayout
def test_headless_klayout(root, tmp_path, inverter_drawing):
    assert shutil.which("klayout"), "klayout is not on PATH"
    script = tmp_path / "load.py"
    script.write_text(HEADLESS_SCRIPT)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    env = dict(os.environ, KLAYOUT_PATH=os.pathsep.join([os.path.join(root, "klayout"), kit]))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    libraries = re.search(r"^libraries (.*)$", result.stdout, re.M).group(1).split()
    assert "clatchet" in libraries
    count = int(re.search(r"^shapes (\d+)$", result.stdout, re.M).group(1))
    expected = written(inverter_drawing("0.74u", "2", "1"))
    assert count == sum(len(items) for items in expected.values())
