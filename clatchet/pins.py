# Via1 landings of the row cells' pins

import itertools
import pathlib
from dataclasses import dataclass

import klayout.db as db

from clatchet import template as t
from clatchet.drawing import dbu

PAD_LONG = round(t.VIA1_SIZE + 2 * t.VIA1_ENDCAP, 3)       # 0.29
PAD_SHORT = round(t.VIA1_SIZE + 2 * t.VIA1_ENCLOSURE, 3)   # 0.21
EDGE_KEEP = t.M1_SPACE / 2                                 # metal keeps half a space from the cell's sides
PIN_TRACKS = range(1, t.TRACKS - 1)
NEEDED = 2


class PinError(ValueError):
    pass


class LefError(ValueError):
    pass


@dataclass(frozen=True)
class Landing:
    """One way of landing a Via1 at a track crossing, with the Metal1 it adds (in database units)."""

    x: int
    y: int
    wide: bool
    shapes: tuple
    cost: int

    @property
    def crossing(self):
        return self.x, self.y

    @property
    def pad(self):
        return pad_box(self.x, self.y, self.wide)

    def key(self):
        return self.x, self.y, self.wide, tuple((box.left, box.bottom, box.right, box.top) for box in self.shapes)


def pad_box(x, y, wide):
    """Via1 pad in Metal1 at a crossing, 0.29 um along the endcap side, in database units."""
    half_x = dbu((PAD_LONG if wide else PAD_SHORT) / 2)
    half_y = dbu((PAD_SHORT if wide else PAD_LONG) / 2)
    return db.Box(x - half_x, y - half_y, x + half_x, y + half_y)


def crossings(width, pitch=t.SITE_WIDTH):
    """Crossings of the Metal2 tracks at the site centres with the Metal1 pin tracks, in database units."""
    columns = []
    index = 0
    while (index + 0.5) * pitch < width - 1e-9:
        columns.append(dbu((index + 0.5) * pitch))
        index += 1
    return [(column, dbu(t.track_y(track))) for track in PIN_TRACKS for column in columns]


def fits(region, x, y):
    return any((db.Region(pad_box(x, y, wide)) - region).is_empty() for wide in (False, True))


def landings(region, width, pitch=t.SITE_WIDTH):
    """Crossings, in um, where a Via1 pad of either orientation lies wholly inside the region."""
    return [(round(x * t.DBU, 3), round(y * t.DBU, 3))
            for x, y in sorted(crossings(width, pitch)) if fits(region, x, y)]


# Drawn landings

