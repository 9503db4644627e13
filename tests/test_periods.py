import numpy as np
import pytest

import synthetic
from measure import PeriodError, count_windows, find_edges


def test_ringing_slow_edge_counts_once():
    time = np.linspace(0, 200e-9, 20001)
    level = np.clip((time - 10e-9) / 50e-9, 0, 1) - np.clip((time - 110e-9) / 50e-9, 0, 1)
    signal = 1.2 * level + 0.05 * np.sin(2 * np.pi * time / 2e-9)
    rising, falling = find_edges(time, signal)
    assert len(rising) == 1 and len(falling) == 1

    # the ripple moves the crossing by up to its amplitude over the slope, 2.1 ns
    share = signal.max() / 2 / 1.2
    assert rising[0] == pytest.approx(10e-9 + share * 50e-9, abs=2.2e-9)
    assert falling[0] == pytest.approx(110e-9 + (1 - share) * 50e-9, abs=2.2e-9)


def test_windows_of_a_run():
    periods = [synthetic.period(2.3, 1.0, 1.0) for _ in range(5)]
    vectors = synthetic.build(periods)
    windows = count_windows(vectors["time"], vectors["v(cnt_en)"])
    starts = 1e-6 + 2e-6 * np.arange(5)
    assert windows.count == 5
    np.testing.assert_allclose(windows.rise, starts, rtol=0, atol=1e-13)
    np.testing.assert_allclose(windows.fall, starts + 1.5e-6, rtol=0, atol=1e-13)
    windows.check(5, "test")
    with pytest.raises(PeriodError, match="expects 6 count windows, the run has 5"):
        windows.check(6, "test")


def test_incomplete_last_window_is_ignored():
    periods = [synthetic.period(2.3, 1.0, 1.0) for _ in range(3)]
    vectors = synthetic.build(periods, partial=True)
    windows = count_windows(vectors["time"], vectors["v(cnt_en)"])
    assert windows.count == 3
    assert len(windows.rising) == 4


def test_run_starting_high_drops_the_first_fall():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where((time < 1e-6) | ((time > 3e-6) & (time < 5e-6)), 1.2, 0.0)
    windows = count_windows(time, signal)
    assert windows.count == 1
    assert windows.rise[0] == pytest.approx(3e-6, abs=2e-9)
    assert windows.fall[0] == pytest.approx(5e-6, abs=2e-9)


@pytest.mark.parametrize("level", [0.0, -0.1])
def test_dead_count_enable_fails(level):
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(PeriodError, match="never rises"):
        count_windows(time, np.full(11, level))


def test_count_enable_stuck_high_has_no_window():
    time = np.linspace(0, 1e-6, 11)
    windows = count_windows(time, np.full(11, 1.2))
    with pytest.raises(PeriodError, match="the run has 0"):
        windows.check(15, "mismatch")
