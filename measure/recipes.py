import math
import sys

import numpy as np

from .errors import MeasureError, PeriodError
from .figures import (directed_errors_mv, end_points, inl, loop_gain, loop_gain_fit, mean_current_ma,
                      pick, recovery_periods, worst)
from .noise import ramp_noise, read_loop, read_spectrum, top_decade_share
from .periods import count_windows
from .raw import read_raw


class Run:
    def __init__(self, path, cnt_en, periods, bench):
        self.raw = read_raw(path)
        self.time = self.raw.time()
        self.windows = count_windows(self.time, self.raw.vector(cnt_en))
        self.windows.check(periods, bench)

    def vector(self, name):
        return self.raw.vector(name)

    def errors(self, args, rising=()):
        """End point and start errors in mV, each against the reference of its period's direction."""
        return directed_errors_mv(self.time, self.vector(args.far), self.vector(args.refh),
                                  self.vector(args.refl), self.windows, rising)


class Report:
    def __init__(self):
        self.figures = []
        self.problems = []

    def add(self, name, compute, *args):
        try:
            value = compute(*args)
        except MeasureError as error:
            # printed as nan, which the sign-off reads as no value, so the row fails while the
            # bench's other figures still stand
            self.problems.append(f"{name}: {error}")
            self.figures.append((name, math.nan))
            return None
        self.figures.append((name, value))
        return value

    def add_recovery(self, name, errors, first, last, limit):
        segment = pick(errors, range(first, last + 1))
        count = self.add(name, recovery_periods, segment, limit)
        if count is not None and count > len(segment):
            self.figures[-1] = (name, math.inf)
            self.problems.append(f"{name}: periods {first} to {last} never all come within {limit:g} mV")


def note(text):
    print(f"note: {text}", file=sys.stderr)


def segments(steps, first, last):
    """Periods first..last cut after each step, as (first, last) pairs."""
    bounds = [first - 1] + list(steps) + [last]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise PeriodError(f"steps {list(steps)} do not cut periods {first}..{last} into segments")
    return [(start + 1, stop) for start, stop in zip(bounds, bounds[1:])]


def tails(parts, length):
    periods = []
    for first, last in parts:
        if last - first + 1 < length:
            raise PeriodError(f"segment {first}-{last} is shorter than {length} periods")
        periods += range(last - length + 1, last + 1)
    return periods


def check_layout(windows, slow):
    """Every slow window must be longer than every fast one."""
    durations = windows.duration()
    slow_durations = pick(durations, slow)
    fast = sorted(set(range(1, windows.count + 1)) - set(slow))
    if fast and slow_durations.min() <= pick(durations, fast).max():
        raise PeriodError(
            f"window lengths do not fit slow periods {slow[0]}..{slow[-1]}: "
            f"shortest slow {slow_durations.min() * 1e6:.3f} us, "
            f"longest fast {pick(durations, fast).max() * 1e6:.3f} us"
        )


def add_loop_gains(report, run, points, parts, refh, refl, span_step_mv, name="loop_gain"):
    spans = np.interp(run.windows.fall, run.time, refh - refl)
    found = 0
    for first, last in parts:
        moved = (spans[first - 1] - spans[first - 2]) * 1e3
        if abs(moved) < span_step_mv:
            continue
        found += 1
        segment = pick(points, range(first, last + 1))
        if report.add(name, loop_gain, segment) is not None:
            note(f"loop gain after period {first - 1} (span {moved:+.1f} mV), "
                 f"least squares over three periods {loop_gain_fit(segment):.4f}")
    if not found:
        report.problems.append(f"{name}: no step moves the span by {span_step_mv:g} mV")
        report.figures.append((name, math.nan))


def period_inl(name, run, vector, period, codes, low, high, direction=-1):
    """INL of one period's count window, noted under the figure's name."""
    if not 1 <= period <= run.windows.count:
        raise PeriodError(f"period {period} lies outside 1..{run.windows.count}")
    rise, fall = run.windows.rise[period - 1], run.windows.fall[period - 1]
    detail = inl(run.time, vector, rise, fall, codes, low, high, direction)
    note(f"{name} of period {period}: {detail.worst_lsb:+.4f} LSB at code {detail.code}, "
         f"LSB {detail.lsb_v * 1e6:.2f} uV")
    return detail.inl_lsb


def add_inl(report, name, run, vector, period, codes, low, high, direction=-1):
    report.add(name, period_inl, name, run, vector, period, codes, low, high, direction)


