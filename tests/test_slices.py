# Slice geometry and joints

import klayout.db as db
import pytest
from conftest import GATES_PER_UNIT, KINDS, LARGEST_NF, gate_counts

from clatchet import capacity, template as t
from clatchet.cells import Instance, draw_slices, required_width
from clatchet.drawing import dbu
from clatchet.primitives import PRIMITIVES, CElement, Inverter, ParameterError
from clatchet.primitives.ring_tie import RingTie

RAILS = ("VDD", "VSS")


def widest_nf(kind, W):
    """Largest nf that the slice accepts at this width, found by trying each count."""
    count = 1
    while count < 50:
        try:
            PRIMITIVES[kind](W=W, nf=str(count + 1))
        except ParameterError:
            return count
        count += 1
    raise AssertionError(f"{kind} accepts nf = 50 at W = {W}")


def cases():
    for kind in KINDS:
        largest = f"{PRIMITIVES[kind].largest_width()}u"
        nf = str(LARGEST_NF[kind])
        narrow = str(widest_nf(kind, "0.15u"))
        for W, count, drive in [("0.15u", "1", "1"), ("0.3u", "2", "1"), ("0.5u", "1", "2"),
                                (largest, "1", "1"), ("0.3u", nf, "1"), ("0.15u", narrow, "1")]:
            yield pytest.param(kind, W, count, drive, id=f"{kind}-{W}-{count}-{drive}")


CASES = list(cases())


def draw(kind, W, nf, drive):
    return draw_slices([PRIMITIVES[kind](W=W, nf=nf, drive=drive)])


def expected_drains(kind, units):
    """Drain columns once mirrored units share the drain where they meet."""
    shared = (units + 1) // 2
    return {
        "inverter": shared,
        "clocked_inverter": shared,
        "c_element": shared,
        "transmission_gate": units + 1,
        "mos_cap_delay": 2 * shared,
    }[kind]


def contact_centres(drawing, bottom, top):
    centres = []
    for layer, (x1, y1, x2, y2), _ in drawing.shapes:
        if layer == "Cont" and y1 >= bottom - 1e-6 and y2 <= top + 1e-6:
            centres.append(round((x1 + x2) / 2, 3))
    return sorted(centres)


def drain_contacts(drawing):
    nmos = contact_centres(drawing, t.NMOS_CONTACT_TOP - t.CONT_SIZE, t.NMOS_CONTACT_TOP)
    pmos = contact_centres(drawing, t.PMOS_CONTACT_BOTTOM, t.PMOS_CONTACT_BOTTOM + t.CONT_SIZE)
    return nmos, pmos


def drawing_nets(drawing):
    return sorted({net for layer, _, net in drawing.shapes if layer == "Metal1" and net})


def window(left, bottom, right, top):
    return db.Region(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))


def device_activ(drawing, half, bottom=None, top=None):
    """Activ of one half between the closures and off the outer strip, as boxes left to right."""
    if half == "nmos":
        low, high = t.STRIP_WIDTH / 2, t.NMOS_TOP
    else:
        low, high = t.PMOS_BOTTOM, t.HEIGHT - t.STRIP_WIDTH / 2
    low = low if bottom is None else bottom
    high = high if top is None else top
    cut = window(t.CLOSURE_WIDTH, low, drawing.width - t.CLOSURE_WIDTH, high)
    pieces = (drawing.region("Activ") & cut).merged()
    return sorted((polygon.bbox() for polygon in pieces.each()), key=lambda box: box.left)


def facing_gaps(drawing, half):
    boxes = device_activ(drawing, half)
    return [round((right.left - left.right) * t.DBU, 3) for left, right in zip(boxes, boxes[1:])]


# Put the drain contacts of both halves on the same columns
@pytest.mark.parametrize("kind, W, nf, drive", CASES)
def test_halves_share_drain_columns(kind, W, nf, drive):
    drawing = draw(kind, W, nf, drive)
    nmos, pmos = drain_contacts(drawing)
    assert nmos == pmos
    assert len(nmos) == expected_drains(kind, int(nf) * int(drive))

    # check that one strap of the drain's net crosses the middle at each column
    for x in nmos:
        crossing = window(x - 0.001, t.NMOS_CONTACT_TOP - t.CONT_SIZE, x + 0.001,
                          t.PMOS_CONTACT_BOTTOM + t.CONT_SIZE)
        straps = [net for net in drawing_nets(drawing)
                  if (crossing - drawing.region("Metal1", net=net)).is_empty()]
        assert len(straps) == 1, (x, straps)
        assert straps[0] not in RAILS, (x, straps)


