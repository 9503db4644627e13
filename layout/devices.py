import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

# the kit's PCell library writes preprocessed modules under fixed names in the temporary folder and
# deletes them, so two drawings at once (the faults' builds, the tests) removed each other's files
tempfile.tempdir = tempfile.mkdtemp(prefix="ramp_analog_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

sys.modules.setdefault("pya", db)
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal2.pin": (10, 2), "metal3.pin": (30, 2), "metal4.pin": (50, 2),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ramp_analog")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

TRACK = 0.9
TRACK_WIDTH = 0.4
# the kit's latch-up rules: every part of a transistor's active lies within 20 um of a tie of its well
TIE_REACH = 20.0


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via_stack(x, y, low, high):
    # square vias centred on (x, y) from metal<low> up to metal<high> (6 is topmetal1)
    for level in range(low, high):
        if level < 5:
            cut, size, bottom_pad, top_pad = "via%d" % level, 0.19, 0.15, 0.15
            if level == 1:
                bottom_pad = 0.145
            # a pad between two vias stands alone, so it needs the metal's minimum area
            if level > low:
                bottom_pad = 0.2
            if level + 1 < high and level + 1 < 5:
                top_pad = 0.2
        else:
            cut, size, bottom_pad, top_pad = "topvia1", 0.42, 0.52, 0.82
        box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        lower = "metal%d" % level
        upper = "metal%d" % (level + 1) if level < 5 else "topmetal1"
        box(lower, x - bottom_pad, y - bottom_pad, x + bottom_pad, y + bottom_pad)
        box(upper, x - top_pad, y - top_pad, x + top_pad, y + top_pad)


# where each row track is joined from below, by its height
TRACK_JOINS = {}


def join_track(x, y, low, high):
    TRACK_JOINS.setdefault(round(y, 4), []).append(x)
    via_stack(x, y, low, high)


def bulk_stub(x, y_tie, y_track):
    box("metal1", x - 0.12, y_tie, x + 0.12, y_track)
    join_track(x, y_track, 1, 2)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise SystemExit("no PCell %s in SG13_dev" % name)
    return cell


def shapes_of(cell, name):
    found = []
    it = cell.begin_shapes_rec(layer[name])
    while not it.at_end():
        if not it.shape().is_text():
            found.append(it.shape().dbox.transformed(it.dtrans()))
        it.next()
    return found


def um(value):
    text = ("%.3f" % value).rstrip("0").rstrip(".")
    return text + "u"


# one transistor, its active bottom edge on y = 0 of its row; size is total width, length and finger
class Element:
    def __init__(self, kind, size, gate, drain, source, fingers=None):
        width, length, finger = size
        self.kind = kind
        self.length = length
        self.fingers = fingers or int(round(width / finger))
        self.finger = finger
        self.gate, self.drain, self.source = gate, drain, source
        self.width = finger * self.fingers

    def build(self):
        model = "nmosHV" if self.kind == "n" else "pmosHV"
        self.cell = pcell(model, w=um(self.width), l=um(self.length), ng=self.fingers)
        strips = sorted(
            (b for b in shapes_of(self.cell, "metal1") if b.height() > 0.1 and b.width() < 0.2),
            key=lambda b: b.left)
        gates = sorted(shapes_of(self.cell, "gatpoly"), key=lambda b: b.left)
        active = sorted(shapes_of(self.cell, "activ"), key=lambda b: -b.area())[0]
        self.strips = [(b.center().x, self.source if index % 2 == 0 else self.drain)
                       for index, b in enumerate(strips)]
        self.polys = [(b.left, b.right) for b in gates]
        self.left, self.right = active.left, active.right
        self.top = active.top
        return self.right - self.left

    def nets_below(self):
        return [self.source, self.drain]

    def nets_above(self):
        return [self.gate]

    def draw(self, x, y0, tracks, gate_tracks):
        x -= self.left
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y0)))
        for sx, net in self.strips:
            y = tracks[net]
            box("metal1", x + sx - 0.08, y, x + sx + 0.08, y0 + 0.1)
            join_track(x + sx, y, 1, 2)
        ytop = y0 + self.top
        box("gatpoly", x + self.polys[0][0], ytop + 0.1, x + self.polys[-1][1], ytop + 0.53)
        centres = [x + (a + b) / 2 for a, b in self.polys]
        for cx in centres:
            box("cont", cx - 0.08, ytop + 0.25, cx + 0.08, ytop + 0.41)
        box("metal1", centres[0] - 0.13, ytop + 0.2, centres[-1] + 0.13, ytop + 0.46)
        y = gate_tracks[self.gate]
        box("metal1", centres[0] - 0.1, ytop + 0.2, centres[0] + 0.1, y)
        join_track(centres[0], y, 1, 2)


