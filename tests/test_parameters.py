# Primitive parameter checks

import os
import re
import subprocess
import sys

import pytest
from conftest import GATES_PER_UNIT, KINDS, LARGEST_NF, gate_counts

from clatchet import template as t
from clatchet.cells import draw_slices
from clatchet.drawing import Drawing
from clatchet.primitives import PRIMITIVES, ParameterError, parse_count, parse_width
from clatchet.ring import draw_ring

BAD_WIDTHS = ["abc", "", " ", "0.7.4u", "1e", "-0.3u", "0.3mm", "u", "0,3u"]
BAD_COUNTS = ["1.5", "x", "", "2u", "1e1", "one"]


def assert_names(error, name, value):
    text = str(error.value)
    assert re.search(rf"\b{name}\b", text), text
    assert repr(value) in text, text


def rejects(kind, **params):
    with pytest.raises(ParameterError) as error:
        PRIMITIVES[kind](**params)
    return error


def draws(kind, W="0.74u", nf="1", drive="1"):
    """Draw one slice and check its gate count in both halves."""
    drawing = draw_slices([PRIMITIVES[kind](W=W, nf=nf, drive=drive)])
    expected = GATES_PER_UNIT[kind] * int(nf) * int(drive)
    assert gate_counts(drawing) == (expected, expected)
    return drawing


def slice_width(drawing):
    """Device Activ extent plus the edge clearance on both sides, in um."""
    ring = Drawing(drawing.width)
    draw_ring(ring, drawing.width)
    devices = drawing.region("Activ") - ring.region("Activ")
    box = devices.bbox()
    return round(box.width() * t.DBU + 2 * t.EDGE_TO_ACT, 3)


# Parse every accepted spelling of a width
@pytest.mark.parametrize("text", ["0.3u", "0.3um", "300n", "300nm", "0.3", " 0.3u ", ".3u", "0.300u"])
def test_parse_width_spellings(text):
    assert parse_width("W", text) == 0.3


# Reject a bad width string
@pytest.mark.parametrize("value", BAD_WIDTHS)
def test_parse_width_rejects(value):
    with pytest.raises(ParameterError) as error:
        parse_width("W", value)
    assert_names(error, "W", value)


# Reject a bad count string
@pytest.mark.parametrize("value", BAD_COUNTS + ["0", "-1"])
def test_parse_count_rejects(value):
    with pytest.raises(ParameterError) as error:
        parse_count("nf", value)
    assert_names(error, "nf", value)


# Reject a bad W string in every primitive
@pytest.mark.parametrize("value", BAD_WIDTHS)
@pytest.mark.parametrize("kind", KINDS)
def test_bad_width_string(kind, value):
    assert_names(rejects(kind, W=value), "W", value)


# Reject a bad nf or drive string in every primitive
@pytest.mark.parametrize("value", BAD_COUNTS)
@pytest.mark.parametrize("name", ["nf", "drive"])
@pytest.mark.parametrize("kind", KINDS)
def test_bad_count_string(kind, name, value):
    assert_names(rejects(kind, **{name: value}), name, value)


# Stop one grid step below the kit minimum
@pytest.mark.parametrize("kind", KINDS)
def test_kit_minimum(kind):
    assert_names(rejects(kind, W="0.145u"), "W", "0.145u")
    assert_names(rejects(kind, W="145n"), "W", "145n")
    draws(kind, W="0.15u")


# Reject a width off the 5 nm grid
@pytest.mark.parametrize("value", ["0.302u", "0.3001u", "302n", "0.7425u"])
@pytest.mark.parametrize("kind", KINDS)
def test_off_grid_width(kind, value):
    assert_names(rejects(kind, W=value), "W", value)


def band_limit(kind):
    """Largest NMOS finger on the grid whose drawn PMOS finger fits its band."""
    nmos, pmos = t.NMOS_MAX_WIDTH, t.PMOS_MAX_WIDTH
    if kind == "mos_cap_delay":
        # the capacitor fingers keep Act.e in the field between their ties
        nmos, pmos = t.NMOS_CAP_MAX_WIDTH, t.PMOS_CAP_MAX_WIDTH
    width = t.KIT_MIN_WIDTH
    while t.snap(width + t.GRID) <= nmos and t.snap(t.snap(width + t.GRID) * PRIMITIVES[kind].ratio) <= pmos:
        width = t.snap(width + t.GRID)
    return width


# Derive the largest width from the band limits
@pytest.mark.parametrize("kind", KINDS)
def test_largest_width_from_bands(kind):
    assert PRIMITIVES[kind].largest_width() == band_limit(kind)


# Draw the largest width and stop one grid step above it
@pytest.mark.parametrize("kind", KINDS)
def test_largest_width(kind):
    largest = PRIMITIVES[kind].largest_width()
    drawn = PRIMITIVES[kind](W=f"{largest}u")
    assert drawn.width == largest
    assert drawn.pmos_width == t.snap(largest * PRIMITIVES[kind].ratio)
    draws(kind, W=f"{largest}u")

    above = f"{t.snap(largest + t.GRID)}u"
    assert_names(rejects(kind, W=above), "W", above)


# Stop a count below one
@pytest.mark.parametrize("value", ["0", "-1", "-0"])
@pytest.mark.parametrize("name", ["nf", "drive"])
@pytest.mark.parametrize("kind", KINDS)
def test_count_below_one(kind, name, value):
    assert_names(rejects(kind, **{name: value}), name, value)


# Draw a count of one
@pytest.mark.parametrize("kind", KINDS)
def test_count_of_one(kind):
    draws(kind, W="0.3u", nf="1", drive="1")


# Draw two clocked inverter units
@pytest.mark.parametrize("nf, drive", [("2", "1"), ("1", "2")])
def test_clocked_inverter_two_units(nf, drive):
    draws("clocked_inverter", W="0.3u", nf=nf, drive=drive)


# Stop the clocked inverter at three units or more
@pytest.mark.parametrize("nf, drive, name, value", [
    ("3", "1", "nf", "3"),
    ("1", "3", "drive", "3"),
    ("2", "2", "drive", "2"),
])
def test_clocked_inverter_above_two_units(nf, drive, name, value):
    assert_names(rejects("clocked_inverter", W="0.3u", nf=nf, drive=drive), name, value)


# Draw the largest nf within the slice limit and stop at the next
@pytest.mark.parametrize("kind", KINDS)
def test_largest_nf(kind):
    largest = LARGEST_NF[kind]
    drawing = draws(kind, W="0.3u", nf=str(largest))
    assert slice_width(drawing) <= t.INNER_CONTACT_PITCH

    above = str(largest + 1)
    error = rejects(kind, W="0.3u", nf=above)
    assert_names(error, "nf", above)
    found = re.search(r"([0-9.]+) um wide", str(error.value))
    if found:
        assert float(found.group(1)) > t.INNER_CONTACT_PITCH


# Draw the largest drive within the slice limit and stop at the next
@pytest.mark.parametrize("kind", KINDS)
def test_largest_drive(kind):
    largest = LARGEST_NF[kind]
    drawing = draws(kind, W="0.3u", drive=str(largest))
    assert slice_width(drawing) <= t.INNER_CONTACT_PITCH

    above = str(largest + 1)
    assert_names(rejects(kind, W="0.3u", drive=above), "drive", above)


# Quote the count as written in the slice limit's message
def test_slice_limit_quotes_the_count():
    assert_names(rejects("inverter", W="0.3u", nf="09"), "nf", "09")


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
