"""Writes the datasheet's electrical characteristics and model parameters, and README's results table,
from the signoff build folders of a run that signed off."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.runs import RunError, cells_of, netlist_of  # noqa: E402
from model.characterise import (FAST_STEER, SLOW_STEER, CharacterisationError,  # noqa: E402
                                read_parameters)

COLUMNS = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ["PASS", "OPEN", "PARTIAL", "FAIL", "ERROR"]

# what each command bench simulates; a deck bench simulates transistors
COMMANDS = {
    "model": "model",
    "drift": "model",
    "agreement": "model against transistors, {netlist}",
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

README_BEGIN = "<!-- results table: written by make datasheet from the run that it names -->"
README_END = "<!-- end of the results table -->"
STRETCH_NOTE = re.compile(r"stretch row (\w+), ([^:]+): (.*)", re.S)


class TableError(Exception):
    pass


class NotSignedOff(Exception):
    pass


def git(folder, *words):
    done = subprocess.run(["git", "-C", str(folder), *words], capture_output=True)
    if done.returncode != 0:
        raise TableError(f"git {' '.join(words)} in {folder}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


class Configuration:
    def __init__(self, name, clone):
        path = clone / "signoff" / f"{name}.toml"
        if not path.exists():
            raise TableError(f"no configuration signoff/{name}.toml in {clone} for the build folder {name}")
        self.name = name
        self.files = []
        include = f"signoff/{name}.toml"
        while include:
            with open(clone / include, "rb") as handle:
                content = tomllib.load(handle)
            self.files.append((include, content))
            include = content.get("include")
        own = self.files[0][1]
        self.benches = {bench["name"]: bench for bench in own.get("bench", [])}
        self.corner_settings = [corner for _, content in self.files for corner in content.get("corner", [])]
        self.corners = [corner["name"] for corner in self.corner_settings]

    def rows(self):
        """Rows of the locked limits first, then the configuration's own."""
        ordered = sorted(self.files, key=lambda item: not item[0].endswith(".limits.toml"))
        for path, content in ordered:
            for row in content.get("spec", []):
                yield row, path.endswith(".limits.toml")


class Run:
    """One configuration's build folder, the report that signoff left in it and the clone that made it."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        if not self.folder.is_dir():
            raise TableError(f"{folder}: no such build folder")
        self.clone = Path(git(self.folder, "rev-parse", "--show-toplevel").decode().strip())
        self.path = self.folder.relative_to(self.clone).as_posix()
        self.name = self.folder.name
        self.configuration = Configuration(self.name, self.clone)
        self.report = read_report(self.folder / "report.json", self.name)

    @property
    def verdict(self):
        return f"SIGNOFF {self.report['verdict']}"

    def statuses(self):
        """Each row of the configuration with the status that signoff gave it, and the binding rows not met."""
        spec = self.report["checks"].get("spec", {})
        items = {item.get("name"): item for item in spec.get("items", [])}
        notes = {}
        for note in spec.get("notes", []):
            match = STRETCH_NOTE.fullmatch(note)
            if match:
                notes[match[1]] = (match[2], match[3])
        lines, unmet = [], []
        for row, _ in self.configuration.rows():
            name = row["name"]
            if row.get("stretch"):
                status, text = notes.get(name, ("not in report.json", ""))
                lines.append(f"  stretch  {name}, {status}: {text}")
                continue
            item = items.get(name)
            if item is None:
                status, text = "not measured", "the row has no item in report.json"
            elif "pending" in item:
                status, text = "open", f"{item.get('text', '')} [open: {item['pending']}]"
            else:
                status, text = item.get("status", "no status"), item.get("text", "")
            if status != "pass":
                unmet.append(f"{name} ({status})")
            lines.append(f"  {status:<8} {name}: {text}")
        return lines, unmet

    def run_folders(self, bench):
        return sorted(path for path in (self.folder / "spec" / bench).glob("*") if path.is_dir())

    def netlist(self, bench):
        """What the bench's runs simulated, from the cells.spice of each."""
        folders = self.run_folders(bench)
        if not folders:
            raise TableError(f"{self.path}/spec/{bench}: no run folder")
        try:
            return "; ".join(dict.fromkeys(netlist_of(folder) for folder in folders))
        except RunError as error:
            raise TableError(str(error)) from None

    def cells(self):
        """Sentence on the cells that the run's transistor benches simulated, from their cells.spice."""
        found = {}
        for name, bench in self.configuration.benches.items():
            if "deck" not in bench:
                continue
            for folder in self.run_folders(name):
                try:
                    for cell, extracted in cells_of(folder / "cells.spice").items():
                        found[cell] = found.get(cell, False) or extracted
                except RunError as error:
                    raise TableError(str(error)) from None
        if not found:
            return ""
        drawn = [cell for cell, extracted in found.items() if extracted]
        plain = [cell for cell, extracted in found.items() if not extracted]
        parts = []
        if drawn:
            parts.append(f"{words(drawn)} from {'its' if len(drawn) == 1 else 'their'} extraction")
        if plain:
            parts.append(f"{words(plain)} from {'its schematic' if len(plain) == 1 else 'their schematics'}")
        return f"The transistor benches of {self.name}.toml simulate {' and '.join(parts)}."

    def simulated(self, bench_name):
        bench = self.configuration.benches.get(bench_name)
        if bench is None:
            return "no bench"
        if "deck" in bench:
            return f"transistors, {self.netlist(bench_name)}"
        if bench_name not in COMMANDS:
            raise TableError(f"{self.name}.toml: the datasheet does not know what bench {bench_name} simulates")
        text = COMMANDS[bench_name]
        return text.format(netlist=self.netlist(bench_name)) if "{netlist}" in text else text


