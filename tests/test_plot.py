import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from measure import plot as plots
from measure import write_raw
from measure.runs import RunError, netlist_of, run_of

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "datasheet" / "cells.spice"


@pytest.fixture
def raw_file(tmp_path):
    errors = [140, -30, 8, 2, 1, 1, 1, 1, 60, 12, 3, 1, 1, 1, -90, -20, 4, 1, 1, 1]
    periods = [synthetic.period(2.3, 1.0, 1.0 + error / 1e3, lead=50e-9) for error in errors]
    periods[-1]["bow"] = 0.8
    path = tmp_path / "fast.raw"
    write_raw(path, synthetic.build(periods))
    return path


def plot(*argv):
    return subprocess.run([sys.executable, "-m", "measure.plot"] + [str(item) for item in argv],
                          cwd=ROOT, capture_output=True, text=True)


def check_png(path):
    content = path.read_bytes()
    assert content[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", content[16:24]) == (900, 600)
    assert len(content) < 150_000


def test_fast(raw_file, tmp_path):
    output = tmp_path / "fast.png"
    result = plot("fast", raw_file, output, "--steps", "8,14", "--title", "fast, synthetic")
    assert result.returncode == 0, result.stderr
    check_png(output)


def test_inl(raw_file, tmp_path):
    output = tmp_path / "inl.png"
    result = plot("inl", raw_file, output, "--period", 20, "--codes", 1024, "--low", 0.02, "--high", 0.98,
                  "--title", "inl, synthetic")
    assert result.returncode == 0, result.stderr
    check_png(output)


def test_missing_vector_writes_nothing(raw_file, tmp_path):
    output = tmp_path / "fast.png"
    result = plot("fast", raw_file, output, "--refl", "v(absent)", "--title", "fast, synthetic")
    assert result.returncode == 2
    assert "no vector 'v(absent)'" in result.stderr
    assert not output.exists()


@pytest.fixture
def model_points(tmp_path):
    # 8 periods of convergence, then references falling by 150 mV over 20 frames
    period = np.arange(2, 30)
    vrefh = np.concatenate((np.full(8, 2.3), np.linspace(2.3, 2.15, 20)))
    vrefl = vrefh - 1.25
    end = vrefl + np.concatenate(([0.1, 0.01], np.full(26, 0.0004)))
    lines = [f"{number} {number * 40000.0:.3f} 1 {high:.6f} {low:.6f} {stop:.9f} {high - 0.0005:.9f}"
             for number, high, low, stop in zip(period, vrefh, vrefl, end)]
    path = tmp_path / "endpoints.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_endpoints(tmp_path):
    errors = [120, 9, 2, 1, 1, 1, 1, 1, 1, 1, 1, 1]
    raw = tmp_path / "slow_powerup.raw"
    write_raw(raw, synthetic.build([synthetic.period(2.3, 1.0, 1.0 + error / 1e3) for error in errors]))
    output = tmp_path / "powerup.png"
    result = plot("endpoints", raw, output, "--title", "slow_powerup, synthetic")
    assert result.returncode == 0, result.stderr
    check_png(output)


def test_drift(model_points, tmp_path):
    output = tmp_path / "drift.png"
    result = plot("drift", model_points, output, "--title", "drift, synthetic")
    assert result.returncode == 0, result.stderr
    check_png(output)


def test_drift_refuses_a_garbled_file(model_points, tmp_path):
    lines = model_points.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:6])
    model_points.write_text("\n".join(lines) + "\n")
    output = tmp_path / "drift.png"
    result = plot("drift", model_points, output, "--title", "drift, synthetic")
    assert result.returncode == 2
    assert str(model_points) in result.stderr
    assert not output.exists()


def test_drift_needs_frames_after_convergence(model_points, tmp_path):
    output = tmp_path / "drift.png"
    result = plot("drift", model_points, output, "--skip", 28, "--title", "drift, synthetic")
    assert result.returncode == 2
    assert "none after the first 28" in result.stderr
    assert not output.exists()


def test_drift_of_a_missing_file_fails(tmp_path):
    output = tmp_path / "drift.png"
    result = plot("drift", tmp_path / "absent.txt", output, "--title", "drift, synthetic")
    assert result.returncode == 2
    assert not output.exists()


# titles from the run folder that signoff made


def run_folder(tmp_path, bench, corner="tt"):
    folder = tmp_path / "out" / "spec" / bench / corner
    folder.mkdir(parents=True)
    shutil.copy(CELLS, folder / "cells.spice")
    return folder


