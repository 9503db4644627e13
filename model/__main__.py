"""Block runs at the corner, then the real-number model in Icarus.

    python3 -m model figures      the model bench: slow-range recovery, loop gain and INL, in each direction
    python3 -m model drift        the drift bench: end points while the references drift, in both ranges
    python3 -m model agreement    transistors and model through a step that moves the span, in both ranges
                                  and in a rising segment
    python3 -m model params FILE  the parameter file alone, for the sequencer's testbench
    python3 -m model loop FOLDER  C3, Cf and g of the slow range for the noise bench, after its run

Each reads signoff's environment (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_CORNER) and the first three print "name = value" lines. Every figure comes from the model,
except the transistor end points and INL that agreement compares it with.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.errors import MeasureError
from measure.figures import end_points, inl, loop_gain, recovery_periods
from measure.periods import count_windows
from measure.raw import read_raw

from .characterise import (ROOT, CharacterisationError, characterise, fill, finish_ngspice, header_of_run,
                           loop_values, sequencer_copy, start_ngspice)

SOURCES = [ROOT / "bench" / "model_runs.sv", ROOT / "model" / "ramp_model.sv", ROOT / "rtl" / "sequencer.sv"]

RELEASE_NS = 2000.0
STEER = {0: 30, 1: 720}
PERIOD = {0: 40, 1: 800}
LIMIT_MV = 6.0
CODES = 4096
COMPARED = 8
# the agreement bench's fast deck steps after these periods, falling and then rising
FALLING_STEP = 6
RISING_STEP = 18

# Reference drift: 150 mV in steps of r = 150/43 mV, one at each reset, so the span moves by r a
# period in the segments that move one reference. A first-order loop then stays r/g off while the span moves
# one way and r/(2 - g) off while it moves back and forth, so at r = 3.5 mV a loop gain outside 0.5
# to 1.5 leaves more than 6 mV in one of them. The cycle ends where it starts.
DRIFT_MV = 150.0
DRIFT_PERIODS = 43
ALTERNATING_PERIODS = 40
DRIFT_START = (2.30, 1.05)
DRIFT_SETTLE = 8
DRIFT_CYCLES = {0: 3, 1: 1}

# A1's auto-zero falls in the reset after period 2 and every 64th after it. Its residual moves
# one end point by about 1 mV, which the drift segments keep QUIET periods clear of, so that the
# drift figure weighs the loop gain and not where an auto-zero happens to fall.
AZ_FIRST = 2
AZ_EVERY = 64
QUIET = 8


class ModelError(Exception):
    pass


class Schedule:
    """Periods of a run, each with its range, direction and references, as corners of a reference
    schedule.

    The sequencer starts its first period S + 5 clocks after the rising edge that follows the
    release of RST_N, where S is the steering clock of the first range, or S + 6 clocks rising. The
    references change at the start of a reset, and RANGE and DIR just after the steering edge of the
    period before.
    """

    def __init__(self, first_range, vrefh, vrefl, first_direction=0):
        counting = (RELEASE_NS // 50 + 2) * 50 + 25
        hold = 5 if first_direction else 4
        self.starts = [counting + (PERIOD[first_range] - STEER[first_range] - hold) * 50.0]
        self.ranges = []
        self.directions = []
        self.rows = [(0.0, vrefh, vrefl, first_range, first_direction)]
        self.vrefh, self.vrefl, self.range, self.direction = vrefh, vrefl, first_range, first_direction

    def run(self, count, range_=None, direction=None):
        """count more periods; range_ and direction apply from the first of them."""
        for _ in range(count):
            changes = range_ is not None and range_ != self.range or direction is not None and direction != self.direction
            if changes and self.ranges:
                before = self.starts[len(self.ranges) - 1]
                self._row(before + STEER[self.ranges[-1]] * 50 + 10, range_=range_, direction=direction)
            if range_ is not None:
                self.range = range_
            if direction is not None:
                self.direction = direction
            self.ranges.append(self.range)
            self.directions.append(self.direction)
            self.starts.append(self.starts[-1] + PERIOD[self.range] * 50.0)

    def step(self, vrefh, vrefl):
        """A step in the reset of the last period run, which starts half a clock later rising."""
        period = len(self.ranges) - 1
        reset = STEER[self.ranges[period]] + (4.5 if self.directions[period] else 4)
        self._row(self.starts[period] + reset * 50, vrefh, vrefl)

    def walk(self, vrefh, vrefl, count):
        """count periods, each after a step, in equal steps from the present references to vrefh and vrefl."""
        start_h, start_l = self.vrefh, self.vrefl
        for share in np.arange(1, count + 1) / count:
            self.step(start_h + share * (vrefh - start_h), start_l + share * (vrefl - start_l))
            self.run(1)

    def alternate(self, vrefh_by, vrefl_by, count):
        """count periods, the references moved by vrefh_by and vrefl_by before every other one and back before the rest."""
        base_h, base_l = self.vrefh, self.vrefl
        for index in range(count):
            moved = index % 2 == 0
            self.step(base_h + vrefh_by * moved, base_l + vrefl_by * moved)
            self.run(1)

    def _row(self, time, vrefh=None, vrefl=None, range_=None, direction=None):
        vrefh = self.vrefh if vrefh is None else vrefh
        vrefl = self.vrefl if vrefl is None else vrefl
        range_ = self.range if range_ is None else range_
        direction = self.direction if direction is None else direction
        self.rows.append((time, self.vrefh, self.vrefl, self.range, self.direction))
        self.rows.append((time + 1.0, vrefh, vrefl, range_, direction))
        self.vrefh, self.vrefl, self.range, self.direction = vrefh, vrefl, range_, direction

    def write(self, path):
        stop = self.starts[len(self.ranges)] + 100.0
        rows = sorted(self.rows) + [(stop, self.vrefh, self.vrefl, self.range, self.direction)]
        Path(path).write_text("".join(f"{time:.3f} {vrefh:.6f} {vrefl:.6f} {range_} {direction}\n"
                                      for time, vrefh, vrefl, range_, direction in rows))


def compile_model(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    target = Path(folder) / "model_runs.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return target


def run_model(vvp, folder, params, schedule, ramp_period=None):
    """Runs the model through a schedule in its own folder; returns end points and ramp samples."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schedule.write(folder / "schedule.txt")
    arguments = ["vvp", "-n", str(vvp), f"+params={Path(params).resolve()}", "+schedule=schedule.txt"]
    if ramp_period:
        arguments.append(f"+ramp_period={ramp_period}")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "ERROR" in done.stdout + done.stderr:
        raise ModelError(f"the model run in {folder} failed, see vvp.log")
    points = np.loadtxt(folder / "endpoints.txt", ndmin=2)
    if points.shape[1:] != (7,) or not np.all(np.isfinite(points)):
        raise ModelError(f"the model run in {folder} wrote end points that are not numbers")
    if len(points) < len(schedule.ranges):
        raise ModelError(f"the model run in {folder} gave {len(points)} end points for {len(schedule.ranges)} periods")
    ramp = np.loadtxt(folder / "ramp.txt", ndmin=2) if ramp_period else None
    return points[:len(schedule.ranges)], ramp


