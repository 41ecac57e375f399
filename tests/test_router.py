# Cell router: via library, grid, search and writer

import os
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from clatchet import template as t
from clatchet.cells import CELLS, draw, draw_slices, make_slice, slice_sites
from clatchet.drawing import Drawing
from clatchet.primitives import PRIMITIVES
from clatchet.router import Grid, RouteError, Search, route
from clatchet.router import vias
from clatchet.router.writer import check

PROOF = os.path.join(os.path.dirname(__file__), "cases", "router", "proof_row.toml")


def inverter_pair():
    """Two inverters whose middle net n1 joins a drain to a gate of the other slice."""
    return [make_slice("inverter", {"W": "0.3u"}, {"A": "A", "Y": "n1"}, "x0"),
            make_slice("inverter", {"W": "0.3u"}, {"A": "n1", "Y": "Y"}, "x1")]


@pytest.fixture
def unrouted(monkeypatch):
    """The inverter pair drawn with n1 left open, for tests of the grid and the search."""
    import clatchet.cells

    monkeypatch.setattr(clatchet.cells, "route", lambda *args, **kwargs: {})
    return draw_slices(inverter_pair())


def proof_slices():
    with open(PROOF, "rb") as handle:
        spec = tomllib.load(handle)
    items = [make_slice(entry["kind"], entry["params"], entry.get("pins"), f"x{index}")
             for index, entry in enumerate(spec["slice"])]
    return spec, items


# Via library

def test_middle_vias_sit_off_the_grid_where_cnt_e_puts_them():
    middle = vias.region_vias("middle", t.INNER_PTAP_TOP, t.INNER_NTAP_BOTTOM)
    places = sorted({(via.track, via.y) for via in middle})
    assert places == [(5, 2.27), (6, 2.41)]
    lower = next(via for via in middle if via.track == 5)
    assert lower.joins == ("middle.0",) and lower.blocked_runs == ("middle.1",) and lower.blocked_tracks == (6,)
    upper = next(via for via in middle if via.track == 6)
    assert upper.joins == ("middle.1",) and upper.blocked_runs == ("middle.0",) and upper.blocked_tracks == (5,)


def test_nmos_field_of_a_narrow_c_element_reaches_track_2_off_the_grid():
    item = PRIMITIVES["c_element"](W="0.44u", nmos_tie="inner", pmos_tie="inner")
    field = [via for via in vias.library(item) if via.region == "nfield"]
    assert sorted({(via.track, via.y) for via in field}) == [(1, 0.42), (2, 0.8)]
    track_1 = next(via for via in field if via.track == 1)
    # the pad of the track 1 via covers both field runs, and its Metal1 lies along the track, clear of VSS
    assert track_1.joins == ("nfield.0", "nfield.1") and track_1.orientation == "h"
    assert track_1.metal[1] >= t.RAIL_WIDTH / 2 + t.M1_SPACE - 1e-9


def test_a_cont_just_past_the_activ_reach_is_not_offered():
    # a gap of 0.44 um between Activ edges holds no Cont centre 0.22 um from both; 0.45 um holds one
    assert vias.region_vias("middle", 2.05, 2.485) == []
    assert [via.y for via in vias.region_vias("middle", 2.05, 2.49)] == [2.27, 2.27]


def test_gate_clearance_applies_only_where_the_pad_nears_a_finger():
    near = vias.region_vias("nfield", 0.15, 1.02, fingers=((0.84, 1.53),))
    far = vias.region_vias("nfield", 0.15, 1.02, fingers=((1.30, 1.53),))
    assert {via.clearance for via in near if via.track == 2} == {round(0.15 + t.GATE_SPACE + 0.065, 4)}
    assert {via.clearance for via in far} == {0.0}


def test_unknown_region_and_slice_kind_without_vias_fail_with_their_names():
    with pytest.raises(vias.ViaError, match="unknown via region 'edge'"):
        vias.region_vias("edge", 0, 1)

    class Bare:
        name = "bare_slice"

    with pytest.raises(vias.ViaError, match="bare_slice"):
        vias.library(Bare())


