"""Block runs at one corner that give the real-number model its parameters.

Every deck includes the corner's header and the netlist of the cells under test, so the drawn core
is its extraction. The capacitors are read from the same netlist.
"""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BLOCKS = Path(__file__).resolve().parent / "blocks"
UNIT_SIZE = "18.2u"
CLOCK = 50e-9
FAST_STEER = 30
FAST_PERIOD = 40
SLOW_STEER = 720
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


SCALARS = ["c3_fast", "c3_slow", "cf", "c2", "ramp_to_summing", "a2_offset", "vc_preset",
           "vc_switch_step", "vc_az_step"]


class CharacterisationError(Exception):
    pass


@dataclass
class Capacitors:
    unit: float
    c3_fast: float
    c3_slow: float
    cf: float
    c2: float
    ramp_to_summing: float


@dataclass
class Parameters:
    corner: str
    vdd: float
    capacitors: Capacitors
    a2_offset: float
    vc_preset: float
    vc_switch_step: float
    vc_az_step: float
    slope_vc: np.ndarray = field(repr=False)
    slope_vrefh: np.ndarray = field(repr=False)
    slope_current: np.ndarray = field(repr=False)

    def current(self, vc, vrefh=2.3):
        """Slope current at vc, interpolated in vc at the nearest tabulated vref_h."""
        row = np.argmin(np.abs(self.slope_vrefh - vrefh))
        return np.interp(vc, self.slope_vc, self.slope_current[row])

    def operating_point(self, span, vrefh=2.3, steer_clocks=FAST_STEER, c3=None):
        """VC and slope current where the ramp spans span, and the tangent loop gain there,
        g = (Cf/C2) gm t_ramp / C3 with gm = -dI/dVC. vref_h must be a level of the table."""
        c3 = c3 or self.capacitors.c3_fast
        ramp_seconds = steer_clocks * CLOCK
        row = np.flatnonzero(np.isclose(self.slope_vrefh, vrefh, atol=1e-3))
        if row.size != 1:
            raise CharacterisationError(f"the slope table has no level at vref_h = {vrefh} V")
        current = self.slope_current[row[0]]
        wanted = span * c3 / ramp_seconds
        if not current.min() <= wanted <= current.max():
            raise CharacterisationError(f"a slope current of {wanted * 1e6:.3f} uA lies outside the table")
        order = np.argsort(current)
        vc = float(np.interp(wanted, current[order], self.slope_vc[order]))
        gm = -float(np.interp(vc, self.slope_vc, np.gradient(current, self.slope_vc)))
        return vc, wanted, self.capacitors.cf / self.capacitors.c2 * gm * ramp_seconds / c3

    def loop_gain(self, span, vrefh=2.3, steer_clocks=FAST_STEER, c3=None):
        return self.operating_point(span, vrefh, steer_clocks, c3)[2]

    def scalars(self):
        caps = self.capacitors
        return {"c3_fast": caps.c3_fast, "c3_slow": caps.c3_slow, "cf": caps.cf, "c2": caps.c2,
                "ramp_to_summing": caps.ramp_to_summing, "a2_offset": self.a2_offset,
                "vc_preset": self.vc_preset, "vc_switch_step": self.vc_switch_step,
                "vc_az_step": self.vc_az_step}

    def write(self, path):
        """The parameter file that model/ramp_model.sv reads: the scalars in this order, then the table."""
        lines = [f"{name} {number:.6e}" for name, number in self.scalars().items()]
        lines.append(f"slope_table {len(self.slope_vrefh)} {len(self.slope_vc)}")
        for row, vrefh in enumerate(self.slope_vrefh):
            lines += [f"{vrefh:.4f} {vc:.6f} {current:.6e}"
                      for vc, current in zip(self.slope_vc, self.slope_current[row])]
        Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path, corner="", vdd=0.0):
    """Parameters from a file that Parameters.write wrote."""
    lines = Path(path).read_text().splitlines()
    heading = next((index for index, line in enumerate(lines) if line.startswith("slope_table")), None)
    if heading is None:
        raise CharacterisationError(f"{path}: no slope_table line")
    scalars = {}
    try:
        for line in lines[:heading]:
            name, number = line.split()
            scalars[name] = float(number)
        _, levels, points = lines[heading].split()
        levels, points = int(levels), int(points)
        table = np.array([[float(word) for word in line.split()] for line in lines[heading + 1:]])
    except ValueError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if list(scalars) != SCALARS:
        raise CharacterisationError(f"{path}: parameters are {', '.join(scalars)}, expected {', '.join(SCALARS)}")
    if table.shape != (levels * points, 3):
        raise CharacterisationError(f"{path}: expected slope_table with {levels} x {points} lines of vref_h, vc, current")
    if not np.all(np.isfinite(table)) or not all(np.isfinite(number) for number in scalars.values()):
        raise CharacterisationError(f"{path}: holds values that are not numbers")
    table = table.reshape(levels, points, 3)
    slope_vc = table[0, :, 1]
    if np.any(table[:, :, 1] != slope_vc) or np.any(np.diff(slope_vc) <= 0):
        raise CharacterisationError(f"{path}: the vc points differ between levels or do not rise")
    caps = Capacitors(0.0, scalars["c3_fast"], scalars["c3_slow"], scalars["cf"], scalars["c2"],
                      scalars["ramp_to_summing"])
    return Parameters(corner=corner, vdd=vdd, capacitors=caps, a2_offset=scalars["a2_offset"],
                      vc_preset=scalars["vc_preset"], vc_switch_step=scalars["vc_switch_step"],
                      vc_az_step=scalars["vc_az_step"], slope_vc=slope_vc, slope_vrefh=table[:, 0, 0],
                      slope_current=table[:, :, 2])


