import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import read_raw

DECK = Path(__file__).parent / "cases" / "rc_step.cir"
TAU = 1e-9


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so its raw files can't be read back"
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_transient(ngspice_run):
    raw = read_raw(ngspice_run / "rc_binary.raw")
    assert raw.names == ["time", "v(out)", "i(vmeas)"]
    time, out, current = raw.time(), raw.vector("v(out)"), raw.vector("i(vmeas)")

    for settled in (1, 2, 4):
        at = 1e-9 + settled * TAU
        assert np.interp(at, time, out) == pytest.approx(1 - np.exp(-settled), rel=5e-3)

    # current into the source's + node reads positive
    late = time > 2e-9
    np.testing.assert_allclose(current[late], (1 - out[late]) / 1e3, rtol=1e-6, atol=1e-12)


def test_ascii_matches_binary(ngspice_run):
    binary = read_raw(ngspice_run / "rc_binary.raw")
    text = read_raw(ngspice_run / "rc_ascii.raw")
    for name in binary.names:
        np.testing.assert_allclose(text.vector(name), binary.vector(name), rtol=1e-12, atol=1e-25)


def test_ac_complex(ngspice_run):
    raw = read_raw(ngspice_run / "rc_ac.raw")
    frequency, out = raw.vector("frequency"), raw.vector("v(out)")
    expected = 1 / (1 + 2j * np.pi * frequency * TAU)
    np.testing.assert_allclose(out, expected, rtol=1e-6)
