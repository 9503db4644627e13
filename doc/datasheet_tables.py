"""Writes the datasheet's electrical characteristics and model parameters from a signoff build folder."""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.characterise import (FAST_STEER, SLOW_STEER, CharacterisationError,  # noqa: E402
                                read_parameters)

COLUMNS = ["row", "where", "value", "unit", "netlist"]

# what each command bench simulates, where a deck bench is a transistor run
COMMANDS = {
    "model": "model",
    "agreement": "model against transistors{extracted}",
    "sequencer_tb": "sequencer RTL and model, Icarus",
    "sequencer_reset": "sequencer RTL, Icarus",
    "sequencer_flow": "routed sequencer, OpenROAD and Icarus",
}

# name, label, scale
SHOWN = [
    ("c3_fast", "C3, fast range (pF)", 1e12),
    ("c3_slow", "C3, slow range (pF)", 1e12),
    ("cf", "Cf (pF)", 1e12),
    ("c2", "C2 (pF)", 1e12),
    ("c1", "C1 (pF)", 1e12),
    ("summing_parasitic", "vg1 to every net but C1's and C2's (pF)", 1e12),
    ("ramp_vg1", "Coupling of RAMP into vg1 (fF)", 1e15),
    ("ramp_a1n", "Coupling of RAMP into A1's input a1n (fF)", 1e15),
    ("cs_vg1", "Coupling of cs into vg1, fast range (fF)", 1e15),
    ("cs_a1n", "Coupling of cs into a1n, fast range (fF)", 1e15),
    ("a2_offset", "A2 offset, vg2 against VREF_H in reset (mV)", 1e3),
    ("lag_fast", "Ramp's lag behind C3's charge, fast range (ns)", 1e9),
    ("lag_slow", "Ramp's lag behind C3's charge, slow range (ns)", 1e9),
    ("vc_preset", "VC after the preset (V)", 1.0),
    ("vc_switch_step", "VC step from switch charge, every period (uV)", 1e6),
    ("vc_az_step", "Further VC step in an auto-zero period (uV)", 1e6),
]

# span and the VREF_H at which it is taken
SPANS = [(1.1, 2.0), (1.3, 2.3), (1.45, 2.45)]


class TableError(Exception):
    pass


class Configuration:
    def __init__(self, name):
        path = ROOT / "signoff" / f"{name}.toml"
        if not path.exists():
            raise TableError(f"no configuration {path.relative_to(ROOT)} for the build folder {name}")
        self.name = name
        self.files = []
        include = f"signoff/{name}.toml"
        while include:
            with open(ROOT / include, "rb") as handle:
                content = tomllib.load(handle)
            self.files.append((include, content))
            include = content.get("include")
        own = self.files[0][1]
        self.benches = {bench["name"]: bench for bench in own.get("bench", [])}
        cells = [cell["name"] for cell in own.get("cell", [])]
        self.drawn = [cell["name"] for cell in own.get("cell", []) if "extracted" in cell or "layout" in cell]
        self.schematic = [name for name in cells if name not in self.drawn]
        self.corner_settings = [corner for _, content in self.files for corner in content.get("corner", [])]
        self.corners = [corner["name"] for corner in self.corner_settings]

    def rows(self):
        """Rows of the locked limits first, then the configuration's own."""
        ordered = sorted(self.files, key=lambda item: not item[0].endswith(".limits.toml"))
        for path, content in ordered:
            for row in content.get("spec", []):
                yield row, path.endswith(".limits.toml")

    def simulated(self, bench_name):
        bench = self.benches.get(bench_name)
        if bench is None:
            return "no bench"
        extracted = f", {words(self.drawn)} extracted" if self.drawn else ", schematic"
        if "deck" in bench:
            return f"transistors{extracted}"
        if bench_name not in COMMANDS:
            raise TableError(f"{self.name}.toml: the datasheet does not know what bench {bench_name} simulates")
        return COMMANDS[bench_name].format(extracted=extracted)

    def netlists(self):
        parts = []
        if self.drawn:
            parts.append(f"{words(self.drawn)} from {'its' if len(self.drawn) == 1 else 'their'} extraction")
        if self.schematic:
            parts.append(f"{words(self.schematic)} from "
                         f"{'its schematic' if len(self.schematic) == 1 else 'their schematics'}")
        return " and ".join(parts)


