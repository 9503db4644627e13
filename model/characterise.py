"""Block runs at one corner that give the real-number model its parameters.

Every deck includes the corner's header and the netlist of the cells under test, so a drawn macro
is its extraction. The capacitors are read from the same netlist.
"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "model" / "blocks"
UNIT_SIZE = "18.2u"
MACRO = "ramp_analog"
CLOCK = 50e-9
FAST_STEER = 30
FAST_PERIOD = 40
SLOW_STEER = 720
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# the switch-charge run is timed as the transistor benches: the ramp of period k starts at
# FIRST + (k - 1) * 2 us
FIRST = 2.425e-6
FAST_SECONDS = FAST_PERIOD * CLOCK
VC_CLOCK = 20
LAG_FREQUENCY = 2e6
LEVEL_RESISTOR = 10e6
DROPS = np.linspace(0.0, 1.5, 151)
# a rising ramp ends at most 2.45 V high, and a2's output stops near 2.5 V at the low supply, so its
# rise above vref_l is tabled to 1.3 V at every vref_l level; the model holds the last value beyond
RISES = np.linspace(0.0, 1.3, 131)

SCALARS = ["c3_fast", "c3_slow", "cf", "c2", "c1", "summing_parasitic", "ramp_vg1", "ramp_a1n",
           "cs_vg1", "cs_a1n", "a2_offset", "lag_fast", "lag_slow", "vc_preset", "vc_switch_step",
           "vc_az_step", "a2_offset_rising", "lag_fast_rising", "lag_slow_rising", "vc_switch_step_rising",
           "vc_az_step_rising"]
TABLES = ["slope_current", "a2_input", "mirror_current", "a2_input_rising", "plate_residual"]
RISING = ["a2_offset", "lag_fast", "lag_slow", "vc_switch_step", "vc_az_step"]

# the plate run: vref_h levels, the swing about each, its periods at each level and the settling
# periods with the first auto-zero ahead of them. vref_h and the ramp step at clock 10 of a period
PLATE_LEVELS = (2.0, 2.15, 2.3, 2.45)
PLATE_SWING = 0.05
PLATE_PERIODS = 3
PLATE_SETTLING = 3
PLATE_STEP_CLOCK = 10

# the levels at which each direction's current and a2's input are tabled: vg2 sits at vref_h
# falling and at vref_l rising
FALLING_LEVELS = (2.0, 2.45, 0.15)
RISING_LEVELS = (0.9, 1.2, 0.1)


class CharacterisationError(Exception):
    pass


@dataclass
class Capacitors:
    unit: float
    c3_fast: float
    c3_slow: float
    cf: float
    c2: float
    c1: float
    ramp_vg1: float
    ramp_a1n: float
    cs_vg1: float
    cs_a1n: float


@dataclass
class Table:
    """y over an even grid of x at each of a few evenly spaced levels."""

    levels: np.ndarray
    x: np.ndarray
    y: np.ndarray = field(repr=False)

    def check(self, name):
        if self.y.shape != (len(self.levels), len(self.x)) or len(self.x) < 2:
            raise CharacterisationError(f"table {name} is not {len(self.levels)} x {len(self.x)}")
        for axis, values in (("x", self.x), ("levels", self.levels)):
            steps = np.diff(values)
            if np.any(steps <= 0) or (steps.size and np.ptp(steps) > 1e-6 * np.abs(values).max()):
                raise CharacterisationError(f"table {name}: its {axis} do not rise in even steps")
        if not np.all(np.isfinite(self.y)):
            raise CharacterisationError(f"table {name} holds values that are not numbers")

    def row(self, level):
        index = np.flatnonzero(np.isclose(self.levels, level, atol=1e-3))
        if index.size != 1:
            raise CharacterisationError(f"no level at {level}")
        return self.y[index[0]]


@dataclass
class Parameters:
    corner: str
    vdd: float
    capacitors: Capacitors
    summing_parasitic: float
    a2_offset: float
    lag_fast: float
    lag_slow: float
    vc_preset: float
    vc_switch_step: float
    vc_az_step: float
    slope: Table
    a2_input: Table
    a2_offset_rising: float
    lag_fast_rising: float
    lag_slow_rising: float
    vc_switch_step_rising: float
    vc_az_step_rising: float
    mirror: Table
    a2_input_rising: Table
    plate_residual: Table

    def coupling(self, slow):
        """VC's move per volt that the ramp falls. A1 holds a1n, so charge q on vg1 reaches VC as
        q/C2 and charge on a1n as q (C1 + C2 + Cp)/(C1 C2). In the fast range cs is the ramp too."""
        caps = self.capacitors
        onto_vg1 = caps.ramp_vg1 + (0 if slow else caps.cs_vg1)
        onto_a1n = caps.ramp_a1n + (0 if slow else caps.cs_a1n)
        return onto_vg1 / caps.c2 + onto_a1n * (caps.c1 + caps.c2 + self.summing_parasitic) / (caps.c1 * caps.c2)

    def current_table(self, rising=False):
        """The current that C3 integrates against VC: the slope source's into vg2, or the mirror's
        out of it."""
        return self.mirror if rising else self.slope

    def operating_point(self, span, level=None, steer_clocks=FAST_STEER, c3=None, rising=False):
        """VC and slope current where the ramp spans span, and the tangent loop gain there. level is
        the reference that vg2 sits at, vref_h falling (2.3 V unless given) and vref_l rising (1.0 V)."""
        level = level if level is not None else (1.0 if rising else 2.3)
        return operating_point(self.current_table(rising), self.capacitors, span, level, steer_clocks, c3)

    def loop_gain(self, span, level=None, steer_clocks=FAST_STEER, c3=None, rising=False):
        return self.operating_point(span, level, steer_clocks, c3, rising)[2]

    def scalars(self):
        caps = self.capacitors
        return {"c3_fast": caps.c3_fast, "c3_slow": caps.c3_slow, "cf": caps.cf, "c2": caps.c2, "c1": caps.c1,
                "summing_parasitic": self.summing_parasitic, "ramp_vg1": caps.ramp_vg1,
                "ramp_a1n": caps.ramp_a1n, "cs_vg1": caps.cs_vg1, "cs_a1n": caps.cs_a1n,
                "a2_offset": self.a2_offset, "lag_fast": self.lag_fast, "lag_slow": self.lag_slow,
                "vc_preset": self.vc_preset, "vc_switch_step": self.vc_switch_step,
                "vc_az_step": self.vc_az_step,
                **{f"{name}_rising": getattr(self, f"{name}_rising") for name in RISING}}

    def tables(self):
        return {"slope_current": self.slope, "a2_input": self.a2_input, "mirror_current": self.mirror,
                "a2_input_rising": self.a2_input_rising, "plate_residual": self.plate_residual}

    def write(self, path, comment=None):
        """The parameter file that model/ramp_model.sv reads: the scalars, then each table as its
        size and one line a point (level, x, y)."""
        lines = [f"# {comment}"] if comment else []
        lines += [f"{name} {number:.9e}" for name, number in self.scalars().items()]
        for name, table in self.tables().items():
            lines.append(f"table {name} {len(table.levels)} {len(table.x)}")
            for level, row in zip(table.levels, table.y):
                lines += [f"{level:.4f} {x:.6f} {y:.9e}" for x, y in zip(table.x, row)]
        Path(path).write_text("\n".join(lines) + "\n")


def operating_point(slope, caps, span, level=2.3, steer_clocks=FAST_STEER, c3=None):
    """VC and current where the ramp spans span, and the tangent loop gain there,
    g = (Cf/C2) gm t_ramp / C3 with gm = -dI/dVC. level, the reference that vg2 sits at, must be a
    level of the current table. A rising ramp's transfer is turned round as well as its current, so
    the same expression holds with the mirror's table."""
    c3 = c3 or caps.c3_fast
    ramp_seconds = steer_clocks * CLOCK
    try:
        current = slope.row(level)
    except CharacterisationError:
        raise CharacterisationError(f"the current table has no level at vg2 = {level} V") from None
    wanted = span * c3 / ramp_seconds
    if not current.min() <= wanted <= current.max():
        raise CharacterisationError(f"a slope current of {wanted * 1e6:.3f} uA lies outside the table")
    order = np.argsort(current)
    vc = float(np.interp(wanted, current[order], slope.x[order]))
    gm = -float(np.interp(vc, slope.x, np.gradient(current, slope.x)))
    return vc, wanted, caps.cf / caps.c2 * gm * ramp_seconds / c3


