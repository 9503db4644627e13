from devices import Row, abba, n, p

# total width, length and drawn finger width, in um
SIZES = {
    "nref": (5, 2, 5),
    "ntail": (100, 2, 10),
    "ntail_on": (40, 0.45, 10),
    "nleg": (5, 2, 5),
    "pd": (22, 1, 11),
    "pleg": (22, 1, 11),
    "px": (8, 1.4, 8),
    "py": (50, 1, 10),
    "ny": (8.6, 2, 8.6),
    "nx": (1.3, 2, 1.3),
    "in": (240, 1, 10),
    "inp": (240, 0.5, 7.5),
    "ptail": (432, 1, 9),
    "ptail_on": (100, 0.4, 10),
    "top": (264, 1, 11),
    "share": (244, 1, 7.625),
    "share_on": (200, 0.4, 10),
    "cp": (600, 1, 10),
    "cn": (120, 2, 10),
    "bot": (120, 2, 10),
}


def rows():
    size = SIZES
    # each top source and its share in one common centroid, the shares outermost
    tops = abba("p", size["top"], ("bp", "f1", "vdda"), ("bp", "f2", "vdda"))
    shares = abba("p", size["share"], ("bp", "f1", "share"), ("bp", "f2", "share"))
    top_row = [shares[0], tops[0], tops[1], shares[1], shares[2], tops[2], tops[3], shares[3]]

    # the fold nodes f1 and f2, and b1 and b2 below the pmos pair, sit on tracks alike, each between
    # vssa lines, so that they see the same couplings. the two input pairs share one row, both A-B-B-A
    return [
        Row("a2_nbias", [("vssa", [
            n(size["ntail"], "a2_ib", "tail", "vssa"),
            n(size["ntail_on"], "dir_b", "tail_pair", "tail"),
            n(size["nref"], "a2_ib", "a2_ib", "vssa"),
            n(size["nleg"], "a2_ib", "bp", "vssa"),
            n(size["nleg"], "a2_ib", "cp", "vssa"),
            n(size["ny"], "cn", "cn", "cnx"),
            n(size["nx"], "cn", "cnx", "vssa"),
        ])], below=["tail_pair", "vssa", "tail"]),
        Row("a2_bot", [("vssa", abba("n", size["bot"], ("m1", "b1", "vssa"), ("m1", "b2", "vssa")))],
            below=["b1", "vssa", "b2", "vssa"]),
        Row("a2_cn", [("vssa", abba("n", size["cn"], ("cn", "m1", "b1"), ("cn", "ramp", "b2")))],
            below=["b1", "vssa", "b2", "vssa", "m1", "vssa", "ramp"]),
        Row("a2_in", [
            ("vssa", abba("n", size["in"], ("vrefh", "f1", "tail_pair"), ("a2g", "f2", "tail_pair"))),
            ("vdda", abba("p", size["inp"], ("vrefl", "b1", "ptail_pair"), ("a2g", "b2", "ptail_pair"))),
        ], below=["tail_pair", "vssa", "f1", "vssa", "f2", "vssa", "b1", "vssa", "b2", "vssa", "ptail_pair", "vdda"],
            above=["vssa", "vrefh", "vssa", "a2g", "vssa", "vrefl", "vssa"]),
        Row("a2_pbias", [("vdda", [
            p(size["ptail"], "bp", "ptail", "vdda"),
            p(size["ptail_on"], "dir_b", "ptail_pair", "ptail"),
            p(size["pd"], "bp", "bp", "vdda"),
            p(size["pleg"], "bp", "cn", "vdda"),
            p(size["px"], "cp", "cpx", "vdda"),
            p(size["py"], "cp", "cp", "cpx"),
        ])], below=["ptail_pair", "ptail"], above=["bp", "vssa", "dir_b", "vssa"]),
        Row("a2_top", [("vdda", top_row), ("vdda", [p(size["share_on"], "dir", "share", "vdda")])],
            below=["share", "vdda", "vssa", "f1", "vssa", "f2", "vssa"], above=["bp", "vssa", "dir", "vssa"]),
        Row("a2_cp", [("vdda", abba("p", size["cp"], ("cp", "m1", "f1"), ("cp", "ramp", "f2")))],
            below=["vssa", "f1", "vssa", "f2", "vssa", "m1", "vssa", "ramp", "vdda"]),
    ]
