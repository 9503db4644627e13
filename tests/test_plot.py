import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from measure import write_raw

ROOT = Path(__file__).resolve().parents[1]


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
    result = plot("inl", raw_file, output, "--period", 20, "--codes", 1024, "--low", 0.02, "--high", 0.98)
    assert result.returncode == 0, result.stderr
    check_png(output)


def test_missing_vector_writes_nothing(raw_file, tmp_path):
    output = tmp_path / "fast.png"
    result = plot("fast", raw_file, output, "--refl", "v(absent)")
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
    result = plot("drift", model_points, output)
    assert result.returncode == 2
    assert str(model_points) in result.stderr
    assert not output.exists()


def test_drift_needs_frames_after_convergence(model_points, tmp_path):
    output = tmp_path / "drift.png"
    result = plot("drift", model_points, output, "--skip", 28)
    assert result.returncode == 2
    assert "none after the first 28" in result.stderr
    assert not output.exists()


def test_drift_of_a_missing_file_fails(tmp_path):
    output = tmp_path / "drift.png"
    result = plot("drift", tmp_path / "absent.txt", output)
    assert result.returncode == 2
    assert not output.exists()