def read_parameters(path, corner="", vdd=0.0):
    """Parameters from a file that Parameters.write wrote."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    scalars, tables = {}, {}
    index = 0
    try:
        while index < len(lines):
            words = lines[index].split()
            if words[0] == "table":
                _, name, levels, points = words
                levels, points = int(levels), int(points)
                rows = [row.split() for row in lines[index + 1:index + 1 + levels * points]]
                if len(rows) != levels * points or any(len(row) != 3 for row in rows):
                    raise CharacterisationError(f"{path}: table {name} should have {levels} x {points} "
                                                "lines of level, x and y")
                table = np.array([[float(word) for word in row] for row in rows])
                table = table.reshape(levels, points, 3)
                if np.any(table[:, :, 1] != table[0, :, 1]) or np.any(table[:, :, 0] != table[:, :1, 0]):
                    raise CharacterisationError(f"{path}: table {name} changes its x between levels")
                tables[name] = Table(table[:, 0, 0], table[0, :, 1], table[:, :, 2])
                tables[name].check(name)
                index += 1 + levels * points
            else:
                name, number = words
                if name in scalars:
                    raise CharacterisationError(f"{path}: {name} is given twice")
                scalars[name] = float(number)
                index += 1
    except ValueError as error:
        raise CharacterisationError(f"{path}: line {lines[index]!r}: {error}") from None
    if list(scalars) != SCALARS:
        raise CharacterisationError(f"{path}: parameters are {', '.join(scalars)}, expected {', '.join(SCALARS)}")
    if list(tables) != TABLES:
        raise CharacterisationError(f"{path}: tables are {', '.join(tables)}, expected {', '.join(TABLES)}")
    if not all(np.isfinite(number) for number in scalars.values()):
        raise CharacterisationError(f"{path}: holds values that are not numbers")
    caps = Capacitors(0.0, *(scalars[name] for name in ("c3_fast", "c3_slow", "cf", "c2", "c1", "ramp_vg1",
                                                        "ramp_a1n", "cs_vg1", "cs_a1n")))
    return Parameters(corner=corner, vdd=vdd, capacitors=caps, summing_parasitic=scalars["summing_parasitic"],
                      a2_offset=scalars["a2_offset"], lag_fast=scalars["lag_fast"], lag_slow=scalars["lag_slow"],
                      vc_preset=scalars["vc_preset"], vc_switch_step=scalars["vc_switch_step"],
                      vc_az_step=scalars["vc_az_step"], slope=tables["slope_current"], a2_input=tables["a2_input"],
                      **{f"{name}_rising": scalars[f"{name}_rising"] for name in RISING},
                      mirror=tables["mirror_current"], a2_input_rising=tables["a2_input_rising"],
                      plate_residual=tables["plate_residual"])


def value(text):
    match = re.fullmatch(rf"({NUMBER})([afpnum]?)", text.strip().lower())
    if not match:
        raise CharacterisationError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def capacitors(netlist_text, unit):
    """C3, Cf, C2, C1 and the couplings of the ramp and of cs onto the summing side, from the analog
    macro's netlist.

    The macro is flattened as signoff's extraction is, so an inner net n of instance x1 is x1_n and
    a schematic reads as its extraction does. MIM units count at the corner's unit value, and every
    parasitic capacitance between the same nets adds. a2g is vg2 and a1amp and a1out are vc one
    level up. The slow units hang from cs, which the range switches tie to vg2 in the slow range
    and to the ramp in the fast range. A MIM device of another size is refused between two of these
    nets and left out elsewhere, as a1's Miller capacitor is.
    """
    alias = {"a2g": "vg2", "a1amp": "vc", "a1out": "vc"}
    loop_nets = {"vg2", "ramp", "cs", "cfa", "cfb", "vc", "vg1", "a1n"}
    units, parasitic = {}, {}
    for words in flat_elements(netlist_text, MACRO):
        if len(words) >= 4 and words[0][0] == "x" and "cap_cmim" in words:
            size = dict(word.split("=", 1) for word in words if "=" in word)
            if words[1] == words[2]:
                continue
            key = frozenset(alias.get(word, word) for word in words[1:3])
            if (size.get("w"), size.get("l")) != (UNIT_SIZE, UNIT_SIZE):
                if key <= loop_nets:
                    raise CharacterisationError(f"MIM device {words[0]} is not a {UNIT_SIZE} unit: "
                                                f"{' '.join(words)}")
                continue
            units[key] = units.get(key, 0) + 1
        elif len(words) >= 4 and words[0][0] == "c":
            key = frozenset(alias.get(word, word) for word in words[1:3])
            parasitic[key] = parasitic.get(key, 0.0) + value(words[3])

    def between(one, other, join=()):
        total = 0.0
        for key in set(units) | set(parasitic):
            nets = {join[1] if net == join[0] else net for net in key} if join else set(key)
            if nets == {one, other}:
                total += units.get(key, 0) * unit + parasitic.get(key, 0.0)
        return total

    counted = {frozenset(("vg2", "ramp")): 2, frozenset(("cs", "ramp")): 46, frozenset(("cfa", "cfb")): 4,
               frozenset(("vg1", "vc")): 28, frozenset(("vg1", "a1n")): 8}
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
        c1=between("vg1", "a1n"),
        ramp_vg1=between("ramp", "vg1"),
        ramp_a1n=between("ramp", "a1n"),
        cs_vg1=between("cs", "vg1"),
        cs_a1n=between("cs", "a1n"),
    )


def subcircuits(text):
    """Ports and element cards of every subcircuit in a netlist, in lower case, with continuation
    lines joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise CharacterisationError(f"the netlist starts with a continuation line: {line}")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    found, inside = {}, None
    for card in cards:
        words = card.split()
        if words[0] == ".subckt":
            if inside or len(words) < 2:
                raise CharacterisationError(f"the netlist opens a subcircuit inside another: {card}")
            inside = words[1]
            found[inside] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            inside = None
        elif inside:
            found[inside][1].append(words)
    return found


