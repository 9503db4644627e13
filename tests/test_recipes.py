import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from measure import write_raw
from measure.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
FAST = dict(window=1.5e-6, length=2e-6)
SLOW = dict(window=12e-6, length=14e-6)


def run(capsys, *argv):
    code = main([str(item) for item in argv])
    output = capsys.readouterr()
    figures = []
    for line in output.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line {line!r}"
        figures.append((name, float(value)))
    return code, figures, output.err


def values(figures, name):
    return [value for key, value in figures if key == name]


def save(tmp_path, periods, name="run.raw", drop=()):
    vectors = synthetic.build(periods)
    for key in drop:
        del vectors[key]
    path = tmp_path / name
    write_raw(path, vectors)
    return path


def fast_errors():
    powerup = [140, 40, 3, 2, 1.5, 1.2, 0.8, 5.8, 0.5, 1.1, -2.0, 1.5]
    first_step = [8, 3, 2, 0.5, -4.8, 0.2]
    second_step = list(0.5 + 150 * 0.3 ** np.arange(6))
    third_step = list(-1 - 160 * (-0.3) ** np.arange(6))
    references = [(2.3, 1.0)] * 12 + [(2.45, 1.149)] * 6 + [(2.0, 0.9)] * 6 + [(2.3, 1.0)] * 6
    return powerup + first_step + second_step + third_step, references


def fast_periods(errors, references, lead=50e-9, bow=0.8):
    periods = [synthetic.period(refh, refl, refl + error / 1e3, lead=lead, **FAST)
               for error, (refh, refl) in zip(errors, references)]
    periods[-1]["bow"] = bow
    return periods


def test_fast(tmp_path, capsys):
    errors, references = fast_errors()
    path = save(tmp_path, fast_periods(errors, references))
    code, figures, messages = run(capsys, "fast", path, "--sign", "-1", "--floor", "v(ideal)")
    assert code == 0, messages

    assert [name for name, _ in figures] == [
        "endpoint_mv", "powerup_periods", "step_periods", "step_periods", "step_periods",
        "loop_gain", "loop_gain", "inl_lsb", "inl_floor_lsb", "idd_ma", "start_mv"]
    assert values(figures, "endpoint_mv") == [4.8]
    assert values(figures, "powerup_periods") == [3]
    assert values(figures, "step_periods") == [2, 4, 4]
    assert values(figures, "loop_gain") == pytest.approx([0.7, 1.3], abs=0.01)
    assert values(figures, "inl_lsb")[0] == pytest.approx(synthetic.bow_inl(0.8, 1024, 0.02), rel=0.01)
    assert values(figures, "inl_floor_lsb")[0] < 1e-3
    assert values(figures, "idd_ma") == [1.35]

    spans = [refh - refl - error / 1e3 for error, (refh, refl) in zip(errors, references)]
    assert values(figures, "start_mv")[0] == pytest.approx(max(spans) * 50 / 1550 * 1e3, abs=1e-4)


def test_fast_worst_is_in_another_segment(tmp_path, capsys):
    errors, references = fast_errors()
    errors[16], errors[29] = 0.3, -5.1
    path = save(tmp_path, fast_periods(errors, references))
    code, figures, _ = run(capsys, "fast", path, "--sign", "-1")
    assert values(figures, "endpoint_mv") == [5.1]


@pytest.mark.parametrize("period, error", [(3, -5.3), (5, 5.3)])
def test_fast_judges_the_periods_after_the_auto_zero(tmp_path, capsys, period, error):
    errors, references = fast_errors()
    errors[period - 1] = error
    path = save(tmp_path, fast_periods(errors, references))
    code, figures, _ = run(capsys, "fast", path, "--sign", "-1")
    assert values(figures, "endpoint_mv") == [5.3]