def words(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.exists():
        raise TableError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise TableError(f"{path}: header is {header}, expected {','.join(COLUMNS)}")
        values = {}
        for number, line in enumerate(reader, start=2):
            if len(line) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(line)} fields, expected {len(COLUMNS)}")
            row, where, value, unit, netlist = line
            try:
                value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
            if not row or not where:
                raise TableError(f"{path}:{number}: row or place is empty")
            values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def printed_gains(path):
    """Loop gains that the model bench measured from its 200 mV steps, as printed in its log."""
    if not path.exists():
        return {}
    gains = {}
    for name, value in re.findall(r"(?m)^(loop_gain_fast|loop_gain_slow) = (\S+)$", path.read_text()):
        try:
            gains.setdefault(name, []).append(float(value))
        except ValueError:
            raise TableError(f"{path}: {name} = {value} is not a number") from None
    return gains


def shown(value, unit=""):
    if math.isnan(value) or math.isinf(value):
        return str(value)
    if unit == "periods" and value == int(value):
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def list_table(headings, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [headings] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return out + [""]


def corner_table(configuration):
    lines = []
    for corner in configuration.corner_settings:
        passives = ", ".join(f"{kind} {corner[kind]}" for kind in ("res", "cap", "hbt") if kind in corner)
        params = ", ".join(f"{name} {value:g}" for name, value in corner.get("params", {}).items())
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}",
                      passives or "typical", params])
    return list_table(["Corner", "MOS", "VDDA (V)", "Temperature (C)", "Passives", "Parameters"], lines)


def characteristics(configurations, values, corners):
    lines = []
    for configuration in configurations:
        measured = values[configuration.name]
        known = set()
        for row, locked in configuration.rows():
            known.add(row["name"])
            notes = ([] if locked else ["project row"]) + (["stretch"] if row.get("stretch") else [])
            about = row.get("about", "")
            label = f"``{row['name']}``" + (f" ({', '.join(notes)})" if notes else "")
            if about:
                label += f"\n\n       {about[0].upper()}{about[1:]}"

            by_corner, other, netlists = {}, [], []
            for where, value, unit, netlist in measured.get(row["name"], []):
                if unit != row.get("unit", ""):
                    raise TableError(f"{configuration.name}: row {row['name']} is in {unit!r}, "
                                     f"the configuration says {row.get('unit', '')!r}")
                if netlist not in netlists:
                    netlists.append(netlist)
                sample = re.fullmatch(r"(\S+) sample \d+", where)
                if where in corners:
                    by_corner.setdefault(where, []).append(value)
                elif sample and sample.group(1) in corners:
                    other.append((f"{sample.group(1)} samples", value))
                else:
                    other.append((where, value))

            unit = row.get("unit", "")
            cells = []
            for corner in corners:
                if corner in by_corner:
                    cells.append(", ".join(shown(value, unit) for value in by_corner[corner]))
                elif not other and corner in row.get("corners", corners) and "samples" not in row:
                    cells.append("not measured")
                else:
                    cells.append("")
            places = {}
            for where, value in other:
                places.setdefault(where, []).append(value)
            extra = []
            for where, numbers in places.items():
                if where.endswith(" samples"):
                    extra.append(f"{shown(min(numbers), unit)} to {shown(max(numbers), unit)} "
                                 f"({len(numbers)} {where})")
                else:
                    extra.append(f"{', '.join(shown(value, unit) for value in numbers)} ({where})")
            if "samples" in row and not places:
                extra.append("not measured")

            bench = row["figure"].split(".")[0]
            lines.append([label, limit_text(row), unit] + cells +
                         ["; ".join(extra), f"``{bench}``", configuration.simulated(bench), ", ".join(netlists)])

        unknown = sorted(set(measured) - known)
        if unknown:
            raise TableError(f"{configuration.name}: values.csv holds rows that the configuration lacks: "
                             f"{', '.join(unknown)}")

    out = corner_table(configurations[0])
    out.append("A corner's cell lists every value that the bench printed there, in the order printed, "
               "for example one for each reference step. A row that names fewer corners is blank at the others.")
    out.append("")
    out += list_table(["Row", "Limit", "Unit"] + corners + ["Mismatch or one run", "Bench", "Simulated", "values.csv"],
                     lines, [28, 9, 6] + [8] * len(corners) + [12, 9, 12, 8])
    out.append(" ".join(f"The transistor benches of {configuration.name}.toml simulate {configuration.netlists()}."
                        for configuration in configurations))
    return out