def flat_elements(text, name):
    """The element cards of subcircuit name with every instance of a subcircuit of the same netlist
    expanded, as word lists. Ports take the nets of the level above, and an inner net n of
    instance x1 becomes x1_n, as in signoff's extraction. Only the nodes of x and c cards are
    renamed, since only those are read."""
    defined = subcircuits(text)
    if name not in defined:
        raise CharacterisationError(f"the netlist has no subcircuit {name}")

    def expand(subcircuit, prefix, nets, depth):
        if depth > 20:
            raise CharacterisationError(f"subcircuit {subcircuit} instantiates itself")
        ports, cards = defined[subcircuit]

        def net(word):
            return "0" if word == "0" else nets.get(word, prefix + word)

        for words in cards:
            if words[0][0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                model, nodes = nodes[-1], nodes[:-1]
                if model in defined:
                    inner = defined[model][0]
                    if len(nodes) != len(inner):
                        raise CharacterisationError(f"{words[0]} gives {len(nodes)} nets to {model}, "
                                                    f"which has {len(inner)} ports")
                    yield from expand(model, f"{prefix}{words[0]}_",
                                      {port: net(node) for port, node in zip(inner, nodes)}, depth + 1)
                    continue
                yield [prefix + words[0], *map(net, nodes), model,
                       *(word for word in words[1:] if "=" in word)]
            elif words[0][0] == "c" and len(words) >= 4:
                yield [prefix + words[0], net(words[1]), net(words[2]), *words[3:]]
            else:
                yield [prefix + words[0], *words[1:]]

    yield from expand(name, "", {}, 0)


def sequencer_copy(folder):
    """The sequencer's co-simulation subcircuit in folder, with the compiled sequencer beside it.

    ngspice lowers the case of d_cosim's path, so the copy names the compiled file by a relative
    path and the decks run in folder."""
    compiled = ROOT / "build" / "sequencer.vvp"
    if not compiled.exists():
        raise CharacterisationError("build/sequencer.vvp is missing; make rtl builds it")
    text = (ROOT / "circuit" / "sequencer_cosim.spice").read_text()
    if '"$ROOT/build/sequencer.vvp"' not in text:
        raise CharacterisationError("circuit/sequencer_cosim.spice no longer names $ROOT/build/sequencer.vvp")
    shutil.copy(compiled, Path(folder) / "sequencer.vvp")
    copy = Path(folder) / "sequencer_cosim.spice"
    copy.write_text(text.replace('"$ROOT/build/sequencer.vvp"', '"./sequencer.vvp"'))
    return copy


def fill(text, substitutions, name):
    for key, replacement in substitutions.items():
        text = text.replace(f"@{key}@", str(replacement))
    if left := re.findall(r"@[A-Z_]+@", text):
        raise CharacterisationError(f"{name}: placeholders left unfilled: {', '.join(sorted(set(left)))}")
    return text


def run_deck(name, folder, substitutions, run_name=None):
    """Writes a block deck into folder, as run_name if given, with its placeholders filled, runs
    ngspice and returns the log."""
    deck = Path(folder) / f"{run_name or name}.sp"
    deck.write_text(fill((BLOCKS / f"{name}.sp").read_text(), substitutions, f"{name}.sp"))
    return run_ngspice(deck)


def start_ngspice(deck):
    deck = Path(deck)
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish_ngspice(deck, process):
    """Waits for a run that start_ngspice began and returns its log, kept beside the deck."""
    deck = Path(deck)
    log, _ = process.communicate()
    deck.with_suffix(".log").write_text(log)
    if process.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", log):
        raise CharacterisationError(f"ngspice failed on {deck}, see {deck.with_suffix('.log').name}")
    return log


def run_ngspice(deck):
    """Runs ngspice on a deck in its own folder and returns the log, kept beside the deck."""
    return finish_ngspice(deck, start_ngspice(deck))


def printed(log, name, deck):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})", log)
    if not found:
        raise CharacterisationError(f"{deck}: {name} was not printed")
    return float(found[-1])


