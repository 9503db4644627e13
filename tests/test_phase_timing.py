import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "phase_timing.py"

spec = importlib.util.spec_from_file_location("phase_timing", SCRIPT)
phase_timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phase_timing)

PhaseTimingError = phase_timing.PhaseTimingError
PHASES = phase_timing.PHASES
COMPLEMENTS = phase_timing.COMPLEMENTS
OUTPUTS = phase_timing.OUTPUTS


def sta_log(tmp_path, name, skew_rise=0.0, skew_fall=0.0, slew=0.15, thresholds="20 80 20 80 1",
            drop=(), extra=(), skews=None):
    """A log in which every phase is launched by the rising clock edge at 1 ns, and its complement
    follows by skew_rise where the phase rises and by skew_fall where it falls."""
    lines = ["Startpoint: rst_n (input port clocked by clk)", f"slew_thresholds {thresholds}"]
    for phase in PHASES:
        rise, fall = (skews or {}).get(phase, (skew_rise, skew_fall))
        complement = COMPLEMENTS[phase]
        lines += [
            f"phase_arrival {phase} clock_rise rise 1.0000",
            f"phase_arrival {complement} clock_rise fall {1.0 + rise:.4f}",
            f"phase_arrival {phase} clock_rise fall 1.0000",
            f"phase_arrival {complement} clock_rise rise {1.0 + fall:.4f}",
        ]
    for port in OUTPUTS:
        lines += [f"phase_slew {port} rise {slew:.4f}", f"phase_slew {port} fall {slew:.4f}"]
    lines = [line for line in lines if not any(line.startswith(prefix) for prefix in drop)]
    path = tmp_path / name
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def test_complement_later_is_positive_in_seconds(tmp_path):
    figures = phase_timing.phase_timing([sta_log(tmp_path, "slow.log", skew_rise=0.030, skew_fall=-0.010)])
    for phase in PHASES:
        assert figures[f"skew_{phase}"] == pytest.approx(30e-12, abs=1e-15)


def test_falling_pair_can_be_the_worst(tmp_path):
    figures = phase_timing.phase_timing([sta_log(tmp_path, "slow.log", skew_rise=0.004, skew_fall=-0.021)])
    assert figures["skew_xfer"] == pytest.approx(-21e-12, abs=1e-15)


@pytest.mark.parametrize("first, second, wanted", [(0.020, -0.050, -0.050), (-0.020, 0.050, 0.050),
                                                    (-0.050, 0.020, -0.050), (0.050, -0.020, 0.050)])
def test_worst_corner_keeps_its_sign(tmp_path, first, second, wanted):
    logs = [sta_log(tmp_path, "slow.log", skew_rise=first), sta_log(tmp_path, "fast.log", skew_rise=second)]
    figures = phase_timing.phase_timing(logs)
    assert figures["skew_samp_bot"] == pytest.approx(wanted * 1e-9, abs=1e-15)


def test_each_phase_keeps_its_own_skew(tmp_path):
    skews = {phase: (0.001 * (index + 1), 0.0) for index, phase in enumerate(PHASES)}
    figures = phase_timing.phase_timing([sta_log(tmp_path, "slow.log", skews=skews)])
    for index, phase in enumerate(PHASES):
        assert figures[f"skew_{phase}"] == pytest.approx((index + 1) * 1e-12, abs=1e-15)


def test_reset_and_falling_clock_sources_count(tmp_path):
    extra = ["phase_arrival preset reset rise 12.2000", "phase_arrival preset_n reset fall 12.2700",
             "phase_arrival az clock_fall rise 26.0000", "phase_arrival az_n clock_fall fall 25.9400"]
    figures = phase_timing.phase_timing([sta_log(tmp_path, "slow.log", skew_rise=0.01, extra=extra)])
    assert figures["skew_preset"] == pytest.approx(70e-12, abs=1e-15)
    assert figures["skew_az"] == pytest.approx(-60e-12, abs=1e-15)


@pytest.mark.parametrize("thresholds, factor", [("20 80 20 80 1", 80 / 60), ("10 90 10 90 1", 1.0),
                                                ("30 70 30 70 1", 2.0)])
def test_slew_is_ten_to_ninety(tmp_path, thresholds, factor):
    figures = phase_timing.phase_timing([sta_log(tmp_path, "slow.log", slew=0.150, thresholds=thresholds)])
    assert figures["output_slew"] == pytest.approx(0.150 * factor * 1e-9, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.12, 0.30), (0.30, 0.12)])
def test_slew_is_the_worst_of_both_corners(tmp_path, first, second):
    logs = [sta_log(tmp_path, "slow.log", slew=first), sta_log(tmp_path, "fast.log", slew=second)]
    assert phase_timing.phase_timing(logs)["output_slew"] == pytest.approx(0.40e-9, rel=1e-6)


def test_one_slow_output_sets_the_slew(tmp_path):
    path = sta_log(tmp_path, "slow.log", slew=0.12, drop=("phase_slew cnt_en fall",),
                   extra=["phase_slew cnt_en fall 0.2400"])
    assert phase_timing.phase_timing([path])["output_slew"] == pytest.approx(0.32e-9, rel=1e-6)