def test_every_slice_kind_of_the_table_has_middle_vias():
    for name, entries in vias.table():
        print(f"{name}: {len(entries)} vias")
        assert {via.track for via in entries if via.region == "middle"} == {5, 6}, name


def metal_area(resources):
    region = db.Region()
    for resource in resources:
        for layer, (x1, y1, x2, y2) in resource.boxes:
            if layer == "Metal1":
                region.insert(db.Box(round(x1 / t.DBU), round(y1 / t.DBU), round(x2 / t.DBU), round(y2 / t.DBU)))
    # the area of the piece that holds the first resource, the via
    pieces = list(region.merged().each())
    first = resources[0].boxes[2][1]
    probe = db.Box(round(first[0] / t.DBU), round(first[1] / t.DBU), round(first[2] / t.DBU), round(first[3] / t.DBU))
    return sum(piece.area() for piece in pieces if piece.bbox().overlaps(probe)) * t.DBU * t.DBU


def neighbours(columns, x, key):
    """Keys of the edges on both sides of x along a row of columns."""
    index = columns.index(x)
    found = []
    if index > 0:
        found.append(key(columns[index - 1], x))
    if index + 1 < len(columns):
        found.append(key(x, columns[index + 1]))
    return found


def via_cells(layout):
    """Every via of every slice kind drawn beside its slice, each in a cell of its own, with a stub of
    its track and of its run so that both keep their least areas."""
    top = layout.create_cell("via_library")
    row = 0
    drawn = []
    for name, item in vias.kinds():
        # four spare sites give every kind room beside the slice's own straps
        base = draw_slices([item], sites=slice_sites([item]) + 4, inner_contacts=[])
        grid = Grid(base, base.placed)
        for via in vias.library(item):
            drawing = Drawing(base.width)
            drawing.shapes = list(base.shapes)
            chosen = None
            for x in grid.columns:
                for run in via.joins:
                    resource = grid.resources.get(("via", via.name, x, run))
                    if resource is None or resource.blocked:
                        continue
                    usable = lambda key: key in grid.resources and not grid.resources[key].blocked
                    stubs = [key for key in neighbours(grid.columns, x, lambda a, b: ("m1-h", a, b, via.track))
                             if usable(key)]
                    runs = [key for key in neighbours(grid.poly_columns, x, lambda a, b: ("poly-h", run, a, b))
                            if usable(key)]
                    if not stubs or not runs:
                        continue
                    resources = [resource] + [grid.resources[key] for key in stubs + runs[:1]]
                    # lengthen the track stub both ways, edge by edge, so the Metal1 keeps its least area (M1.d)
                    index = grid.columns.index(x)
                    for direction in (-1, 1):
                        for step in range(2, 4):
                            low = index + direction * step - (1 if direction > 0 else 0)
                            if not 0 <= low < len(grid.columns) - 1:
                                break
                            key = ("m1-h", grid.columns[low], grid.columns[low + 1], via.track)
                            if not usable(key) or grid.resources[key] in resources:
                                break
                            resources.append(grid.resources[key])
                    if metal_area(resources) < t.M1_AREA:
                        continue
                    owners = sorted({item.owner for item in resources if item.owner is not None})
                    if len(owners) <= 1:
                        chosen = (owners[0] if owners else "v", resources)
                        break
                if chosen:
                    break
            if chosen is None:
                drawn.append((name, via.name, None))
                continue
            net, resources = chosen
            for resource in resources:
                for layer, box in resource.boxes:
                    drawing.box(layer, *box, net=None if layer == "Cont" else net)
            cell = layout.create_cell(f"via_{row}")
            drawing.write(layout, cell)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, row * 8000)))
            drawn.append((name, via.name, x))
            row += 1
    return top, drawn


