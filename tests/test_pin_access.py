# Via1 access of the row cells' pins

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from clatchet import cells, lef, pins
from clatchet import template as t
from clatchet.block import platform
from clatchet.drawing import Drawing, dbu

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_access"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
TECH_LEF = pathlib.Path(FLOW_HOME) / "platforms" / platform.KIT_PLATFORM / "lef" / "sg13g2_tech.lef"
CELL_LEFS = sorted(path for path in (ROOT / "lef").glob("*.lef") if path.stem != t.SITE_NAME)
LOGIC_CELLS = sorted(name for name, spec in cells.CELLS.items() if "slices" in spec and not spec.get("solid"))


def signal_pins(name):
    return [port for port in cells.CELLS[name]["ports"] if port not in ("VDD", "VSS")]


@pytest.fixture
def landed(monkeypatch):
    monkeypatch.setattr(cells, "land_pins", pins.land_pins)


# Committed views

@pytest.mark.parametrize("path", CELL_LEFS, ids=[path.stem for path in CELL_LEFS])
def test_committed_pins_have_two_landings(path):
    print(f"counting the Via1 landings of {path.name}")
    short = pins.short_pins(pins.lef_landings(path, TECH_LEF))
    assert not short, "pins with fewer than two landings: " + "; ".join(
        f"{pin} at {spots}" for pin, spots in short.items())


def test_kit_metal2_pitch_is_the_site_width():
    print(f"reading the Metal2 pitch of {TECH_LEF}")
    assert pins.metal2_pitch(TECH_LEF) == t.SITE_WIDTH


# LEF reader

def test_one_landing_is_found_and_flagged():
    print("reading a pin with one landing")
    found = pins.lef_landings(CASES / "one_landing.lef", TECH_LEF)
    assert found == {"A": [(0.24, 2.1)]}
    assert pins.short_pins(found) == {"A": [(0.24, 2.1)]}


def test_two_landings_pass():
    print("reading a pin with two landings on one bar")
    found = pins.lef_landings(CASES / "two_landings.lef", TECH_LEF)
    assert found == {"A": [(0.24, 2.1), (0.72, 2.1)]}
    assert pins.short_pins(found) == {}


def test_pads_at_their_limits():
    print("reading pads that fit exactly and pads 5 nm short of fitting")
    found = pins.lef_landings(CASES / "limits.lef", TECH_LEF)
    assert found["TALL"] == [(0.24, 1.26)]
    assert found["FLAT"] == [(0.72, 1.26)]
    assert found["SPLIT"] == [(1.68, 2.94)]
    for pin in ("TALL_NARROW", "TALL_SHORT", "FLAT_NARROW", "FLAT_SHORT", "OFF_CENTRE"):
        assert found[pin] == [], pin


def test_power_pins_are_not_counted():
    print("leaving the rails out of the pins that need access")
    assert set(pins.lef_landings(CASES / "two_landings.lef", TECH_LEF)) == {"A"}


@pytest.mark.parametrize("case, message", [
    ("garbled_rect.lef", "RECT does not parse"),
    ("garbled_number.lef", "RECT does not parse"),
    ("no_port.lef", "pin A has no PORT"),
    ("empty_port.lef", "PORT of pin A has no Metal1 RECT"),
    ("no_macro.lef", "no MACRO"),
    ("other_layer.lef", "port shape on Metal2"),
    ("polygon.lef", "not read: POLYGON"),
    ("unclosed.lef", "not closed"),
])
def test_unreadable_lef_is_refused(case, message):
    print(f"refusing {case}")
    with pytest.raises(pins.LefError, match=message):
        pins.lef_landings(CASES / case, TECH_LEF)


def test_missing_lef_is_refused(tmp_path):
    print("refusing a LEF that does not exist")
    with pytest.raises(pins.LefError, match="no such LEF"):
        pins.lef_landings(tmp_path / "nothing.lef", TECH_LEF)


