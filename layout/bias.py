from devices import Resistor, Row, dummy, n, p

# every nmos on ibias is a 10/20 um unit, so the mirror ratios hold
UNIT_N = (10, 20, 10)
UNIT_P = (8, 2, 8)
SIZES = {
    "cascode": (46, 2.5, 11.5),
    "replica": (442, 1, 8.5),
}
CASCODE_RESISTOR = (0.5, 16.7, 0)
REPLICA_RESISTOR = (5, 10.4, 0)


def unit_n(drain, count=1):
    return n(UNIT_N, "ibias", drain, "vssa", count)


def rows():
    # the replica's sixteen units around the other three over three rows, in common centroid
    # about the reference at the middle row's centre, dummies at the ends
    first = [dummy("n", UNIT_N), unit_n("vcmi", 3), unit_n("pgate"), unit_n("vcmi", 3), dummy("n", UNIT_N)]
    second = [dummy("n", UNIT_N), unit_n("vcmi", 2), unit_n("ibias"), unit_n("vcmi", 2), dummy("n", UNIT_N)]
    third = [dummy("n", UNIT_N), unit_n("vcmi", 3), unit_n("vcas"), unit_n("vcmi", 3), dummy("n", UNIT_N)]
    mirror = [dummy("p", UNIT_P), p(UNIT_P, "pgate", "a2_ib", "vdda"), p(UNIT_P, "pgate", "pgate", "vdda"),
              p(UNIT_P, "pgate", "a1_ib", "vdda"), p(UNIT_P, "pgate", "a2_ib", "vdda"), dummy("p", UNIT_P)]
    return [
        Row("bias_units_1", [("vssa", first)], below=["vssa", "vcmi", "vssa", "pgate"], above=["ibias", "vssa"]),
        Row("bias_units_2", [("vssa", second)], below=["vssa", "vcmi", "vssa", "ibias"], above=["ibias", "vssa"]),
        Row("bias_units_3", [("vssa", third)], below=["vssa", "vcmi", "vssa", "vcas"], above=["ibias", "vssa"]),
        Row("bias_mirror", [
            ("vdda", mirror),
            ("srccas", [p(SIZES["cascode"], "vcas", "vcas", "srccas")]),
            ("vdda", [Resistor("vdda", "srccas", *CASCODE_RESISTOR)]),
        ]),
    ]


def replica_groups():
    # vcmi's replica of the slope source, drawn in the source's own row
    return [
        ("srcrep", [p(SIZES["replica"], "vcmi", "vcmi", "srcrep")]),
        ("vdda", [Resistor("vdda", "srcrep", *REPLICA_RESISTOR)]),
    ]