def test_every_via_kind_is_drawn_beside_its_slice_and_is_clean_in_the_kits_drc(tmp_path):
    from clatchet import kitrun

    layout = db.Layout()
    layout.dbu = t.DBU
    top, drawn = via_cells(layout)
    for name, via, x in drawn:
        print(f"{name:36s} {via:12s} {'not placed' if x is None else f'x = {x:.3f} um'}")
    # a slice that has a via kind in its library can hold it somewhere beside its gates
    assert [item for item in drawn if item[2] is None] == []
    gds = tmp_path / "via_library.gds"
    layout.write(str(gds))
    violations = kitrun.drc(str(gds), "via_library", str(tmp_path / "drc"))
    print(f"{len(drawn)} via kinds beside their slices, drc: {violations}")
    assert violations == []


# Grid and search

def test_a_column_pitch_below_width_plus_space_fails(unrouted):
    drawing = unrouted
    with pytest.raises(RouteError, match="column pitch 0.335 um is below the Metal1 width plus space"):
        Grid(drawing, drawing.placed, pitch=0.335)
    with pytest.raises(RouteError, match="run pitch 0.3 um is below the GatPoly width plus space"):
        Grid(drawing, drawing.placed, run_pitch=0.30)


def test_a_net_with_one_terminal_fails_with_its_name(unrouted):
    drawing = unrouted
    grid = Grid(drawing, drawing.placed)
    with pytest.raises(RouteError, match="net A has one terminal"):
        Search(grid, ["A"])


def test_a_terminal_that_nothing_reaches_fails_with_its_place(unrouted):
    drawing = unrouted
    grid = Grid(drawing, drawing.placed)
    for key, resource in grid.resources.items():
        if key[0] in ("m1", "poly", "gate", "via") and resource.owner == "n1":
            resource.blocked = True
    with pytest.raises(RouteError, match=r"net n1: no track, run or via reaches its terminal at Metal1 x = "):
        Search(grid, ["n1"])


def test_a_net_that_cannot_reach_its_terminal_fails_with_its_place(unrouted):
    drawing = unrouted
    grid = Grid(drawing, drawing.placed)
    # cut every horizontal wire and run between the two slices
    cut = (drawing.placed[2].x + drawing.placed[3].x) / 2
    for key, resource in grid.resources.items():
        if key[0] in ("m1-h", "poly-h") and key[-3 if key[0] == "m1-h" else -2] < cut < key[-2 if key[0] == "m1-h" else -1]:
            resource.blocked = True
    with pytest.raises(RouteError, match=r"net n1 cannot reach its terminal at"):
        Search(grid, ["n1"]).run()


def test_crowding_left_after_the_last_pass_fails_with_the_nets(unrouted):
    drawing = unrouted
    grid = Grid(drawing, drawing.placed)
    search = Search(grid, ["n1"], iterations=1)
    # another net already holds every resource n1 could use
    for key in grid.resources:
        search.users[key] = ["other"]
    with pytest.raises(RouteError, match="nets .* still share .* after 1 passes"):
        search.run()
    with pytest.raises(RouteError, match="iterations = 0 is below one"):
        Search(grid, ["n1"], iterations=0)


def test_inverter_pair_routes_on_metal_and_keeps_the_rules():
    drawing = draw_slices(inverter_pair(), ports=["A", "Y", "VDD", "VSS"])
    assert sorted(drawing.routes) == ["n1"]
    check(drawing, ["n1"])