class Net:
    """Metal1 of one pin net and of everything else in a drawing, with the rule checks of new metal."""

    def __init__(self, drawing, net):
        self.name = net
        self.width = dbu(drawing.width)
        self.own = drawing.region("Metal1", net=net)
        self.others = drawing.region("Metal1", exclude=net)
        self.area = self.own.area()
        self.count = self.own.count()
        self.errors = self.rule_errors(self.own)
        self._pieces = None

    @staticmethod
    def rule_errors(region):
        width = {str(pair) for pair in region.width_check(dbu(t.M1_WIDTH)).each()}
        space = {str(pair) for pair in region.space_check(dbu(t.M1_SPACE)).each()}
        half = dbu(t.M1_WIDE_WIDTH / 2)
        wide = region.sized(-half).sized(half).merged()
        return width | space, wide

    def added_area(self, shapes):
        """Area that the shapes add to the net, or None when they break a rule or stand apart from the net."""
        added = db.Region()
        for box in shapes:
            added.insert(box)
        added.merge()
        if added.is_empty():
            return 0
        bbox = added.bbox()
        if bbox.left < dbu(EDGE_KEEP) or bbox.right > self.width - dbu(EDGE_KEEP):
            return None
        if not self.others.interacting(added).is_empty():
            return None
        if not added.separation_check(self.others, dbu(t.M1_SPACE)).is_empty():
            return None

        # every added piece joins the net's own metal
        merged = (self.own + added).merged()
        if merged.count() > self.count or not added.not_interacting(self.own).is_empty():
            return None

        # no new width, space or notch error and no new wide metal (M1.e)
        errors, wide = self.rule_errors(merged)
        old_errors, old_wide = self.errors
        if errors - old_errors or not (wide - old_wide).is_empty():
            return None
        return merged.area() - self.area

    def options(self, x, y):
        """Every legal landing at one crossing: the pad alone, or the pad with a stub to the nearest metal."""
        found = []
        for wide in (False, True):
            pad = pad_box(x, y, wide)
            if (db.Region(pad) - self.own).is_empty():
                found.append(Landing(x, y, wide, (), 0))
                continue
            for shapes in self.joins(pad):
                cost = self.added_area(shapes)
                if cost is not None:
                    found.append(Landing(x, y, wide, tuple(shapes), cost))
        return found

    def joins(self, pad):
        """Pad shapes joined to the net: alone where they already meet, else by a stub as wide as the pad."""
        if not self.own.interacting(db.Region(pad)).is_empty():
            return [[pad]]
        joins = []
        across = db.Region(db.Box(0, pad.bottom, self.width, pad.top)) & self.own
        lefts = [piece.bbox().right for piece in across.each() if piece.bbox().right <= pad.left]
        rights = [piece.bbox().left for piece in across.each() if piece.bbox().left >= pad.right]
        if lefts:
            joins.append([pad, db.Box(max(lefts), pad.bottom, pad.left, pad.top)])
        if rights:
            joins.append([pad, db.Box(pad.right, pad.bottom, min(rights), pad.top)])
        along = db.Region(db.Box(pad.left, 0, pad.right, dbu(t.HEIGHT))) & self.own
        belows = [piece.bbox().top for piece in along.each() if piece.bbox().top <= pad.bottom]
        aboves = [piece.bbox().bottom for piece in along.each() if piece.bbox().bottom >= pad.top]
        if belows:
            joins.append([pad, db.Box(pad.left, max(belows), pad.right, pad.bottom)])
        if aboves:
            joins.append([pad, db.Box(pad.left, pad.top, pad.right, min(aboves))])

        # bent joins: run a strap of the net on to the pad's band, then across to the pad
        for piece in self.pieces:
            if piece.height() >= piece.width() and (piece.top < pad.bottom or piece.bottom > pad.top):
                run = db.Box(piece.left, min(piece.bottom, pad.bottom), piece.right, max(piece.top, pad.top))
                joins.append([pad, run] + gap_fill(run, pad, across=True))
            if piece.width() >= piece.height() and (piece.right < pad.left or piece.left > pad.right):
                run = db.Box(min(piece.left, pad.left), piece.bottom, max(piece.right, pad.right), piece.top)
                joins.append([pad, run] + gap_fill(run, pad, across=False))
        return joins

    @property
    def pieces(self):
        if self._pieces is None:
            found = set()
            for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids):
                for polygon in self.own.decompose_trapezoids_to_region(mode).each():
                    box = polygon.bbox()
                    found.add((box.left, box.bottom, box.right, box.top))
            self._pieces = [db.Box(*box) for box in sorted(found)]
        return self._pieces


def gap_fill(run, pad, across):
    """Stub as wide as the pad between a run and the pad, or nothing where they meet."""
    if across:
        if run.right < pad.left:
            return [db.Box(run.right, pad.bottom, pad.left, pad.top)]
        if run.left > pad.right:
            return [db.Box(pad.right, pad.bottom, run.left, pad.top)]
        return []
    if run.top < pad.bottom:
        return [db.Box(pad.left, run.top, pad.right, pad.bottom)]
    if run.bottom > pad.top:
        return [db.Box(pad.left, pad.top, pad.right, run.bottom)]
    return []


def neighbours(first, second):
    dx, dy = abs(first.x - second.x), abs(first.y - second.y)
    return (dy == 0 and dx == dbu(t.SITE_WIDTH)) or (dx == 0 and dy == dbu(t.M1_PITCH))


def pair_shapes(first, second):
    """Shapes of two landings drawn together, and of the same two joined into one bar."""
    shapes = first.shapes + second.shapes
    ways = [shapes]
    if neighbours(first, second):
        ways.append(shapes + (first.pad + second.pad,))
    return ways


