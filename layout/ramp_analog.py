import os

import klayout.db as db

import a1
import a2
import bias
import cap_array
import level_shifters
import slope_source
import switches
from devices import KIT, TRACK_JOINS, TRACK_WIDTH, Row, box, layer, layout, top, via_stack

OUT_GDS = "build/layout/ramp_analog.gds"
OUT_LEF = "build/layout/ramp_analog.lef"
OUT_PNG = "doc/ramp_analog.png"

PHASES = [phase for phase, _ in level_shifters.PHASES]
PHASE_LINES = {name for phase in PHASES for name in (phase, phase + "_b")}
PHASE_LINES |= set(level_shifters.LATCH_LINES.values())
INPUT_LINES = [phase + "_l" for phase in PHASES] + [phase + "_lb" for phase in PHASES]

# the schematic's port order, where dir's pair follows the other phases' complements
PORTS = ["vdda", "vssa", "ibias", "vrefh", "vrefl", "ramp", "vg2", "a2g", "a1amp", "a1out", "vc", "vg1", "a1n",
         "vcmi", *[phase + "_l" for phase in PHASES if phase != "dir"], *[phase + "_lb" for phase in PHASES if phase != "dir"],
         "dir_l", "dir_lb"]
INPUTS = INPUT_LINES + ["ibias", "vrefh", "vrefl"]
# a2g and a1amp are separate pins so that the loop benches can break each loop; a chip joins them
MUST_JOIN = {"a2g": "vg2", "a1amp": "a1out"}
BOTTOM_PINS = ["vdda", "vssa", "ibias", "vrefh", "vrefl", "a1amp", "a1out", "vc", "vg1", "a1n", "vcmi"]
TOP_PINS = ["vg2", "a2g"]

# nets that must not cross the summing side, and the summing side
AGGRESSORS = {"ramp", "cs", *PHASE_LINES, *INPUT_LINES}
SUMMING = {"vg1", "a1n", "vc", "cfb"}

# trunks between the rows and the arrays, left to right: supplies, references and block nets, then
# the ramp's nets, then the summing side, whose horizontal tracks end beyond every other trunk, so
# that nothing crosses them, then cfa beside the array. a net on one track alone needs none. vg2
# and a2g, which a chip joins, share no shield, because vg2's capacitance to ground slows a2's
# integrator
TRUNKS = ["vdda", "vssa", "ibias", "vssa", "vrefh", "vssa", "vrefl", "vcmi", "vssa",
          "a1_ib", "a1_tail", "a1_d1", "a1_o1", "a1_z", "pgate", "srccas", "srcrep", "vcas", "a2_ib",
          "d1", "mirror", "mirror_out", "cfa_sample", "cfa_transfer", "tail_pair", "ptail_pair",
          "bp", "cp", "cn", "vssa", "f1", "vssa", "f2", "vssa", "m1", "vssa", "b1", "vssa", "b2",
          "vssa", "ramp", "vssa", "cs", "vssa", "vg2", "a2g", "vssa",
          "a1amp", "vssa", "a1out", "vssa", "a1n", "vssa", "vg1", "vssa", "vc", "vssa", "cfb", "vssa",
          "cfa"]
# tracks that start at their first device rather than at the row's left end, for a low capacitance
SHORT = {"vg2", "mirror"}

TRUNK_PITCH = 1.2
WIDE = {"vdda": 3.0, "vssa": 3.0}

# trunks beside the level shifters: their supplies, then each phase beside its complement with vssa
# between pairs, and the steering latch's other node after steer's pair with vssa between them too,
# because only the latch's pull-up raises it

PHASE_TRUNKS = ["vdda", "vssa"]
for phase in PHASES:
    PHASE_TRUNKS += ["vssa", phase, phase + "_b"]
    if phase in level_shifters.LATCH_LINES:
        PHASE_TRUNKS += ["vssa", level_shifters.LATCH_LINES[phase]]
PHASE_TRUNKS += ["vssa"]

ROW_GAP = 3.0
BOTTOM = 10.0
STRAPS = {"vssa": 3.0, "vdda": 6.5}


class Wiring:
    """Straight wires as drawn, kept to count the crossings between the ramp's side and the summing side."""

    def __init__(self):
        self.horizontal, self.vertical = [], []

    def track(self, name, net, x0, x1, y, half):
        box(name, x0, y - half, x1, y + half)
        self.horizontal.append((net, min(x0, x1), max(x0, x1), y))

    def trunk(self, net, x, y0, y1, half):
        box("metal3", x - half, y0, x + half, y1)
        self.vertical.append((net, x, min(y0, y1), max(y0, y1)))

    def crossings(self):
        found = []
        for net, x0, x1, y in self.horizontal:
            for other, x, y0, y1 in self.vertical:
                if x0 < x < x1 and y0 < y < y1:
                    pair = {net, other}
                    if pair & AGGRESSORS and pair & SUMMING and not pair <= SUMMING:
                        found.append((net, other, round(x, 2), round(y, 2)))
        return found


