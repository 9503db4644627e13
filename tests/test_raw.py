import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import RawFileError, VectorError, read_raw, write_raw

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def raw_file(tmp_path):
    path = tmp_path / "sample.raw"
    write_raw(path, {
        "time": np.linspace(0, 1e-6, 11),
        "v(far)": np.linspace(2.3, 1.0, 11),
        "i(vmeas)": np.full(11, -1e-3),
    })
    return path


def test_round_trip(raw_file):
    raw = read_raw(raw_file)
    assert raw.names == ["time", "v(far)", "i(vmeas)"]
    assert raw.plotname == "Transient Analysis"
    np.testing.assert_array_equal(raw.time(), np.linspace(0, 1e-6, 11))
    np.testing.assert_array_equal(raw.vector("V(FAR)"), np.linspace(2.3, 1.0, 11))
    np.testing.assert_array_equal(raw.vector("i(vmeas)"), np.full(11, -1e-3))


def test_complex_round_trip(tmp_path):
    path = tmp_path / "ac.raw"
    response = np.array([1 + 0j, 0.5 - 0.5j, -0.1j])
    write_raw(path, {"frequency": np.array([1e3, 1e6, 1e9]), "v(out)": response},
              plotname="AC Analysis")
    raw = read_raw(path)
    np.testing.assert_array_equal(raw.vector("frequency"), [1e3, 1e6, 1e9])
    np.testing.assert_array_equal(raw.vector("v(out)"), response)
    with pytest.raises(VectorError, match="not time"):
        raw.time()


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="can't read"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut", [8, 1, 200])
def test_truncated_data(raw_file, cut):
    raw_file.write_bytes(raw_file.read_bytes()[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(raw_file)


def test_truncated_header(raw_file):
    content = raw_file.read_bytes()
    raw_file.write_bytes(content[:content.index(b"Variables:")])
    with pytest.raises(RawFileError, match="header ends"):
        read_raw(raw_file)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 11", b"No. Points: eleven", "bad count"),
    (b"Flags: real", b"Flags real", "unknown header line"),
    (b"Flags: real", b"Flags: double", "unknown flags"),
    (b"\t1\tv(far)", b"\t7\tv(far)", "bad variable line"),
    (b"Plotname: Transient Analysis\n", b"", "lacks Plotname"),
    (b"No. Variables: 3", b"No. Variables: 2", "unknown header line"),
])
def test_garbled_header(raw_file, old, new, message):
    content = raw_file.read_bytes()
    assert old in content
    raw_file.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(raw_file)


def test_trailing_garbage(raw_file):
    raw_file.write_bytes(raw_file.read_bytes() + b"\x01\x02\x03")
    with pytest.raises(RawFileError, match="after the data"):
        read_raw(raw_file)


def test_missing_vector(raw_file):
    with pytest.raises(VectorError, match="no vector 'v\\(refl\\)'"):
        read_raw(raw_file).vector("v(refl)")


def test_nan_data(tmp_path):
    path = tmp_path / "nan.raw"
    far = np.linspace(2.3, 1.0, 11)
    far[4] = np.nan
    write_raw(path, {"time": np.linspace(0, 1e-6, 11), "v(far)": far})
    with pytest.raises(VectorError, match="NaN"):
        read_raw(path).vector("v(far)")


def test_command_line_fails_on_truncated_file(raw_file):
    raw_file.write_bytes(raw_file.read_bytes()[:-8])
    result = subprocess.run([sys.executable, "-m", "measure", "mismatch", str(raw_file)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "truncated" in result.stderr
    assert "=" not in result.stdout