def worst_inl(name, run, vector, periods, codes, low, high, direction=-1):
    """Worst INL over the count windows of the given periods."""
    if not periods:
        raise PeriodError("no periods selected")
    return max(period_inl(name, run, vector, period, codes, low, high, direction) for period in periods)


def supply_current(run, current, sign, period=None):
    rising = run.windows.rising
    if period is None:
        period = min(run.windows.count, len(rising) - 1)
    if not 1 <= period <= len(rising) - 1:
        raise PeriodError(f"no complete period {period} from one rising edge to the next")
    value = mean_current_ma(run.time, current, rising[period - 1], rising[period], sign)
    if value <= 0:
        raise MeasureError(f"mean supply current of period {period} is {value:.4f} mA, check the sign")
    return value


def fast(args):
    run = Run(args.rawfile, args.cnt_en, args.periods, "fast")
    far, refh, refl = run.vector(args.far), run.vector(args.refh), run.vector(args.refl)
    current = run.vector(args.supply)
    floor = run.vector(args.floor) if args.floor else None
    count = run.windows.count
    rising = set(args.rising)
    turns = set(args.turns)
    restarts = set(args.restarts)
    parts = segments(sorted(set(args.steps) | turns | restarts), 1, count)
    falling_parts = [part for part in parts if part[0] not in rising]
    rising_parts = [part for part in parts if part[0] in rising]

    report = Report()
    try:
        errors, starts = run.errors(args, rising)
    except MeasureError as error:
        report.problems.append(f"end points: {error}")
        errors = starts = np.full(count, np.nan)
    settled = sorted(set(tails(falling_parts, 3)) | set(args.settled))
    report.add("endpoint_mv", lambda: worst(pick(errors, settled)))
    report.add_recovery("powerup_periods", errors, *parts[0], args.limit_mv)
    for first, last in parts[1:]:
        if first - 1 in restarts:
            name = "powerup_periods_rising" if first in rising else "powerup_periods"
            report.add_recovery(name, errors, first, last, args.limit_mv)
        elif first - 1 in turns:
            report.add_recovery("direction_periods", errors, first, last, args.limit_mv)
        else:
            name = "step_periods_rising" if first in rising else "step_periods"
            report.add_recovery(name, errors, first, last, args.limit_mv)
    points = end_points(run.time, far, run.windows)
    steps_only = lambda chosen: [part for part in chosen[1:] if part[0] - 1 not in turns | restarts]
    add_loop_gains(report, run, points, steps_only(falling_parts), refh, refl, args.span_step_mv)
    inl_period = args.inl_period or max(falling_parts[-1])
    add_inl(report, "inl_lsb", run, far, inl_period, args.codes, args.low, args.high)
    if floor is not None:
        add_inl(report, "inl_floor_lsb", run, floor, count, args.codes, args.low, args.high)
    report.add("idd_ma", supply_current, run, current, args.sign, args.inl_period)
    report.add("start_mv", lambda: worst(pick(starts, [p for p in range(1, count + 1) if p not in rising])))
    if rising:
        report.add("endpoint_mv_rising", lambda: worst(pick(errors, tails(rising_parts, 3))))
        add_loop_gains(report, run, points, [part for part in rising_parts if part[0] - 1 not in turns | restarts],
                       refh, refl, args.span_step_mv, "loop_gain_rising")
        last_rising = max(rising)
        add_inl(report, "inl_lsb_rising", run, far, last_rising, args.codes, args.low, args.high, 1)
        # the current of a period runs to the next period's start, so the run's last period has none
        current_period = max([period for period in rising if period < count] or [last_rising])
        report.add("idd_ma_rising", supply_current, run, current, args.sign, current_period)
        report.add("start_mv_rising", lambda: worst(pick(starts, sorted(rising))))
    return report


def fast_span(args):
    run = Run(args.rawfile, args.cnt_en, args.periods, "fast_span")
    report = Report()
    report.add("inl_lsb", worst_inl, "inl_lsb", run, run.vector(args.far), args.inl_periods, args.codes, args.low,
               args.high)
    return report