def test_fast_never_recovers(tmp_path, capsys):
    errors, references = fast_errors()
    errors[-1] = 9.0
    path = save(tmp_path, fast_periods(errors, references))
    code, figures, messages = run(capsys, "fast", path, "--sign", "-1")
    assert code == 0
    assert values(figures, "step_periods")[:2] == [2, 4]
    assert math.isinf(values(figures, "step_periods")[2])
    assert "periods 25 to 30 never all come within 6 mV" in messages


def test_fast_wrong_sign(tmp_path, capsys):
    errors, references = fast_errors()
    path = save(tmp_path, fast_periods(errors, references))
    code, figures, messages = run(capsys, "fast", path, "--sign", "1")
    assert code == 0
    assert all(map(math.isnan, values(figures, "idd_ma")))
    assert "check the sign" in messages


def test_fast_needs_the_supply_vector(tmp_path, capsys):
    errors, references = fast_errors()
    path = save(tmp_path, fast_periods(errors, references), drop=["i(vmeas)"])
    code, figures, messages = run(capsys, "fast", path, "--sign", "-1")
    assert code == 2 and figures == []
    assert "i(vmeas)" in messages


def test_fast_short_run(tmp_path, capsys):
    errors, references = fast_errors()
    path = save(tmp_path, fast_periods(errors[:29], references[:29]))
    code, figures, messages = run(capsys, "fast", path, "--sign", "-1")
    assert code == 2 and figures == []
    assert "expects 30 count windows, the run has 29" in messages


def test_fast_rising_ramp(tmp_path, capsys):
    errors, references = fast_errors()
    periods = fast_periods(errors, references, bow=0.0)
    periods[-1].update(refh=0.5, end=1.0)
    path = save(tmp_path, periods)
    code, figures, messages = run(capsys, "fast", path, "--sign", "-1")
    assert code == 0
    assert all(map(math.isnan, values(figures, "inl_lsb")))
    assert "falling ramp is expected" in messages


def test_fast_turns_and_restart(tmp_path, capsys):
    errors, references = fast_errors()
    falling = fast_periods(errors, references, bow=0.0)
    turned = [synthetic.period(2.3, 1.0, 2.3 + error / 1e3, rising=True, **FAST)
              for error in (-30, -7, 2.5, 1.0, -0.5, 0.4)]
    restarted = [synthetic.period(2.3, 1.0, 2.3 + error / 1e3, rising=True, **FAST)
                 for error in (-90, -20, -6.5, 5.5, 0.3, -0.2)]
    path = save(tmp_path, falling + turned + restarted)
    code, figures, messages = run(capsys, "fast", path, "--sign", "-1", "--periods", 42, "--turns", 30,
                                  "--restarts", 36, "--rising", "31-42", "--inl-period", 30)
    assert code == 0, messages
    assert values(figures, "powerup_periods") == [3]
    assert values(figures, "direction_periods") == [3]
    assert values(figures, "powerup_periods_rising") == [4]
    assert values(figures, "endpoint_mv_rising") == [5.5]
    assert values(figures, "step_periods") == [2, 4, 4]
    assert "step_periods_rising" not in [name for name, _ in figures]


def slow_periods(first_slow=1.0):
    fast = [synthetic.period(2.0, 0.9, 0.901, lead=200e-9, **FAST) for _ in range(4)]
    before = [synthetic.period(2.0, 0.9, 0.9 + error / 1e3, lead=100e-9, **SLOW) for error in (first_slow,)]
    after = [synthetic.period(2.3, 1.0, 1.0 + error / 1e3, lead=100e-9, **SLOW)
             for error in (200.5, 20.5, -1.3, 0.9)]
    after[-1]["bow"] = 1.5
    after[-1]["codes"] = 4096
    return fast + before + after


