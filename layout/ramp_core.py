import os
import sys

import klayout.db as db

sys.modules.setdefault("pya", db)
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# device sizes: total width, length and drawn finger width, in um
SIZES = {
    "a2.nref": (5, 2, 5),
    "a2.ntail": (100, 2, 10),
    "a2.nleg": (5, 2, 5),
    "a2.pd": (22, 1, 11),
    "a2.pleg": (22, 1, 11),
    "a2.px": (8, 1.4, 8),
    "a2.py": (50, 1, 10),
    "a2.ny": (8.6, 2, 8.6),
    "a2.nx": (1.3, 2, 1.3),
    "a2.in": (240, 1, 10),
    "a2.top": (480, 1, 10),
    "a2.cp": (600, 1, 10),
    "a2.cn": (120, 2, 10),
    "a2.bot": (120, 2, 10),
    "slope.ms": (6, 2.5, 6),
    "slope.mcas": (40, 1, 5),
    "slope.steer": (0.8, 0.4, 0.8),
    "switch.main": (2, 0.4, 2),
    "switch.dummy": (1, 0.4, 1),
    "switch.wide": (12, 0.4, 6),
    "tgate.n": (2, 0.45, 2),
    "tgate.p": (4, 0.4, 4),
}
# rppd width, leg length and bends; the model adds about 0.7 um a bend, so leff is 192 um
RDEG = (0.5, 47.45, 3)
CAP_UNIT = 18.2

OUT_GDS = "build/layout/ramp_core.gds"
OUT_PNG = "doc/ramp_core.png"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal3.pin": (30, 2),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ramp_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via_stack(x, y, low, high):
    # square vias centred on (x, y) from metal<low> up to metal<high> (6 is topmetal1)
    for level in range(low, high):
        if level < 5:
            cut, size, bottom_pad, top_pad = "via%d" % level, 0.19, 0.15, 0.15
            if level == 1:
                bottom_pad = 0.145
        else:
            cut, size, bottom_pad, top_pad = "topvia1", 0.42, 0.52, 0.82
        box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        lower = "metal%d" % level
        upper = "metal%d" % (level + 1) if level < 5 else "topmetal1"
        box(lower, x - bottom_pad, y - bottom_pad, x + bottom_pad, y + bottom_pad)
        box(upper, x - top_pad, y - top_pad, x + top_pad, y + top_pad)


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


# one transistor or resistor, placed with its active bottom edge on y = 0 of its row
class Element:
    def __init__(self, kind, size, gate, drain, source, fingers=None):
        width, length, finger = SIZES[size] if size in SIZES else size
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

    def draw(self, x, y0, tracks, gate_tracks):
        x -= self.left
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y0)))
        for sx, net in self.strips:
            y = tracks[net]
            box("metal1", x + sx - 0.08, y, x + sx + 0.08, y0 + 0.1)
            via_stack(x + sx, y, 1, 2)
        ytop = y0 + self.top
        box("gatpoly", x + self.polys[0][0], ytop + 0.1, x + self.polys[-1][1], ytop + 0.53)
        centres = [x + (a + b) / 2 for a, b in self.polys]
        for cx in centres:
            box("cont", cx - 0.08, ytop + 0.25, cx + 0.08, ytop + 0.41)
        box("metal1", centres[0] - 0.13, ytop + 0.2, centres[-1] + 0.13, ytop + 0.46)
        y = gate_tracks[self.gate]
        box("metal1", centres[0] - 0.1, ytop + 0.2, centres[0] + 0.1, y)
        via_stack(centres[0], y, 1, 2)


class Resistor:
    def __init__(self, plus, minus):
        self.kind = "r"
        self.plus, self.minus = plus, minus
        self.gate = None
        self.top = 0

    def build(self):
        width, leg, bends = RDEG
        self.cell = pcell("rppd", w=um(width), l=um(leg), b=bends, ps="0.18u")
        pads = sorted((b for b in shapes_of(self.cell, "metal1")), key=lambda b: b.left)
        self.pads = [(pads[0], self.plus), (pads[-1], self.minus)]
        bbox = self.cell.dbbox()
        self.left, self.right = bbox.left, bbox.right
        self.top = bbox.top
        return self.right - self.left

    def nets_below(self):
        return [self.plus, self.minus]

    def draw(self, x, y0, tracks, gate_tracks):
        x -= self.left
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y0)))
        for pad, net in self.pads:
            cx = x + pad.center().x
            y = tracks[net]
            box("metal1", cx - 0.12, y, cx + 0.12, y0 + pad.top)
            via_stack(cx, y, 1, 2)