# a long single finger turned upright, its source at the bottom on a track below the row, and its
# drain at the top and its gate, contacted at the top left, on tracks above it
class Upright(Element):
    MARGIN_LEFT, MARGIN_RIGHT = 0.6, 0.3

    def build(self):
        if self.fingers != 1:
            raise SystemExit("an upright device has one finger")
        Element.build(self)
        rotate = db.DTrans(db.DTrans.R90)
        active = sorted(shapes_of(self.cell, "activ"), key=lambda b: -b.area())[0].transformed(rotate)
        strips = sorted((b.transformed(rotate) for b in shapes_of(self.cell, "metal1")), key=lambda b: b.bottom)
        gate = shapes_of(self.cell, "gatpoly")[0].transformed(rotate)
        self.rotate = rotate
        self.active = active
        self.source_y, self.drain_y = strips[0].center().y, strips[-1].center().y
        self.gate_top = gate.top
        self.left = active.left - self.MARGIN_LEFT
        self.right = active.right + self.MARGIN_RIGHT
        self.top = active.height()
        return self.right - self.left

    def nets_below(self):
        return [self.source]

    def nets_above(self):
        return [self.drain, self.gate]

    def draw(self, x, y0, tracks, gate_tracks):
        # x is the footprint's left edge, y0 the active's bottom edge
        dx = x - self.left
        dy = y0 - self.active.bottom
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(dx, dy) * self.rotate))
        left, right = dx + self.active.left, dx + self.active.right
        centre = (left + right) / 2

        # source
        y = tracks[self.source]
        box("metal1", centre - 0.08, y, centre + 0.08, dy + self.source_y)
        join_track(centre, y, 1, 2)

        # drain
        y = gate_tracks[self.drain]
        box("metal1", centre - 0.1, dy + self.drain_y, centre + 0.1, y)
        join_track(centre, y, 1, 2)

        # gate
        high = dy + self.gate_top - 0.18
        box("gatpoly", left - 0.53, high - 0.6, left - 0.1, high)
        contact = left - 0.33
        box("cont", contact - 0.08, high - 0.38, contact + 0.08, high - 0.22)
        box("metal1", contact - 0.13, high - 0.43, contact + 0.13, high - 0.17)
        y = gate_tracks[self.gate]
        box("metal1", contact - 0.1, high - 0.43, contact + 0.1, y)
        join_track(contact, y, 1, 2)


# rppd; a straight one has a pad at each end, and its top pad goes to a track above the row
class Resistor:
    kind = "r"
    gate = None

    def __init__(self, first, second, width, leg, bends):
        self.first, self.second = first, second
        self.size = (width, leg, bends)

    def build(self):
        width, leg, bends = self.size
        self.cell = pcell("rppd", w=um(width), l=um(leg), b=bends, ps="0.18u")
        pads = sorted(shapes_of(self.cell, "metal1"), key=lambda b: (b.bottom, b.left))
        bbox = self.cell.dbbox()
        middle = (bbox.top + bbox.bottom) / 2
        self.pads = [(pad, net, pad.center().y < middle) for pad, net in ((pads[0], self.first),
                                                                          (pads[-1], self.second))]
        self.below = [net for pad, net, low in self.pads if low]
        self.above = [net for pad, net, low in self.pads if not low]
        self.left, self.right = bbox.left, bbox.right
        self.bottom = bbox.bottom
        self.top = bbox.top - bbox.bottom
        return self.right - self.left

    def nets_below(self):
        return self.below

    def nets_above(self):
        return self.above

    def draw(self, x, y0, tracks, gate_tracks):
        x -= self.left
        y_origin = y0 - self.bottom
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y_origin)))
        for pad, net, low in self.pads:
            cx = x + pad.center().x
            if low:
                y = tracks[net]
                box("metal1", cx - 0.12, y, cx + 0.12, y_origin + pad.top)
            else:
                y = gate_tracks[net]
                box("metal1", cx - 0.12, y_origin + pad.bottom, cx + 0.12, y)
            join_track(cx, y, 1, 2)