def errors_mv(points, directions=None):
    """End point less the reference where the ramp ends, vref_l falling and vref_h rising, of each
    period, from the rows that model_runs writes and the directions of the schedule (falling if
    not given). An end point nearer the other reference means that the two disagree, which fails."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 7:
        raise ModelError(f"end point rows have {points.shape[-1] if points.ndim else 0} columns, not 7")
    rising = np.zeros(len(points), dtype=bool) if directions is None else np.asarray(directions) != 0
    if rising.shape != (len(points),):
        raise ModelError(f"{rising.size} directions for {len(points)} end points")
    errors = points[:, 5] - np.where(rising, points[:, 3], points[:, 4])
    wrong = np.flatnonzero(np.abs(errors) > (points[:, 3] - points[:, 4]) / 2)
    if wrong.size:
        raise ModelError(f"period {int(points[wrong[0], 0])} ends at {points[wrong[0], 5]:.4f} V, nearer the other "
                         "reference than the schedule's direction puts it")
    return errors * 1e3


def segments_of(schedule, boundaries):
    """Periods cut after each boundary, as (first, last) index pairs, last exclusive."""
    bounds = [0] + list(boundaries) + [len(schedule.ranges)]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise ModelError(f"boundaries {list(boundaries)} do not cut {len(schedule.ranges)} periods into segments")
    return list(zip(bounds, bounds[1:]))


def span_steps(points, segments, minimum_v=0.1):
    """Segments whose first period's span differs from the period before by more than minimum_v,
    the steps that a loop gain can be taken from."""
    spans = np.asarray(points, dtype=float)[:, 3] - np.asarray(points, dtype=float)[:, 4]
    return [(first, last) for first, last in segments if first > 0 and abs(spans[first] - spans[first - 1]) > minimum_v]


def after_step(values, step_period, count=COMPARED):
    """Values of the count periods after the step in the reset of step_period (1-based)."""
    values = np.asarray(values, dtype=float)
    if step_period < 1 or len(values) < step_period + count:
        raise ModelError(f"{len(values)} periods hold no {count} periods after a step after period {step_period}")
    return values[step_period:step_period + count]


def inl_window(ramp):
    """Last whole count window of the ramp samples that model_runs writes, from the rise of CNT_EN
    to its fall, in seconds."""
    ramp = np.asarray(ramp, dtype=float)
    if ramp.ndim != 2 or ramp.shape[1] != 3 or len(ramp) < 3:
        raise ModelError("ramp samples must be rows of time, level and count enable")
    enable = ramp[:, 2]
    falling = np.flatnonzero(np.diff(enable) < 0)
    rising = np.flatnonzero(np.diff(enable) > 0)
    if falling.size:
        rising = rising[rising < falling[-1]]
    if not rising.size:
        raise ModelError("the ramp samples hold no whole count window")
    return ramp[rising[-1] + 1, 0] * 1e-9, ramp[falling[-1] + 1, 0] * 1e-9


def model_inl(ramp, rising=False):
    """INL of the last count window. A rising ramp is measured upside down, which leaves its INL in
    LSB as it is and turns the sign of its worst code."""
    rise, fall = inl_window(ramp)
    return inl(ramp[:, 0] * 1e-9, -ramp[:, 1] if rising else ramp[:, 1], rise, fall, CODES)


def drift_schedule(range_):
    """The references' walk that the drift figure runs through, as a schedule of one range. Each
    segment has the time between two auto-zeros to itself."""
    step = DRIFT_MV / DRIFT_PERIODS * 1e-3
    drift = DRIFT_MV * 1e-3
    high, low = DRIFT_START
    cycle = [("walk", high + drift, low, DRIFT_PERIODS), ("alternate", -step, 0.0, ALTERNATING_PERIODS),
             ("walk", high, low - drift, DRIFT_PERIODS), ("walk", high, low, DRIFT_PERIODS),
             ("alternate", 0.0, step, ALTERNATING_PERIODS), ("walk", high - drift, low, DRIFT_PERIODS),
             ("walk", high, low, DRIFT_PERIODS)]
    schedule = Schedule(range_, high, low)
    for kind, first, second, count in cycle * DRIFT_CYCLES[range_]:
        done = len(schedule.ranges)
        start = AZ_FIRST + QUIET + AZ_EVERY * max(0, -(-(done - AZ_FIRST - QUIET) // AZ_EVERY))
        if start + count + QUIET > start - QUIET + AZ_EVERY:
            raise ModelError(f"a drift segment of {count} periods does not fit between two auto-zeros")
        schedule.run(start - done)
        getattr(schedule, kind)(first, second, count)
    schedule.run(QUIET)
    return schedule


def drift_figures(vvp, folder, params, ranges=(0, 1)):
    """Worst end point error after the settling periods of each range while the references drift.
    The ranges run at once."""
    names = {range_: {0: "fast", 1: "slow"}[range_] for range_ in ranges}
    # the fast run keeps the folder that make datasheet plots from
    folders = {0: "drift", 1: "drift_slow"}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {range_: pool.submit(run_model, vvp, Path(folder) / folders[range_], params, drift_schedule(range_))
                for range_ in names}
        errors = {range_: np.abs(errors_mv(run.result()[0])[DRIFT_SETTLE:]) for range_, run in runs.items()}
    figures = [("drift_endpoint_mv", float(max(error.max() for error in errors.values())))]
    for range_, name in names.items():
        figures += [(f"drift_endpoint_{name}_mv", float(errors[range_].max())),
                    (f"drift_frames_{name}", len(errors[range_]))]
    return figures


def direction_figures(vvp, folder, params, direction):
    """Slow-range recovery from power-up and after each step, the loop gain over the steps that move
    the span in each range, the settled end point and the slow INL, in one direction."""
    suffix = "_rising" if direction else ""
    figures = []

    # slow range from power-up
    schedule = Schedule(1, 2.3, 1.0, direction)
    schedule.run(16)
    points, _ = run_model(vvp, folder / f"powerup{suffix}", params, schedule)
    errors = errors_mv(points, schedule.directions)
    figures.append((f"powerup_periods_slow{suffix}", recovery_periods(errors, LIMIT_MV)))

    # slow range through the specification's steps and back, 8 periods each
    schedule = Schedule(1, 2.3, 1.0, direction)
    schedule.run(8)
    for vrefh, vrefl in ((2.45, 1.149), (2.3, 1.0), (2.0, 0.9), (2.3, 1.0)):
        schedule.step(vrefh, vrefl)
        schedule.run(8)
    points, _ = run_model(vvp, folder / f"steps{suffix}", params, schedule)
    errors = errors_mv(points, schedule.directions)
    segments = segments_of(schedule, [8, 16, 24, 32])
    for first, last in segments[1:]:
        figures.append((f"step_periods_slow{suffix}", recovery_periods(errors[first:last], LIMIT_MV)))
    for first, last in span_steps(points, segments):
        figures.append((f"loop_gain_slow{suffix}", loop_gain(points[first:last, 5])))
    settled = [errors[last - 2:last] for _, last in segments]
    figures.append((f"endpoint_mv{suffix}", float(np.max(np.abs(np.concatenate(settled))))))

    # fast range, for its loop gain
    schedule = Schedule(0, 2.3, 1.0, direction)
    schedule.run(12)
    for vrefh, vrefl in ((2.0, 0.9), (2.3, 1.0)):
        schedule.step(vrefh, vrefl)
        schedule.run(8)
    points, _ = run_model(vvp, folder / f"fast{suffix}", params, schedule)
    errors_mv(points, schedule.directions)
    for first, last in span_steps(points, segments_of(schedule, [12, 20])):
        figures.append((f"loop_gain_fast{suffix}", loop_gain(points[first:last, 5])))

    # slow ramp from the converged state, all 4096 codes, endpoint fit
    schedule = Schedule(1, 2.3, 1.0, direction)
    schedule.run(8)
    _, ramp = run_model(vvp, folder / f"inl{suffix}", params, schedule, ramp_period=8)
    figures.append(("inl_lsb_slow_rising" if direction else "inl_lsb", model_inl(ramp, bool(direction)).inl_lsb))
    return figures


def model_figures(folder, params):
    folder = Path(folder)
    vvp = compile_model(folder)
    return direction_figures(vvp, folder, params, 0) + direction_figures(vvp, folder, params, 1)


def transistor_run(folder, name, periods):
    raw = read_raw(Path(folder) / f"{name}.raw")
    time = raw.time()
    windows = count_windows(time, raw.vector("v(cnt_en)"))
    windows.check(periods, name)
    return time, raw.vector("v(far)"), windows


def compare(label, model_points, transistors, step_period, first=1):
    difference = (model_points[:, 5] - transistors) * 1e3
    for period, (model_v, transistor_v) in enumerate(zip(model_points[:, 5], transistors), start=1):
        if period >= first:
            print(f"note: {label} period {period}: model {model_v:.5f} V, transistors {transistor_v:.5f} V, "
                  f"difference {difference[period - 1]:+.3f} mV", file=sys.stderr)
    return (float(np.max(np.abs(after_step(difference, step_period)))), float(abs(difference[step_period - 1])),
            loop_gain(after_step(model_points[:, 5], step_period)),
            loop_gain(after_step(transistors, step_period)))


def agreement_schedule():
    """The fast deck: a step of 2.300/1.000 V to 2.000/0.900 V after 6 falling periods, 8 periods
    after it, then DIR taken at the reset of period 14, 4 rising periods and a step back to
    2.300/1.000 V after period 18, with 8 rising periods after it."""
    schedule = Schedule(0, 2.3, 1.0)
    schedule.run(FALLING_STEP)
    schedule.step(2.0, 0.9)
    schedule.run(COMPARED)
    schedule.run(RISING_STEP - FALLING_STEP - COMPARED, direction=1)
    schedule.step(2.3, 1.0)
    schedule.run(COMPARED)
    return schedule


def agreement(folder, params, header, netlist):
    """Transistors and model through a step that moves the span by 200 mV: in the fast range after
    6 periods and again after a direction change, and in the slow range after 4 fast periods and one
    slow one, whose ramp gives the slow INL of both."""
    folder = Path(folder)
    substitutions = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(), "ROOT": ROOT,
                     "SEQUENCER": sequencer_copy(folder)}
    runs = {}
    try:
        for name in ("agreement", "agreement_slow"):
            deck = folder / f"{name}.sp"
            deck.write_text(fill((ROOT / "bench" / f"{name}.sp").read_text(), substitutions, f"{name}.sp"))
            runs[deck] = start_ngspice(deck)
        for deck, process in runs.items():
            finish_ngspice(deck, process)
    finally:
        for process in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
    vvp = compile_model(folder)

    schedule = agreement_schedule()
    time, far, windows = transistor_run(folder, "agreement", len(schedule.ranges))
    points, _ = run_model(vvp, folder / "model_fast", params, schedule)
    errors_mv(points, schedule.directions)
    transistors = end_points(time, far, windows)
    fast = compare("fast", points[:RISING_STEP], transistors[:RISING_STEP], FALLING_STEP)
    rising = compare("fast rising", points, transistors, RISING_STEP, RISING_STEP - 3)

    time, far, windows = transistor_run(folder, "agreement_slow", 13)
    schedule = Schedule(0, 2.3, 1.0)
    schedule.run(4)
    schedule.run(1, range_=1)
    schedule.step(2.0, 0.9)
    schedule.run(COMPARED)
    points, ramp = run_model(vvp, folder / "model_slow", params, schedule, ramp_period=5)
    slow = compare("slow", points, end_points(time, far, windows), 5)
    transistors_inl = inl(time, far, windows.rise[4], windows.fall[4], CODES)
    model = model_inl(ramp)
    print(f"note: slow INL of period 5: transistors {transistors_inl.worst_lsb:+.4f} LSB at code "
          f"{transistors_inl.code}, model {model.worst_lsb:+.4f} LSB at code {model.code}", file=sys.stderr)

    return [("max_diff_mv", fast[0]), ("settled_diff_mv", fast[1]),
            ("loop_gain_model", fast[2]), ("loop_gain_transistors", fast[3]),
            ("max_diff_mv_rising", rising[0]), ("settled_diff_mv_rising", rising[1]),
            ("loop_gain_model_rising", rising[2]), ("loop_gain_transistors_rising", rising[3]),
            ("max_diff_slow_mv", slow[0]), ("settled_diff_slow_mv", slow[1]),
            ("loop_gain_slow_model", slow[2]), ("loop_gain_slow_transistors", slow[3]),
            ("inl_lsb_transistors", transistors_inl.inl_lsb), ("inl_lsb_model", model.inl_lsb),
            ("inl_diff_lsb", abs(model.inl_lsb - transistors_inl.inl_lsb))]


def environment(name):
    if name not in os.environ:
        raise ModelError(f"${name} is not set; run this through signoff, or set it by hand")
    return os.environ[name]


def block_runs(folder):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    params = characterise(Path(folder) / "blocks", header, netlist, float(environment("SIGNOFF_VDD")), corner)
    caps = params.capacitors
    print(f"note: block runs at {params.corner}: C3 {caps.c3_fast * 1e12:.4f} pF fast and "
          f"{caps.c3_slow * 1e12:.4f} pF slow, Cf {caps.cf * 1e12:.4f} pF, C2 {caps.c2 * 1e12:.4f} pF, "
          f"g {params.loop_gain(1.3):.4f} at a span of 1.3 V (tangent), ramp's coupling onto VC "
          f"{params.coupling(True) * 1e6:.1f} uV/V slow and {params.coupling(False) * 1e6:.1f} uV/V fast, "
          f"start lag {params.lag_fast * 1e9:.2f} ns fast and {params.lag_slow * 1e9:.2f} ns slow",
          file=sys.stderr)
    return params, header, netlist


def loop_file(folder, span, vrefh):
    """loop.txt in the folder of a deck that signoff ran, from block runs with that deck's models."""
    folder = Path(folder)
    (folder / "blocks").mkdir(exist_ok=True)
    header = header_of_run(folder / "run.sp", folder / "blocks" / "header.spice")
    values = loop_values(folder / "blocks", header, folder / "cells.spice", float(environment("SIGNOFF_VDD")),
                         span, vrefh)
    (folder / "loop.txt").write_text("".join(f"{name} {number:.6e}\n" for name, number in values.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=("figures", "drift", "agreement", "params", "loop"))
    parser.add_argument("path", nargs="?", help="the file that params writes, or the run folder of loop")
    parser.add_argument("--span", type=float, default=1.3, help="span at which loop takes g (%(default)s V)")
    parser.add_argument("--vrefh", type=float, default=2.3, help="vref_h at which loop takes g (%(default)s V)")
    args = parser.parse_args(argv)
    if (args.what in ("params", "loop")) != (args.path is not None):
        parser.error("params and loop take a path, and only they do")
    try:
        if args.what == "loop":
            loop_file(args.path, args.span, args.vrefh)
            return 0
        if args.what == "params":
            path = Path(args.path)
            path.parent.mkdir(parents=True, exist_ok=True)
            params, _, _ = block_runs(path.parent)
            params.write(path, f"written by python3 -m model params from block runs at {params.corner}")
            return 0
        folder = Path(environment("SIGNOFF_DIR"))
        params, header, netlist = block_runs(folder)
        params.write(folder / "params.txt", f"written by python3 -m model from block runs at {params.corner}")
        if args.what == "figures":
            figures = model_figures(folder, folder / "params.txt")
        elif args.what == "drift":
            figures = drift_figures(compile_model(folder), folder, folder / "params.txt")
        else:
            figures = agreement(folder, folder / "params.txt", header, netlist)
    except (ModelError, CharacterisationError, MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
