from typing import NamedTuple

import numpy as np

from .errors import MeasureError, PeriodError, RampError


class Linearity(NamedTuple):
    inl_lsb: float
    worst_lsb: float
    code: int
    lsb_v: float


def pick(values, periods):
    """Values of the given 1-based periods."""
    values = np.asarray(values)
    periods = list(periods)
    if not periods:
        raise PeriodError("no periods selected")
    outside = [period for period in periods if not 1 <= period <= len(values)]
    if outside:
        raise PeriodError(f"periods {outside} lie outside 1..{len(values)}")
    return values[np.array(periods) - 1]


def end_points(time, far, windows):
    return np.interp(windows.fall, time, far)


def endpoint_errors_mv(time, far, refl, windows):
    return (end_points(time, far, windows) - np.interp(windows.fall, time, refl)) * 1e3


def start_errors_mv(time, far, refh, windows):
    return (np.interp(windows.rise, time, refh) - np.interp(windows.rise, time, far)) * 1e3


def directions(time, far, windows, rising):
    """+1 for each period listed in rising, -1 for the others, once every ramp is seen to go that way."""
    count = windows.count
    outside = [period for period in rising if not 1 <= period <= count]
    if outside:
        raise PeriodError(f"rising periods {outside} lie outside 1..{count}")
    expected = np.full(count, -1)
    expected[np.array(sorted(rising), dtype=int) - 1] = 1
    moved = end_points(time, far, windows) - np.interp(windows.rise, time, far)
    wrong = [index + 1 for index in range(count) if np.sign(moved[index]) != expected[index]]
    if wrong:
        raise RampError(f"periods {wrong} ramp the other way from the bench's direction")
    return expected


def directed_errors_mv(time, far, refh, refl, windows, rising):
    """End point errors against VREF_L for falling periods and VREF_H for rising ones, and the
    start errors against the other reference, both in mV with the ramp's direction as sign."""
    way = directions(time, far, windows, rising)
    low_end = np.interp(windows.fall, time, refl)
    high_end = np.interp(windows.fall, time, refh)
    ends = (end_points(time, far, windows) - np.where(way > 0, high_end, low_end)) * 1e3
    low_start = np.interp(windows.rise, time, refl)
    high_start = np.interp(windows.rise, time, refh)
    starts = (np.where(way > 0, low_start, high_start) - np.interp(windows.rise, time, far)) * 1e3
    return ends, starts * -way


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise PeriodError("no values to take the worst of")
    return float(np.max(np.abs(values)))


def recovery_periods(errors_mv, limit_mv=6.0):
    """Smallest k such that period k of the segment and every later one is within the limit.

    A segment that never settles returns its length plus one.
    """
    errors = np.asarray(errors_mv, dtype=float)
    if errors.size == 0:
        raise PeriodError("empty segment")
    outside = np.flatnonzero(np.abs(errors) > limit_mv)
    if outside.size == 0:
        return 1
    return int(outside[-1]) + 2


def _deviations(points, minimum_v):
    points = np.asarray(points, dtype=float)
    if points.size < 4:
        raise PeriodError(f"loop gain needs 4 periods after the step, the segment has {points.size}")
    deviations = points - points[-2:].mean()
    if abs(deviations[0]) < minimum_v:
        raise MeasureError(
            f"first period after the step is only {deviations[0] * 1e3:.2f} mV from the settled "
            f"end point, under {minimum_v * 1e3:.0f} mV, so its loop gain is meaningless"
        )
    return deviations


def loop_gain(points, minimum_v=0.020):
    """g = 1 - e[1]/e[0], e being the end points less the mean of the last two."""
    deviations = _deviations(points, minimum_v)
    return 1 - deviations[1] / deviations[0]


def loop_gain_fit(points, minimum_v=0.020):
    """Least-squares g over the first three periods after the step."""
    deviations = _deviations(points, minimum_v)
    before, after = deviations[0:2], deviations[1:3]
    return 1 - np.dot(before, after) / np.dot(before, before)


def inl_curve(time, ramp, start, stop, codes, low=0.0, high=1.0, direction=-1):
    """INL in LSB of each kept code of one count window, against the line through its first and
    last kept codes. Returns the codes, their INL and the LSB in volts."""
    code = np.arange(codes)
    at = start + (code + 0.5) * (stop - start) / codes
    kept = (code >= low * codes) & (code < high * codes)
    if kept.sum() < 3:
        raise PeriodError(f"only {kept.sum()} codes lie in {low:g}..{high:g} of the window")
    code, at = code[kept], at[kept]
    values = np.interp(at, time, ramp)

    first, last = values[0], values[-1]
    if direction not in (1, -1):
        raise MeasureError(f"direction must be 1 or -1, not {direction}")
    if (last - first) * direction <= 0:
        expected = "rising" if direction > 0 else "falling"
        raise RampError(
            f"ramp goes from {first:.4f} V to {last:.4f} V over the window, a {expected} ramp is expected"
        )
    lsb = abs(last - first) / (code[-1] - code[0])
    line = first + direction * lsb * (code - code[0])
    return code, (values - line) / lsb, float(lsb)


def inl(time, ramp, start, stop, codes, low=0.0, high=1.0, direction=-1):
    """Worst INL of one count window."""
    code, error, lsb = inl_curve(time, ramp, start, stop, codes, low, high, direction)
    index = int(np.argmax(np.abs(error)))
    return Linearity(float(abs(error[index])), float(error[index]), int(code[index]), lsb)


def mean_current_ma(time, current, start, stop, sign):
    """Time-weighted mean of sign times the current over [start, stop], in mA."""
    if sign not in (1, -1):
        raise MeasureError(f"sign must be 1 or -1, not {sign}")
    if not time[0] <= start < stop <= time[-1]:
        raise PeriodError(f"current window {start:g}..{stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    at = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]))
    charge = np.sum((values[1:] + values[:-1]) * np.diff(at)) / 2
    return sign * charge / (stop - start) * 1e3