# MIM capacitor, its plates brought down to the row's tracks like the array's units
class Capacitor:
    kind = "c"
    gate = None

    def __init__(self, top_plate, bottom_plate, side):
        self.top_plate, self.bottom_plate, self.side = top_plate, bottom_plate, side

    def build(self):
        self.cell = pcell("cmim", w=um(self.side), l=um(self.side))
        self.left, self.right = -0.6, self.side + 0.6
        self.top = self.side + 1.2
        return self.right - self.left

    def nets_below(self):
        return [self.top_plate, self.bottom_plate]

    def nets_above(self):
        return []

    def draw(self, x, y0, tracks, gate_tracks):
        x -= self.left
        uy = y0 + 0.6
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, uy)))
        tab = x + 1.0
        y = tracks[self.top_plate]
        box("topmetal1", tab, uy + 1.0, tab + 1.64, y - 0.84)
        join_track(tab + 0.82, y, 2, 6)
        tab = x + self.side - 3.2
        y = tracks[self.bottom_plate]
        box("metal5", tab, uy - 0.3, tab + 1.0, y - 0.3)
        join_track(tab + 0.5, y, 2, 5)


# a substrate tie standing upright at a group's end, as tall as the group's tallest active, for
# devices too tall for the taps below and above the row to reach their middle
class Tie:
    kind = "t"
    gate = None
    WIDTH = 1.0

    def __init__(self, bulk):
        self.bulk = bulk
        self.top = 0.0

    def build(self):
        self.left, self.right = 0.0, self.WIDTH
        return self.WIDTH

    def nets_below(self):
        return [self.bulk]

    def nets_above(self):
        return []

    def draw(self, x, y0, tracks, gate_tracks):
        cell = pcell("ptap1", w=um(self.top), l=um(self.WIDTH))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, x + self.WIDTH, y0)))
        bulk_stub(x + self.WIDTH / 2, y0 + 0.5, tracks[self.bulk])


def well_of(bulk, elements):
    # a resistor on vdda sits in an n-well of its own, as the slope source's always has
    if any(element.kind == "p" for element in elements):
        return "p"
    if bulk == "vdda" and not any(element.kind == "n" for element in elements):
        return "p"
    return "n"


