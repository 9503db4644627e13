import hashlib
import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ff_hot"]
README = """# Project

Text above the table.

<!-- results table: written by make datasheet from the run that it names -->
| old table |
<!-- end of the results table -->

Text below the table.
"""
DECK = "bench/deck.sp"


def git(clone, *words):
    return subprocess.run(["git", "-C", str(clone), "-c", "user.name=test", "-c", "user.email=test@localhost",
                           "-c", "commit.gpgsign=false", *words], check=True, capture_output=True, text=True).stdout


def configuration(clone, name):
    """Each row of a configuration and its includes, and its benches."""
    rows, benches, include = [], {}, f"signoff/{name}.toml"
    while include:
        with open(clone / include, "rb") as handle:
            content = tomllib.load(handle)
        rows += content.get("spec", [])
        benches.update({bench["name"]: bench for bench in content.get("bench", [])})
        include = content.get("include")
    return rows, benches


def report(clone, name, verdict="PASS"):
    """A report.json as signoff writes it, with every binding row passed and every stretch row met."""
    rows, _ = configuration(clone, name)
    items = [{"name": row["name"], "status": "pass", "text": f"1.0 (limit) at tt, {row['name']}"}
             for row in rows if not row.get("stretch")]
    notes = [f"stretch row {row['name']}, met: 0.1 at tt" for row in rows if row.get("stretch")]
    deck = (clone / DECK).read_bytes()
    return {"version": "1.6c", "name": name, "top": None, "verdict": verdict, "release": False, "not_run": [],
            "figures": {},
            "checks": {"lock": {"status": "pass", "seconds": 0.1, "items": [], "figures": {}, "notes": []},
                       "spec": {"status": "pass", "seconds": 1.0, "items": items, "figures": {}, "notes": notes}},
            "inputs": {DECK: hashlib.sha256(deck).hexdigest(), "build/untracked.spice": "0" * 64}}


def write_report(folder, content):
    (folder / "report.json").write_text(json.dumps(content, indent=1) + "\n")


def edit_report(folder, change):
    content = json.loads((folder / "report.json").read_text())
    change(content)
    write_report(folder, content)


@pytest.fixture
def clone(tmp_path):
    clone = tmp_path / "clone"
    (clone / "signoff").mkdir(parents=True)
    for path in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(path, clone / "signoff" / path.name)
    (clone / "bench").mkdir()
    (clone / DECK).write_text("deck as committed\n")
    git(clone, "init", "-q")
    git(clone, "add", ".")
    git(clone, "commit", "-q", "-m", "case")
    return clone


def build_folder(clone, name):
    folder = clone / "build" / "signoff" / name
    (folder / "spec").mkdir(parents=True)
    _, benches = configuration(clone, name)
    for bench, settings in benches.items():
        if "deck" in settings or bench == "agreement":
            (folder / "spec" / bench / "tt").mkdir(parents=True)
            shutil.copy(CASES / "cells.spice", folder / "spec" / bench / "tt" / "cells.spice")
    write_report(folder, report(clone, name))
    return folder


@pytest.fixture
def build(clone):
    folder = build_folder(clone, "ramp")
    shutil.copy(CASES / "values.csv", folder / "spec" / "values.csv")
    for corner in CORNERS:
        (folder / "spec" / "model" / corner).mkdir(parents=True)
        for name in ("params.txt", "command.log"):
            shutil.copy(CASES / name, folder / "spec" / "model" / corner / name)
    return folder


@pytest.fixture
def core(clone):
    folder = build_folder(clone, "ramp_analog")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                "core_charge,tt,-0.0078,fC,layout\n")
    return folder


@pytest.fixture
def output(tmp_path):
    folder = tmp_path / "doc"
    folder.mkdir()
    (folder / "README.md").write_text(README)
    return folder


def generate(output, *folders):
    return subprocess.run([sys.executable, "doc/datasheet_tables.py", *map(str, folders), "--output", str(output),
                           "--readme", str(output / "README.md")], cwd=ROOT, capture_output=True, text=True)


def untouched(output):
    return sorted(path.name for path in output.iterdir()) == ["README.md"] and \
        (output / "README.md").read_text() == README


