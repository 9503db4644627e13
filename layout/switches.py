from devices import Row, n, p

SIZES = {
    "main": (2, 0.4, 2),
    "dummy": (1, 0.4, 1),
    "wide": (12, 0.4, 6),
    "tgate_n": (2, 0.45, 2),
    "tgate_p": (4, 0.4, 4),
    "wide_n": (6, 0.45, 6),
    "reset_n": (2, 0.45, 2),
    "select_n": (2, 0.45, 2),
    "select_p": (4, 0.4, 4),
}


def switch_pmos(a, b, on, on_b):
    return [p(SIZES["dummy"], on, a, a), p(SIZES["main"], on_b, b, a), p(SIZES["dummy"], on, b, b)]


def loop_row():
    # the switches on vg1, cfb, vc and a1n, with nothing of the ramp's in the row; each phase pair
    # on adjacent tracks, vssa between pairs
    return Row("switch_loop", [("vdda", [
        *switch_pmos("cfb", "vcmi", "samp_bot", "samp_bot_b"),
        *switch_pmos("cfb", "vg1", "xfer", "xfer_b"),
        *switch_pmos("vg1", "vcmi", "az", "az_b"),
        *switch_pmos("vg1", "vc", "preset", "preset_b"),
        *switch_pmos("a1out", "vc", "drive", "drive_b"),
        *switch_pmos("a1out", "a1n", "az", "az_b"),
    ])], below=["vssa", "cfb", "vssa", "vg1", "vssa", "vcmi", "vssa", "vc", "vssa", "a1n", "vssa", "a1out", "vdda"],
        above=["vssa", "samp_bot", "samp_bot_b", "vssa", "xfer", "xfer_b", "vssa", "az", "az_b", "vssa", "preset",
               "preset_b", "vssa", "drive", "drive_b", "vssa"])


def ramp_rows():
    # each nmos sits under the pmos it pairs with, the rising ramp's static selection of cf's
    # bottom plate at the left end beside cf's phase switches
    return [
        Row("switch_ramp_n", [("vssa", [
            n(SIZES["select_n"], "dir_b", "vrefl", "cfa_sample"),
            n(SIZES["select_n"], "dir_b", "ramp", "cfa_transfer"),
            n(SIZES["tgate_n"], "samp_top", "cfa_sample", "cfa"),
            n(SIZES["tgate_n"], "xfer", "cfa_transfer", "cfa"),
            n(SIZES["tgate_n"], "slow_b", "ramp", "cs"),
            n(SIZES["wide_n"], "slow", "cs", "vg2"),
            n(SIZES["reset_n"], "rst", "ramp", "vg2"),
        ])], below=["vssa", "vg2", "vssa", "cs", "ramp", "vssa", "cfa", "vssa", "cfa_sample", "cfa_transfer", "vrefl"],
            above=["vssa", "dir_b", "vssa", "slow", "vssa", "slow_b", "vssa", "samp_top", "vssa", "samp_top_b", "vssa",
                   "xfer", "vssa", "xfer_b", "vssa", "rst", "vssa", "rst_b", "vssa"]),
        Row("switch_ramp_p", [("vdda", [
            p(SIZES["select_p"], "dir_b", "ramp", "cfa_sample"),
            p(SIZES["select_p"], "dir_b", "vrefh", "cfa_transfer"),
            p(SIZES["tgate_p"], "samp_top_b", "cfa_sample", "cfa"),
            p(SIZES["tgate_p"], "xfer_b", "cfa_transfer", "cfa"),
            p(SIZES["tgate_p"], "slow", "ramp", "cs"),
            p(SIZES["wide"], "slow_b", "cs", "vg2"),
            *switch_pmos("vg2", "ramp", "rst", "rst_b"),
        ])], below=["vssa", "vg2", "vssa", "cs", "ramp", "vssa", "cfa", "vssa", "cfa_sample", "cfa_transfer", "vrefl",
                    "vrefh", "vdda"],
            above=["vssa", "dir_b", "vssa", "samp_top", "vssa", "samp_top_b", "vssa", "xfer", "vssa", "xfer_b", "vssa",
                   "slow", "vssa", "slow_b", "vssa", "rst", "vssa", "rst_b", "vssa"]),
    ]