def sweep_levels(levels):
    first, last, step = levels
    return f"{first} {last} {step}"


def current_table(folder, common, vdd, rising=False):
    """The current that C3 integrates against VC at each vg2 level: the slope source's into vg2
    falling, and the mirror's out of vg2 rising."""
    name = "mirror_current" if rising else "slope_current"
    # a1's whole output range, so that a loop far from its design point stays inside the table
    low, high = 0.8, round(vdd - 0.3, 3)
    levels = RISING_LEVELS if rising else FALLING_LEVELS
    log = run_deck(name, folder, common | {"VC_LOW": low, "VC_HIGH": high, "LEVELS": sweep_levels(levels)})
    data = np.loadtxt(Path(folder) / f"{name}.txt", ndmin=2)
    if data.shape[1] < 4:
        raise CharacterisationError(f"{name}.txt has too few columns")
    # ngspice gives a source's current into its positive pin, which is vg2's current into it
    vc, current, vg2 = data[:, 0], data[:, 1] * (-1 if rising else 1), data[:, 3]
    table = level_table(name, vc, current, vg2, round((levels[1] - levels[0]) / levels[2]) + 1)
    if not np.all(np.diff(table.y, axis=1) <= 1e-12):
        raise CharacterisationError(f"{name.replace('_', ' ')} does not fall monotonically as vc rises")
    return table, log