TRACK = 0.9
TRACK_WIDTH = 0.4


# a row of elements over one kind of well; groups are (bulk net, elements)
class Row:
    def __init__(self, name, kind, groups, below=(), above=()):
        self.name, self.kind, self.groups = name, kind, groups
        self.below_order, self.above_order = list(below), list(above)

    def build(self):
        below = list(self.below_order)
        above = list(self.above_order)
        for bulk, elements in self.groups:
            for element in elements:
                for net in element.nets_below():
                    if net not in below:
                        below.append(net)
                if element.gate and element.gate not in above:
                    above.append(element.gate)
            if bulk not in below:
                below.append(bulk)
        self.below, self.above = below, above
        self.widths = [[element.build() for element in elements] for _, elements in self.groups]
        self.device_top = max(element.top for _, elements in self.groups for element in elements)
        gap = 3.5 if self.kind == "p" else 1.2
        self.width = sum(sum(w) + 1.0 * len(w) + gap for w in self.widths) + 2.0
        self.depth = 1.0 + TRACK * len(below) + 2.0
        self.height = self.device_top + 1.2 + TRACK * len(above)
        return self.width

    def draw(self, x_right, y0):
        # y0 is the devices' bottom edge; tracks hang below, gates sit above
        track_y = {}
        tracks = []
        for index, net in enumerate(self.below):
            y = y0 - 1.0 - TRACK * index
            track_y.setdefault(net, y)
            tracks.append((net, y))
        gate_y = {}
        for index, net in enumerate(self.above):
            y = y0 + self.device_top + 1.2 + TRACK * index
            gate_y[net] = y
            tracks.append((net, y))
        tap_y = y0 - self.depth + 0.5
        x = x_right - self.width
        self.x_left = x
        gap = 3.5 if self.kind == "p" else 1.2
        for (bulk, elements), widths in zip(self.groups, self.widths):
            group_left = x
            x += 1.0
            for element, width in zip(elements, widths):
                element.draw(x, y0, track_y, gate_y)
                x += width + 1.0
            group_right = x - 1.0
            tap_length = max(group_right - group_left, 1.0)
            if self.kind == "p":
                tap = pcell("ntap1", w=um(tap_length), l="1u")
            else:
                tap = pcell("ptap1", w=um(tap_length), l="1u")
            top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(group_left, tap_y)))
            stub_x = group_left + 0.5
            box("metal1", stub_x - 0.12, tap_y + 0.5, stub_x + 0.12, track_y[bulk])
            via_stack(stub_x, track_y[bulk], 1, 2)
            if self.kind == "p":
                box("nwell", group_left - 0.6, tap_y - 0.6, group_right + 1.0,
                    y0 + self.device_top + 0.9)
            if any(element.kind != "r" for element in elements):
                box("tgo", group_left, y0 - 0.9, group_right + 1.0, y0 + self.device_top + 0.9)
            x += gap
        self.tracks = tracks
        self.bottom = tap_y - 1.0
        self.top = y0 + self.height
        return tracks


def n(size, gate, drain, source, fingers=None):
    return Element("n", size, gate, drain, source, fingers)


def p(size, gate, drain, source, fingers=None):
    return Element("p", size, gate, drain, source, fingers)


def half(size):
    width, length, finger = SIZES[size]
    return (width / 2, length, finger)


def abba(kind, size, first, second):
    # first and second are (gate, drain, source); halves in common centroid
    make = n if kind == "n" else p
    return [make(half(size), *first), make(half(size), *second),
            make(half(size), *second), make(half(size), *first)]


def switch_pmos(a, b, on, on_b):
    return [p("switch.dummy", on, a, a), p("switch.main", on_b, b, a), p("switch.dummy", on, b, b)]


