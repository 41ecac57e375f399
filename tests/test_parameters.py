# Primitive parameter checks

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from clatchet import template as t
from clatchet.drawing import dbu
from clatchet.primitives import Inverter, ParameterError, parse_count, parse_width

BAD_WIDTHS = ["abc", "", "0.7.4u", "1e", "0.742u", "0.145u", "0.1u"]
BAD_COUNTS = ["0", "-1", "1.5", "x"]


def assert_names(error, name, value):
    text = str(error.value)
    assert re.search(rf"\b{name}\b", text), text
    assert repr(value) in text, text


def largest_width():
    with pytest.raises(ParameterError) as error:
        Inverter(W="5u")
    return float(re.search(r"([0-9.]+)u\s*$", str(error.value)).group(1))


def gate_counts(drawing):
    gates = drawing.region("GatPoly") & drawing.region("Activ")
    middle = dbu(t.NWELL_EDGE)
    right = dbu(drawing.width) + dbu(1)
    lower = gates & db.Region(db.Box(-dbu(1), -dbu(1), right, middle))
    upper = gates & db.Region(db.Box(-dbu(1), middle, right, dbu(t.HEIGHT) + dbu(1)))
    return lower.merged().count(), upper.merged().count()


# Reject a bad width
@pytest.mark.parametrize("value", BAD_WIDTHS)
def test_parse_width_rejects(value):
    with pytest.raises(ParameterError) as error:
        parse_width("W", value)
    assert_names(error, "W", value)


# Reject a bad count
@pytest.mark.parametrize("value", BAD_COUNTS)
def test_parse_count_rejects(value):
    with pytest.raises(ParameterError) as error:
        parse_count("nf", value)
    assert_names(error, "nf", value)


# Reject a bad inverter parameter
@pytest.mark.parametrize("name, value", [("W", value) for value in BAD_WIDTHS]
                         + [("nf", value) for value in BAD_COUNTS]
                         + [("drive", value) for value in BAD_COUNTS])
def test_inverter_rejects(name, value):
    with pytest.raises(ParameterError) as error:
        Inverter(**{name: value})
    assert_names(error, name, value)


# Reject a width one grid step above the largest
def test_inverter_rejects_above_largest():
    limit = largest_width()
    above = f"{limit + t.GRID:.3f}u"
    with pytest.raises(ParameterError) as error:
        Inverter(W=above)
    assert_names(error, "W", above)


# Check the largest width against the PMOS band
def test_largest_width_fits():
    limit = largest_width()
    inverter = Inverter(W=f"{limit:.3f}u")
    assert inverter.nmos.width == limit <= t.NMOS_MAX_WIDTH
    assert inverter.pmos.width == t.snap(limit * t.INVERTER_RATIO)
    assert inverter.pmos.width <= t.PMOS_MAX_WIDTH


# Accept values on the 5 nm grid
def test_grid_widths_pass():
    assert parse_width("W", "0.745u") == 0.745
    assert parse_width("W", "0.15u") == t.KIT_MIN_WIDTH
    assert parse_count("nf", "1") == 1


# Draw each case just inside a limit
@pytest.mark.parametrize("W, nf, drive", [
    ("0.15u", "1", "1"),
    ("0.15u", "2", "3"),
    ("largest", "1", "1"),
    ("largest", "3", "2"),
    ("0.745u", "1", "1"),
    ("0.74u", "1", "4"),
])
def test_inside_limits_draws(inverter_drawing, W, nf, drive):
    if W == "largest":
        W = f"{largest_width():.3f}u"
    drawing = inverter_drawing(W, nf, drive)
    assert not drawing.region("Activ").is_empty()
    assert not drawing.region("GatPoly").is_empty()
    fingers = int(nf) * int(drive)
    assert gate_counts(drawing) == (fingers, fingers)


# Stop the build without a kit
@pytest.mark.parametrize("kit", ["unset", "empty"])
def test_build_needs_kit(root, tmp_path, kit):
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    expected = "PDK_ROOT"
    if kit == "empty":
        folder = tmp_path / "pdk"
        folder.mkdir()
        env["PDK_ROOT"] = str(folder)
        expected = str(folder / "ihp-sg13g2")
    out = tmp_path / "gds"
    result = subprocess.run([sys.executable, "-m", "clatchet.build", "gds", "--out", str(out)],
                            cwd=root, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert expected in result.stderr, result.stderr
    assert not list(tmp_path.rglob("*.gds"))