def level_table(name, x, y, level, count):
    levels = np.unique(np.round(level, 4))
    rows = [y[np.isclose(level, value)] for value in levels]
    if len(levels) != count or len({len(row) for row in rows}) != 1:
        raise CharacterisationError(f"{name} table is not {count} levels of equal length: {levels}")
    table = Table(levels, x[np.isclose(level, levels[0])], np.array(rows))
    table.check(name)
    return table


def slope_table(folder, common, vdd):
    """Slope current into vg2 against VC at each vg2 level, and VCMI."""
    table, log = current_table(folder, common, vdd)
    return table, printed(log, "v(vcmi)", "slope_current")


def input_table(path, drops=DROPS, rising=False):
    """A2's input against the ramp from the rows of a dc sweep: vg2 - vref_h over vref_h - ramp
    falling, and vg2 - vref_l over ramp - vref_l rising."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 6:
        raise CharacterisationError(f"{Path(path).name} has too few columns")
    vg2, ramp, reference = data[:, 1], data[:, 3], data[:, 5]
    levels = np.unique(np.round(reference, 4))
    rows = []
    for level in levels:
        inside = np.isclose(reference, level)
        drop = (ramp[inside] - level) if rising else (level - ramp[inside])
        order = np.argsort(drop)
        if drop[order[-1]] < drops[-1] or drop[order[0]] > drops[0] + 0.01:
            raise CharacterisationError(f"{Path(path).name}: at a reference of {level} V the ramp spans only "
                                        f"{drop.min():.3f} to {drop.max():.3f} V from it")
        rows.append(np.interp(drops, drop[order], vg2[inside][order] - level))
    name = "a2_input_rising" if rising else "a2_input"
    table = Table(levels, np.asarray(drops, dtype=float), np.array(rows))
    table.check(name)
    return table


def integrator_lag(real, imaginary, c3, frequency=LAG_FREQUENCY, resistor=LEVEL_RESISTOR):
    """Time by which the ramp lags the charge that the slope current puts on C3, from the ramp's
    response to a current into vg2. An ideal inverting integrator leads the current by 90 degrees,
    the resistor across C3 adds 1/(w R C3) to that, and a lag tau takes atan(w tau) from it. A
    negative tau is a lead, the drop across the switch in series with the slow C3."""
    omega = 2 * np.pi * frequency
    lag = np.pi / 2 + 1 / (omega * resistor * c3) - np.angle(complex(real, imaginary))
    if not -np.pi / 4 < lag < np.pi / 4:
        raise CharacterisationError(f"the ramp integrator's phase lag at {frequency:g} Hz is "
                                    f"{np.degrees(lag):.2f} degrees, outside -45 to 45")
    return float(np.tan(lag) / omega)


def phase_measures(periods=4):
    """Measures of the switch-charge run: VC at clock 20 of fast periods 1 to periods."""
    names = [f"vc_{period}" for period in range(1, periods + 1)]
    lines = [f"meas tran {name} find v(vc) at={(FIRST + index * FAST_SECONDS + VC_CLOCK * CLOCK) * 1e9:.1f}n"
             for index, name in enumerate(names)]
    stop = FIRST + (periods - 1) * FAST_SECONDS + (VC_CLOCK + 2) * CLOCK
    return "\n".join(lines + [f"print {name}" for name in names]), names, stop


def switch_steps(level):
    """VC's step in an ordinary reset and the further step of an auto-zero, from VC in periods 1 to 4.

    The counter auto-zero falls in the reset after period 2, so the step from period 3 to 4 is an
    ordinary one and the step from 2 to 3 holds the auto-zero as well."""
    switch_step = level["vc_4"] - level["vc_3"]
    return switch_step, level["vc_3"] - level["vc_2"] - switch_step


def plate_schedule():
    """vref_h of each fast period of the plate run: the settling periods, then at each level of
    PLATE_LEVELS the level less and plus PLATE_SWING by turns, and a last period that only reads VC."""
    levels = [PLATE_LEVELS[0]] * PLATE_SETTLING
    for level in PLATE_LEVELS:
        levels += [level + PLATE_SWING * (-1) ** (index + 1) for index in range(PLATE_PERIODS)]
    return np.array(levels + levels[-1:])


def plate_residual(folder, common, caps):
    """Share of the jump of Cf's bottom plate that the rising transfer keeps, against vref_h.

    The plate leaves each transfer at vref_h and closes onto the held ramp half a clock after the
    steering edge, one clock before samp_bot opens, so the charge that the jump draws through
    samp_bot has not all settled. With the ramp at vref_h in each period, VC steps by
    -(Cf/C2) residual (vref_h - vref_h of the period before) plus the switch step, which is fitted
    at each level from its periods."""
    levels = plate_schedule()
    steps = [f"0 {levels[0]:.4f}"]
    for index in range(1, len(levels)):
        when = (FIRST + index * FAST_SECONDS + PLATE_STEP_CLOCK * CLOCK) * 1e9
        steps.append(f"{when:.1f}n {levels[index - 1]:.4f} {when + 1:.1f}n {levels[index]:.4f}")
    measures, names, stop = phase_measures(len(levels))
    log = run_deck("plate_jump", folder, common | {"MEASURES": measures, "STOP": f"{stop * 1e9:.0f}n",
                                                  "STEPS_VREFH": " ".join(steps)})
    vc = np.array([printed(log, name, "plate_jump") for name in names])
    moves, jumps = np.diff(vc), levels[:-1] - np.concatenate(([levels[0]], levels[:-2]))
    residuals = []
    for row in range(len(PLATE_LEVELS)):
        kept = slice(PLATE_SETTLING + row * PLATE_PERIODS, PLATE_SETTLING + (row + 1) * PLATE_PERIODS)
        slope, _ = np.polyfit(jumps[kept], moves[kept], 1)
        residuals.append(-slope * caps.c2 / caps.cf)
    if not all(-0.5 < residual < 0.5 for residual in residuals):
        raise CharacterisationError(f"plate_jump: residual shares {residuals} lie outside -0.5 to 0.5")
    table = Table(np.array([1.0]), np.array(PLATE_LEVELS), np.array([residuals]))
    table.check("plate_residual")
    return table


def header_of_run(deck, header):
    """Writes the lines of a deck that signoff ran up to its netlist's include, which load the
    corner's models and set its temperature and parameters, as a header for block decks."""
    lines = Path(deck).read_text().splitlines()
    end = next((index for index, line in enumerate(lines) if line.split()[:2] == [".include", "cells.spice"]), None)
    if end is None or not any(line.startswith(".lib") for line in lines[:end]):
        raise CharacterisationError(f"{deck} loads no models ahead of .include cells.spice")
    Path(header).write_text("\n".join(lines[:end]) + "\n")
    return Path(header)


