from devices import Row, abba, n, p

# total width, length and drawn finger width, in um
SIZES = {
    "nref": (5, 2, 5),
    "ntail": (100, 2, 10),
    "nleg": (5, 2, 5),
    "pd": (22, 1, 11),
    "pleg": (22, 1, 11),
    "px": (8, 1.4, 8),
    "py": (50, 1, 10),
    "ny": (8.6, 2, 8.6),
    "nx": (1.3, 2, 1.3),
    "in": (240, 1, 10),
    "top": (480, 1, 10),
    "cp": (600, 1, 10),
    "cn": (120, 2, 10),
    "bot": (120, 2, 10),
}


def rows():
    size = SIZES
    # the fold nodes f1 and f2 sit on tracks alike, each between vssa lines, so that they see the
    # same couplings
    return [
        Row("a2_nbias", [("vssa", [
            n(size["ntail"], "a2_ib", "tail", "vssa"),
            n(size["nref"], "a2_ib", "a2_ib", "vssa"),
            n(size["nleg"], "a2_ib", "bp", "vssa"),
            n(size["nleg"], "a2_ib", "cp", "vssa"),
            n(size["ny"], "cn", "cn", "cnx"),
            n(size["nx"], "cn", "cnx", "vssa"),
        ])]),
        Row("a2_bot", [("vssa", abba("n", size["bot"], ("m1", "b1", "vssa"), ("m1", "b2", "vssa")))],
            below=["b1", "vssa", "b2", "vssa"]),
        Row("a2_cn", [("vssa", abba("n", size["cn"], ("cn", "m1", "b1"), ("cn", "ramp", "b2")))],
            below=["b1", "vssa", "b2", "vssa", "m1", "vssa", "ramp"]),
        Row("a2_in", [("vssa", abba("n", size["in"], ("vrefh", "f1", "tail"), ("a2g", "f2", "tail")))],
            below=["tail", "vssa", "f1", "vssa", "f2", "vssa"], above=["vssa", "vrefh", "vssa", "a2g", "vssa"]),
        Row("a2_pbias", [("vdda", [
            p(size["pd"], "bp", "bp", "vdda"),
            p(size["pleg"], "bp", "cn", "vdda"),
            p(size["px"], "cp", "cpx", "vdda"),
            p(size["py"], "cp", "cp", "cpx"),
        ])]),
        Row("a2_top", [("vdda", abba("p", size["top"], ("bp", "f1", "vdda"), ("bp", "f2", "vdda")))],
            below=["vdda", "vssa", "f1", "vssa", "f2", "vssa"]),
        Row("a2_cp", [("vdda", abba("p", size["cp"], ("cp", "m1", "f1"), ("cp", "ramp", "f2")))],
            below=["vssa", "f1", "vssa", "f2", "vssa", "m1", "vssa", "ramp", "vdda"]),
    ]