def headings(monkeypatch):
    seen = []
    monkeypatch.setattr(plots, "save", lambda figure, args, heading: seen.append(heading))
    return seen


def test_titles_name_bench_corner_and_netlist(raw_file, model_points, tmp_path, monkeypatch):
    seen = headings(monkeypatch)
    fast = run_folder(tmp_path, "fast", "ss_cold")
    shutil.copy(raw_file, fast / "fast.raw")
    slow = run_folder(tmp_path, "slow")
    shutil.copy(raw_file, slow / "slow.raw")
    model = run_folder(tmp_path, "model")
    (model / "drift").mkdir()
    shutil.copy(model_points, model / "drift" / "endpoints.txt")

    assert plots.main(["fast", str(fast / "fast.raw"), str(tmp_path / "a.png"), "--steps", "8,14"]) == 0
    assert plots.main(["inl", str(slow / "slow.raw"), str(tmp_path / "b.png"), "--codes", "4096"]) == 0
    assert plots.main(["inl", str(fast / "fast.raw"), str(tmp_path / "c.png"), "--period", "19",
                       "--codes", "1000"]) == 0
    assert plots.main(["endpoints", str(slow / "slow.raw"), str(tmp_path / "d.png")]) == 0
    assert plots.main(["drift", str(model / "drift" / "endpoints.txt"), str(tmp_path / "e.png")]) == 0
    mixed = "ramp_core extracted, other cells schematic"
    assert seen == [f"ramp and end points: fast bench, ss_cold, {mixed}",
                    f"12-bit INL of period 20: slow bench, tt, {mixed}",
                    f"INL at 1000 codes of period 19: fast bench, ss_cold, {mixed}",
                    f"end points: slow bench, tt, {mixed}",
                    "reference drift: model bench, tt, model"]


def test_given_title_wins(raw_file, tmp_path, monkeypatch):
    seen = headings(monkeypatch)
    slow = run_folder(tmp_path, "slow")
    shutil.copy(raw_file, slow / "slow.raw")
    assert plots.main(["endpoints", str(slow / "slow.raw"), str(tmp_path / "a.png"), "--title", "own"]) == 0
    assert seen == ["own"]


def test_no_title_outside_a_run_fails(raw_file, model_points, tmp_path):
    for kind, source in (("fast", raw_file), ("drift", model_points)):
        output = tmp_path / f"{kind}.png"
        result = plot(kind, source, output)
        assert result.returncode == 2
        assert "lies in no signoff run folder" in result.stderr
        assert not output.exists()


def test_run_of(tmp_path):
    folder = run_folder(tmp_path, "slow_powerup")
    (folder / "slow_powerup.raw").write_bytes(b"")
    assert run_of(folder / "slow_powerup.raw") == ("slow_powerup", "tt", folder.resolve())
    loose = tmp_path / "loose"
    loose.mkdir()
    shutil.copy(CELLS, loose / "cells.spice")
    with pytest.raises(RunError, match="not a run folder"):
        run_of(loose / "fast.raw")


CORE = "* ramp_core, extracted by the project\n* ramp_core\n.subckt ramp_core a b\n.ends ramp_core\n"
SWITCH = "* switch, extracted by Magic\n.subckt switch a b\n.ends switch\n"
A1 = "* a1\n.subckt a1 a b\n* output stage\nxdrv a b a a sg13_hv_pmos w=1u l=1u\n.ends a1\n"


@pytest.mark.parametrize("parts, expected", [
    ([A1], "schematic"),
    ([CORE], "ramp_core extracted"),
    ([CORE, A1], "ramp_core extracted, other cells schematic"),
    ([A1, CORE], "ramp_core extracted, other cells schematic"),
    ([CORE, SWITCH], "ramp_core and switch extracted"),
    ([SWITCH, A1, CORE], "switch and ramp_core extracted, other cells schematic"),
])
def test_netlist_of(tmp_path, parts, expected):
    (tmp_path / "cells.spice").write_text("* The cells of bench fast\n" + "".join(parts))
    assert netlist_of(tmp_path) == expected


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("", "the first line is not"),
    ("* ramp_core, extracted by the project\n", "the first line is not"),
    ("* The cells of bench fast\n.subckt a1 a b\n.ends a1\n", "names no cell"),
])
def test_netlist_of_a_garbled_run_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(RunError, match=message):
        netlist_of(tmp_path)
