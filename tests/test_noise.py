import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, VectorError, read_raw, write_raw
from measure.__main__ import main
from measure.noise import continuous_variance, kt_over_c, loop_factor, ramp_noise, read_loop, read_spectrum

DECK = Path(__file__).parent / "cases" / "rc_noise.cir"
NOISE_PLOT = "Noise Spectral Density Curves"
SLOW = 36e-6


def sweep(start=1.0, stop=1e9, per_decade=40):
    return np.geomspace(start, stop, int(round(per_decade * np.log10(stop / start))) + 1)


def single_pole(frequency, floor, pole):
    return np.sqrt(floor / (1 + (frequency / pole) ** 2))


def save(tmp_path, frequency, density, name="onoise_spectrum"):
    path = tmp_path / "noise.raw"
    write_raw(path, {"frequency": frequency, name: density}, plotname=NOISE_PLOT)
    return path


def loop(tmp_path, c3=24e-12, cf=2e-12, g=1.0):
    path = tmp_path / "loop.txt"
    path.write_text(f"c3 {c3:.6e}\ncf {cf:.6e}\ng {g:.6e}\n")
    return path


def run(capsys, *argv):
    if "--loop" not in argv:
        argv = argv + ("--loop", loop(Path(argv[0]).parent))
    code = main(["noise"] + [str(item) for item in argv])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line {line!r}"
        figures[name] = float(value)
    return code, figures, output.err


@pytest.mark.parametrize("pole", [1e3, 1e4, 3e4, 1e6, 1e8])
@pytest.mark.parametrize("seconds", [SLOW, 2e-6])
def test_single_pole(pole, seconds):
    floor = 1e-14
    frequency = sweep()
    exact = floor * np.pi * pole * (1 - np.exp(-2 * np.pi * pole * seconds))
    # the sweep stops at 1 GHz, so the tail above it is left out
    exact -= 2 * floor * pole**2 / frequency[-1]
    variance = continuous_variance(frequency, single_pole(frequency, floor, pole), seconds)
    assert variance == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("periods", [1000.25, 1000.75, 5000.5])
def test_white_up_to_a_brick_wall(periods):
    floor = 1e-14
    top = periods / SLOW
    frequency = sweep(stop=top)
    exact = 2 * floor * top - floor * np.sin(2 * np.pi * top * SLOW) / (np.pi * SLOW)
    variance = continuous_variance(frequency, np.full(frequency.size, np.sqrt(floor)), SLOW)
    assert variance == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("start", [1.0, 100.0, 2000.0])
def test_flicker(start):
    # 2K(ln(f2/f1) - Ci(2 pi f2 T) + Ci(2 pi f1 T)) with f1 T << 1 << f2 T
    coefficient, top = 1e-12, 1e10
    frequency = sweep(start=start, stop=top)
    exact = 2 * coefficient * (np.euler_gamma + np.log(2 * np.pi * top * SLOW))
    variance = continuous_variance(frequency, np.sqrt(coefficient / frequency), SLOW)
    assert variance == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("start", [1.0, 2000.0])
def test_integrated_white_current(start):
    # S = A/f^2 down to 0 Hz gives 2 pi^2 A T
    coefficient = 1e-20
    frequency = sweep(start=start)
    exact = 2 * np.pi**2 * coefficient * SLOW - 2 * coefficient / frequency[-1]
    variance = continuous_variance(frequency, np.sqrt(coefficient) / frequency, SLOW)
    assert variance == pytest.approx(exact, rel=1e-3)


def test_steeper_than_one_over_f_cubed_fails():
    frequency = sweep()
    with pytest.raises(MeasureError, match="dc path"):
        continuous_variance(frequency, 1e-9 * frequency**-1.6, SLOW)


@pytest.mark.parametrize("start, stop, message", [
    (1e4, 1e9, "sweep starts"),
    (1.0, 1e6, "sweep stops"),
])
def test_sweep_too_narrow_fails(start, stop, message):
    frequency = sweep(start, stop)
    with pytest.raises(MeasureError, match=message):
        continuous_variance(frequency, single_pole(frequency, 1e-14, 1e4), SLOW)


def test_zero_density_fails():
    frequency = sweep()
    density = single_pole(frequency, 1e-14, 1e4)
    density[100] = 0.0
    with pytest.raises(MeasureError, match="positive"):
        continuous_variance(frequency, density, SLOW)


def test_sampled_terms():
    # kT at 27 C is 1.380649e-23 * 300.15 = 4.1440e-21 J
    assert np.sqrt(kt_over_c(24e-12, 27)) == pytest.approx(13.140e-6, rel=1e-4)
    assert np.sqrt(kt_over_c(2e-12, 27)) == pytest.approx(45.520e-6, rel=1e-4)
    assert np.sqrt(kt_over_c(2e-12, 70)) == pytest.approx(48.671e-6, rel=1e-4)
    assert loop_factor(1.0) == 1.0
    assert loop_factor(0.8) == pytest.approx(0.8 / 1.2)
    assert loop_factor(1.2) == pytest.approx(1.2 / 0.8)


@pytest.mark.parametrize("gain", [0.0, 2.0, -0.5, 2.5])
def test_loop_gain_outside_the_stable_range_fails(gain):
    with pytest.raises(MeasureError, match="between 0 and 2"):
        loop_factor(gain)