# Count the gates over Activ in each half
@pytest.mark.parametrize("kind, W, nf, drive", CASES)
def test_gate_count(kind, W, nf, drive):
    expected = GATES_PER_UNIT[kind] * int(nf) * int(drive)
    assert gate_counts(draw(kind, W, nf, drive)) == (expected, expected)


# Tie sources through their diffusion, with no contact and no Metal1
@pytest.mark.parametrize("kind, W, nf, drive", CASES)
def test_sources_carry_no_metal(kind, W, nf, drive):
    drawing = draw(kind, W, nf, drive)
    nmos, pmos = drain_contacts(drawing)
    band_nmos = contact_centres(drawing, t.STRIP_WIDTH / 2, t.NMOS_TOP)
    band_pmos = contact_centres(drawing, t.PMOS_BOTTOM, t.HEIGHT - t.STRIP_WIDTH / 2)
    assert band_nmos == nmos
    assert band_pmos == pmos

    rail = t.RAIL_WIDTH / 2
    vss = window(0, -rail, drawing.width, rail)
    vdd = window(0, t.HEIGHT - rail, drawing.width, t.HEIGHT + rail)
    assert (drawing.region("Metal1", net="VSS") ^ vss).is_empty()
    assert (drawing.region("Metal1", net="VDD") ^ vdd).is_empty()


# Label every pin once on Metal1 of its own net
@pytest.mark.parametrize("kind, W, nf, drive", CASES)
def test_pins_on_own_metal(kind, W, nf, drive):
    drawing = draw(kind, W, nf, drive)
    labels = [(net, x, y) for net, x, y in drawing.labels if net not in RAILS]
    assert sorted(net for net, _, _ in labels) == sorted(PRIMITIVES[kind].pins)
    for net, x, y in labels:
        point = window(x - 0.001, y - 0.001, x + 0.001, y + 0.001)
        assert not (point & drawing.region("Metal1", net=net)).is_empty(), net
        assert (point & drawing.region("Metal1", exclude=net)).is_empty(), net


# Keep every Metal1 shape but the rails off the cell's sides
@pytest.mark.parametrize("kind, W, nf, drive", CASES)
def test_metal_clear_of_sides(kind, W, nf, drive):
    drawing = draw(kind, W, nf, drive)
    rail = t.RAIL_WIDTH / 2
    middle = window(-1, rail, drawing.width + 1, t.HEIGHT - rail)
    for polygon in (drawing.region("Metal1") & middle).each():
        box = polygon.bbox()
        assert 0 < box.left and box.right < dbu(drawing.width), box


# Meet at Act.b after a drain
@pytest.mark.parametrize("row", [
    pytest.param(lambda: [Instance(Inverter(), {"A": "A1", "Y": "Y1"}, "x0"),
                          Instance(Inverter(), {"A": "A2", "Y": "Y2"}, "x1")], id="inverter-inverter"),
    pytest.param(lambda: [CElement(), Inverter()], id="c_element-inverter"),
    pytest.param(lambda: [CElement(W="0.44u"), Inverter(W="0.3u")], id="c_element-inverter-latch"),
])
def test_drain_meets_tie(row):
    drawing = draw_slices(row())
    for half in ("nmos", "pmos"):
        assert facing_gaps(drawing, half) == [t.ACT_SPACE], half


# Meet tie to tie between two-finger inverters
def test_two_finger_inverters_meet_at_ties():
    first = Instance(Inverter(nf="2"), {"A": "A1", "Y": "Y1"}, "x0")
    second = Instance(Inverter(nf="2"), {"A": "A2", "Y": "Y2"}, "x1")
    drawing = draw_slices([first, second])
    for half in ("nmos", "pmos"):
        assert facing_gaps(drawing, half) == [t.ACT_SPACE], half

    # draw_slices places the columns of one slice after another without merging
    # them, so each inverter keeps its own outer tie and the two ties stand
    # Act.b apart instead of sharing one column
    field_nmos = device_activ(drawing, "nmos", top=t.NMOS_TOP - first.width - t.GRID)
    field_pmos = device_activ(drawing, "pmos", bottom=t.PMOS_BOTTOM + first.pmos_width + t.GRID)
    for field in (field_nmos, field_pmos):
        assert len(field) == 4
        assert round((field[2].left - field[1].right) * t.DBU, 3) == t.ACT_SPACE