# a row of groups, each (bulk net, elements) over its own well and tap; tracks hang below the
# devices for diffusion and plate nets, and sit above them for gates. a group whose active reaches
# farther than TIE_REACH from its tap below the tracks gets a second tap above its gate tracks,
# joined to its bulk's highest track there
class Row:
    def __init__(self, name, groups, below=(), above=()):
        self.name, self.groups = name, groups
        self.below_order, self.above_order = list(below), list(above)

    def gap_after(self, index):
        wells = [well_of(*self.groups[index])]
        if index + 1 < len(self.groups):
            wells.append(well_of(*self.groups[index + 1]))
        return 3.5 if "p" in wells else 1.2

    def build(self):
        self.widths = [[element.build() for element in elements] for _, elements in self.groups]
        below = list(self.below_order)
        above = list(self.above_order)
        for bulk, elements in self.groups:
            for element in elements:
                for net in element.nets_below():
                    if net not in below:
                        below.append(net)
                for net in element.nets_above():
                    if net not in above:
                        above.append(net)
            if bulk not in below:
                below.append(bulk)
        for _, elements in self.groups:
            for element in elements:
                if element.kind == "t":
                    element.top = max(other.top for other in elements if other.kind in "np")
        self.device_top = max(element.top for _, elements in self.groups for element in elements)
        self.width = sum(sum(w) + 1.0 * len(w) + self.gap_after(index)
                         for index, w in enumerate(self.widths)) + 2.0
        self.depth = 1.0 + TRACK * len(below) + 2.0
        self.top_taps = [index for index, (_, elements) in enumerate(self.groups) if self.out_of_reach(elements)]
        for index in self.top_taps:
            bulk = self.groups[index][0]
            if bulk not in above:
                above.append(bulk)
        self.below, self.above = below, above
        self.height = self.device_top + 1.2 + TRACK * len(above)
        if self.top_taps:
            # the top tap one pitch above the highest track; the middle of the group's active lies
            # as far from it as from the bottom tap where the two distances meet
            middle = (self.height + self.depth - 1.5) / 2
            if middle > TIE_REACH:
                raise SystemExit("row %s: the taps reach %.2f um into its devices; give them tie columns"
                                 % (self.name, middle))
            self.height += 2.0
        return self.width

    def out_of_reach(self, elements):
        # the bottom tap's active ends 1.5 um below the row's depth; tie columns reach the whole group
        tops = [element.top for element in elements if element.kind in "np"]
        if not tops or any(element.kind == "t" for element in elements):
            return False
        return max(tops) + self.depth - 1.5 > TIE_REACH

    def draw(self, x_right, y0):
        # y0 is the devices' bottom edge
        track_y = {}
        tracks = []
        for index, net in enumerate(self.below):
            y = y0 - 1.0 - TRACK * index
            track_y.setdefault(net, y)
            tracks.append((net, y))
        gate_y = {}
        for index, net in enumerate(self.above):
            y = y0 + self.device_top + 1.2 + TRACK * index
            gate_y.setdefault(net, y)
            tracks.append((net, y))
        tap_y = y0 - self.depth + 0.5
        x = x_right - self.width
        self.x_left, self.x_right = x, x_right
        for index, ((bulk, elements), widths) in enumerate(zip(self.groups, self.widths)):
            group_left = x
            x += 1.0
            for element, width in zip(elements, widths):
                element.draw(x, y0, track_y, gate_y)
                x += width + 1.0
            group_right = x - 1.0
            tap_length = max(group_right - group_left, 1.0)
            well = well_of(bulk, elements)
            tap = pcell("ntap1" if well == "p" else "ptap1", w=um(tap_length), l="1u")
            top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(group_left, tap_y)))
            bulk_stub(group_left + 0.5, tap_y + 0.5, track_y[bulk])
            well_top = y0 + self.device_top + 0.9
            if index in self.top_taps:
                high_y = y0 + self.device_top + 1.2 + TRACK * len(self.above)
                top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(group_left, high_y)))
                bulk_stub(group_left + 0.5, high_y + 0.5, max(y for net, y in tracks if net == bulk and y > y0))
                well_top = high_y + 1.6
            if well == "p":
                box("nwell", group_left - 0.6, tap_y - 0.6, group_right + 1.0, well_top)
            if any(element.kind in "np" for element in elements):
                box("tgo", group_left, y0 - 0.9, group_right + 1.0, y0 + self.device_top + 0.9)
            x += self.gap_after(index)
        self.tracks = tracks
        self.bottom = tap_y - 1.0
        self.top = y0 + self.height
        return tracks


def n(size, gate, drain, source, fingers=None):
    return Element("n", size, gate, drain, source, fingers)


def p(size, gate, drain, source, fingers=None):
    return Element("p", size, gate, drain, source, fingers)


def half(size):
    width, length, finger = size
    return (width / 2, length, finger)


def abba(kind, size, first, second):
    # first and second are (gate, drain, source); halves in common centroid
    make = n if kind == "n" else p
    return [make(half(size), *first), make(half(size), *second),
            make(half(size), *second), make(half(size), *first)]


def dummy(kind, size):
    # a finger at a matched group's end, every terminal on its rail; lvs and the merged extraction drop it
    rail = "vssa" if kind == "n" else "vdda"
    width, length, finger = size
    make = n if kind == "n" else p
    return make((finger, length, finger), rail, rail, rail)