ROWS = [
    Row("switch_n", "n", [("vssa", [
        n("tgate.n", "slow_b", "ramp", "cs"),
        n("tgate.n", "samp_top", "vrefl", "cfa"),
        n("tgate.n", "xfer", "ramp", "cfa"),
    ])], below=["cs", "ramp", "vssa", "cfa", "vrefl"]),
    Row("switch_cf", "p", [("vdda", [
        p("tgate.p", "samp_top_b", "vrefl", "cfa"),
        p("tgate.p", "xfer_b", "ramp", "cfa"),
        *switch_pmos("cfb", "vcmi", "samp_bot", "samp_bot_b"),
        *switch_pmos("cfb", "vg1", "xfer", "xfer_b"),
        *switch_pmos("vg1", "vcmi", "az", "az_b"),
        *switch_pmos("vg1", "vc", "preset", "preset_b"),
    ])], below=["vssa", "cfb", "vssa", "vg1", "vcmi", "vc", "vdda", "cfa", "vrefl", "ramp"],
        above=["vssa", "samp_bot", "samp_bot_b", "xfer", "xfer_b", "az", "az_b", "preset", "preset_b",
               "samp_top_b"]),
    Row("switch_c3", "p", [("vdda", [
        *switch_pmos("vg2", "ramp", "rst", "rst_b"),
        p("switch.wide", "slow_b", "cs", "vg2"),
        p("tgate.p", "slow", "ramp", "cs"),
        *switch_pmos("a1out", "vc", "drive", "drive_b"),
        *switch_pmos("a1out", "a1n", "az", "az_b"),
    ])], below=["vssa", "vg2", "vssa", "cs", "ramp", "vdda", "a1out", "vc", "a1n"]),
    Row("slope", "p", [
        ("src", [p("slope.ms", "vc", "d1", "src")]),
        ("d1", [p("slope.mcas", "vcas", "d2", "d1")]),
        ("vdda", [p("slope.steer", "steer", "vg2", "d2"), p("slope.steer", "steer_b", "ramp", "d2")]),
        ("vdda", [Resistor("vdda", "src")]),
    ], below=["vssa", "vg2", "vssa", "d2", "vssa", "d1", "vssa", "src", "vdda", "vssa", "ramp"]),
    Row("a2_nbias", "n", [("vssa", [
        n("a2.ntail", "a2_ib", "tail", "vssa"),
        n("a2.nref", "a2_ib", "a2_ib", "vssa"),
        n("a2.nleg", "a2_ib", "bp", "vssa"),
        n("a2.nleg", "a2_ib", "cp", "vssa"),
        n("a2.ny", "cn", "cn", "cnx"),
        n("a2.nx", "cn", "cnx", "vssa"),
    ])]),
    Row("a2_bot", "n", [("vssa", abba("n", "a2.bot", ("m1", "b1", "vssa"), ("m1", "b2", "vssa")))]),
    Row("a2_cn", "n", [("vssa", abba("n", "a2.cn", ("cn", "m1", "b1"), ("cn", "ramp", "b2")))]),
    Row("a2_in", "n", [("vssa", abba("n", "a2.in", ("vrefh", "f1", "tail"), ("a2g", "f2", "tail")))],
        above=["vssa", "vrefh", "vssa", "a2g", "vssa"]),
    Row("a2_pbias", "p", [("vdda", [
        p("a2.pd", "bp", "bp", "vdda"),
        p("a2.pleg", "bp", "cn", "vdda"),
        p("a2.px", "cp", "cpx", "vdda"),
        p("a2.py", "cp", "cp", "cpx"),
    ])]),
    Row("a2_top", "p", [("vdda", abba("p", "a2.top", ("bp", "f1", "vdda"), ("bp", "f2", "vdda")))]),
    Row("a2_cp", "p", [("vdda", abba("p", "a2.cp", ("cp", "m1", "f1"), ("cp", "ramp", "f2")))]),
]

PORTS = ["vdda", "vssa", "a2_ib", "vcas", "vcmi", "vrefh", "vrefl", "ramp", "vg2", "a2g", "a1out", "vc",
         "vg1", "a1n", "rst", "rst_b", "steer", "steer_b", "samp_top", "samp_top_b", "samp_bot",
         "samp_bot_b", "xfer", "xfer_b", "az", "az_b", "drive", "drive_b", "preset", "preset_b", "slow",
         "slow_b"]

# trunk order across the channel; vssa lines shield vg2, a2g and cfb from their neighbours
TRUNKS = ["vdda", "vssa", "a2_ib", "vcas", "vrefh", "vssa", "a2g", "vssa", "vg2", "vssa", "cfb", "vssa",
          "vg1", "vssa", "a1n", "vssa", "vc", "vssa", "a1out", "vcmi", "vrefl", "cfa", "vssa", "ramp", "vssa",
          "cs", "vssa",
          "tail", "bp", "cp", "cn", "cpx", "cnx", "f1", "f2", "m1", "b1", "b2", "src", "d1", "d2",
          "vssa", "rst", "rst_b", "steer", "steer_b", "samp_top", "samp_top_b", "samp_bot", "samp_bot_b",
          "xfer", "xfer_b", "az", "az_b", "drive", "drive_b", "preset", "preset_b", "slow", "slow_b"]