def rows(path):
    """First line of each cell of a list-table, by the first line of its first cell."""
    table, row = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            table[row[0]] = row
        elif line.startswith("     -") and row is not None:
            row.append(line[7:])
    return table


def test_signed_off_run_names_itself(build, clone, output, tmp_path):
    result = generate(output, build)
    assert result.returncode == 0, result.stderr
    commit = git(clone, "rev-parse", "HEAD").strip()
    for name in ("characteristics.rst", "model_parameters.rst"):
        text = (output / name).read_text()
        first = text.splitlines()[0]
        assert first.startswith(".. generated by make datasheet (doc/datasheet_tables.py) from ")
        assert f"build/signoff/ramp at commit {commit}, SIGNOFF PASS" in first
        assert str(tmp_path) not in text
    assert f"The figures come from build/signoff/ramp at commit {commit[:12]}, SIGNOFF PASS (signoff 1.6c)." \
        in (output / "characteristics.rst").read_text()
    assert "build/signoff/ramp: SIGNOFF PASS (signoff 1.6c)" in result.stdout
    assert "  pass     endpoint_fast: 1.0 (limit) at tt, endpoint_fast" in result.stdout
    assert "  stretch  ramp_noise, met: 0.1 at tt" in result.stdout


def test_readme_table(build, clone, output):
    result = generate(output, build)
    assert result.returncode == 0, result.stderr
    text = (output / "README.md").read_text()
    before, rest = text.split("<!-- results table: written by make datasheet from the run that it names -->\n")
    table, after = rest.split("<!-- end of the results table -->\n")
    assert before == "# Project\n\nText above the table.\n\n"
    assert after == "\nText below the table.\n"
    assert "| old table |" not in table
    commit = git(clone, "rev-parse", "HEAD").strip()
    assert f"The figures come from build/signoff/ramp at commit {commit[:12]}, SIGNOFF PASS" in table
    lines = table.splitlines()
    assert "| Row | Limit | tt | ss_cold | ff_hot | Mismatch or one run | Bench | Netlist |" in lines
    assert ("| End point error after convergence, fast range, untrimmed (main function at every corner) "
            "| at most 6 mV | 1.165 | 0.9336 | 1.647 |  | fast | transistors, ramp_core extracted, "
            "other cells schematic |") in lines
    assert any(line.startswith("| Periods to within 6 mV after each reference step, fast range, transistors | "
                               "at most 6 periods | 1, 3 | not measured | not measured |") for line in lines)
    assert any(line.endswith("| model | model |") and "(project row)" in line for line in lines)

    # a second run replaces the table and keeps the text around it
    result = generate(output, build)
    assert result.returncode == 0, result.stderr
    assert (output / "README.md").read_text() == text


def test_characteristics(build, output):
    result = generate(output, build)
    assert result.returncode == 0, result.stderr
    text = (output / "characteristics.rst").read_text()
    table = rows(output / "characteristics.rst")

    assert table["Row"] == ["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "Mismatch or one run", "Bench",
                            "Simulated", "values.csv"]
    assert table["``endpoint_fast``"][1:] == ["at most 6", "mV", "1.165", "0.9336", "1.647", "", "``fast``",
                                              "transistors, ramp_core extracted, other cells schematic", "schematic"]
    assert table["``endpoint_mismatch``"][3:7] == ["", "", "", "1.067 to 1.267 (3 tt samples)"]
    assert table["``recovery_fast``"][1:6] == ["at most 6", "periods", "1, 3", "not measured", "not measured"]
    assert table["``loop_gain_fast``"][1:4] == ["0.5 to 1.5", "", "0.9883"]
    assert table["``supply_current``"][3:6] == ["1.501", "", ""]
    assert table["``model_recovery_slow``"][3:4] + table["``model_recovery_slow``"][8:9] == ["2", "model"]
    assert table["``model_agreement``"][8] == "model against transistors, ramp_core extracted, other cells schematic"
    assert table["``ramp_noise`` (stretch)"][3] == "not measured"
    assert "simulate ramp_core from its extraction and a1 and bias from their schematics." in text