def stack():
    return [
        *a1.rows(),
        switches.loop_row(),
        Row("source", slope_source.mirror_resistors() + slope_source.mirror_groups() + slope_source.source_groups()
            + bias.replica_groups(),
            below=["vssa", "d1", "vssa", "src", "vssa", "srcrep", "vdda", "mirror_src_in", "mirror_src_out"],
            above=["vc", "vssa", "vcmi", "vssa"]),
        *bias.rows(),
        Row("steering", slope_source.steering_groups(),
            below=["vssa", "d2", "d1", "vssa", "vg2", "vssa", "ramp", "vssa", "to_vg2", "to_ramp", "mirror",
                   "mirror_cas", "mirror_out", "mirror_to_vg2", "vdda"],
            above=["vcas", "vssa", "steer", "steer_b", "vssa", "steer_latch", "vssa", "dir", "dir_b",
                   "vssa", "cn"]),
        *switches.ramp_rows(),
        *a2.rows(),
    ]


def place_trunks(names, widths, x):
    placed = []
    for net, width in zip(names, widths):
        half = width / 2
        x += half
        placed.append((net, x, half))
        x += half + TRUNK_PITCH - 0.5
    return placed, x


PINS = []


def label(name, net, x0, y0, x1, y1):
    box(name + ".pin", x0, y0, x1, y1)
    top.shapes(layer[name + ".pin"]).insert(db.DText(net, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))
    PINS.append((net, name, (x0, y0, x1, y1)))