TRUNK_PITCH = 1.2
WIDE = {"vdda": 3.0, "vssa": 3.0}


# capacitor arrays, each in common centroid by point-symmetric pairs: the loop capacitors (cf, c2,
# c1) in the lower rows, a row of dummies, then c3 above, with a ring of dummies around both.
# no row holds units of both arrays, so no c3 bus runs beside a loop unit or a loop bus
# the two fast units sit on a diagonal at the centre of c3's rows with dummies on every side, because
# a slow unit beside them couples its top plate, on RAMP in the fast range and on vg2 in the slow
# one, to vg2 in the fast range only, which changes the fast to slow ratio
CAP_COLUMNS, LOOP_ROWS, C3_ROWS = 10, 4, 6
FAST_PAIR = ((4, 2), (5, 3))
GUARD_PAIRS = [((4, 3), (5, 2)), ((3, 2), (6, 3)), ((4, 1), (5, 4))]


def symmetric_pairs(columns, rows):
    pairs = []
    for column in range(columns):
        for row in range(rows):
            mirror = (columns - 1 - column, rows - 1 - row)
            if (column, row) < mirror:
                pairs.append(((column, row), mirror))
    cx, cy = (columns - 1) / 2, (rows - 1) / 2
    pairs.sort(key=lambda pair: ((pair[0][0] - cx) ** 2 + (pair[0][1] - cy) ** 2, pair[0]))
    return pairs


def spread(counts):
    """Kinds in an order that interleaves them in proportion to their counts."""
    used = {key: 0 for key in counts}
    order = []
    for _ in range(sum(counts.values())):
        key = min(counts, key=lambda k: ((used[k] + 0.5) / counts[k], k))
        used[key] += 1
        order.append(key)
    return order


def cap_plan():
    plan = {}
    loop = ["cf"] * 2 + spread({"c2": 14, "c1": 4})
    for (first, second), unit in zip(symmetric_pairs(CAP_COLUMNS, LOOP_ROWS), loop):
        plan[first] = plan[second] = unit
    fixed = {FAST_PAIR: "c3fast", **{pair: "dummy" for pair in GUARD_PAIRS}}
    rest = [pair for pair in symmetric_pairs(CAP_COLUMNS, C3_ROWS) if pair not in fixed]
    c3 = list(fixed.items()) + list(zip(rest, ["c3slow"] * 23 + ["dummy"] * 3))
    offset = LOOP_ROWS + 1
    for (first, second), unit in c3:
        plan[(first[0], first[1] + offset)] = plan[(second[0], second[1] + offset)] = unit
    return plan


UNIT_NETS = {
    "c3fast": ("vg2", "ramp"), "c3slow": ("cs", "ramp"), "cf": ("cfb", "cfa"), "c2": ("vg1", "vc"),
    "c1": ("a1n", "vg1"), "dummy": ("vssa", "vssa"),
}
# buses from the units down, vssa between every two nets but ramp and cs. vg2's bus is the lowest
# of c3's rows, so that no tab of a slow unit crosses it. ramp and cs run side by side on purpose:
# their coupling adds to the slow c3 only, and balances what the switches and wiring add to the fast
BUS_ORDER = ["vssa", "cfb", "vssa", "vg1", "vssa", "a1n", "vssa", "vc", "vssa", "cfa", "vssa", "ramp", "cs",
             "vssa", "vg2", "vssa"]
PITCH_X = 20.5
BUS = 1.2