def test_slow(tmp_path, capsys):
    periods = slow_periods()
    path = save(tmp_path, periods)
    code, figures, messages = run(capsys, "slow", path, "--floor", "v(ideal)")
    assert code == 0, messages

    assert [name for name, _ in figures] == ["endpoint_mv", "loop_gain", "inl_lsb", "inl_floor_lsb",
                                             "start_mv"]
    assert values(figures, "endpoint_mv") == [1.3]
    assert values(figures, "loop_gain")[0] == pytest.approx(1 - (20.5 + 0.2) / (200.5 + 0.2), abs=1e-4)
    assert values(figures, "inl_lsb")[0] == pytest.approx(synthetic.bow_inl(1.5, 4096, 0.0), rel=0.01)
    assert values(figures, "inl_floor_lsb")[0] < 1e-3

    drops = [item["refh"] - item["end"] for item in periods[4:]]
    assert values(figures, "start_mv")[0] == pytest.approx(max(drops) * 0.1 / 12.1 * 1e3, abs=1e-4)


@pytest.mark.parametrize("first_slow", [-4.2, 4.2])
def test_slow_counts_the_first_slow_period(tmp_path, capsys, first_slow):
    path = save(tmp_path, slow_periods(first_slow))
    code, figures, messages = run(capsys, "slow", path)
    assert code == 0, messages
    assert values(figures, "endpoint_mv") == [4.2]


def test_slow_layout_mismatch(tmp_path, capsys):
    path = save(tmp_path, slow_periods())
    code, figures, messages = run(capsys, "slow", path, "--fast-periods", "5")
    assert code == 2 and figures == []
    assert "window lengths do not fit" in messages


@pytest.mark.parametrize("last, expected", [(1.0, 5), (7.0, math.inf)])
def test_slow_powerup(tmp_path, capsys, last, expected):
    errors = [150, 30, 8, -6.5, 5, 3, 2, 1, 1, 0.5, 0.2, last]
    path = save(tmp_path, [synthetic.period(2.3, 1.0, 1.0 + error / 1e3, **SLOW) for error in errors])
    code, figures, _ = run(capsys, "slow_powerup", path)
    assert code == 0
    assert figures == [("powerup_periods", expected)]


def test_slow_steps(tmp_path, capsys):
    fast = [synthetic.period(2.3, 1.0, 1.001, **FAST) for _ in range(4)]
    references = [(2.3, 1.0)] + [(2.45, 1.149)] * 3 + [(2.0, 0.9)] * 4
    errors = [1, 10, 4, 2, 120, 15, 3, 1.5]
    slow = [synthetic.period(refh, refl, refl + error / 1e3, **SLOW)
            for error, (refh, refl) in zip(errors, references)]
    path = save(tmp_path, fast + slow)
    code, figures, messages = run(capsys, "slow_steps", path)
    assert code == 0, messages
    assert figures == [("step_periods", 2), ("step_periods", 3), ("endpoint_mv", 4.0)]


def test_slow_rising_all(tmp_path, capsys):
    errors = [-150, -30, 8, -6.5, 5, 3, 2, 1, 1, 0.5, 0.2, 0.1]
    path = save(tmp_path, [synthetic.period(2.3, 1.0, 2.3 + error / 1e3, rising=True, **SLOW) for error in errors])
    code, figures, _ = run(capsys, "slow_powerup", path, "--rising-all")
    assert code == 0
    assert figures == [("powerup_periods", 5)]

    fast = [synthetic.period(2.3, 1.0, 2.299, rising=True, **FAST) for _ in range(4)]
    references = [(2.3, 1.0)] + [(2.45, 1.149)] * 3 + [(2.0, 0.9)] * 4
    errors = [1, 10, 4, 2, 120, 15, 3, 1.5]
    slow = [synthetic.period(refh, refl, refh - error / 1e3, rising=True, **SLOW)
            for error, (refh, refl) in zip(errors, references)]
    path = save(tmp_path, fast + slow, name="steps.raw")
    code, figures, messages = run(capsys, "slow_steps", path, "--rising-all")
    assert code == 0, messages
    assert figures == [("step_periods", 2), ("step_periods", 3), ("endpoint_mv", 4.0)]

    code, figures, messages = run(capsys, "slow_steps", path)
    assert code != 0 or any(math.isnan(value) for _, value in figures)