@pytest.mark.parametrize("drop, extra", [
    (("phase_arrival xfer_n clock_rise fall",), ()),
    (("phase_arrival drive clock_rise fall", "phase_arrival drive_n clock_rise rise"), ()),
    (("phase_slew slow_n rise",), ()),
    (("slew_thresholds",), ()),
    ((), ["phase_arrival steer clock_rise"]),
    ((), ["phase_arrival steer clock_rise rise 1.0O00"]),
    ((), ["phase_arrival steer clock_rise rise nan"]),
    ((), ["phase_arrival steer clock_rise rise 1.0000"]),
    ((), ["phase_arrival steer_b clock_rise rise 1.0000"]),
    ((), ["phase_arrival steer clock_high rise 1.0000"]),
    ((), ["phase_slew steer up 0.1000"]),
    ((), ["slew_thresholds 20 80 20 80 1"]),
])
def test_missing_or_garbled_log_fails(tmp_path, drop, extra):
    with pytest.raises(PhaseTimingError):
        phase_timing.phase_timing([sta_log(tmp_path, "slow.log", drop=drop, extra=extra)])


def test_slew_derate_is_refused(tmp_path):
    with pytest.raises(PhaseTimingError):
        phase_timing.phase_timing([sta_log(tmp_path, "slow.log", thresholds="20 80 20 80 0.5")])


def test_missing_log_fails(tmp_path):
    with pytest.raises(PhaseTimingError):
        phase_timing.phase_timing([tmp_path / "absent.log"])
    with pytest.raises(PhaseTimingError):
        phase_timing.phase_timing([])


def test_include_round_trip_and_difference(tmp_path):
    figures = phase_timing.phase_timing([sta_log(tmp_path, "slow.log", skew_rise=0.030)])
    committed = tmp_path / "committed.spice"
    phase_timing.write_include(committed, figures)
    lines = committed.read_text().splitlines()
    assert lines[0].startswith("* generated by flow/phase_timing.py")
    assert all(line.startswith(".param ") for line in lines[1:])
    assert phase_timing.read_include(committed) == pytest.approx(figures, abs=1e-15)

    figures["skew_az"] += 0.015e-9
    figures["output_slew"] -= 0.004e-9
    fresh = tmp_path / "fresh.spice"
    phase_timing.write_include(fresh, figures)
    assert phase_timing.largest_difference_ns(committed, fresh) == pytest.approx(0.015, abs=1e-6)
    assert phase_timing.largest_difference_ns(fresh, committed) == pytest.approx(0.015, abs=1e-6)


@pytest.mark.parametrize("change", ["header", "missing", "extra", "garbled", "twice"])
def test_garbled_include_fails(tmp_path, change):
    path = tmp_path / "record.spice"
    phase_timing.write_include(path, phase_timing.phase_timing([sta_log(tmp_path, "slow.log")]))
    lines = path.read_text().splitlines()
    if change == "header":
        lines[0] = "* written by hand"
    elif change == "missing":
        lines = [line for line in lines if "skew_preset" not in line]
    elif change == "extra":
        lines.append(".param skew_cnt_en = 1.0000e-11")
    elif change == "garbled":
        lines[3] = lines[3].replace(" = ", " ")
    else:
        lines.append(lines[2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PhaseTimingError):
        phase_timing.read_include(path)


def test_record_without_the_direction_pair_fails(tmp_path):
    path = tmp_path / "record.spice"
    phase_timing.write_include(path, phase_timing.phase_timing([sta_log(tmp_path, "slow.log")]))
    lines = [line for line in path.read_text().splitlines() if "skew_dir" not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PhaseTimingError):
        phase_timing.read_include(path)


def test_direction_pair_is_read_from_the_log(tmp_path):
    path = sta_log(tmp_path, "slow.log", drop=("phase_arrival dir_n",))
    with pytest.raises(PhaseTimingError):
        phase_timing.phase_timing([path])
    figures = phase_timing.phase_timing([sta_log(tmp_path, "fast.log", skews={"dir": (-0.035, 0.0)})])
    assert figures["skew_dir"] == pytest.approx(-35e-12, abs=1e-15)


def test_committed_record_reads():
    figures = phase_timing.read_include(ROOT / "circuit" / "phase_timing.spice")
    assert 0 < figures["output_slew"] < 5e-9
    assert all(abs(figures[f"skew_{phase}"]) < 1e-9 for phase in PHASES)


def test_command_line(tmp_path):
    log = sta_log(tmp_path, "slow.log", skew_rise=0.012)
    out = tmp_path / "record.spice"
    subprocess.run([sys.executable, SCRIPT, "write", out, log], check=True)
    result = subprocess.run([sys.executable, SCRIPT, "compare", out, out], check=True, capture_output=True, text=True)
    assert result.stdout == "phase_timing_stale_ns = 0.0000\n"

    result = subprocess.run([sys.executable, SCRIPT, "compare", out, tmp_path / "absent.spice"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read" in result.stderr
    assert subprocess.run([sys.executable, SCRIPT, "compare", out], capture_output=True).returncode == 2