def words(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def read_report(path, name):
    if not path.exists():
        raise TableError(f"{path}: missing, so the run's verdict is unknown")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise TableError(f"{path}: holds no checks")
    if report.get("verdict") not in VERDICTS:
        raise TableError(f"{path}: verdict {report.get('verdict')!r} is none of {', '.join(VERDICTS)}")
    if report.get("name") != name:
        raise TableError(f"{path}: the report is of {report.get('name')!r}, the build folder of {name!r}")
    for key, kind in (("not_run", list), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise TableError(f"{path}: {key} is missing or not a {kind.__name__}")
    for name, check in report["checks"].items():
        items = check.get("items") if isinstance(check, dict) else None
        if not isinstance(items, list) or not isinstance(check.get("notes", []), list) or \
                not all(isinstance(item, dict) and isinstance(item.get("name"), str) for item in items):
            raise TableError(f"{path}: the check {name} is not a status with a list of named items")
    return report


def verdicts(runs):
    """Prints each run's verdict and rows, and raises NotSignedOff unless every run signed off."""
    refused = []
    for run in runs:
        report = run.report
        print(f"{run.path}: {run.verdict} (signoff {report.get('version', 'of unknown version')})")
        checks = ", ".join(f"{name} {check.get('status')}" for name, check in report["checks"].items())
        print(f"  checks: {checks}")
        if report["not_run"]:
            print(f"  not run: {', '.join(report['not_run'])}")
        for name, check in report["checks"].items():
            for item in check["items"] if name != "spec" else []:
                if item.get("status") != "pass":
                    reason = f" [open: {item['pending']}]" if "pending" in item else ""
                    print(f"  {name}: {item.get('status')} {item['name']}: {item.get('text', '')}{reason}")
        lines, unmet = run.statuses()
        print("\n".join(lines))
        if report["verdict"] != "PASS" or report["not_run"] or unmet:
            refused.append(f"{run.path} is {run.verdict}" + (f", rows not met: {', '.join(unmet)}" if unmet else ""))
    if refused:
        raise NotSignedOff("; ".join(refused))


def commit_of(runs):
    """The commit of the clone that ran, once the run's tracked inputs and configurations are shown to equal it."""
    clones = {run.clone for run in runs}
    if len(clones) != 1:
        raise TableError(f"the build folders lie in {len(clones)} clones: {', '.join(map(str, sorted(clones)))}")
    clone = clones.pop()
    commit = git(clone, "rev-parse", "HEAD").decode().strip()
    tracked = set(git(clone, "ls-tree", "-r", "--name-only", "-z", commit).decode().split("\0"))
    files = {path: digest for run in runs for path, digest in run.report["inputs"].items()}
    files.update({path: None for run in runs for path, _ in run.configuration.files})
    changed = []
    for path, digest in sorted(files.items()):
        if path not in tracked:
            continue
        blob = git(clone, "show", f"{commit}:{path}")
        now = digest if digest is not None else hashlib.sha256((clone / path).read_bytes()).hexdigest()
        if hashlib.sha256(blob).hexdigest() != now:
            changed.append(path)
    if changed:
        raise TableError(f"the run's files differ from commit {commit[:12]} of {clone}: {', '.join(changed[:5])}")
    return commit


def read_values(run):
    path = run.folder / "spec" / "values.csv"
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


def row_lines(runs, values, corners):
    """Each row of each configuration: name, notes, about, limit, unit, corner cells, other places, bench,
    what was simulated and signoff's netlist word."""
    lines = []
    for run in runs:
        configuration = run.configuration
        measured = values[run.name]
        known = set()
        for row, locked in configuration.rows():
            known.add(row["name"])
            notes = ([] if locked else ["project row"]) + (["stretch"] if row.get("stretch") else [])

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
            lines.append({"name": row["name"], "notes": notes, "about": row.get("about", ""),
                          "limit": limit_text(row), "unit": unit, "cells": cells, "other": "; ".join(extra),
                          "bench": bench, "simulated": run.simulated(bench), "netlists": ", ".join(netlists)})

        unknown = sorted(set(measured) - known)
        if unknown:
            raise TableError(f"{configuration.name}: values.csv holds rows that the configuration lacks: "
                             f"{', '.join(unknown)}")
    return lines


def capitalised(text):
    return text[:1].upper() + text[1:]


def characteristics(runs, lines, corners):
    table = []
    for line in lines:
        label = f"``{line['name']}``" + (f" ({', '.join(line['notes'])})" if line["notes"] else "")
        if line["about"]:
            label += f"\n\n       {capitalised(line['about'])}"
        table.append([label, line["limit"], line["unit"]] + line["cells"] +
                     [line["other"], f"``{line['bench']}``", line["simulated"], line["netlists"]])

    out = corner_table(runs[0].configuration)
    out.append("A corner's cell lists every value that the bench printed there, in the order printed, "
               "for example one for each reference step. A row that names fewer corners is blank at the others.")
    out.append("")
    out += list_table(["Row", "Limit", "Unit"] + corners + ["Mismatch or one run", "Bench", "Simulated", "values.csv"],
                      table, [28, 9, 6] + [8] * len(corners) + [12, 9, 12, 8])
    return out


def readme_table(lines, corners):
    def cell(text):
        return text.replace("|", "\\|")

    out = ["| Row | Limit | " + " | ".join(corners) + " | Mismatch or one run | Bench | Netlist |",
           "|---" * (len(corners) + 5) + "|"]
    for line in lines:
        label = capitalised(line["about"] or line["name"]) + "".join(f" ({note})" for note in line["notes"])
        limit = f"{line['limit']} {line['unit']}".strip()
        out.append("| " + " | ".join(cell(text) for text in [label, limit] + line["cells"] +
                                     [line["other"], line["bench"], line["simulated"]]) + " |")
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


def with_readme_table(text, table):
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1 or \
            text.index(README_BEGIN) > text.index(README_END):
        raise TableError(f"README must hold the lines {README_BEGIN} and {README_END} once each, in that order")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    return head + "\n".join([README_BEGIN] + table + [README_END]) + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet_tables.py", description=__doc__)
    parser.add_argument("folders", nargs="+", metavar="FOLDER",
                        help="signoff build folder of each configuration, named as it (build/signoff/ramp)")
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder of the two .rst files")
    parser.add_argument("--readme", default=str(ROOT / "README.md"), help="README whose results table is rewritten")
    args = parser.parse_args(argv)

    try:
        runs = [Run(folder) for folder in args.folders]
        verdicts(runs)
        commit = commit_of(runs)
        values = {run.name: read_values(run) for run in runs}
        corners = runs[0].configuration.corners
        modelled = [run for run in runs if "model" in run.configuration.benches]
        if len(modelled) > 1:
            raise TableError("only one build folder may hold the model bench")
        lines = row_lines(runs, values, corners)
        cells = " ".join(filter(None, (run.cells() for run in runs)))
        parameters, missing = model_parameters(modelled[0].folder, corners) if modelled else (None, [])
        readme = Path(args.readme)
        readme_text = readme.read_text()
        with_readme_table(readme_text, [])
    except NotSignedOff as error:
        print(f"error: not signed off, so no table was written: {error}", file=sys.stderr)
        return 1
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    paths = " and ".join(run.path for run in runs)
    verdict = {1: "", 2: "both "}.get(len(runs), "each ") + runs[0].verdict
    source = f"{paths} at commit {commit}, {verdict}"
    sentence = (f"The figures come from {paths} at commit {commit[:12]}, {verdict} "
                f"(signoff {runs[0].report.get('version', 'of unknown version')}).")

    output = Path(args.output)
    (output / "characteristics.rst").write_text(
        "\n".join([f".. generated by make datasheet (doc/datasheet_tables.py) from {source}", "", sentence, ""]
                  + characteristics(runs, lines, corners) + [cells]).rstrip() + "\n")
    readme.write_text(with_readme_table(readme_text, ["", sentence, ""] + readme_table(lines, corners) + [""]))
    if parameters is not None:
        heading = (f".. generated by make datasheet (doc/datasheet_tables.py) from the model runs in "
                   f"{modelled[0].path} at commit {commit}, {modelled[0].verdict}")
        (output / "model_parameters.rst").write_text("\n".join([heading, ""] + parameters).rstrip() + "\n")
    else:
        print("note: no build folder holds the model bench, so model_parameters.rst was not written")
    print(f"wrote {output / 'characteristics.rst'} and the results table of {readme} from {source}")

    if missing:
        print(f"error: the model runs in {modelled[0].path} lack {', '.join(missing)}; "
              "their cells read 'no run'", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