@pytest.mark.parametrize("slow_error, return_error, expected", [(-3.5, 5.5, 5.5), (-5.5, 3.5, 5.5),
                                                                (-3.5, 1.0, 3.5)])
def test_sequence(tmp_path, capsys, slow_error, return_error, expected):
    first = [40, 30, 2, 1.5, 1, -2]
    slow = [slow_error, 2]
    back = [return_error, 1, 1, 1]
    periods = ([synthetic.period(2.3, 1.0, 1.0 + error / 1e3, **FAST) for error in first]
               + [synthetic.period(2.3, 1.0, 1.0 + error / 1e3, **SLOW) for error in slow]
               + [synthetic.period(2.3, 1.0, 1.0 + error / 1e3, **FAST) for error in back])
    path = save(tmp_path, periods)
    code, figures, messages = run(capsys, "sequence", path)
    assert code == 0, messages
    assert figures == [("endpoint_mv", expected)]


@pytest.mark.parametrize("tail, expected", [([-2.2, 1.0, 2.1], 2.2), ([2.1, 1.0, -2.2], 2.2),
                                            ([0.5, 3.0, -0.4], 3.0)])
def test_mismatch(tmp_path, capsys, tail, expected):
    errors = [60, 30] + tail
    path = save(tmp_path, [synthetic.period(2.3, 1.0, 1.0 + error / 1e3, **FAST) for error in errors])
    code, figures, _ = run(capsys, "mismatch", path)
    assert code == 0
    assert figures == [("endpoint_mv", expected)]


def span_periods(bows):
    references = [(2.0, 1.0)] * 4 + [(2.0, 0.9)] * 3
    periods = [synthetic.period(refh, refl, refl + 0.001, **FAST) for refh, refl in references]
    for index, bow in bows.items():
        periods[index - 1]["bow"] = bow
    return periods


@pytest.mark.parametrize("bows, expected", [({4: 0.9, 7: 0.4}, 0.9), ({4: 0.4, 7: 0.9}, 0.9),
                                            ({3: 1.5, 7: 0.6}, 0.6)])
def test_fast_span(tmp_path, capsys, bows, expected):
    path = save(tmp_path, span_periods(bows))
    code, figures, messages = run(capsys, "fast_span", path)
    assert code == 0, messages
    assert [name for name, _ in figures] == ["inl_lsb"]
    assert values(figures, "inl_lsb")[0] == pytest.approx(synthetic.bow_inl(expected, 1024, 0.02), rel=0.01)
    assert "inl_lsb of period 4" in messages and "inl_lsb of period 7" in messages


def test_fast_span_rising_ramp(tmp_path, capsys):
    periods = span_periods({})
    periods[6].update(refh=0.5, end=2.0)
    path = save(tmp_path, periods)
    code, figures, messages = run(capsys, "fast_span", path)
    assert code == 0
    assert all(map(math.isnan, values(figures, "inl_lsb")))
    assert "a falling ramp is expected" in messages


def test_fast_span_period_outside_the_run(tmp_path, capsys):
    path = save(tmp_path, span_periods({4: 0.5}))
    code, figures, messages = run(capsys, "fast_span", path, "--inl-periods", "4,8", "--periods", "7")
    assert code == 0
    assert all(map(math.isnan, values(figures, "inl_lsb")))
    assert "period 8 lies outside 1..7" in messages


def test_fast_span_truncated(tmp_path, capsys):
    path = save(tmp_path, span_periods({4: 0.5}))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])
    code, figures, messages = run(capsys, "fast_span", path)
    assert code == 2 and figures == []


def test_module_entry_point(tmp_path):
    errors = [1, 1, 1.5, -2.5, 1]
    path = save(tmp_path, [synthetic.period(2.3, 1.0, 1.0 + error / 1e3, **FAST) for error in errors])
    result = subprocess.run([sys.executable, "-m", "measure", "mismatch", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "endpoint_mv = 2.5000\n"