def model_parameters(folder, corners):
    found, gains, missing = {}, {}, []
    for corner in corners:
        run = folder / "spec" / "model" / corner
        if (run / "params.txt").exists():
            try:
                found[corner] = read_parameters(run / "params.txt", corner)
            except CharacterisationError as error:
                raise TableError(str(error)) from None
        else:
            missing.append(f"{corner} (params.txt)")
        gains[corner] = printed_gains(run / "command.log")
        if sorted(gains[corner]) != ["loop_gain_fast", "loop_gain_slow"]:
            missing.append(f"{corner} (loop gains in command.log)")

    lines = []
    for name, label, scale in SHOWN:
        lines.append([label] + [shown(found[corner].scalars()[name] * scale) if corner in found else "no run"
                                for corner in corners])
    for span, vrefh in SPANS:
        try:
            points = {corner: (parameters.operating_point(span, vrefh, FAST_STEER, parameters.capacitors.c3_fast),
                               parameters.operating_point(span, vrefh, SLOW_STEER, parameters.capacitors.c3_slow))
                      for corner, parameters in found.items()}
        except CharacterisationError as error:
            raise TableError(str(error)) from None
        heading = f"span {span:.2f} V, VREF_H {vrefh:.2f} V"
        for label, pick in ((f"VC, {heading} (V)", lambda fast, slow: fast[0]),
                            (f"Slope current, {heading} (uA)", lambda fast, slow: fast[1] * 1e6),
                            (f"g, fast range, {heading}", lambda fast, slow: fast[2]),
                            (f"g, slow range, {heading}", lambda fast, slow: slow[2])):
            lines.append([label] + [shown(pick(*points[corner])) if corner in points else "no run"
                                    for corner in corners])
    for name, label in (("loop_gain_fast", "g, fast range, model bench over its 200 mV steps"),
                        ("loop_gain_slow", "g, slow range, model bench over its 200 mV steps")):
        lines.append([label] + [", ".join(shown(value) for value in gains[corner][name])
                                if name in gains[corner] else "no run" for corner in corners])
    return list_table(["Parameter"] + corners, lines, [40] + [12] * len(corners)), missing


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet_tables.py", description=__doc__)
    parser.add_argument("folders", nargs="+", metavar="FOLDER",
                        help="signoff build folder of each configuration, named as it (build/signoff/ramp)")
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder of the two .rst files")
    args = parser.parse_args(argv)

    try:
        folders = [Path(folder) for folder in args.folders]
        configurations = [Configuration(folder.resolve().name) for folder in folders]
        values = {configuration.name: read_values(folder) for configuration, folder in zip(configurations, folders)}
        corners = configurations[0].corners
        modelled = [folder for configuration, folder in zip(configurations, folders) if "model" in configuration.benches]
        if len(modelled) != 1:
            raise TableError("exactly one build folder must hold the model bench")
        table = characteristics(configurations, values, corners)
        parameters, missing = model_parameters(modelled[0], corners)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    command = " ".join(["python3", "doc/datasheet_tables.py"] + [shlex.quote(shown_path(folder)) for folder in folders])
    runs = ", ".join(shown_path(folder) for folder in folders)
    output = Path(args.output)
    (output / "characteristics.rst").write_text(
        "\n".join([f".. generated by ``{command}`` from the runs in {runs}", ""] + table).rstrip() + "\n")
    (output / "model_parameters.rst").write_text(
        "\n".join([f".. generated by ``{command}`` from the model runs in {shown_path(modelled[0])}", ""]
                  + parameters).rstrip() + "\n")

    if missing:
        print(f"error: the model runs in {modelled[0]} lack {', '.join(missing)}; "
              "their cells read 'no run'", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