def test_site_lef_is_refused():
    print("refusing the site LEF as a cell")
    with pytest.raises(pins.LefError, match="SITE"):
        pins.lef_landings(ROOT / "lef" / f"{t.SITE_NAME}.lef", TECH_LEF)


@pytest.mark.parametrize("case, message", [
    ("tech_no_pitch.lef", "LAYER Metal2 has no PITCH"),
    ("tech_no_metal2.lef", "no LAYER Metal2"),
    ("tech_other_pitch.lef", "differs from the site width"),
    ("tech_garbled_pitch.lef", "PITCH does not parse"),
])
def test_unusable_tech_lef_is_refused(case, message):
    print(f"refusing the technology LEF {case}")
    with pytest.raises(pins.LefError, match=message):
        pins.lef_landings(CASES / "two_landings.lef", CASES / case)


def test_missing_tech_lef_is_refused(tmp_path):
    print("refusing a technology LEF that does not exist")
    with pytest.raises(pins.LefError, match="no such LEF"):
        pins.lef_landings(CASES / "two_landings.lef", tmp_path / "nokit_tech.lef")


# Landings drawn in the cells

@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_every_pin_lands_twice(landed, name):
    print(f"landing the pins of {name}")
    drawing = cells.draw(name)
    for pin in signal_pins(name):
        found = pins.landings(drawing.region("Metal1", net=pin), drawing.width)
        print(f"  {pin}: {found}")
        assert len(found) >= 2, f"{name} pin {pin} lands only at {found}"

        # the label sits on a landing and the pin keeps M1.b from every other net
        labels = [(x, y) for net, x, y in drawing.labels if net == pin]
        assert len(labels) == 1 and labels[0] in found
        own, others = drawing.region("Metal1", net=pin), drawing.region("Metal1", exclude=pin)
        assert others.interacting(own).is_empty()
        assert own.separation_check(others, dbu(t.M1_SPACE)).is_empty()


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_lef_shows_the_drawn_landings(landed, name, tmp_path):
    print(f"reading back the LEF of {name}")
    drawing = cells.draw(name)
    path = tmp_path / f"{name}.lef"
    path.write_text(lef.cell_lef(name))
    found = pins.lef_landings(path, TECH_LEF)
    assert set(found) == set(signal_pins(name))
    for pin, spots in found.items():
        assert spots == pins.landings(drawing.region("Metal1", net=pin), drawing.width)
    assert pins.short_pins(found) == {}


def test_landings_do_not_depend_on_the_hash_seed():
    print("landing the latch's pins under two hash seeds")
    script = ("from clatchet import cells, pins\n"
              "cells.land_pins = pins.land_pins\n"
              "drawing = cells.draw('clatchet_latn_x1')\n"
              "print(sorted(drawing.shapes, key=repr)); print(drawing.labels)\n")
    outputs = []
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        outputs.append(result.stdout)
    assert outputs[0] == outputs[1]


# Landings on small drawings

def mirrored(boxes, width):
    return [(net, (round(width - right, 4), bottom, round(width - left, 4), top))
            for net, (left, bottom, right, top) in boxes]


def drawing_of(width, boxes):
    drawing = Drawing(width)
    for net, box in boxes:
        drawing.box("Metal1", *box, net=net)
    return drawing


def added_area(before, after, net):
    return round((after.region("Metal1", net=net).area() - before.region("Metal1", net=net).area()) * t.DBU ** 2, 6)


# a pad that fits on (0.72, 2.1) and a 0.16 um arm along track 5 that ends on (1.2, 2.1)
ARM = [("A", (0.615, 1.955, 0.825, 2.245)), ("A", (0.825, 2.02, 1.2, 2.18))]


