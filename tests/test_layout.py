import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def draw(tmp_path, edits=()):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    script = tmp_path / "layout" / "ramp_analog.py"
    text = script.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    script.write_text(text)
    environment = dict(os.environ, RAMP_ANALOG_PNG="0",
                       KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    return subprocess.run([PYTHON, str(script)], cwd=tmp_path, env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    result = draw(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_abstract_has_every_port_as_a_pin(drawn):
    lef = (drawn / "build" / "layout" / "ramp_analog.lef").read_text()
    ports = ["vdda", "vssa", "ibias", "vrefh", "vrefl", "ramp", "vg2", "a2g", "a1amp", "a1out", "vc", "vg1", "a1n",
             "vcmi"] + [phase + suffix for suffix in ("_l", "_lb")
                        for phase in ("rst", "steer", "samp_top", "samp_bot", "xfer", "az", "drive", "preset", "slow",
                                      "dir")]
    pins = [line.split()[1] for line in lef.splitlines() if line.strip().startswith("PIN ")]
    assert sorted(pins) == sorted(ports)
    assert "SIZE" in lef and "OBS" in lef


def test_arrays_left_low_stop_the_drawing(tmp_path):
    # c3's lowest buses then run across the summing side's trunks on their way to the channel
    result = draw(tmp_path, [("caps_y = max(BOTTOM, summing_top + 3.0 - cap_array.lowest_c3_bus(0.0))", "caps_y = BOTTOM")])
    assert result.returncode != 0
    assert "crossings between the ramp's side and the summing side" in result.stdout + result.stderr
