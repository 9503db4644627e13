import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.__main__ import ModelError, Schedule, compile_model, drift_figures, run_model  # noqa: E402
from model.characterise import read_parameters  # noqa: E402

# the parameter file of a model bench run at tt, with the macro's schematic
CASE = ROOT / "tests" / "cases" / "model" / "params_tt.txt"
LIMIT_MV = 6.0


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH, so the model can't run"
    return compile_model(tmp_path_factory.mktemp("model"))


def drift(model, folder, params, ranges=(0, 1)):
    return dict(drift_figures(model, folder, params, ranges))


def test_case_holds_its_drift(model, tmp_path):
    figures = drift(model, tmp_path, CASE)
    assert figures["drift_endpoint_mv"] < LIMIT_MV
    assert figures["drift_frames_fast"] > 1000 and figures["drift_frames_slow"] > 400


# The row takes the worse of the two ranges, so the fast range alone above the limit fails it.
@pytest.mark.parametrize("gain", [0.49, 1.51])
def test_loop_gain_outside_its_window_fails_the_drift_row(model, tmp_path, gain):
    params = read_parameters(CASE)
    nominal = params.loop_gain(1.3)
    params.capacitors.c2 *= nominal / gain
    planted = tmp_path / "params.txt"
    params.write(planted, f"deliberate test case: C2 of {CASE.name} scaled by {nominal / gain:.4f} for g = {gain}")
    assert read_parameters(planted).loop_gain(1.3) == pytest.approx(gain)
    assert drift(model, tmp_path, planted, ranges=(0,))["drift_endpoint_fast_mv"] > LIMIT_MV


def test_model_refuses_a_garbled_parameter_file(model, tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(CASE.read_text().replace("vc_az_step", "vc_az"))
    schedule = Schedule(0, 2.3, 1.0)
    schedule.run(2)
    with pytest.raises(ModelError, match="failed"):
        run_model(model, tmp_path / "run", garbled, schedule)
    assert "unknown parameter vc_az" in (tmp_path / "run" / "vvp.log").read_text()
    with pytest.raises(ModelError, match="failed"):
        run_model(model, tmp_path / "missing", tmp_path / "absent.txt", schedule)