def build():
    wiring = Wiring()
    shifters = level_shifters.rows()
    rows = stack()
    for row in shifters + rows:
        row.build()

    # columns from the left edge: shifters, their output vias, their trunks, the rows, the channel,
    # the arrays
    shifter_right = max(row.width for row in shifters) + 3.0
    via_x = shifter_right + 1.0
    # the shifters' supplies are wide, the shields between pairs narrow
    phase_trunks, x = place_trunks(PHASE_TRUNKS, [3.0, 3.0] + [0.5] * (len(PHASE_TRUNKS) - 2), via_x + 1.5)
    rows_left = x + 2.0
    channel_left = rows_left + max(row.width for row in rows) + 2.0
    trunks, x = place_trunks(TRUNKS, [WIDE.get(net, 0.5) for net in TRUNKS], channel_left)
    caps_x = x + 5.0

    def draw_rows(which, right, y=BOTTOM):
        placed = []
        for row in which:
            y0 = y + row.depth
            placed.append((row, row.draw(right, y0)))
            y = row.top + ROW_GAP
        return placed, y

    row_tracks, rows_top = draw_rows(rows, channel_left - 2.0)

    # steer's shifter sits beside the steering row, the only row that its three lines reach, because
    # steer and steer_latch are its latch's nodes, which only the latch's pull-ups raise. the shifters
    # of the ramp's switches sit beside those rows for the same reason, because the ordered shifter's
    # dummy line has only a weak inverter and rst's lines from the foot of the column slowed the
    # ramp's start
    def named(row_name):
        return next(row for row in rows if row.name == row_name)

    lifts = [(["steer_shifter"], named("steering")),
             (["rst_shifter", "xfer_shifter", "samp_top_shifter", "slow_shifter"], named("switch_ramp_n"))]
    lifted = [row for names, _ in lifts for row in shifters if row.name in names]
    shifter_tracks, shifters_top = draw_rows([row for row in shifters if row not in lifted], shifter_right)
    for names, anchor in lifts:
        if anchor.bottom < shifters_top:
            raise SystemExit("lifted shifters %s would overlap the column" % ", ".join(names))
        group = [row for row in shifters if row.name in names]
        lifted_tracks, shifters_top = draw_rows(group, shifter_right, anchor.bottom)
        shifter_tracks += lifted_tracks
    if os.environ.get("RAMP_ANALOG_ROWS"):
        for row in shifters + rows:
            print("%-16s x %7.2f to %7.2f  y %7.2f to %7.2f" % (row.name, row.x_left, row.x_right, row.bottom,
                                                               row.top))

    # the arrays sit high enough that every bus of c3 passes above the summing side's highest track
    summing_top = max(y for _, tracks in row_tracks for net, y in tracks if net in SUMMING | {"a1out", "a1amp"})
    caps_y = max(BOTTOM, summing_top + 3.0 - cap_array.lowest_c3_bus(0.0))
    buses, caps_top = cap_array.draw_caps(caps_x, caps_y)

    reach = {}

    def join(x, y, net, low, high):
        via_stack(x, y, low, high)
        reach.setdefault((net, x), []).append(y)

    channel = {}
    for net, tx, half in trunks:
        channel.setdefault(net, []).append(tx)
    beside = {}
    for net, tx, half in phase_trunks:
        beside.setdefault(net, []).append(tx)

    # level shifters: inputs out to the left edge, outputs over metal4 to their trunks, and each
    # inner net's tracks above and below the devices joined on metal3 at the row's left end
    for row, tracks in shifter_tracks:
        inner = {}
        for net, ty in tracks:
            if net not in INPUT_LINES and net not in PHASE_LINES and net not in ("vdda", "vssa"):
                inner.setdefault(net, []).append(ty)
        for index, (net, ys) in enumerate(sorted(inner.items())):
            jumper = row.x_left - 0.6 - 0.8 * index
            for ty in ys:
                wiring.track("metal2", net, jumper - 0.3, row.x_right, ty, TRACK_WIDTH / 2)
                via_stack(jumper, ty, 2, 3)
            box("metal3", jumper - 0.2, min(ys) - 0.2, jumper + 0.2, max(ys) + 0.2)
        for net, ty in tracks:
            if net in inner:
                continue
            if net in INPUT_LINES:
                wiring.track("metal2", net, 0.0, row.x_right, ty, TRACK_WIDTH / 2)
                label("metal2", net, 0.0, ty - TRACK_WIDTH / 2, 1.0, ty + TRACK_WIDTH / 2)
            elif net in PHASE_LINES:
                wiring.track("metal2", net, row.x_left, via_x + 0.3, ty, TRACK_WIDTH / 2)
                via_stack(via_x, ty, 2, 4)
                tx = beside[net][0]
                wiring.track("metal4", net, via_x, tx + 0.3, ty, TRACK_WIDTH / 2)
                join(tx, ty, net, 3, 4)
            elif net in ("vdda", "vssa"):
                tx = beside[net][0]
                wiring.track("metal2", net, row.x_left, tx + 0.3, ty, TRACK_WIDTH / 2)
                join(tx, ty, net, 2, 3)

    # rows: phases to the trunks on their left, every other net to the channel on their right, but
    # a net on one track alone stays within its row
    uses = {}
    for row, tracks in row_tracks:
        for net, ty in tracks:
            uses[net] = uses.get(net, 0) + 1
    for net, _, _, _ in buses:
        uses[net] = uses.get(net, 0) + 1
    for row, tracks in row_tracks:
        for net, ty in tracks:
            joins = [x for x in TRACK_JOINS.get(round(ty, 4), []) if row.x_left <= x <= row.x_right]
            start = min(joins) - 0.3 if net in SHORT and joins else row.x_left
            if net in PHASE_LINES:
                xs = beside[net]
                # a phase line stops at its last device, because the latch lines have only the latch's
                # pull-ups and the ordered shifters' dummy lines a weak inverter to drive them
                end = max(joins) + 0.3 if joins else row.x_right
                wiring.track("metal2", net, min(xs) - 0.3, end, ty, TRACK_WIDTH / 2)
            elif uses[net] == 1 and net not in channel and net not in PORTS:
                if not joins:
                    raise SystemExit("track %s in row %s joins nothing" % (net, row.name))
                wiring.track("metal2", net, min(joins) - 0.3, max(joins) + 0.3, ty, TRACK_WIDTH / 2)
                continue
            else:
                xs = channel.get(net)
                if not xs:
                    raise SystemExit("no trunk for %s in row %s" % (net, row.name))
                wiring.track("metal2", net, start, max(xs) + 0.3, ty, TRACK_WIDTH / 2)
            for tx in xs:
                join(tx, ty, net, 2, 3)

    # array buses on metal4 from the other side; one of the ramp's runs on to the right edge
    right_edge = caps_x + (cap_array.CAP_COLUMNS + 2) * cap_array.PITCH_X + 2.0
    ramp_buses = sorted(y for net, y, _, c3 in buses if net == "ramp" and c3)
    ramp_pin_y = ramp_buses[len(ramp_buses) // 2]
    for net, by, right, c3 in buses:
        xs = channel.get(net)
        if not xs:
            raise SystemExit("no trunk for %s in the arrays" % net)
        end = right_edge if (net == "ramp" and by == ramp_pin_y) else right + 0.3
        wiring.track("metal4", net, min(xs) - 0.3, end, by, 0.25)
        for tx in xs:
            join(tx, by, net, 3, 4)
    label("metal4", "ramp", right_edge - 1.0, ramp_pin_y - 0.25, right_edge, ramp_pin_y + 0.25)

    # supplies of the shifters' column joined to the channel's under the rows
    for net, y in STRAPS.items():
        x0, x1 = beside[net][0], channel[net][0]
        wiring.track("metal4", net, x0 - 1.5, x1 + 1.5, y, 1.0)
        for tx in (x0, x1):
            join(tx, y, net, 3, 4)
    for net, tx, half in phase_trunks[2:]:
        if net == "vssa":
            join(tx, STRAPS["vssa"], net, 3, 4)

    height = max(shifters_top, rows_top, caps_top) + 2.0
    for index, (net, tx, half) in enumerate(phase_trunks):
        ys = reach.get((net, tx), [])
        if index > 1 and net == "vssa":
            # a shield between pairs runs as far as its neighbours
            neighbours = [reach[(other, ox)] for other, ox, _ in phase_trunks[index - 1:index + 2]
                          if other != "vssa"]
            ys = ys + [max(max(values) for values in neighbours)]
        if len(ys) < 2 and net != "vssa":
            raise SystemExit("phase trunk %s reaches one point" % net)
        wiring.trunk(net, tx, min(ys) - 0.3, max(ys) + 0.3, half)

    labelled = set()
    for net, tx, half in trunks:
        ys = reach.get((net, tx), [])
        if not ys:
            raise SystemExit("trunk %s at %.2f reaches nothing" % (net, tx))
        low, high = min(ys) - 0.3, max(ys) + 0.3
        if net in BOTTOM_PINS and net not in labelled:
            low = 0.0
        if net in TOP_PINS and net not in labelled:
            high = height
        wiring.trunk(net, tx, low, high, half)
        if net in BOTTOM_PINS and net not in labelled:
            label("metal3", net, tx - half, 0.0, tx + half, 1.0)
            labelled.add(net)
        elif net in TOP_PINS and net not in labelled:
            label("metal3", net, tx - half, height - 1.0, tx + half, height)
            labelled.add(net)
    missing = set(BOTTOM_PINS + TOP_PINS) - labelled
    if missing:
        raise SystemExit("pins without a trunk: %s" % sorted(missing))

    crossings = wiring.crossings()
    for crossing in crossings:
        print("crossing of %s and %s at (%.2f, %.2f)" % crossing)
    if crossings:
        raise SystemExit("%d crossings between the ramp's side and the summing side" % len(crossings))
    return right_edge, height


def write_lef(path, width, height):
    layers = {"metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4"}
    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             "MACRO ramp_analog", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN ramp_analog 0 0 ;",
             "  SIZE %.3f BY %.3f ;" % (width, height)]
    for net in PORTS:
        rects = [(layers[name], rect) for pin, name, rect in PINS if pin == net]
        if not rects:
            raise SystemExit("no pin shape for %s" % net)
        use = "POWER" if net == "vdda" else "GROUND" if net == "vssa" else "SIGNAL"
        direction = "OUTPUT" if net == "ramp" else "INPUT" if net in INPUTS else "INOUT"
        lines += ["  PIN %s" % net, "    DIRECTION %s ;" % direction, "    USE %s ;" % use]
        if net in MUST_JOIN:
            lines += ["    MUSTJOIN %s ;" % MUST_JOIN[net]]
        lines += ["    PORT"]
        for name, rect in rects:
            lines += ["      LAYER %s ;" % name, "        RECT %.3f %.3f %.3f %.3f ;" % rect]
        lines += ["    END", "  END %s" % net]
    lines += ["  OBS"]
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        lines += ["    LAYER %s ;" % name, "      RECT 0.000 0.000 %.3f %.3f ;" % (width, height)]
    lines += ["  END", "END ramp_analog", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def picture(path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(OUT_GDS, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 900)


def main():
    width, height = build()
    os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
    layout.write(OUT_GDS)
    write_lef(OUT_LEF, width, height)
    bbox = top.dbbox()
    print("ramp_analog %.1f x %.1f um, drawn from (%.2f, %.2f)" % (bbox.width(), bbox.height(), bbox.left,
                                                                    bbox.bottom))
    if os.environ.get("RAMP_ANALOG_PNG", "1") == "1":
        picture(OUT_PNG)


if __name__ == "__main__":
    main()
