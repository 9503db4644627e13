import struct
import subprocess
import sys
from pathlib import Path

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