@pytest.mark.parametrize("side", ["right", "left"])
def test_least_metal_is_chosen(side):
    print(f"landing a pin whose cheapest second landing lies to its {side}")
    width = 2.4
    boxes = ARM if side == "right" else mirrored(ARM, width)
    before = drawing_of(width, boxes)
    after = drawing_of(width, boxes)
    pins.land_pins(after, ["A"])
    expected = [(0.72, 2.1), (1.2, 2.1)] if side == "right" else [(1.2, 2.1), (1.68, 2.1)]
    assert pins.landings(after.region("Metal1", net="A"), width) == expected

    # a flat pad over the arm's end: 0.29 x 0.21 less the 0.145 x 0.16 of arm under it
    assert added_area(before, after, "A") == pytest.approx(0.29 * 0.21 - 0.145 * 0.16)


def hemmed(top_bottom):
    """Pin A fills one pad at (0.24, 2.1); net B keeps exactly M1.b on three sides and top_bottom above."""
    return drawing_of(0.96, [("A", (0.135, 1.955, 0.345, 2.245)),
                             ("B", (0.525, 0.5, 0.87, 4.5)),
                             ("B", (0.09, 0.5, 0.525, 1.775)),
                             ("B", (0.09, top_bottom, 0.525, 4.5))])


def test_bar_at_the_spacing_limit():
    print("joining two landings into one bar with exactly M1.b to spare")
    drawing = hemmed(2.845)
    pins.land_pins(drawing, ["A"])
    assert pins.landings(drawing.region("Metal1", net="A"), 0.96) == [(0.24, 2.1), (0.24, 2.52)]
    assert drawing.labels == [("A", 0.24, 2.1)]


def test_bar_just_inside_the_spacing_is_refused():
    print("refusing a bar 5 nm closer than M1.b")
    with pytest.raises(pins.PinError, match="pin A has 1 Via1 landing"):
        pins.land_pins(hemmed(2.84), ["A"])


def test_pin_without_metal_is_refused():
    print("refusing a pin that has no Metal1")
    with pytest.raises(pins.PinError, match="pin Z has 0 Via1 landing"):
        pins.land_pins(hemmed(2.845), ["Z"])


def rule_net(boxes, width=0.96):
    return pins.Net(drawing_of(width, [("A", box) for box in boxes]), "A")


def box(left, bottom, right, top):
    return db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))


def test_side_keep_at_its_limit():
    print("keeping half of M1.b from both cell sides")
    left = rule_net([(0.2, 1.0, 0.36, 3.0)])
    assert left.added_area([box(0.09, 2.0, 0.2, 2.3)]) == dbu(0.11) * dbu(0.3)
    assert left.added_area([box(0.085, 2.0, 0.2, 2.3)]) is None
    right = rule_net([(0.6, 1.0, 0.76, 3.0)])
    assert right.added_area([box(0.76, 2.0, 0.87, 2.3)]) == dbu(0.11) * dbu(0.3)
    assert right.added_area([box(0.76, 2.0, 0.875, 2.3)]) is None


def test_wide_metal_is_refused():
    print("refusing metal wider than 0.30 um (M1.e)")
    net = rule_net([(0.4, 1.0, 0.56, 3.0)])
    assert net.added_area([box(0.26, 2.0, 0.56, 2.3)]) is not None
    assert net.added_area([box(0.255, 2.0, 0.56, 2.305)]) is None


def test_notch_at_its_limit():
    print("refusing a notch under M1.b inside the pin's own metal")
    net = rule_net([(0.4, 1.0, 0.56, 3.0)])
    assert net.added_area([box(0.375, 1.9, 0.585, 2.19), box(0.375, 2.37, 0.585, 2.66)]) is not None
    assert net.added_area([box(0.375, 1.9, 0.585, 2.19), box(0.375, 2.365, 0.585, 2.66)]) is None


def test_metal_apart_from_the_pin_is_refused():
    print("refusing a pad that does not meet the pin")
    net = rule_net([(0.4, 1.0, 0.56, 3.0)])
    assert net.added_area([box(0.135, 3.5, 0.345, 3.79)]) is None
