import klayout.db as db

from devices import box, pcell, top, um, via_stack

CAP_UNIT = 18.2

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


def bus_rows(y0):
    """Each row of units as (row, the units' y, its buses' nets from the units down)."""
    plan = cap_plan()
    rows = []
    y = y0
    for row in range(LOOP_ROWS + 1 + C3_ROWS + 2):
        nets = set()
        for column in range(CAP_COLUMNS + 2):
            nets.update(UNIT_NETS[plan.get((column - 1, row - 1), "dummy")])
        order = []
        for net in BUS_ORDER:
            if net in nets and (not order or order[-1] != net):
                order.append(net)
        while order and order[-1] == "vssa" and order.count("vssa") > 1:
            order.pop()
        uy = y + 2.0 + BUS * (len(order) - 1) + 0.7
        rows.append((row, uy, order))
        y = uy + 19.4 - 0.6 + 1.8
    return rows, y


def lowest_c3_bus(y0):
    rows, _ = bus_rows(y0)
    return min(uy - 2.0 - BUS * (len(order) - 1) for row, uy, order in rows if row > LOOP_ROWS + 1)


def draw_caps(x0, y0):
    """Buses as (net, y, right end, in a c3 row) and the array's top."""
    plan = cap_plan()
    unit = pcell("cmim", w=um(CAP_UNIT), l=um(CAP_UNIT))
    rows, top_y = bus_rows(y0)
    buses = []
    for row, uy, order in rows:
        bus_y = {}
        for index, net in enumerate(order):
            bus_y.setdefault(net, uy - 2.0 - BUS * index)
        extent = {}
        for column in range(CAP_COLUMNS + 2):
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
            buses.append((net, uy - 2.0 - BUS * index, extent.get(net, x0), row > LOOP_ROWS + 1))
    return buses, top_y
