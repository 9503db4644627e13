from devices import Resistor, Tie, Upright, half, n, p

SIZES = {
    "ms": (6, 2.5, 6),
    "cascode": (40, 1, 5),
    "steer": (0.8, 0.4, 0.8),
    "direction": (4, 0.4, 4),
    "mirror": (4, 20, 2),
    "mirror_cascode": (4, 1, 4),
    "mirror_switch": (1, 0.45, 1),
    "mirror_steer": (0.6, 0.45, 0.6),
}
# rppd width, leg length and bends; the model adds about 0.7 um a bend, so leff is 192 um
DEGENERATION = (0.5, 47.45, 3)
MIRROR_DEGENERATION = (0.5, 47.45, 3)


def source_groups():
    return [
        ("src", [p(SIZES["ms"], "vc", "d1", "src")]),
        ("vdda", [Resistor("vdda", "src", *DEGENERATION)]),
    ]


def mirror_resistors():
    # the mirror's degeneration, alike and side by side, in the slope source's row
    return [("vssa", [Resistor("mirror_src_in", "vssa", *MIRROR_DEGENERATION),
                      Resistor("mirror_src_out", "vssa", *MIRROR_DEGENERATION)])]


def mirror_groups():
    # the pair in halves A-B-B-A between dummies, upright beside its resistors, because a row of its
    # 20 um gates lying down would be wider than the macro. a substrate tie stands at each end, because
    # the row's tap lies too far below the uprights' tops and the resistors lift its gate tracks
    size = half(SIZES["mirror"])

    def upright(gate, drain, source):
        return Upright("n", size, gate, drain, source)

    first, second = ("mirror", "mirror", "mirror_src_in"), ("mirror", "mirror_out", "mirror_src_out")
    return [("vssa", [Tie("vssa"), upright("vssa", "vssa", "vssa"), upright(*first), upright(*second),
                      upright(*second), upright(*first), upright("vssa", "vssa", "vssa"), Tie("vssa")])]


def steering_groups():
    # the mirror's steering pair, its switch to vg2 and its cascode first, nearest steer's shifter,
    # because only its latch drives the pair's gates. then the slope cascode, and each falling-ramp
    # switch beside the steering device whose drain it takes, with the mirror's feed from d2 after them
    return [
        ("vssa", [
            n(SIZES["mirror_steer"], "steer", "ramp", "mirror_cas"),
            n(SIZES["mirror_steer"], "steer_latch", "mirror_to_vg2", "mirror_cas"),
            n(SIZES["mirror_switch"], "dir", "vg2", "mirror_to_vg2"),
            n(SIZES["mirror_cascode"], "cn", "mirror_cas", "mirror_out"),
        ]),
        ("d1", [p(SIZES["cascode"], "vcas", "d2", "d1")]),
        ("vdda", [
            p(SIZES["direction"], "dir", "vg2", "to_vg2"),
            p(SIZES["steer"], "steer", "to_vg2", "d2"),
            p(SIZES["steer"], "steer_b", "to_ramp", "d2"),
            p(SIZES["direction"], "dir", "ramp", "to_ramp"),
            p(SIZES["direction"], "dir_b", "mirror", "d2"),
        ]),
    ]
