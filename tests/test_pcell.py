# PCell library checks

import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest
from conftest import KINDS

from clatchet import pcell
from clatchet.drawing import LAYERS

GOOD = [
    {"W": "0.3u", "nf": "2", "drive": "1"},
    {"W": "0.15u", "nf": "1", "drive": "2"},
]

BAD = [
    ("W", "abc"),
    ("W", ""),
    ("W", "0.742u"),
    ("W", "0.145u"),
    ("W", "5u"),
    ("nf", "0"),
    ("nf", "1.5"),
    ("nf", "9"),
    ("drive", "-1"),
    ("drive", "x"),
]

HEADLESS_SCRIPT = """
import pya

print("libraries", " ".join(pya.Library.library_names()))
layout = pya.Layout()
layout.technology_name = "sg13g2"
for kind in {kinds!r}:
    cell = layout.create_cell(kind, "clatchet", {{}})
    shapes = sum(cell.shapes(index).size() for index in layout.layer_indexes())
    errors = cell.shapes(layout.error_layer()).size()
    print("shapes", kind, shapes, errors)
"""


@pytest.fixture
def library():
    pcell.register()
    return db.Library.library_by_name("clatchet", "sg13g2")


def variant(library, kind, params):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    index = layout.add_pcell_variant(library, library.layout().pcell_id(kind), params)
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


def error_texts(layout, cell):
    return [shape.text.string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]


# Register every primitive under its name
def test_library_registered(library):
    assert library is not None
    assert library.technologies() == ["sg13g2"]
    assert library.description
    assert sorted(library.layout().pcell_names()) == sorted(KINDS)
    for kind in KINDS:
        assert library.layout().pcell_declaration(kind) is not None, kind


# Replace the library on a second registration
def test_register_replaces():
    first = pcell.register()
    second = pcell.register()
    assert first.destroyed()
    assert db.Library.library_names().count("clatchet") == 1
    assert db.Library.library_by_name("clatchet", "sg13g2").id() == second.id()


# Draw the defaults as the direct drawing does
@pytest.mark.parametrize("kind", KINDS)
def test_defaults_draw(library, kind):
    layout, cell = variant(library, kind, {})
    expected = written(pcell.draw_primitive(kind))
    assert not error_texts(layout, cell)
    assert shapes_by_layer(layout, cell) == expected
    assert "Activ" in expected and "GatPoly" in expected and "Metal1" in expected


# Draw other parameters as the direct drawing does
@pytest.mark.parametrize("params", GOOD, ids=lambda params: "-".join(params.values()))
@pytest.mark.parametrize("kind", KINDS)
def test_good_parameters_draw(library, kind, params):
    layout, cell = variant(library, kind, params)
    assert not error_texts(layout, cell)
    assert shapes_by_layer(layout, cell) == written(pcell.draw_primitive(kind, **params))


# Draw nothing for a bad parameter and name it in the error
@pytest.mark.parametrize("name, value", BAD)
@pytest.mark.parametrize("kind", KINDS)
def test_bad_parameter_draws_nothing(library, kind, name, value):
    layout, cell = variant(library, kind, {name: value})
    assert all(cell.shapes(index).is_empty() for index in layout.layer_indexes())
    assert not shapes_by_layer(layout, cell)
    errors = error_texts(layout, cell)
    assert errors, "no error text in the cell"
    assert re.search(rf"\b{name} = {re.escape(repr(value))}", errors[0]), errors[0]


# Load the library in a headless KLayout and draw every primitive
def test_headless_klayout(root, tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    script = tmp_path / "load.py"
    script.write_text(HEADLESS_SCRIPT.format(kinds=KINDS))
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    env = dict(os.environ, KLAYOUT_PATH=os.pathsep.join([os.path.join(root, "klayout"), kit]))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    libraries = re.search(r"^libraries (.*)$", result.stdout, re.M).group(1).split()
    assert "clatchet" in libraries

    counts = {kind: (int(shapes), int(errors))
              for kind, shapes, errors in re.findall(r"^shapes (\w+) (\d+) (\d+)$", result.stdout, re.M)}
    assert sorted(counts) == sorted(KINDS)
    for kind in KINDS:
        expected = written(pcell.draw_primitive(kind))
        assert counts[kind] == (sum(len(items) for items in expected.values()), 0), kind