def test_terms_add_as_variances():
    frequency = sweep()
    terms = ramp_noise(frequency, single_pole(frequency, 1e-14, 1e4), SLOW, 24e-12, 2e-12, 0.8, 27)
    assert terms.reset == pytest.approx(13.140e-6**2, rel=2e-4)
    assert terms.cf == pytest.approx(45.520e-6**2 * 0.8 / 1.2, rel=2e-4)
    assert terms.total == pytest.approx(terms.continuous + terms.reset + terms.cf)


def test_command_line(tmp_path, capsys):
    floor, pole = 1e-15, 3e4
    frequency = sweep()
    path = save(tmp_path, frequency, single_pole(frequency, floor, pole))
    code, figures, messages = run(capsys, path, "--loop", loop(tmp_path, g=0.8), "--temp-c", "70")
    assert code == 0, messages
    assert list(figures) == ["ramp_noise_mv", "noise_continuous_mv", "noise_reset_mv", "noise_cf_mv"]
    assert "estimate" in messages

    continuous = np.sqrt(floor * np.pi * pole) * 1e3
    reset = np.sqrt(1.380649e-23 * 343.15 / 24e-12) * 1e3
    cf = np.sqrt(1.380649e-23 * 343.15 / 2e-12 * 0.8 / 1.2) * 1e3
    assert figures["noise_continuous_mv"] == pytest.approx(continuous, abs=1e-4)
    assert figures["noise_reset_mv"] == pytest.approx(reset, abs=1e-4)
    assert figures["noise_cf_mv"] == pytest.approx(cf, abs=1e-4)
    assert figures["ramp_noise_mv"] == pytest.approx(np.sqrt(continuous**2 + reset**2 + cf**2), abs=1e-4)


def test_command_line_options(tmp_path, capsys):
    frequency = sweep()
    path = save(tmp_path, frequency, single_pole(frequency, 1e-15, 3e4))
    code, figures, messages = run(capsys, path, "--loop", loop(tmp_path, c3=6e-12, cf=8e-12), "--ramp-seconds", "2e-6")
    assert code == 0, messages
    assert figures["noise_reset_mv"] == pytest.approx(2 * 0.013140, abs=1e-4)
    assert figures["noise_cf_mv"] == pytest.approx(0.045520 / 2, abs=1e-4)


def test_loop_values_are_read_by_name(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("g 0.9\ncf 2e-12\nc3 2.4e-11\n")
    assert read_loop(path) == {"g": 0.9, "cf": 2e-12, "c3": 2.4e-11}


@pytest.mark.parametrize("text, message", [
    ("c3 2.4e-11\ncf 2e-12\n", "must give c3, cf, g"),
    ("c3 2.4e-11\ncf 2e-12\ng 1.0\ng 0.9\n", "given twice"),
    ("c3 2.4e-11\ncf 2e-12\ncf\n", "garbled"),
    ("c3 2.4e-11\ncf two\ng 1.0\n", "garbled"),
    ("c3 2.4e-11\ncf 2e-12\ng nan\n", "as numbers"),
])
def test_garbled_loop_values_fail(tmp_path, text, message):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_loop(path)


def test_missing_loop_values_fail(tmp_path, capsys):
    frequency = sweep()
    path = save(tmp_path, frequency, single_pole(frequency, 1e-14, 1e4))
    code, figures, messages = run(capsys, path, "--loop", tmp_path / "absent.txt")
    assert code == 2 and figures == {}
    assert "cannot read the loop values" in messages


def test_missing_vector_fails(tmp_path, capsys):
    frequency = sweep()
    path = save(tmp_path, frequency, single_pole(frequency, 1e-14, 1e4), name="inoise_spectrum")
    code, figures, messages = run(capsys, path)
    assert code == 2 and figures == {}
    assert "no vector 'onoise_spectrum'" in messages


@pytest.mark.parametrize("cut", [8, 1000])
def test_truncated_file_fails(tmp_path, capsys, cut):
    frequency = sweep()
    path = save(tmp_path, frequency, single_pole(frequency, 1e-14, 1e4))
    path.write_bytes(path.read_bytes()[:-cut])
    code, figures, messages = run(capsys, path)
    assert code == 2 and figures == {}
    assert "truncated" in messages


def test_transient_file_fails(tmp_path, capsys):
    path = tmp_path / "tran.raw"
    write_raw(path, {"time": np.linspace(0, 1e-6, 11), "onoise_spectrum": np.full(11, 1e-8)})
    code, figures, messages = run(capsys, path)
    assert code == 2 and figures == {}
    assert "not frequency" in messages


def test_complex_density_fails(tmp_path):
    frequency = sweep()
    path = save(tmp_path, frequency, single_pole(frequency, 1e-14, 1e4) + 0j)
    with pytest.raises(VectorError, match="complex"):
        read_spectrum(read_raw(path))


@pytest.fixture(scope="module")
def ngspice_noise(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so its noise plot can't be read back"
    folder = tmp_path_factory.mktemp("noise")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "rc_noise.raw"


@pytest.mark.parametrize("seconds", [0.5e-6, 2e-6, SLOW])
def test_ngspice_rc(ngspice_noise, seconds):
    # 4kTR into R and C gives 2kT/C (1 - exp(-T/RC)), RC = 1 us
    raw = read_raw(ngspice_noise)
    assert raw.names == ["frequency", "onoise_spectrum"]
    assert raw.plotname == NOISE_PLOT
    frequency, density = read_spectrum(raw)
    exact = 2 * kt_over_c(10e-12, 27) * (1 - np.exp(-seconds / 1e-6))
    assert continuous_variance(frequency, density, seconds) == pytest.approx(exact, rel=2e-3)
