from devices import Row, n, p

SIZES = {
    "pull": (12, 0.45, 3),
    "load": (1.2, 1, 1.2),
    "inverter_n": (0.5, 2, 0.5),
    "inverter_p": (4, 0.4, 4),
    "buffered_pull": (4, 0.45, 4),
    "hold": (0.3, 2, 0.3),
    "out_n": (1, 0.45, 1),
    "out_p": (2, 0.4, 2),
}
# the sequencer's order of the phases, and the shifter of each
PHASES = [("rst", "ordered"), ("steer", "steering"), ("samp_top", "latch"), ("samp_bot", "ordered"),
          ("xfer", "buffered"), ("az", "ordered"), ("drive", "ordered"), ("preset", "ordered"),
          ("slow", "latch"), ("dir", "latch")]
# latch nodes that leave their shifter
LATCH_LINES = {"steer": "steer_latch"}


def shifter(phase, kind):
    size = SIZES
    line, line_b, out, out_b = phase + "_l", phase + "_lb", phase, phase + "_b"
    if kind in ("ordered", "steering"):
        # the steering shifter is the ordered one with its inputs crossed, so that its main line is
        # steer itself
        latch = LATCH_LINES.get(phase, phase + "_latch")
        pulls, main, dummy = ((line, line_b), out_b, out) if kind == "ordered" else ((line_b, line), out, out_b)
        nmos = [n(size["pull"], pulls[0], main, "vssa"), n(size["pull"], pulls[1], latch, "vssa"),
                n(size["inverter_n"], main, dummy, "vssa")]
        pmos = [p(size["load"], latch, main, "vdda"), p(size["load"], main, latch, "vdda"),
                p(size["inverter_p"], main, dummy, "vdda")]
    elif kind == "latch":
        nmos = [n(size["pull"], line, out_b, "vssa"), n(size["pull"], line_b, out, "vssa")]
        pmos = [p(size["load"], out, out_b, "vdda"), p(size["load"], out_b, out, "vdda")]
    else:
        node_a, node_b = phase + "_node_a", phase + "_node_b"
        nmos = [n(size["buffered_pull"], line, node_a, "vssa"), n(size["buffered_pull"], line_b, node_b, "vssa"),
                n(size["out_n"], node_a, out, "vssa"), n(size["out_n"], node_b, out_b, "vssa")]
        pmos = [p(size["hold"], node_b, node_a, "vdda"), p(size["hold"], node_a, node_b, "vdda"),
                p(size["out_p"], node_a, out, "vdda"), p(size["out_p"], node_b, out_b, "vdda")]
    return Row(phase + "_shifter", [("vssa", nmos), ("vdda", pmos)], below=["vssa", out, out_b, "vssa"],
               above=["vssa", line, line_b, "vssa"])


def rows():
    return [shifter(phase, kind) for phase, kind in PHASES]
