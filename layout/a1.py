from devices import Capacitor, Resistor, Row, abba, dummy, half, n, p

SIZES = {
    "ref": (5, 2, 5),
    "tail": (40, 2, 5),
    "sink": (120, 2, 5),
    "in": (156, 2, 13),
    "load": (50, 2, 6.25),
    "drive": (300, 1, 6.25),
}
NULLING = (0.5, 6, 0)
COMPENSATION = 44.7


def rows():
    size = SIZES
    # the mirror's outputs in halves either side of the reference, in 5 um units, dummies at the ends
    mirror = [
        dummy("n", size["ref"]),
        n(half(size["sink"]), "a1_ib", "a1amp", "vssa"),
        n(half(size["tail"]), "a1_ib", "a1_tail", "vssa"),
        n(size["ref"], "a1_ib", "a1_ib", "vssa"),
        n(half(size["tail"]), "a1_ib", "a1_tail", "vssa"),
        n(half(size["sink"]), "a1_ib", "a1amp", "vssa"),
        dummy("n", size["ref"]),
    ]
    inputs = [dummy("n", size["in"]),
              *abba("n", size["in"], ("a1n", "a1_d1", "a1_tail"), ("vcmi", "a1_o1", "a1_tail")),
              dummy("n", size["in"])]
    loads = [dummy("p", size["load"]),
             *abba("p", size["load"], ("a1_d1", "a1_d1", "vdda"), ("a1_d1", "a1_o1", "vdda")),
             dummy("p", size["load"])]
    return [
        Row("a1_compensation", [("vssa", [Resistor("a1_o1", "a1_z", *NULLING),
                                          Capacitor("a1_z", "a1amp", COMPENSATION)])],
            below=["vssa", "a1_o1", "vssa", "a1_z", "vssa", "a1amp"]),
        Row("a1_mirror", [("vssa", mirror)], below=["vssa", "a1_tail", "vssa", "a1amp", "vssa"],
            above=["a1_ib", "vssa"]),
        Row("a1_input", [("vssa", inputs)], below=["a1_tail", "vssa", "a1_d1", "vssa", "a1_o1", "vssa"],
            above=["a1n", "vssa", "vcmi", "vssa"]),
        Row("a1_load", [("vdda", loads), ("vdda", [p(size["drive"], "a1_o1", "a1amp", "vdda")])],
            below=["vdda", "vssa", "a1_d1", "vssa", "a1_o1", "vssa", "a1amp"],
            above=["a1_d1", "vssa", "a1_o1", "vssa"]),
    ]
