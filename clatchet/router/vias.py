# Via library of the cell router
#
# A via is a Cont that joins GatPoly to Metal1 outside every Activ. Its place
# in y follows from the Activ on both sides of its region (Cnt.e), so it lies
# off the track grid wherever a track centre is out of reach, with a Metal1 pad
# that covers the Cont (M1.c1) and reaches the track.

from dataclasses import dataclass

from clatchet import template as t

REGIONS = ("middle", "nfield", "pfield")
CONT_REACH = t.POLY_CONT_TO_ACT + t.CONT_SIZE / 2            # 0.22 Cont centre to Activ, Cnt.e
POLY_PAD = t.CONT_SIZE / 2 + t.CONT_POLY_ENCLOSURE            # 0.15 Cnt.d on every side
LONG_PAD = t.CONT_SIZE / 2 + t.M1_ENDCAP                      # 0.13 M1.c1 on two opposite sides
SHORT_PAD = t.CONT_SIZE / 2                                   # 0.08
WIRE = t.M1_WIDTH / 2
RUN = t.GATE_LENGTH / 2
TRACK_REACH = LONG_PAD + WIRE                                 # 0.21 Cont centre to the track it joins
RAIL_KEEP = t.RAIL_WIDTH / 2 + t.M1_SPACE                     # 0.31 pad to a cell edge's rail, M1.b


class ViaError(ValueError):
    pass


def runs():
    """Every GatPoly run of the row by name, as (bottom, top) in um."""
    table = {}
    for index, bottom in enumerate(t.MIDDLE_RUN_BOTTOMS):
        table[f"middle.{index}"] = (bottom, round(bottom + t.GATE_LENGTH, 4))
    narrowest_nmos = t.NMOS_TOP - t.KIT_MIN_WIDTH
    index = 0
    while t.NMOS_FIELD_BOTTOM + index * t.RUN_PITCH + t.GATE_LENGTH + t.GATE_TO_ACT <= narrowest_nmos + 1e-9:
        bottom = round(t.NMOS_FIELD_BOTTOM + index * t.RUN_PITCH, 4)
        table[f"nfield.{index}"] = (bottom, round(bottom + t.GATE_LENGTH, 4))
        index += 1
    narrowest_pmos = t.PMOS_BOTTOM + t.KIT_MIN_WIDTH
    index = 0
    while t.PMOS_FIELD_TOP - index * t.RUN_PITCH - t.GATE_LENGTH - t.GATE_TO_ACT >= narrowest_pmos - 1e-9:
        top = round(t.PMOS_FIELD_TOP - index * t.RUN_PITCH, 4)
        table[f"pfield.{index}"] = (round(top - t.GATE_LENGTH, 4), top)
        index += 1
    return table


RUNS = runs()


@dataclass(frozen=True)
class Via:
    """One legal Cont place of a region, its boxes given relative to the Cont's x."""

    region: str
    track: int
    orientation: str
    y: float
    poly: tuple
    metal: tuple
    joins: tuple
    blocked_runs: tuple
    blocked_tracks: tuple
    clearance: float

    @property
    def name(self):
        return f"{self.region}.{self.track}{self.orientation}"

    @property
    def cont(self):
        return (-SHORT_PAD, round(self.y - SHORT_PAD, 4), SHORT_PAD, round(self.y + SHORT_PAD, 4))


def gap(low_a, high_a, low_b, high_b):
    """Distance between two intervals, negative where they overlap."""
    return round(max(low_a, low_b) - min(high_a, high_b), 4)


def pads(y, track_y):
    """Metal1 pads that cover a Cont at y and reach a wire on the track, long in y first."""
    yield "v", (-WIRE, round(min(y - LONG_PAD, track_y - WIRE), 4), WIRE, round(max(y + LONG_PAD, track_y + WIRE), 4))
    yield "h", (-LONG_PAD, round(min(y - SHORT_PAD, track_y - WIRE), 4), LONG_PAD,
                round(max(y + SHORT_PAD, track_y + WIRE), 4))