def test_model_parameters(build, output):
    result = generate(output, build)
    assert result.returncode == 0, result.stderr
    table = rows(output / "model_parameters.rst")

    assert table["C3, fast range (pF)"][1:] == ["1", "1", "1"]
    assert table["C3, slow range (pF)"][1] == "24"
    assert table["C2 (pF)"][1] == "12"
    assert table["VC step from switch charge, every period (uV)"][1] == "-80"
    assert table["VC, span 1.30 V, VREF_H 2.30 V (V)"][1] == "2.383"
    assert table["Slope current, span 1.30 V, VREF_H 2.30 V (uA)"][1] == "0.8667"
    assert table["g, fast range, span 1.10 V, VREF_H 2.00 V"][1] == "0.97"
    assert table["g, fast range, span 1.30 V, VREF_H 2.30 V"][1] == "1"
    assert table["g, slow range, span 1.30 V, VREF_H 2.30 V"][1] == "1"
    assert table["g, fast range, span 1.45 V, VREF_H 2.45 V"][1] == "1.015"
    assert table["VC, span 1.45 V, VREF_H 2.45 V (V)"][1] == "2.362"
    assert table["g, fast range, model bench over its 200 mV steps"][1] == "0.9863, 0.9855"
    assert table["g, slow range, model bench over its 200 mV steps"][1] == "0.9856, 0.9848"


def test_both_configurations(build, core, clone, output):
    result = generate(output, build, core)
    assert result.returncode == 0, result.stderr
    commit = git(clone, "rev-parse", "HEAD").strip()
    first = (output / "characteristics.rst").read_text().splitlines()[0]
    assert first.endswith(f"from build/signoff/ramp and build/signoff/ramp_analog at commit {commit}, both SIGNOFF PASS")
    assert rows(output / "characteristics.rst")["``core_charge`` (project row)"][3] == "-0.0078"
    assert "build/signoff/ramp_analog: SIGNOFF PASS" in result.stdout


# verdicts and rows that must keep the tables from being written


def item(content, name):
    return next(item for item in content["checks"]["spec"]["items"] if item["name"] == name)


def failed(content):
    content["verdict"] = "FAIL"
    content["checks"]["spec"]["status"] = "fail"
    row = "core_charge" if content["name"] == "ramp_analog" else "endpoint_fast"
    item(content, row).update(status="fail", text="6.2 mV (at most 6) at ff_hot")


def opened(content):
    content["verdict"] = "OPEN"
    content["checks"]["spec"]["status"] = "open"
    item(content, "endpoint_fast").update(status="fail", text="6.2 mV (at most 6) at ff_hot",
                                          pending="the third attempt is under way")


def fault_open(content):
    content["verdict"] = "OPEN"
    content["checks"]["faults"] = {"status": "open", "seconds": 9.0, "figures": {}, "notes": [], "items": [
        {"name": "cascode_gate_width", "status": "fail", "text": "caught by nothing", "pending": "rebuilt later"}]}


def fault_missed(content):
    content["verdict"] = "FAIL"
    content["checks"]["faults"] = {"status": "fail", "seconds": 9.0, "figures": {}, "notes": [], "items": [
        {"name": "cascode_gate_width", "status": "fail", "text": "caught by nothing"}]}


def partial(content):
    content["verdict"] = "PARTIAL"
    content["not_run"] = ["lock", "faults"]


def dropped(content):
    content["checks"]["spec"]["items"] = [item for item in content["checks"]["spec"]["items"]
                                          if item["name"] != "endpoint_slow"]


def unmeasured(content):
    content["verdict"] = "FAIL"
    item(content, "endpoint_slow").update(status="error", text="1 of 3 runs gave no value at ff_hot")