def test_writer_check_finds_a_spacing_a_gap_and_a_width():
    def drawing_with(*boxes):
        drawing = Drawing(4.0)
        drawing.box("Metal1", 1.0, 0.76, 1.5, 0.92, net="n1")
        for net, box in boxes:
            drawing.box("Metal1", *box, net=net)
        return drawing

    with pytest.raises(RouteError, match="Metal1 of n1 is closer than 0.18 um to another net"):
        check(drawing_with(("other", (1.67, 0.76, 2.0, 0.92))), ["n1"])
    with pytest.raises(RouteError, match="Metal1 of n1 has a gap under 0.18 um"):
        check(drawing_with(("n1", (1.67, 0.76, 2.0, 0.92))), ["n1"])
    with pytest.raises(RouteError, match="Metal1 narrower than 0.16 um"):
        check(drawing_with(("n1", (1.0, 0.92, 1.15, 1.5))), ["n1"])
    with pytest.raises(RouteError, match="Metal1 of n1 overlaps another net"):
        check(drawing_with(("other", (1.4, 0.76, 2.0, 0.92))), ["n1"])

    # just at the space and just at the width, nothing is found
    check(drawing_with(("other", (1.68, 0.76, 2.0, 0.92)), ("n1", (1.0, 0.92, 1.16, 1.5))), ["n1"])


def test_weights_move_a_net_off_metal():
    plain = draw_slices(inverter_pair())
    priced = draw_slices(inverter_pair(), weights={"n1": {"Metal1": 30.0}})
    layers = lambda drawing: {key[0] for key in drawing.routes["n1"]}
    assert "via" not in layers(plain)
    assert "via" in layers(priced) or "reach" in layers(priced)


# Library cells

@pytest.mark.parametrize("name", ["clatchet_celem_x1", "clatchet_latn_x1"])
def test_c_element_and_latch_are_wired_by_the_router(name):
    assert "wires" not in CELLS[name]
    drawing = draw(name)
    print(name, {net: len(keys) for net, keys in drawing.routes.items()})
    assert drawing.routes
    check(drawing, sorted(drawing.routes))


def build(name, path, seed):
    environment = dict(os.environ, PYTHONHASHSEED=str(seed))
    script = f"from clatchet.cells import write_gds; write_gds({name!r}, {str(path)!r})"
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    subprocess.run([sys.executable, "-c", script], check=True, cwd=root, env=environment)
    return path.read_bytes()


def test_routed_cell_is_the_same_under_two_hash_seeds(tmp_path):
    first = build("clatchet_latn_x1", tmp_path / "one.gds", 1)
    second = build("clatchet_latn_x1", tmp_path / "two.gds", 2)
    assert first == second


# Proof row of the DNU latch's slices

def proof_drawing():
    spec, items = proof_slices()
    return spec, draw_slices(items, ports=spec["ports"], weights=spec["weights"])


def test_proof_row_draws_every_via_kind_and_passes_each_strap_tie():
    _, drawing = proof_drawing()
    used = {key[1].rstrip("vh") for keys in drawing.routes.values() for key in keys if key[0] == "via"}
    print("vias:", sorted(used))
    assert {"middle.5", "middle.6"} <= used
    assert any(name.startswith("nfield.") for name in used) and any(name.startswith("pfield.") for name in used)
    ties = {column.strap: column.x for column in drawing.placed if column.kind == "closure"}
    for strap, region in ((("nmos",), "nfield"), (("pmos",), "pfield")):
        x = ties[strap]
        passes = [key for keys in drawing.routes.values() for key in keys
                  if key[0] == "poly-h" and key[1].startswith(region) and key[2] < x < key[3]]
        assert passes, f"no {region} run passes the {strap[0]} strap tie at x = {x}"


def test_proof_row_is_clean_in_the_kits_drc_and_matches_its_cdl(tmp_path):
    from clatchet import kitrun

    spec, drawing = proof_drawing()
    layout = db.Layout()
    layout.dbu = t.DBU
    cell = layout.create_cell(spec["cell"])
    drawing.write(layout, cell)
    gds = tmp_path / "proof.gds"
    layout.write(str(gds))
    violations = kitrun.drc(str(gds), spec["cell"], str(tmp_path / "drc"))
    print("drc:", violations)
    assert violations == []
    cdl = os.path.join(os.path.dirname(PROOF), "clatchet_router_proof.cdl")
    result = kitrun.lvs(str(gds), cdl, spec["cell"], str(tmp_path / "lvs"))
    print("lvs:", result)
    assert result.match
