import numpy as np
import pytest

import synthetic
from measure import MeasureError, PeriodError, RampError, count_windows
from measure.figures import (directed_errors_mv, endpoint_errors_mv, inl, loop_gain, loop_gain_fit, mean_current_ma,
                             pick, recovery_periods, start_errors_mv, worst)


def windows_of(vectors):
    return count_windows(vectors["time"], vectors["v(cnt_en)"])


@pytest.mark.parametrize("values, expected", [
    ([1.0, -5.0], 5.0),
    ([-5.0, 1.0], 5.0),
    ([5.0, -1.0], 5.0),
    ([-1.0, 5.0], 5.0),
    ([2.0, -3.0, 2.9], 3.0),
    ([-2.9, 3.0, -2.0], 3.0),
])
def test_worst_is_largest_magnitude(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(PeriodError):
        worst([])


def test_pick_is_one_based():
    assert list(pick([10, 20, 30], [1, 3])) == [10, 30]
    with pytest.raises(PeriodError, match="outside"):
        pick([10, 20, 30], [0])
    with pytest.raises(PeriodError, match="outside"):
        pick([10, 20, 30], [4])


def test_endpoint_error_follows_refl_and_sign():
    errors = [12.0, -7.0, 3.0, -0.5]
    references = [(2.3, 1.0), (2.45, 1.149), (2.0, 0.9), (2.0, 0.9)]
    periods = [synthetic.period(refh, refl, refl + error / 1e3)
               for (refh, refl), error in zip(references, errors)]
    vectors = synthetic.build(periods)
    measured = endpoint_errors_mv(vectors["time"], vectors["v(far)"], vectors["v(refl)"],
                                  windows_of(vectors))
    np.testing.assert_allclose(measured, errors, atol=1e-9)


@pytest.mark.parametrize("errors, expected", [
    ([1.0, 2.0, 3.0], 1),
    ([40.0, 10.0, 5.0, -5.0, 2.0], 3),
    ([-40.0, 6.0, -6.0, 6.0], 2),
    ([10.0, 2.0, 7.0, 1.0], 4),
    ([2.0, -6.5, 1.0], 3),
])
def test_recovery_periods(errors, expected):
    assert recovery_periods(errors) == expected


@pytest.mark.parametrize("errors", [[10.0, 8.0, 7.0], [2.0, 2.0, -9.0], [50.0]])
def test_recovery_that_never_happens_exceeds_the_segment(errors):
    assert recovery_periods(errors) == len(errors) + 1


def test_recovery_limit_is_an_argument():
    assert recovery_periods([9.0, 5.0, 3.0], limit_mv=4.0) == 3


def decay(gain, first, settled=0.0025, count=8):
    return 1.0 + settled + first * (1 - gain) ** np.arange(count)


@pytest.mark.parametrize("gain", [0.7, 1.3])
@pytest.mark.parametrize("first", [0.15, -0.2])
def test_loop_gain(gain, first):
    points = decay(gain, first)
    assert loop_gain(points) == pytest.approx(gain, abs=0.01)
    assert loop_gain_fit(points) == pytest.approx(gain, abs=0.01)


def test_loop_gain_refuses_a_small_step():
    with pytest.raises(MeasureError, match="meaningless"):
        loop_gain(decay(0.7, 0.015))
    with pytest.raises(MeasureError, match="meaningless"):
        loop_gain_fit(decay(0.7, -0.019))


def test_loop_gain_needs_four_periods():
    with pytest.raises(PeriodError, match="4 periods"):
        loop_gain(decay(0.7, 0.15, count=3))


def straight_ramp(top=2.3, bottom=1.0, bow=0.0, codes=1024, window=1.5e-6, points=30001):
    time = np.linspace(0, window, points)
    x = time / window
    lsb = (top - bottom) / codes
    return time, top - (top - bottom) * x + bow * lsb * 4 * x * (1 - x)


@pytest.mark.parametrize("bow, codes, low, high", [
    (3.0, 1024, 0.02, 0.98),
    (-2.0, 1024, 0.02, 0.98),
    (1.5, 4096, 0.0, 1.0),
    (0.6, 4096, 0.0, 1.0),
])
def test_inl_of_a_known_bow(bow, codes, low, high):
    time, ramp = straight_ramp(bow=bow, codes=codes)
    result = inl(time, ramp, 0.0, 1.5e-6, codes, low, high)
    assert result.inl_lsb == pytest.approx(synthetic.bow_inl(abs(bow), codes, low), rel=0.01)
    assert abs(result.code - codes / 2) <= 2
    assert result.lsb_v == pytest.approx(1.3 / codes, rel=1e-4)


def test_inl_samples_code_centres():
    # a spike a quarter code wide, centred on code 300, is seen only by a sample at the code's centre
    codes, window = 1024, 1.5e-6
    width = window / codes
    centre = 300.5 * width
    time = np.sort(np.concatenate((np.linspace(0, window, 20001),
                                   centre + np.array([-width / 8, 0, width / 8]))))
    ramp = 2.3 - 1.3 * time / window
    ramp += 0.5 * 1.3 / codes * np.clip(1 - np.abs(time - centre) / (width / 8), 0, None)
    result = inl(time, ramp, 0.0, window, codes, 0.02, 0.98)
    assert result.code == 300
    assert result.inl_lsb == pytest.approx(0.5, rel=1e-3)


def test_rising_ramp_fails():
    time, ramp = straight_ramp(top=1.0, bottom=2.3)
    with pytest.raises(RampError, match="a falling ramp is expected"):
        inl(time, ramp, 0.0, 1.5e-6, 1024, 0.02, 0.98)


@pytest.mark.parametrize("bow", [2.0, -3.0])
def test_rising_inl(bow):
    time, ramp = straight_ramp(top=1.0, bottom=2.3, bow=bow)
    result = inl(time, ramp, 0.0, 1.5e-6, 1024, 0.02, 0.98, direction=1)
    assert result.inl_lsb == pytest.approx(synthetic.bow_inl(abs(bow), 1024, 0.02), rel=0.01)


def test_falling_ramp_fails_where_rising_is_expected():
    time, ramp = straight_ramp()
    with pytest.raises(RampError, match="a rising ramp is expected"):
        inl(time, ramp, 0.0, 1.5e-6, 1024, 0.02, 0.98, direction=1)


def test_directed_errors_take_each_periods_reference():
    errors = [12.0, -7.0, 3.0, -0.5]
    references = [(2.3, 1.0), (2.45, 1.149), (2.0, 0.9), (2.3, 1.0)]
    rising = [False, True, True, False]
    periods = [synthetic.period(refh, refl, (refh if up else refl) + error / 1e3, rising=up)
               for (refh, refl), error, up in zip(references, errors, rising)]
    vectors = synthetic.build(periods)
    ends, starts = directed_errors_mv(vectors["time"], vectors["v(far)"], vectors["v(refh)"],
                                      vectors["v(refl)"], windows_of(vectors), [2, 3])
    np.testing.assert_allclose(ends, errors, atol=1e-9)
    np.testing.assert_allclose(starts, 0.0, atol=1e-6)


@pytest.mark.parametrize("rising", [[2], [1, 2, 3]])
def test_directed_errors_refuse_a_ramp_going_the_other_way(rising):
    periods = [synthetic.period(2.3, 1.0, 1.0, rising=index == 1) for index in range(3)]
    periods[1]["end"] = 2.3
    vectors = synthetic.build(periods)
    with pytest.raises(RampError, match="ramp the other way"):
        directed_errors_mv(vectors["time"], vectors["v(far)"], vectors["v(refh)"], vectors["v(refl)"],
                           windows_of(vectors), [] if rising == [2] else rising)


def test_flat_ramp_fails():
    time = np.linspace(0, 1.5e-6, 101)
    with pytest.raises(RampError):
        inl(time, np.full(101, 1.7), 0.0, 1.5e-6, 1024)


def test_start_before_count_enable():
    # the ramp is already 50 ns into its fall when counting starts
    periods = [synthetic.period(2.3, 1.0, 1.0, lead=50e-9), synthetic.period(2.3, 1.0, 1.0, lead=50e-9)]
    vectors = synthetic.build(periods)
    windows = windows_of(vectors)
    starts = start_errors_mv(vectors["time"], vectors["v(far)"], vectors["v(refh)"], windows)
    np.testing.assert_allclose(starts, 1.3 * 50 / 1550 * 1e3, rtol=1e-6)
    result = inl(vectors["time"], vectors["v(far)"], windows.rise[1], windows.fall[1], 1024, 0.02, 0.98)
    assert result.inl_lsb < 0.01


def test_start_lag_stays_out_of_the_fast_range():
    # the ramp only leaves refh 20 ns after counting starts, inside the first 2 % of the window
    periods = [synthetic.period(2.3, 1.0, 1.0, lead=-20e-9) for _ in range(2)]
    vectors = synthetic.build(periods)
    windows = windows_of(vectors)
    starts = start_errors_mv(vectors["time"], vectors["v(far)"], vectors["v(refh)"], windows)
    np.testing.assert_allclose(starts, 0.0, atol=1e-9)
    clipped = inl(vectors["time"], vectors["v(far)"], windows.rise[1], windows.fall[1], 1024, 0.02, 0.98)
    whole = inl(vectors["time"], vectors["v(far)"], windows.rise[1], windows.fall[1], 1024, 0.0, 1.0)
    assert clipped.inl_lsb < 0.01
    assert whole.inl_lsb > 5


def test_mean_current_of_a_triangle():
    time = np.linspace(0, 1e-6, 11)
    current = np.interp(time, [0, 1e-6], [0, 1e-3])
    assert mean_current_ma(time, current, 0, 1e-6, 1) == pytest.approx(0.5)
    assert mean_current_ma(time, current, 0.25e-6, 0.75e-6, 1) == pytest.approx(0.5)
    assert mean_current_ma(time, current, 0.03e-6, 0.53e-6, 1) == pytest.approx(0.28)
    assert mean_current_ma(time, -current, 0, 0.5e-6, -1) == pytest.approx(0.25)


def test_mean_current_of_a_run():
    periods = [synthetic.period(2.3, 1.0, 1.0) for _ in range(3)]
    vectors = synthetic.build(periods)
    windows = windows_of(vectors)
    value = mean_current_ma(vectors["time"], vectors["i(vmeas)"], windows.rising[0], windows.rising[1], -1)
    assert value == pytest.approx((1.2 * 1.5 + 1.8 * 0.5) / 2, rel=1e-9)


def test_mean_current_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(PeriodError):
        mean_current_ma(time, time, 0.5e-6, 2e-6, 1)
    with pytest.raises(MeasureError, match="sign"):
        mean_current_ma(time, time, 0, 1e-6, 2)
