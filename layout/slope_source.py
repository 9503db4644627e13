from devices import Resistor, p

SIZES = {
    "ms": (6, 2.5, 6),
    "cascode": (40, 1, 5),
    "steer": (0.8, 0.4, 0.8),
}
# rppd width, leg length and bends; the model adds about 0.7 um a bend, so leff is 192 um
DEGENERATION = (0.5, 47.45, 3)


def source_groups():
    return [
        ("src", [p(SIZES["ms"], "vc", "d1", "src")]),
        ("vdda", [Resistor("vdda", "src", *DEGENERATION)]),
    ]


def steering_groups():
    return [
        ("d1", [p(SIZES["cascode"], "vcas", "d2", "d1")]),
        ("vdda", [p(SIZES["steer"], "steer", "vg2", "d2"), p(SIZES["steer"], "steer_b", "ramp", "d2")]),
    ]