# Tie the PMOS sources to the inner ntap strip
@pytest.mark.parametrize("kind", ["inverter", "c_element", "clocked_inverter"])
def test_inner_pmos_tie_frees_the_pmos_field(kind):
    outer = draw_slices([PRIMITIVES[kind](W="0.44u")], inner_contacts=[])
    inner = draw_slices([PRIMITIVES[kind](W="0.44u", pmos_tie="inner")], inner_contacts=[])
    assert not [name for name in capacity.passes(outer) if name.startswith("pfield")]
    assert [name for name in capacity.passes(inner) if name.startswith("pfield")] == ["pfield.0", "pfield.1"]
    top = t.HEIGHT - t.STRIP_WIDTH / 2
    ties = [box for layer, box, _ in inner.shapes if layer == "Activ" and box[3] - box[1] > 0.4
            and box[1] >= t.INNER_NTAP_BOTTOM - 1e-6 and box[3] < top]
    assert ties, "no PMOS tie runs down to the inner ntap strip"


@pytest.mark.parametrize("value", ["middle", "", "Inner"])
def test_bad_pmos_tie(value):
    with pytest.raises(ParameterError) as error:
        Inverter(pmos_tie=value)
    assert "pmos_tie" in str(error.value) and repr(value) in str(error.value)


@pytest.mark.parametrize("nf, drive", [("2", "1"), ("1", "2")])
def test_inner_pmos_tie_takes_one_unit(nf, drive):
    Inverter(nf="1", drive="1", pmos_tie="inner")
    with pytest.raises(ParameterError, match="pmos_tie"):
        Inverter(nf=nf, drive=drive, pmos_tie="inner")


# Tie the NMOS sources to the inner ptap strip
@pytest.mark.parametrize("kind", ["inverter", "c_element", "clocked_inverter"])
def test_inner_nmos_tie_frees_the_nmos_field(kind):
    outer = draw_slices([PRIMITIVES[kind](W="0.44u")], inner_contacts=[])
    inner = draw_slices([PRIMITIVES[kind](W="0.44u", nmos_tie="inner")], inner_contacts=[])
    assert not [name for name in capacity.passes(outer) if name.startswith("nfield")]
    assert [name for name in capacity.passes(inner) if name.startswith("nfield")] == ["nfield.0", "nfield.1"]
    ties = [box for layer, box, _ in inner.shapes if layer == "Activ" and box[1] > t.STRIP_WIDTH / 2
            and abs(box[3] - t.INNER_PTAP_TOP) < 1e-6 and box[3] - box[1] > t.INNER_STRIP_WIDTH + 1e-6]
    assert ties, "no NMOS tie runs up to the inner ptap strip"


def test_inner_ties_of_both_halves_cost_no_more_than_one():
    pmos = required_width([Inverter(W="0.3u", pmos_tie="inner")])
    both = required_width([Inverter(W="0.3u", pmos_tie="inner", nmos_tie="inner")])
    assert both == pytest.approx(pmos)


@pytest.mark.parametrize("value", ["middle", "", "Inner"])
def test_bad_nmos_tie(value):
    with pytest.raises(ParameterError) as error:
        Inverter(nmos_tie=value)
    assert "nmos_tie" in str(error.value) and repr(value) in str(error.value)


@pytest.mark.parametrize("nf, drive", [("2", "1"), ("1", "2")])
def test_inner_nmos_tie_takes_one_unit(nf, drive):
    Inverter(nf="1", drive="1", nmos_tie="inner")
    with pytest.raises(ParameterError, match="nmos_tie"):
        Inverter(nf=nf, drive=drive, nmos_tie="inner")


# Forms of ring tie
@pytest.mark.parametrize("strap, blocked", [((), {"nfield", "pfield"}), (("nmos",), {"pfield"}),
                                            (("pmos",), {"nfield"}), (("nmos", "pmos"), set())])
def test_ring_tie_forms(strap, blocked):
    drawing = draw_slices([RingTie(strap)], inner_contacts=[])
    names = capacity.passes(drawing)
    families = {name.split(".")[0] for name in names}
    assert {"nfield", "pfield"} - families == blocked
    tracks = {int(name[3:]) for name in names if name.startswith("m1.")}
    assert ("nmos" in strap) == (not tracks & {1, 2}) and ("pmos" in strap) == (not tracks & {9, 10, 11})
    assert {"middle.0", "middle.1"} <= set(names)


def test_ring_tie_forms_take_one_width():
    widths = {required_width([Inverter(W="0.3u"), RingTie(strap), Inverter(W="0.3u")])
              for strap in ((), ("nmos",), ("pmos",), ("nmos", "pmos"))}
    assert len(widths) == 1


@pytest.mark.parametrize("strap, message", [(("middle",), "strap = 'middle' is neither"),
                                            (("nmos", "nmos"), "names a half twice")])
def test_bad_ring_tie_strap(strap, message):
    with pytest.raises(ParameterError, match=message):
        RingTie(strap)