def choose(net, options):
    """The two landings that add the least metal, ties broken by their coordinates.

    Two landings drawn together add at least as much as the dearer one alone,
    so pairs are tried in that order and the search stops past the best.
    """
    pairs = [(max(first.cost, second.cost), first.key() + second.key(), first, second)
             for first, second in itertools.combinations(options, 2) if first.crossing != second.crossing]
    best = None
    for bound, _, first, second in sorted(pairs, key=lambda item: item[:2]):
        if best is not None and bound > best[0]:
            break
        for shapes in pair_shapes(first, second):
            cost = net.added_area(shapes)
            if cost is None:
                continue
            candidate = (cost, sorted((first.crossing, second.crossing)), first.key() + second.key(), shapes)
            if best is None or candidate[:3] < best[:3]:
                best = candidate
    return best


def um(box):
    return tuple(round(value * t.DBU, 4) for value in (box.left, box.bottom, box.right, box.top))


def land_pins(drawing, nets):
    """Give every pin net two Via1 landings on the Metal2 tracks, joined to its own Metal1."""
    labels = []
    for name in nets:
        net = Net(drawing, name)
        options = sorted((option for x, y in crossings(drawing.width) for option in net.options(x, y)),
                         key=lambda option: (option.cost, option.key()))
        reachable = len({option.crossing for option in options})
        best = choose(net, options)
        if best is None:
            if reachable < NEEDED:
                raise PinError(f"pin {name} has {reachable} Via1 landing(s) on the Metal2 tracks, {NEEDED} are needed")
            raise PinError(f"pin {name} has {reachable} Via1 landings on the Metal2 tracks one at a time, "
                           f"but no {NEEDED} of them can be drawn together")
        _, chosen, _, shapes = best
        for box in shapes:
            drawing.box("Metal1", *um(box), net=name)

        # confirm on the merged metal, as a LEF reader sees it
        found = landings(drawing.region("Metal1", net=name), drawing.width)
        if len(found) < NEEDED:
            raise PinError(f"pin {name} has {len(found)} Via1 landing(s) on the Metal2 tracks after landing")
        x, y = chosen[0]
        labels.append((name, round(x * t.DBU, 4), round(y * t.DBU, 4)))
    drawing.labels = [label for label in drawing.labels if label[0] not in nets] + labels


# Landings in a LEF