def netlist_capacitors(folder, header, netlist):
    """The block runs' folder and substitutions, and the netlist's capacitors with each MIM unit at
    the value that the unit capacitor run gives at the corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    common = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(), "ROOT": ROOT}
    log = run_deck("unit_capacitor", folder, common)
    return folder, common, capacitors(Path(netlist).read_text(), printed(log, "unit_farads", "unit_capacitor"))


def loop_values(folder, header, netlist, vdd, span, vrefh):
    """C3 and Cf of the slow range and its tangent loop gain at span, from the netlist and the
    unit capacitor and slope current runs."""
    folder, common, caps = netlist_capacitors(folder, header, netlist)
    slope, _ = slope_table(folder, common, vdd)
    gain = operating_point(slope, caps, span, vrefh, SLOW_STEER, caps.c3_slow)[2]
    return {"c3": caps.c3_slow, "cf": caps.cf, "g": gain}


def direction_runs(folder, common, caps, current, rising):
    """A2's offset and lag and the input table, and the switch steps, of one direction. The ramp's
    own runs sit at the VC of a 1.3 V span at the middle references."""
    suffix = "_rising" if rising else ""
    level = 1.0 if rising else 2.3
    vc = operating_point(current, caps, 1.3, level)[0]
    at_ramp = common | {"VC": f"{vc:.5f}", "DIR": int(rising)}

    log = run_deck("a2_offset", folder, at_ramp | {"REFERENCE": "vrefl" if rising else "vrefh"}, f"a2_offset{suffix}")
    offset = printed(log, "a2_offset", f"a2_offset{suffix}")

    # the slow run also sweeps a2's input, which the fast run would only repeat
    deck = "a2_input_rising" if rising else "a2_input"
    lags = {}
    for name, slow in (("fast", False), ("slow", True)):
        run_name = f"{deck}_{name}"
        sweep = ""
        if slow and rising:
            sweep = (f"dc ilevel 0 -145n -1n vrefl {sweep_levels(RISING_LEVELS)}\n"
                     f"wrdata {run_name}.txt v(vg2) v(ramp) v(vrefl)")
        elif slow:
            sweep = (f"dc ilevel 0 160n 1n vrefh {sweep_levels(FALLING_LEVELS)}\n"
                     f"wrdata {run_name}.txt v(vg2) v(ramp) v(vrefh)")
        log = run_deck(deck, folder, at_ramp | {"SLOW": int(slow), "SLOW_B": int(not slow),
                                                "FREQUENCY": LAG_FREQUENCY, "SWEEP": sweep}, run_name)
        lags[name] = integrator_lag(printed(log, "ramp_real", run_name), printed(log, "ramp_imag", run_name),
                                    caps.c3_slow if slow else caps.c3_fast)
    inputs = input_table(folder / f"{deck}_slow.txt", RISES if rising else DROPS, rising)

    measures, names, stop = phase_measures()
    log = run_deck("switch_charge", folder, common | {"MEASURES": measures, "STOP": f"{stop * 1e9:.0f}n",
                                                      "DIR": int(rising), "RAMP": 2.3 if rising else 1.0},
                   f"switch_charge{suffix}")
    level = {name: printed(log, name, f"switch_charge{suffix}") for name in names}
    return offset, lags, inputs, level


def spare_core():
    """Whether fewer simulators (ngspice and vvp) run on the machine than this process has cores."""
    running = 0
    for name in Path("/proc").glob("[0-9]*/comm"):
        try:
            running += name.read_text().strip() in ("ngspice", "vvp")
        except OSError:
            pass
    return running < len(os.sched_getaffinity(0))


def characterise(folder, header, netlist, vdd, corner="tt"):
    folder, common, caps = netlist_capacitors(folder, header, netlist)
    # one copy of the sequencer for the runs that co-simulate it, because two of them may run at once
    common = common | {"SEQUENCER": sequencer_copy(folder)}

    # the plate run takes about as long as the other runs together and needs none of their results,
    # so it runs beside them where a core is free, as in the planted faults' runs, and after them on
    # a machine that the sign-off's other simulations fill
    with ThreadPoolExecutor(max_workers=1) as pool:
        plate_run = pool.submit(plate_residual, folder, common, caps) if spare_core() else None

        slope, vcmi = slope_table(folder, common, vdd)
        mirror, _ = current_table(folder, common, vdd, rising=True)

        ramp_vc = operating_point(slope, caps, 1.3, 2.3)[0]
        log = run_deck("summing_node", folder, common | {"VC": f"{ramp_vc:.5f}", "VCMI": f"{vcmi:.5f}"})
        summing_parasitic = printed(log, "summing_farads", "summing_node") - caps.c1 - caps.c2

        a2_offset, lags, a2_input, level = direction_runs(folder, common, caps, slope, False)
        switch_step, az_step = switch_steps(level)
        rising = direction_runs(folder, common, caps, mirror, True)
        switch_step_rising, az_step_rising = switch_steps(rising[3])
        plate = plate_run.result() if plate_run else plate_residual(folder, common, caps)

    # the preset and the first auto-zero leave VC where the first period finds it
    return Parameters(corner=corner, vdd=vdd, capacitors=caps, summing_parasitic=summing_parasitic,
                      a2_offset=a2_offset, lag_fast=lags["fast"], lag_slow=lags["slow"],
                      vc_preset=level["vc_1"] - az_step, vc_switch_step=switch_step, vc_az_step=az_step,
                      slope=slope, a2_input=a2_input,
                      a2_offset_rising=rising[0], lag_fast_rising=rising[1]["fast"],
                      lag_slow_rising=rising[1]["slow"], vc_switch_step_rising=switch_step_rising,
                      vc_az_step_rising=az_step_rising, mirror=mirror, a2_input_rising=rising[2],
                      plate_residual=plate)
