"""Lists the runs of `make crossings`, and writes doc/crossings.rst from their printed figures.

    python3 doc/crossings.py --list
    python3 doc/crossings.py build/crossings doc/crossings.rst
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
RUN_FOLDER = "build/crossings"

# block, bench, corner groups, figures shown with their heading
BLOCKS = [
    ("Whole generator, fast range", "crossing_fast", ("crossings", "references"), [
        ("powerup_periods", "Power-up, periods"),
        ("step_periods", "Step, periods"),
        ("endpoint_mv", "End point, mV"),
        ("loop_gain", "g"),
        ("inl_lsb", "INL, LSB"),
        ("start_mv", "Start, mV"),
        ("idd_ma", "IDDA, mA"),
    ]),
    ("A2", "a2_loop", ("crossings", "references"), [
        ("pm_deg", "Phase margin, deg"),
        ("ugf_hz", "Crossover, MHz"),
    ]),
    ("A1", "a1_loop", ("crossings", "references"), [
        ("pm_deg", "Phase margin, deg"),
        ("ugf_hz", "Crossover, MHz"),
    ]),
    ("Slope source", "slope_source", ("crossings", "references"), [
        ("c3_ff", "C3, fF"),
        ("islope_ua", "Current, uA"),
        ("vc_nominal", "VC, V"),
        ("k_span", "K"),
    ]),
    ("Bias", "bias", ("crossings",), [
        ("vcmi_v", "VCMI, V"),
        ("vcas_v", "Cascode gate, V"),
        ("vcmi_ohm", "VCMI at 1 MHz, Ohm"),
    ]),
    ("Buffered level shifter", "level_shifter", ("crossings",), [
        ("rise_delay_ns", "Delay out rise, ns"),
        ("fall_delay_ns", "Delay out fall, ns"),
        ("rise_delay_b_ns", "Delay outb rise, ns"),
        ("fall_delay_b_ns", "Delay outb fall, ns"),
        ("rise_edge_ns", "Edge rise, ns"),
        ("fall_edge_ns", "Edge fall, ns"),
        ("order_ns", "Dummies after main, ns"),
        ("out_high", "High, V"),
        ("out_low", "Low, V"),
        ("idle_in_high_na", "Idle in high, nA"),
        ("idle_in_low_na", "Idle in low, nA"),
    ]),
    ("Latch level shifter", "level_shifter", ("crossings",), [
        ("latch_rise_delay_ns", "Delay out rise, ns"),
        ("latch_fall_delay_ns", "Delay out fall, ns"),
        ("latch_rise_edge_ns", "Edge rise, ns"),
        ("latch_fall_edge_ns", "Edge fall, ns"),
        ("latch_out_high", "High, V"),
        ("latch_out_low", "Low, V"),
        ("latch_idle_in_high_na", "Idle in high, nA"),
        ("latch_idle_in_low_na", "Idle in low, nA"),
    ]),
    ("Ordered level shifter", "level_shifter", ("crossings",), [
        ("ordered_rise_delay_ns", "Delay out rise, ns"),
        ("ordered_fall_delay_ns", "Delay out fall, ns"),
        ("ordered_rise_delay_b_ns", "Delay outb rise, ns"),
        ("ordered_fall_delay_b_ns", "Delay outb fall, ns"),
        ("ordered_order_ns", "Dummies after main, ns"),
        ("ordered_out_high", "High, V"),
        ("ordered_out_low", "Low, V"),
        ("ordered_idle_in_high_na", "Idle in high, nA"),
        ("ordered_idle_in_low_na", "Idle in low, nA"),
    ]),
]

# figures printed in another unit than the table's
SCALE = {"ugf_hz": 1e-6}
COUNTS = {"powerup_periods", "step_periods"}


def load(path):
    """A configuration with every file that it includes."""
    with open(ROOT / path, "rb") as handle:
        own = tomllib.load(handle)
    chain = [own]
    while "include" in chain[-1]:
        with open(ROOT / chain[-1]["include"], "rb") as handle:
            chain.append(tomllib.load(handle))
    return own, chain


def corner_groups(own, chain):
    """The configuration's own corners: crossings of process, supply and temperature, and corners that
    copy an included one with other references."""
    included = {pvt(corner) for config in chain[1:] for corner in config.get("corner", [])}
    corners = own.get("corner", [])
    return {
        "crossings": [corner for corner in corners if pvt(corner) not in included],
        "references": [corner for corner in corners if pvt(corner) in included],
    }


def pvt(corner):
    return tuple(corner.get(key) for key in ("process", "vdd", "temp", "res", "cap", "hbt"))


def runs(own, chain):
    """Each bench and corner once; the three level shifters share one deck."""
    groups = corner_groups(own, chain)
    return list(dict.fromkeys((bench, corner["name"]) for _, bench, wanted, _ in BLOCKS
                              for group in wanted for corner in groups[group]))


def rows_by_figure(chain):
    rows = {}
    for config in chain:
        for row in config.get("spec", []):
            if not row.get("stretch"):
                rows[row["figure"]] = row
    return rows


class Run:
    """What one `signoff sim` printed."""

    def __init__(self, folder, bench, corner):
        self.figures, self.rows, self.fault, self.netlist = {}, {}, "", ""
        log = folder / bench / f"{corner}.log"
        if not log.exists():
            self.fault = "no run"
            return
        text = log.read_text(errors="replace")
        status = re.search(r"^exit status (\d+)$", text, re.M)
        summary = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", text, re.M)
        for line in text.splitlines():
            found = re.match(r"row (\S+), ([^:]+): (.*)$", line)
            if found:
                self.rows[found.group(1)] = found.group(2)
            found = re.match(r"Not a sign-off\. (Schematic|Extracted|Configured)", line)
            if found:
                self.netlist = {"Schematic": "schematic", "Extracted": "extracted"}.get(found.group(1), "configured")
        if summary:
            for name, value in re.findall(r"(\w+)=([^,\s]+)", summary.group(1)):
                self.figures[name] = value
            # signoff shortens a long summary, and the run's own log holds the rest
            if re.search(r" and \d+ more$", summary.group(1)):
                deck_log = folder / bench / corner / "spec" / bench / corner / "run.log"
                if not deck_log.exists():
                    self.fault = f"the summary is shortened and {deck_log} is missing"
                    return
                for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", deck_log.read_text(errors="replace"), re.M):
                    self.figures.setdefault(name, value)
        if not summary or not self.figures:
            last = text.strip().splitlines()[-3:] if text.strip() else ["empty log"]
            self.fault = (summary.group(1) if summary else " ".join(last))[:300]
        elif status is None:
            self.fault = "the run did not finish"

    def number(self, name):
        """The printed value, or the printed range of a bench that prints several, as text."""
        value = self.figures.get(name)
        if value is None:
            return "none"
        scale = SCALE.get(name, 1.0)
        parts = value.split("..")
        try:
            numbers = [float(part) * scale for part in parts]
        except ValueError:
            return value
        if name in COUNTS:
            return " to ".join(str(int(number)) if math.isfinite(number) else str(number) for number in numbers)
        return " to ".join(shown(number) for number in numbers)


def shown(number):
    if not math.isfinite(number):
        return str(number)
    if number == 0 or number == int(number) and abs(number) >= 1000:
        return str(int(number))
    if abs(number) < 1e-3:
        return f"{number:.2e}"
    digits = 3 - int(math.floor(math.log10(abs(number))))
    return f"{number:.{max(digits, 0)}f}"


def limit_text(row):
    if row is None:
        return ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def describe(corner):
    parts = [corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']:g} C"]
    passives = [f"{kind} {corner[kind]}" for kind in ("res", "cap", "hbt") if kind in corner]
    params = corner.get("params", {})
    return ", ".join(parts + passives + [f"VDDD {params.get('vddd', 1.2):.2f} V"])


def references(corner):
    params = corner["params"]
    return (f"{params['vrefh']:.2f}/{params['vrefl']:.2f} V, step to "
            f"{params['vrefh_after']:.2f}/{params['vrefl_after']:.2f} V")


def table(headings, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [headings] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def block_section(block, bench, figures, corners, folder, rows):
    title = f"{block} ({bench})"
    out = [title, "-" * len(title), ""]
    headings = ["Crossing"]
    for name, heading in figures:
        row = rows.get(f"{bench}.{name}")
        headings.append(f"{heading} ({limit_text(row)})" if row else heading)
    headings.append("Result")

    lines, misses, netlists = [], [], set()
    for corner in corners:
        run = Run(folder, bench, corner["name"])
        netlists.add(run.netlist or "none")
        if run.fault:
            lines.append([corner["name"]] + ["none"] * len(figures) + [f"failed: {run.fault}"])
            misses.append(corner["name"])
            continue
        missed = [name for name, _ in figures
                  if (row := rows.get(f"{bench}.{name}")) and not run.rows.get(row["name"], "").startswith("met")]
        judged = any(f"{bench}.{name}" in rows for name, _ in figures)
        result = "miss: " + ", ".join(missed) if missed else "pass" if judged else "simulated"
        lines.append([corner["name"]] + [run.number(name) for name, _ in figures] + [result])
        if missed:
            misses.append(corner["name"])

    netlist = " and ".join(sorted(netlists - {"none"})) or "none"
    count = (f"{len(misses)} of {len(corners)} runs miss or fail." if misses
             else f"All {len(corners)} runs pass." if any(f"{bench}.{name}" in rows for name, _ in figures)
             else f"All {len(corners)} runs simulate, and no figure has a limit.")
    out += [f"Netlist: {netlist}. {count}", ""]
    return out + table(headings, lines)


def write(folder, target):
    own, chain = load(CONFIG)
    groups = corner_groups(own, chain)
    rows = rows_by_figure(chain)

    out = [
        ".. generated by doc/crossings.py from the runs of ``make crossings``",
        "",
        "Crossing runs",
        "=============",
        "",
        "Each block's shortest bench is run once at the crossings that the specification's ranges allow, "
        "outside CI. The runs are schematic runs made by ``make crossings``, one ``signoff sim`` of "
        f"{CONFIG} for each bench and crossing. A limit is given where a row of the configuration holds "
        "the figure, and pass or miss is the status that ``signoff sim`` printed for that row. A run that "
        "did not simulate is listed as failed.",
        "",
        "The whole-generator run converges from power-up for 7 fast periods, then takes one reference step "
        "that moves the span by 120 mV and runs 6 more. Its end point is the worst of the last three periods "
        "before and after the step, and a power-up count of inf means that the run did not "
        "converge within those 7 periods. The slope source runs with vg2 at VREF_H and the bias's own cascode gate, "
        "at the current that fills the corner's fast C3 (two kit units) over the 1.5 us ramp at the corner's span, "
        "and K is (gm/I) times the span there. The VCMI impedance limit of 3 kOhm is the design's, from the design "
        "review. One deck drives the three level shifters (the buffered one of steer and xfer, the ordered one "
        "of the switches with dummies, and the latch of samp_top and slow), each into the switches of its "
        "heaviest phase and 20 fF of wire, with each complement late and early by the sequencer's worst "
        "skew. Their rows ask for outputs within 10 % of the rails at the lowest VDDA (above 2.7 V and below "
        "0.3 V), and for the dummy line of a switch with dummies to pass 1.9 V after its main line.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    out += table(["Name", "Corner", "References"],
                 [[corner["name"], describe(corner), references(corner)]
                  for corner in groups["crossings"] + groups["references"]])
    out += ["The references apply to the benches that take them (crossing_fast, a2_loop, a1_loop and "
            "slope_source). a2_loop holds its ramp 1.3 V below VREF_H in the configurations that load "
            "the end of the ramp, whatever the span, while a1_loop's held ramp is put at VREF_L.", ""]

    for block, bench, wanted, figures in BLOCKS:
        corners = [corner for group in wanted for corner in groups[group]]
        out += block_section(block, bench, figures, corners, folder, rows)

    Path(target).write_text("\n".join(out).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--list", action="store_true", help="print the run logs that make builds")
    parser.add_argument("folder", nargs="?", default=RUN_FOLDER)
    parser.add_argument("target", nargs="?", default="doc/crossings.rst")
    args = parser.parse_args()
    if args.list:
        own, chain = load(CONFIG)
        print(" ".join(f"{RUN_FOLDER}/{bench}/{corner}.log" for bench, corner in runs(own, chain)))
        return 0
    write(Path(args.folder), args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