def region_vias(region, low, high, fingers=()):
    """Every via between Activ edges at low and high; fingers are the (bottom, top) of gate fingers beside it."""
    if region not in REGIONS:
        raise ViaError(f"unknown via region {region!r}")
    first, last = round(low + CONT_REACH, 4), round(high - CONT_REACH, 4)
    if first > last + 1e-9:
        return []
    vias = []
    for track in range(1, t.TRACKS - 1):
        track_y = t.track_y(track)
        y = t.snap(min(max(track_y, first), last))
        if abs(y - track_y) > TRACK_REACH + 1e-9:
            continue
        poly = (-POLY_PAD, round(y - POLY_PAD, 4), POLY_PAD, round(y + POLY_PAD, 4))
        names = [name for name in RUNS if name.startswith(region + ".")]
        joins = tuple(name for name in names if gap(poly[1], poly[3], *RUNS[name]) < 0)
        if not joins:
            continue
        blocked_runs = tuple(name for name in names if name not in joins
                             and gap(poly[1], poly[3], *RUNS[name]) < t.GATE_SPACE - 1e-9)
        clearance = 0.0
        for bottom, top in fingers:
            if gap(poly[1], poly[3], bottom, top) < t.GATE_SPACE - 1e-9:
                clearance = round(POLY_PAD + t.GATE_SPACE + RUN, 4)
        for orientation, metal in pads(y, track_y):
            if metal[1] < RAIL_KEEP - 1e-9 or metal[3] > t.HEIGHT - RAIL_KEEP + 1e-9:
                continue
            blocked_tracks = tuple(other for other in range(1, t.TRACKS - 1) if other != track and gap(
                metal[1], metal[3], t.track_y(other) - WIRE, t.track_y(other) + WIRE) < t.M1_SPACE - 1e-9)
            vias.append(Via(region, track, orientation, y, poly, metal, joins, blocked_runs, blocked_tracks,
                            clearance))
    return vias


def bands(item):
    """Activ edges of a slice's fields and the y extent of its gate fingers in each half.

    A field is free where no source tie crosses it: a slice whose sources tie
    to the inner strip in that half, a transmission gate, which has no tie, or
    a ring tie that straps that half. An outer-tied slice keeps the field
    beneath its gates between its ties.
    """
    if getattr(item, "name", None) == "ring_tie":
        nmos = (t.STRIP_WIDTH / 2, t.INNER_PTAP_TOP - t.STRIP_WIDTH) if "nmos" in item.strap else None
        pmos = (t.INNER_NTAP_BOTTOM + t.STRIP_WIDTH, t.HEIGHT - t.STRIP_WIDTH / 2) if "pmos" in item.strap else None
        return nmos, pmos, (), ()
    width = getattr(item, "width", None)
    pmos_width = getattr(item, "pmos_width", None)
    if width is None or pmos_width is None:
        raise ViaError(f"slice kind {getattr(item, 'name', item)!r} has no device bands, so it has no via entries")
    nmos_bottom = t.NMOS_TOP - max(width, t.STRIP_WIDTH)
    pmos_top = t.PMOS_BOTTOM + max(pmos_width, t.STRIP_WIDTH)
    nmos_fingers = ((round(t.NMOS_TOP - width - t.GATE_ENDCAP, 4), t.NMOS_TOP + t.GATE_TO_ACT),)
    pmos_fingers = ((t.PMOS_BOTTOM - t.GATE_TO_ACT, round(t.PMOS_BOTTOM + pmos_width + t.GATE_ENDCAP, 4)),)
    return ((t.STRIP_WIDTH / 2, nmos_bottom), (pmos_top, t.HEIGHT - t.STRIP_WIDTH / 2), nmos_fingers, pmos_fingers)


def library(item):
    """Every via of a slice kind with its widths and ties."""
    nmos, pmos, nmos_fingers, pmos_fingers = bands(item)
    vias = region_vias("middle", t.INNER_PTAP_TOP, t.INNER_NTAP_BOTTOM)
    if nmos is not None:
        vias += region_vias("nfield", *nmos, fingers=nmos_fingers)
    if pmos is not None:
        vias += region_vias("pfield", *pmos, fingers=pmos_fingers)
    if not vias:
        raise ViaError(f"slice kind {getattr(item, 'name', item)!r} has no via entries")
    return vias


def kinds():
    """Every slice kind that the library's cells and the DNU latch use, named as the capacity table names it."""
    from clatchet.capacity import TABLE, describe
    from clatchet.primitives import PRIMITIVES
    from clatchet.primitives.ring_tie import RingTie

    found = []
    for kind, width, options in TABLE:
        item = RingTie(**options) if kind == "ring_tie" else PRIMITIVES[kind](W=width, **options)
        found.append((f"{kind} {width or ''} {describe(kind, options)}".replace("  ", " "), item))
    return found


def table():
    """Via library of every slice kind that the library's cells and the DNU latch use."""
    return [(name, library(item)) for name, item in kinds()]


def main():
    for name, vias in table():
        print(f"{name}: {len(vias)} vias")
        for via in vias:
            print(f"  {via.name:12s} y {via.y:5.3f}  joins {','.join(via.joins):18s} "
                  f"blocks runs {','.join(via.blocked_runs) or '-':18s} tracks {','.join(map(str, via.blocked_tracks)) or '-':6s}"
                  f" gate clearance {via.clearance:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