def value(text):
    match = re.fullmatch(rf"({NUMBER})([afpnum]?)", text.strip().lower())
    if not match:
        raise CharacterisationError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def capacitors(netlist_text, unit):
    """C3, Cf, C2 and the ramp's coupling into the summing side, from the drawn core's netlist.

    MIM units count at the corner's unit value, and every parasitic capacitance between the same
    nets adds. a2g is vg2 and a1out is vc one level up. The slow units hang from cs, which the
    range switches tie to vg2 in the slow range and to the ramp in the fast range.
    """
    body = _subcircuit(netlist_text, "ramp_core")
    alias = {"a2g": "vg2", "a1out": "vc"}
    units, parasitic = {}, {}
    for line in body:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX" and "cap_cmim" in words:
            size = dict(word.split("=", 1) for word in words if "=" in word)
            if words[1] == words[2]:
                continue
            if (size.get("w"), size.get("l")) != (UNIT_SIZE, UNIT_SIZE):
                raise CharacterisationError(f"MIM device {words[0]} is not a {UNIT_SIZE} unit: {line}")
            key = frozenset(alias.get(word, word) for word in words[1:3])
            units[key] = units.get(key, 0) + 1
        elif len(words) >= 4 and words[0][0] in "cC":
            key = frozenset(alias.get(word, word) for word in words[1:3])
            parasitic[key] = parasitic.get(key, 0.0) + value(words[3])

    def between(one, other, join=()):
        total = 0.0
        for key in set(units) | set(parasitic):
            nets = {join[1] if net == join[0] else net for net in key} if join else set(key)
            if nets == {one, other}:
                total += units.get(key, 0) * unit + parasitic.get(key, 0.0)
        return total

    counted = {frozenset(("vg2", "ramp")): 2, frozenset(("cs", "ramp")): 46,
               frozenset(("cfa", "cfb")): 4, frozenset(("vg1", "vc")): 28}
    for key, count in counted.items():
        if units.get(key) != count:
            raise CharacterisationError(f"expected {count} MIM units between {' and '.join(sorted(key))}, "
                                        f"found {units.get(key, 0)}")
    return Capacitors(
        unit=unit,
        c3_fast=between("vg2", "ramp", ("cs", "ramp")),
        c3_slow=between("vg2", "ramp", ("cs", "vg2")),
        cf=between("cfa", "cfb"),
        c2=between("vg1", "vc"),
        ramp_to_summing=between("ramp", "vg1") + between("ramp", "a1n"),
    )


def _subcircuit(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise CharacterisationError(f"the netlist has no subcircuit {name}")


def run_deck(name, folder, substitutions):
    """Writes a block deck into folder with its placeholders filled, runs ngspice, returns the log."""
    text = (BLOCKS / f"{name}.sp").read_text()
    for key, replacement in substitutions.items():
        text = text.replace(f"@{key}@", str(replacement))
    if left := re.findall(r"@[A-Z_]+@", text):
        raise CharacterisationError(f"{name}.sp: placeholders left unfilled: {', '.join(sorted(set(left)))}")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return run_ngspice(deck)


def run_ngspice(deck):
    """Runs ngspice on a deck in its own folder and returns the log, kept beside the deck."""
    deck = Path(deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", log):
        raise CharacterisationError(f"ngspice failed on {deck}, see {deck.with_suffix('.log').name}")
    return log


def printed(log, name, deck):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})", log)
    if not found:
        raise CharacterisationError(f"{deck}: {name} was not printed")
    return float(found[-1])