MACRO_WORDS = {"CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "PROPERTY", "EEQ", "LEQ"}
PIN_WORDS = {"DIRECTION", "USE", "SHAPE", "MUSTJOIN", "PROPERTY", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY",
             "GROUNDSENSITIVITY"}
UNROUTED_USES = {"POWER", "GROUND"}


def statements(path):
    """Lines of a LEF as word lists with their line numbers, comments dropped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if words:
            yield number, words


def metal2_pitch(tech_lef):
    """Metal2 pitch of the kit's tech LEF, which must equal the template's site width."""
    pitch = None
    inside = False
    found = False
    for number, words in statements(tech_lef):
        # via definitions name the layer with a semicolon, the layer itself has none
        if words == ["LAYER", "Metal2"]:
            inside = found = True
        elif inside and words[0] == "PITCH":
            try:
                pitch = float(words[1])
            except (IndexError, ValueError):
                raise LefError(f"{tech_lef}:{number}: Metal2 PITCH does not parse: {' '.join(words)}") from None
        elif inside and words[:2] == ["END", "Metal2"]:
            inside = False
    if not found:
        raise LefError(f"{tech_lef}: no LAYER Metal2")
    if pitch is None:
        raise LefError(f"{tech_lef}: LAYER Metal2 has no PITCH")
    if abs(pitch - t.SITE_WIDTH) > 1e-9:
        raise LefError(f"{tech_lef}: Metal2 pitch {pitch} um differs from the site width {t.SITE_WIDTH} um")
    return pitch


def rect(path, number, words):
    if len(words) != 6 or words[5] != ";":
        raise LefError(f"{path}:{number}: RECT does not parse: {' '.join(words)}")
    try:
        left, bottom, right, top = (dbu(float(word)) for word in words[1:5])
    except ValueError:
        raise LefError(f"{path}:{number}: RECT does not parse: {' '.join(words)}") from None
    if left >= right or bottom >= top:
        raise LefError(f"{path}:{number}: RECT has no area: {' '.join(words)}")
    return db.Box(left, bottom, right, top)


def read_macro(path):
    """Name, width in um and the Metal1 RECTs of every routed pin of the one macro of a cell LEF."""
    macro = width = None
    pins = {}
    state = "top"
    pin = layer = None
    ports = rects = 0
    for number, words in statements(path):
        where = f"{path}:{number}"
        if state == "top":
            if words[0] == "MACRO":
                if macro is not None:
                    raise LefError(f"{where}: a second MACRO {words[1:]} in a cell LEF")
                if len(words) != 2:
                    raise LefError(f"{where}: MACRO does not parse: {' '.join(words)}")
                macro, state = words[1], "macro"
            elif words[0] in ("SITE",):
                raise LefError(f"{where}: SITE definition in a cell LEF")
        elif state == "macro":
            if words[0] == "PIN" and len(words) == 2:
                pin, use, ports, state = words[1], "SIGNAL", 0, "pin"
                pins[pin] = {"use": use, "boxes": []}
            elif words[0] == "OBS":
                state = "obs"
            elif words == ["END", macro]:
                state = "done"
            elif words[0] == "SIZE":
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise LefError(f"{where}: SIZE does not parse: {' '.join(words)}")
                try:
                    width = float(words[1])
                except ValueError:
                    raise LefError(f"{where}: SIZE does not parse: {' '.join(words)}") from None
            elif words[0] not in MACRO_WORDS:
                raise LefError(f"{where}: unknown statement in MACRO {macro}: {' '.join(words)}")
        elif state == "pin":
            if words[0] == "PORT":
                ports, layer, rects, state = ports + 1, None, 0, "port"
            elif words == ["END", pin]:
                if ports == 0:
                    raise LefError(f"{where}: pin {pin} has no PORT")
                state = "macro"
            elif words[0] == "USE":
                if len(words) != 3 or words[2] != ";":
                    raise LefError(f"{where}: USE does not parse: {' '.join(words)}")
                pins[pin]["use"] = words[1]
            elif words[0] not in PIN_WORDS and not words[0].startswith("ANTENNA"):
                raise LefError(f"{where}: unknown statement in pin {pin}: {' '.join(words)}")
        elif state == "port":
            if words == ["END"]:
                if rects == 0:
                    raise LefError(f"{where}: PORT of pin {pin} has no Metal1 RECT")
                state = "pin"
            elif words[0] == "LAYER":
                if words != ["LAYER", "Metal1", ";"]:
                    raise LefError(f"{where}: pin {pin} has a port shape on {' '.join(words[1:]).rstrip(' ;')}, "
                                   "only Metal1 is read")
                layer = "Metal1"
            elif words[0] == "RECT":
                if layer is None:
                    raise LefError(f"{where}: RECT of pin {pin} before any LAYER")
                pins[pin]["boxes"].append(rect(path, number, words))
                rects += 1
            else:
                raise LefError(f"{where}: pin {pin} has a port statement that is not read: {' '.join(words)}")
        elif state == "obs":
            if words == ["END"]:
                state = "macro"
        elif state == "done":
            if words != ["END", "LIBRARY"]:
                raise LefError(f"{where}: statement after END {macro}: {' '.join(words)}")
            state = "end"
        else:
            raise LefError(f"{where}: statement after END LIBRARY: {' '.join(words)}")

    if macro is None:
        raise LefError(f"{path}: no MACRO")
    if state not in ("done", "end"):
        raise LefError(f"{path}: MACRO {macro} is not closed (ends inside {state})")
    if width is None:
        raise LefError(f"{path}: MACRO {macro} has no SIZE")
    for name, item in pins.items():
        if not item["boxes"]:
            raise LefError(f"{path}: pin {name} has no Metal1 RECT")
    boxes = {name: item["boxes"] for name, item in pins.items() if item["use"] not in UNROUTED_USES}
    return macro, width, boxes


def lef_landings(path, tech_lef):
    """Every routed pin of a cell LEF with the track crossings where a Via1 pad fits in its Metal1."""
    pitch = metal2_pitch(tech_lef)
    _, width, pins = read_macro(path)
    found = {}
    for name, boxes in pins.items():
        region = db.Region()
        for box in boxes:
            region.insert(box)
        found[name] = landings(region.merged(), width, pitch)
    return found


def short_pins(found):
    """Pins with fewer than two landings, from the answer of lef_landings."""
    return {pin: spots for pin, spots in sorted(found.items()) if len(spots) < NEEDED}