@pytest.mark.parametrize("change, verdict, row", [
    (failed, "SIGNOFF FAIL", "endpoint_fast (fail)"),
    (opened, "SIGNOFF OPEN", "endpoint_fast (open)"),
    (fault_open, "SIGNOFF OPEN", None),
    (fault_missed, "SIGNOFF FAIL", None),
    (partial, "SIGNOFF PARTIAL", None),
    (dropped, "SIGNOFF PASS", "endpoint_slow (not measured)"),
    (unmeasured, "SIGNOFF FAIL", "endpoint_slow (error)"),
])
def test_unsigned_run_writes_nothing(build, output, change, verdict, row):
    edit_report(build, change)
    result = generate(output, build)
    assert result.returncode == 1
    assert f"build/signoff/ramp: {verdict}" in result.stdout
    assert f"error: not signed off, so no table was written: build/signoff/ramp is {verdict}" in result.stderr
    if row:
        assert f"rows not met: {row}" in result.stderr
    assert untouched(output)


def test_open_row_prints_its_reason(build, output):
    edit_report(build, opened)
    result = generate(output, build)
    assert result.returncode == 1
    assert "  open     endpoint_fast: 6.2 mV (at most 6) at ff_hot [open: the third attempt is under way]" \
        in result.stdout


def test_other_checks_print_what_they_missed(build, output):
    edit_report(build, fault_open)
    result = generate(output, build)
    assert result.returncode == 1
    assert "  checks: lock pass, spec pass, faults open" in result.stdout
    assert "  faults: fail cascode_gate_width: caught by nothing [open: rebuilt later]" in result.stdout


def test_partial_run_names_what_was_left_out(build, output):
    edit_report(build, partial)
    result = generate(output, build)
    assert result.returncode == 1
    assert "  not run: lock, faults" in result.stdout


@pytest.mark.parametrize("failing", ["ramp", "ramp_analog"])
def test_either_configuration_failing_stops_both(build, core, output, failing):
    edit_report({"ramp": build, "ramp_analog": core}[failing], failed)
    result = generate(output, build, core)
    assert result.returncode == 1
    assert f"build/signoff/{failing} is SIGNOFF FAIL" in result.stderr
    other = {"ramp": "ramp_analog", "ramp_analog": "ramp"}[failing]
    assert f"build/signoff/{other} is" not in result.stderr
    assert untouched(output)


def test_missed_stretch_row_is_printed_and_passes(build, output):
    def missed(content):
        content["checks"]["spec"]["notes"] = [note.replace(", met:", ", missed:")
                                              for note in content["checks"]["spec"]["notes"]]
    edit_report(build, missed)
    result = generate(output, build)
    assert result.returncode == 0, result.stderr
    assert "  stretch  ramp_noise, missed: 0.1 at tt" in result.stdout


# inputs that can't be read, and runs that are not what the commit holds


def test_missing_report_fails(build, output):
    (build / "report.json").unlink()
    result = generate(output, build)
    assert result.returncode == 2
    assert "report.json: missing, so the run's verdict is unknown" in result.stderr
    assert untouched(output)


@pytest.mark.parametrize("text, message", [
    ("{\"verdict\": \"PASS\"", "Expecting"),
    ("[]", "holds no checks"),
    (None, "verdict 'SIGNED' is none of"),
    ("other", "the report is of 'ramp_other'"),
    ("items", "the check spec is not a status with a list of named items"),
])
def test_garbled_report_fails(build, output, text, message):
    if text is None:
        edit_report(build, lambda content: content.update(verdict="SIGNED"))
    elif text == "other":
        edit_report(build, lambda content: content.update(name="ramp_other"))
    elif text == "items":
        edit_report(build, lambda content: content["checks"]["spec"]["items"].append("endpoint_fast pass"))
    else:
        (build / "report.json").write_text(text)
    result = generate(output, build)
    assert result.returncode == 2
    assert message in result.stderr
    assert untouched(output)


def test_input_unlike_the_commit_fails(build, output):
    edit_report(build, lambda content: content["inputs"].update({DECK: hashlib.sha256(b"edited\n").hexdigest()}))
    result = generate(output, build)
    assert result.returncode == 2
    assert "the run's files differ from commit" in result.stderr
    assert result.stderr.rstrip().endswith(f": {DECK}")
    assert untouched(output)


def test_configuration_unlike_the_commit_fails(build, clone, output):
    with open(clone / "signoff" / "ramp.toml", "a") as handle:
        handle.write("\n# edited after the commit\n")
    result = generate(output, build)
    assert result.returncode == 2
    assert result.stderr.rstrip().endswith(": signoff/ramp.toml")
    assert untouched(output)