def draw_caps(x0, y0):
    plan = cap_plan()
    unit = pcell("cmim", w=um(CAP_UNIT), l=um(CAP_UNIT))
    columns, rows = CAP_COLUMNS + 2, LOOP_ROWS + 1 + C3_ROWS + 2
    layouts = []
    for row in range(rows):
        nets = set()
        for column in range(columns):
            kind = plan.get((column - 1, row - 1), "dummy")
            nets.update(UNIT_NETS[kind])
        order = []
        for net in BUS_ORDER:
            if net in nets and (not order or order[-1] != net):
                order.append(net)
        while order and order[-1] == "vssa" and order.count("vssa") > 1:
            order.pop()
        layouts.append(order)
    deepest = max(len(order) for order in layouts)
    pitch_y = 19.4 + 2.0 + BUS * (deepest - 1) + 0.7 + 1.8
    buses = []
    y = y0
    for row in range(rows):
        order = layouts[row]
        uy = y + 2.0 + BUS * (len(order) - 1) + 0.7
        bus_y = {}
        for index, net in enumerate(order):
            bus_y.setdefault(net, uy - 2.0 - BUS * index)
        extent = {}
        for column in range(columns):
            ux = x0 + column * PITCH_X
            kind = plan.get((column - 1, row - 1), "dummy")
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(ux, uy)))
            plate_top, plate_bottom = UNIT_NETS[kind]
            tab = ux + 1.0
            yb = bus_y[plate_top]
            box("topmetal1", tab, uy + 1.0, tab + 1.64, yb - 0.84)
            via_stack(tab + 0.82, yb, 4, 6)
            extent[plate_top] = max(extent.get(plate_top, 0), tab + 0.82)
            tab = ux + 15.0
            yb = bus_y[plate_bottom]
            box("metal5", tab, uy - 0.3, tab + 1.0, yb - 0.3)
            via_stack(tab + 0.5, yb, 4, 5)
            extent[plate_bottom] = max(extent.get(plate_bottom, 0), tab + 0.5)
        for index, net in enumerate(order):
            yb = uy - 2.0 - BUS * index
            buses.append((net, yb, extent.get(net, x0)))
        y = uy + 19.4 - 0.6 + 1.8
    return buses, y


def build():
    for row in ROWS:
        row.build()
    channel_left = max(row.width for row in ROWS) + 2.0
    trunk_x = []
    x = channel_left
    for net in TRUNKS:
        half_width = WIDE.get(net, 0.5) / 2
        x += half_width
        trunk_x.append((net, x, half_width))
        x += half_width + TRUNK_PITCH - 0.5
    channel_right = x + 2.0

    # transistor rows from the bottom up, right-aligned to the channel
    y = 10.0
    row_tracks = []
    for row in ROWS:
        y0 = y + row.depth
        tracks = row.draw(channel_left - 2.0, y0)
        row_tracks.append((row, tracks))
        y = row.top + 3.0
    rows_top = y

    caps_x = channel_right + 3.0
    buses, caps_top = draw_caps(caps_x, 10.0)

    # m2 tracks out to every trunk of their net, m4 buses likewise from the other side
    reach = {}
    for row, tracks in row_tracks:
        for net, ty in tracks:
            xs = [tx for name, tx, _ in trunk_x if name == net]
            if not xs:
                raise SystemExit("no trunk for %s" % net)
            box("metal2", row.x_left, ty - TRACK_WIDTH / 2, max(xs) + 0.3, ty + TRACK_WIDTH / 2)
            for tx in xs:
                via_stack(tx, ty, 2, 3)
                reach.setdefault(tx, []).append(ty)
    for net, by, right in buses:
        xs = [tx for name, tx, _ in trunk_x if name == net]
        if not xs:
            raise SystemExit("no trunk for %s" % net)
        box("metal4", min(xs) - 0.3, by - 0.25, right + 0.3, by + 0.25)
        for tx in xs:
            via_stack(tx, by, 3, 4)
            reach.setdefault(tx, []).append(by)

    bottom = 0.0
    for net, tx, half_width in trunk_x:
        ys = reach.get(tx, [])
        if not ys:
            raise SystemExit("trunk %s at %.2f reaches nothing" % (net, tx))
        low = bottom if net in PORTS else min(ys) - 0.3
        box("metal3", tx - half_width, low, tx + half_width, max(ys) + 0.3)
    labelled = set()
    for net, tx, half_width in trunk_x:
        if net in PORTS and net not in labelled:
            labelled.add(net)
            box("metal3.pin", tx - half_width, bottom, tx + half_width, bottom + 1.0)
            top.shapes(layer["metal3.pin"]).insert(db.DText(net, db.DTrans(tx, bottom + 0.5)))
    missing = set(PORTS) - labelled
    if missing:
        raise SystemExit("ports without a trunk: %s" % sorted(missing))


def picture(path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(OUT_GDS, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 900)


def main():
    build()
    os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
    layout.write(OUT_GDS)
    bbox = top.dbbox()
    print("ramp_core %.1f x %.1f um" % (bbox.width(), bbox.height()))
    if os.environ.get("RAMP_CORE_PNG", "1") == "1":
        picture(OUT_PNG)


if __name__ == "__main__":
    main()