def phase_sources(periods, az_period, start, vdd):
    """PWL sources of the hold and reset phases for periods fast periods, as the sequencer times them.

    The first half microsecond is the power-up state (preset and auto-zero on). Period k starts at
    start + k * 2 us with the reset switch opening; az_period (counted from 0) auto-zeroes.
    """
    clock = CLOCK
    edges = {name: [] for name in ("samp_top", "samp_bot", "xfer", "az", "drive", "preset")}
    levels = {"samp_top": 1, "samp_bot": 1, "xfer": 0, "az": 1, "drive": 0, "preset": 1}
    edges["preset"].append((0.3e-6, 0))
    edges["az"].append((0.45e-6, 0))
    edges["drive"].append((0.5e-6, 1))
    for period in range(periods):
        begin = start + period * FAST_PERIOD * clock
        steer = begin + FAST_STEER * clock
        edges["samp_bot"] += [(steer + 0.5 * clock, 0), (steer + 3.5 * clock, 1)]
        edges["samp_top"] += [(steer + 1.0 * clock, 0), (steer + 3.5 * clock, 1)]
        edges["xfer"] += [(steer + 1.5 * clock, 1), (steer + 3.0 * clock, 0)]
        if period == az_period:
            edges["drive"] += [(steer + 4.0 * clock, 0), (begin + (FAST_PERIOD - 2) * clock, 1)]
            edges["az"] += [(steer + 4.5 * clock, 1), (begin + (FAST_PERIOD - 3.5) * clock, 0)]
    lines = []
    for name, changes in edges.items():
        for suffix, invert in (("", False), ("_b", True)):
            level = levels[name] ^ invert
            points = [f"0 {vdd * level:g}"]
            for time, new in changes:
                new ^= invert
                points += [f"{time * 1e9:.3f}n {vdd * level:g}", f"{time * 1e9 + 1:.3f}n {vdd * new:g}"]
                level = new
            lines.append(f"v{name}{suffix} {name}{suffix} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def characterise(folder, header, netlist, vdd, corner="tt"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    common = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(),
              "CORE": BLOCKS.parents[1] / "circuit" / "core.spice"}

    log = run_deck("unit_capacitor", folder, common)
    caps = capacitors(Path(netlist).read_text(), printed(log, "unit_farads", "unit_capacitor"))

    # a1's whole output range, so that a loop far from its design point stays inside the table
    low, high = 0.8, round(vdd - 0.3, 3)
    log = run_deck("slope_current", folder, common | {"VC_LOW": low, "VC_HIGH": high})
    vcmi = printed(log, "v(vcmi)", "slope_current")
    table = np.loadtxt(folder / "slope_current.txt", ndmin=2)
    if table.shape[1] < 4:
        raise CharacterisationError("slope_current.txt has too few columns")
    vc, current, vrefh = table[:, 0], table[:, 1], table[:, 3]
    levels = np.unique(np.round(vrefh, 4))
    rows = [current[np.isclose(vrefh, level)] for level in levels]
    if len(levels) != 4 or len({len(row) for row in rows}) != 1:
        raise CharacterisationError(f"slope current table is not 4 vref_h levels of equal length: {levels}")
    slope_vc = vc[np.isclose(vrefh, levels[0])]
    slope_current = np.array(rows)
    if not np.all(np.diff(slope_current, axis=1) <= 1e-12):
        raise CharacterisationError("slope current does not fall monotonically as vc rises")

    ramp_vc = float(np.interp(1.3 * caps.c3_fast / (FAST_STEER * CLOCK),
                              slope_current[2][::-1], slope_vc[::-1]))
    log = run_deck("a2_offset", folder, common | {"VC": f"{ramp_vc:.5f}"})
    a2_offset = printed(log, "a2_offset", "a2_offset")

    start = 1e-6
    periods = 4
    sample = [start + period * FAST_PERIOD * CLOCK + 20 * CLOCK for period in range(periods)]
    measures = "\n".join(f"meas tran vc_{index} find v(vc) at={time * 1e9:.1f}n" for index, time in enumerate(sample))
    measures += "\n" + "\n".join(f"print vc_{index}" for index in range(periods))
    log = run_deck("switch_charge", folder, common | {
        "PHASES": phase_sources(periods, 2, start, vdd),
        "STOP": f"{(sample[-1] + 100e-9) * 1e9:.0f}n",
        "MEASURES": measures,
    })
    levels_vc = [printed(log, f"vc_{index}", "switch_charge") for index in range(periods)]
    switch_step = levels_vc[2] - levels_vc[1]
    az_step = levels_vc[3] - levels_vc[2] - switch_step

    return Parameters(corner=corner, vdd=vdd, capacitors=caps, a2_offset=a2_offset, vc_preset=vcmi,
                      vc_switch_step=switch_step, vc_az_step=az_step, slope_vc=slope_vc,
                      slope_vrefh=levels, slope_current=slope_current)