def test_folder_outside_a_clone_fails(build, clone, output, tmp_path):
    moved = tmp_path / "loose" / "ramp"
    shutil.copytree(build, moved)
    result = generate(output, moved)
    assert result.returncode == 2
    assert "not a git repository" in result.stderr
    assert untouched(output)


def test_readme_without_markers_fails(build, output):
    (output / "README.md").write_text("# Project\n\n| old table |\n")
    result = generate(output, build)
    assert result.returncode == 2
    assert "README must hold the lines" in result.stderr
    assert sorted(path.name for path in output.iterdir()) == ["README.md"]


@pytest.mark.parametrize("text, message", [
    (None, "spec/fast: no run folder"),
    ("* ramp_core\n.subckt ramp_core a b\n.ends\n", "the first line is not signoff's"),
    ("* The cells of bench fast\n", "names no cell"),
])
def test_run_folder_without_cells_fails(build, output, text, message):
    if text is None:
        shutil.rmtree(build / "spec" / "fast")
    else:
        (build / "spec" / "fast" / "tt" / "cells.spice").write_text(text)
    result = generate(output, build)
    assert result.returncode == 2
    assert message in result.stderr
    assert untouched(output)


# model runs and values


def test_missing_corner_is_written_and_fails(build, output):
    (build / "spec" / "model" / "ff_hot" / "params.txt").unlink()
    result = generate(output, build)
    assert result.returncode == 1
    assert "lack ff_hot (params.txt)" in result.stderr
    assert rows(output / "model_parameters.rst")["Cf (pF)"][1:] == ["2", "2", "no run"]


def test_missing_loop_gains_are_written_and_fail(build, output):
    (build / "spec" / "model" / "ss_cold" / "command.log").write_text("loop_gain_fast = 0.91\n")
    result = generate(output, build)
    assert result.returncode == 1
    assert "lack ss_cold (loop gains in command.log)" in result.stderr
    table = rows(output / "model_parameters.rst")
    assert table["g, fast range, model bench over its 200 mV steps"][2] == "0.91"
    assert table["g, slow range, model bench over its 200 mV steps"][2] == "no run"


def test_missing_values_fail(build, output):
    (build / "spec" / "values.csv").unlink()
    result = generate(output, build)
    assert result.returncode == 2
    assert "values.csv: missing" in result.stderr
    assert untouched(output)


@pytest.mark.parametrize("line, message", [
    ("endpoint_fast,tt,1.2 mV,mV,schematic", "is not a number"),
    ("endpoint_fast,tt,1.2,mV", "4 fields"),
    ("endpoint_fast,tt,1.2,V,schematic", "is in 'V'"),
    ("endpoint_faster,tt,1.2,mV,schematic", "rows that the configuration lacks: endpoint_faster"),
])
def test_garbled_values_fail(build, output, line, message):
    with open(build / "spec" / "values.csv", "a") as handle:
        handle.write(line + "\n")
    result = generate(output, build)
    assert result.returncode == 2
    assert message in result.stderr
    assert untouched(output)


@pytest.mark.parametrize("old, new, message", [
    ("cf 2.000000e-12", "cf two", "could not convert"),
    ("table slope_current 4 5", "table slope_current 4 6", "4 x 6 lines"),
    ("c2 1.200000e-11\n", "", "parameters are"),
])
def test_garbled_parameters_fail(build, output, old, new, message):
    path = build / "spec" / "model" / "ss_cold" / "params.txt"
    path.write_text(path.read_text().replace(old, new))
    result = generate(output, build)
    assert result.returncode == 2
    assert message in result.stderr
    assert untouched(output)


def test_span_outside_the_table_fails(build, output):
    path = build / "spec" / "model" / "tt" / "params.txt"
    path.write_text(path.read_text().replace("c3_fast 1.000000e-12", "c3_fast 2.000000e-12"))
    result = generate(output, build)
    assert result.returncode == 2
    assert "outside the table" in result.stderr
    assert untouched(output)