def slow(args):
    run = Run(args.rawfile, args.cnt_en, args.periods, "slow")
    far, refh, refl = run.vector(args.far), run.vector(args.refh), run.vector(args.refl)
    floor = run.vector(args.floor) if args.floor else None
    count = run.windows.count
    slow_periods = list(range(args.fast_periods + 1, count + 1))
    check_layout(run.windows, slow_periods)
    rising = sorted(args.rising)
    last_falling = min(rising) - 1 if rising else count
    steps = [args.fast_periods + step for step in args.steps_slow]
    parts = segments(steps, args.fast_periods + 1, last_falling)

    report = Report()
    errors, starts = run.errors(args, rising)
    # the first slow period follows the range change and its auto-zero, so it counts too
    judged = [args.fast_periods + 1, last_falling - 1, last_falling]
    report.add("endpoint_mv", lambda: worst(pick(errors, judged)))
    add_loop_gains(report, run, end_points(run.time, far, run.windows), parts[1:], refh, refl,
                   args.span_step_mv)
    add_inl(report, "inl_lsb", run, far, last_falling, args.codes, args.low, args.high)
    if floor is not None:
        add_inl(report, "inl_floor_lsb", run, floor, count, args.codes, args.low, args.high)
    report.add("start_mv", lambda: worst(pick(starts, range(args.fast_periods + 1, last_falling + 1))))
    if rising:
        # the first rising period follows the direction change, so it counts too
        report.add("endpoint_mv_rising", lambda: worst(pick(errors, rising)))
        add_inl(report, "inl_lsb_rising", run, far, rising[-1], args.codes, args.low, args.high, 1)
        report.add("start_mv_rising", lambda: worst(pick(starts, rising)))
    return report


def slow_powerup(args):
    run = Run(args.rawfile, args.cnt_en, args.periods, "slow_powerup")
    count = run.windows.count
    rising = range(1, count + 1) if args.rising_all else ()
    errors, _ = run.errors(args, rising)
    report = Report()
    report.add_recovery("powerup_periods", errors, 1, count, args.limit_mv)
    return report


def slow_steps(args):
    run = Run(args.rawfile, args.cnt_en, args.periods, "slow_steps")
    count = run.windows.count
    rising = range(1, count + 1) if args.rising_all else ()
    errors, _ = run.errors(args, rising)
    check_layout(run.windows, list(range(args.fast_periods + 1, count + 1)))
    steps = [args.fast_periods + step for step in args.steps_slow]
    parts = segments(steps, args.fast_periods + 1, count)[1:]

    report = Report()
    for first, last in parts:
        report.add_recovery("step_periods", errors, first, last, args.limit_mv)
    report.add("endpoint_mv", lambda: worst(pick(errors, tails(parts, 2))))
    return report


def sequence(args):
    run = Run(args.rawfile, args.cnt_en, args.periods, "sequence")
    errors, _ = run.errors(args, args.rising)
    check_layout(run.windows, args.slow_periods)
    report = Report()
    report.add("endpoint_mv", lambda: worst(pick(errors, args.endpoint_periods)))
    if args.rising:
        judged = args.endpoint_periods_rising or args.rising
        report.add("endpoint_mv_rising", lambda: worst(pick(errors, judged)))
    return report


def mismatch(args):
    run = Run(args.rawfile, args.cnt_en, args.periods, "mismatch")
    errors, _ = run.errors(args, args.rising)
    report = Report()
    report.add("endpoint_mv", lambda: worst(pick(errors, args.endpoint_periods)))
    if args.rising:
        report.add("endpoint_mv_rising", lambda: worst(pick(errors, args.endpoint_periods_rising)))
    return report


def noise(args):
    frequency, density = read_spectrum(read_raw(args.rawfile))
    loop = read_loop(args.loop)
    terms = ramp_noise(frequency, density, args.ramp_seconds, loop["c3"], loop["cf"], loop["g"], args.temp_c)
    share = top_decade_share(frequency, density, terms.continuous)
    if share > 0.1:
        note(f"the last decade of the sweep holds {share:.0%} of the continuous noise, "
             "so the sweep may stop too early")
    note("ramp noise is an estimate: .noise at a fixed operating point, plus the sampled kT/C "
         "terms of the C3 reset and of the Cf sample through the loop, added by hand")

    report = Report()
    report.figures += [
        ("ramp_noise_mv", np.sqrt(terms.total) * 1e3),
        ("noise_continuous_mv", np.sqrt(terms.continuous) * 1e3),
        ("noise_reset_mv", np.sqrt(terms.reset) * 1e3),
        ("noise_cf_mv", np.sqrt(terms.cf) * 1e3),
    ]
    return report


RECIPES = {
    "fast": fast,
    "fast_span": fast_span,
    "slow": slow,
    "slow_powerup": slow_powerup,
    "slow_steps": slow_steps,
    "sequence": sequence,
    "mismatch": mismatch,
    "noise": noise,
}
