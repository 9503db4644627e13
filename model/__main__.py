"""Block runs at the corner, then the real-number model in Icarus.

    python3 -m model figures      the model bench: slow-range recovery, INL and reference drift
    python3 -m model agreement    transistors and model through one step that moves the span

Both read signoff's environment (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_CORNER) and print "name = value" lines. Every figure comes from the model, except the
transistor end points that agreement compares it with.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.errors import MeasureError
from measure.figures import end_points, inl, loop_gain, recovery_periods
from measure.periods import count_windows
from measure.raw import read_raw

from .characterise import CharacterisationError, characterise, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "bench" / "model_runs.sv", ROOT / "model" / "ramp_model.sv", ROOT / "rtl" / "sequencer.sv"]

RELEASE_NS = 2000.0
STEER = {0: 30, 1: 720}
PERIOD = {0: 40, 1: 800}
LIMIT_MV = 6.0


class ModelError(Exception):
    pass


class Schedule:
    """Periods of a run, each with its range and references, as corners of a reference schedule.

    The sequencer starts its first period S + 5 clocks after the rising edge that follows the
    release of RST_N, where S is the steering clock of the first range. References change at the
    start of a reset, and RANGE changes just after the steering edge of the period before.
    """

    def __init__(self, first_range, vrefh, vrefl):
        counting = (RELEASE_NS // 50 + 2) * 50 + 25
        self.starts = [counting + (PERIOD[first_range] - STEER[first_range] - 4) * 50.0]
        self.ranges = []
        self.rows = [(0.0, vrefh, vrefl, first_range)]
        self.vrefh, self.vrefl, self.range = vrefh, vrefl, first_range

    def run(self, count, range_=None):
        """count more periods; range_ applies from the first of them."""
        for _ in range(count):
            if range_ is not None and range_ != self.range and self.ranges:
                before = self.starts[len(self.ranges) - 1]
                self._row(before + STEER[self.ranges[-1]] * 50 + 10, range_=range_)
            if range_ is not None:
                self.range = range_
            self.ranges.append(self.range)
            self.starts.append(self.starts[-1] + PERIOD[self.range] * 50.0)

    def step(self, vrefh, vrefl):
        """A step in the reset of the last period run."""
        period = len(self.ranges) - 1
        self._row(self.starts[period] + (STEER[self.ranges[period]] + 4) * 50, vrefh, vrefl)

    def drift(self, count, vrefh, vrefl):
        """count periods while the references move linearly to vrefh and vrefl."""
        begin = len(self.ranges)
        self.run(count)
        self._row(self.starts[begin], self.vrefh, self.vrefl, exact=True)
        self._row(self.starts[begin + count], vrefh, vrefl, exact=True)

    def _row(self, time, vrefh=None, vrefl=None, range_=None, exact=False):
        vrefh = self.vrefh if vrefh is None else vrefh
        vrefl = self.vrefl if vrefl is None else vrefl
        range_ = self.range if range_ is None else range_
        if not exact:
            self.rows.append((time, self.vrefh, self.vrefl, self.range))
            time += 1.0
        self.rows.append((time, vrefh, vrefl, range_))
        self.vrefh, self.vrefl, self.range = vrefh, vrefl, range_

    def write(self, path):
        stop = self.starts[len(self.ranges)] + 100.0
        rows = sorted(self.rows) + [(stop, self.vrefh, self.vrefl, self.range)]
        Path(path).write_text("".join(f"{time:.3f} {vrefh:.6f} {vrefl:.6f} {range_}\n"
                                      for time, vrefh, vrefl, range_ in rows))


def compile_model(folder):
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
    if not np.all(np.isfinite(points)):
        raise ModelError(f"the model run in {folder} wrote end points that are not numbers")
    if len(points) < len(schedule.ranges):
        raise ModelError(f"the model run in {folder} gave {len(points)} end points for {len(schedule.ranges)} periods")
    ramp = np.loadtxt(folder / "ramp.txt", ndmin=2) if ramp_period else None
    return points[:len(schedule.ranges)], ramp


def errors_mv(points):
    return (points[:, 5] - points[:, 4]) * 1e3


def segments_of(schedule, boundaries):
    bounds = [0] + list(boundaries) + [len(schedule.ranges)]
    return [(first, last) for first, last in zip(bounds, bounds[1:])]


def model_figures(folder, params):
    folder = Path(folder)
    vvp = compile_model(folder)
    figures = []

    # slow range from power-up
    schedule = Schedule(1, 2.3, 1.0)
    schedule.run(16)
    points, _ = run_model(vvp, folder / "powerup", params, schedule)
    figures.append(("powerup_periods_slow", recovery_periods(errors_mv(points)[:16], LIMIT_MV)))

    # slow range through the specification's steps and back, 8 periods each
    schedule = Schedule(1, 2.3, 1.0)
    schedule.run(8)
    for vrefh, vrefl in ((2.45, 1.149), (2.3, 1.0), (2.0, 0.9), (2.3, 1.0)):
        schedule.step(vrefh, vrefl)
        schedule.run(8)
    points, _ = run_model(vvp, folder / "steps", params, schedule)
    errors = errors_mv(points)
    spans = points[:, 3] - points[:, 4]
    for first, last in segments_of(schedule, [8, 16, 24, 32])[1:]:
        figures.append(("step_periods_slow", recovery_periods(errors[first:last], LIMIT_MV)))
    for first, last in segments_of(schedule, [8, 16, 24, 32])[1:]:
        if abs(spans[first] - spans[first - 1]) > 0.1:
            figures.append(("loop_gain_slow", loop_gain(points[first:last, 5])))
    settled = [errors[last - 2:last] for _, last in segments_of(schedule, [8, 16, 24, 32])]
    figures.append(("endpoint_mv", float(np.max(np.abs(np.concatenate(settled))))))

    # fast range, for its loop gain
    schedule = Schedule(0, 2.3, 1.0)
    schedule.run(12)
    for vrefh, vrefl in ((2.0, 0.9), (2.3, 1.0)):
        schedule.step(vrefh, vrefl)
        schedule.run(8)
    points, _ = run_model(vvp, folder / "fast", params, schedule)
    for first, last in segments_of(schedule, [12, 20])[1:]:
        figures.append(("loop_gain_fast", loop_gain(points[first:last, 5])))

    # slow ramp from the converged state, all 4096 codes, endpoint fit
    schedule = Schedule(1, 2.3, 1.0)
    schedule.run(8)
    points, ramp = run_model(vvp, folder / "inl", params, schedule, ramp_period=8)
    time, level, enable = ramp[:, 0] * 1e-9, ramp[:, 1], ramp[:, 2]
    rise = time[np.flatnonzero(np.diff(enable) > 0)[0] + 1]
    fall = time[np.flatnonzero(np.diff(enable) < 0)[-1] + 1]
    figures.append(("inl_lsb", inl(time, level, rise, fall, 4096).inl_lsb))

    # 1000 frames while the references drift by 150 mV, common mode and span. The fast range
    # runs them, because the loop corrects once a period in either range and a slow frame costs
    # the sequencer 20 times the clock edges
    schedule = Schedule(0, 2.3, 1.05)
    schedule.run(8)
    for vrefh, vrefl in ((2.15, 0.9), (2.3, 1.05), (2.45, 1.05), (2.3, 1.05)):
        schedule.drift(250, vrefh, vrefl)
    points, _ = run_model(vvp, folder / "drift", params, schedule)
    figures.append(("drift_endpoint_mv", float(np.max(np.abs(errors_mv(points)[8:])))))
    figures.append(("drift_frames", len(points) - 8))
    return figures


def agreement(folder, params, header, netlist):
    """End points of transistors and model over the 8 periods after a step of 2.300/1.000 V to 2.000/0.900 V."""
    folder = Path(folder)
    sequencer = folder / "sequencer_cosim.spice"
    sequencer.write_text((ROOT / "circuit" / "sequencer_cosim.spice").read_text()
                         .replace('"$ROOT/build/sequencer.vvp"', '"./sequencer.vvp"'))
    shutil.copy(ROOT / "build" / "sequencer.vvp", folder / "sequencer.vvp")
    deck = (ROOT / "bench" / "agreement.sp").read_text()
    for key, value in {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "SEQUENCER": sequencer}.items():
        deck = deck.replace(f"@{key}@", str(Path(value).resolve()))
    (folder / "agreement.sp").write_text(deck)
    run_ngspice(folder / "agreement.sp")
    raw = read_raw(folder / "agreement.raw")
    time = raw.time()
    windows = count_windows(time, raw.vector("v(cnt_en)"))
    windows.check(14, "agreement")
    transistors = end_points(time, raw.vector("v(far)"), windows)

    schedule = Schedule(0, 2.3, 1.0)
    schedule.run(6)
    schedule.step(2.0, 0.9)
    schedule.run(8)
    points, _ = run_model(compile_model(folder), folder / "model", params, schedule)
    difference = (points[:, 5] - transistors) * 1e3
    for period, (model_v, transistor_v) in enumerate(zip(points[:, 5], transistors), start=1):
        print(f"note: period {period}: model {model_v:.5f} V, transistors {transistor_v:.5f} V, "
              f"difference {difference[period - 1]:+.3f} mV", file=sys.stderr)
    return [("max_diff_mv", float(np.max(np.abs(difference[6:14])))),
            ("settled_diff_mv", float(abs(difference[5]))),
            ("loop_gain_model", loop_gain(points[6:14, 5])),
            ("loop_gain_transistors", loop_gain(transistors[6:14]))]


def environment(name):
    if name not in os.environ:
        raise ModelError(f"${name} is not set; run this through signoff, or set it by hand")
    return os.environ[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=("figures", "agreement"))
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        params = characterise(folder / "blocks", header, netlist, float(environment("SIGNOFF_VDD")),
                              environment("SIGNOFF_CORNER"))
        params.write(folder / "params.txt")
        caps = params.capacitors
        print(f"note: block runs at {params.corner}: C3 {caps.c3_fast * 1e12:.4f} pF fast and "
              f"{caps.c3_slow * 1e12:.4f} pF slow, Cf {caps.cf * 1e12:.4f} pF, C2 {caps.c2 * 1e12:.4f} pF, "
              f"g {params.loop_gain(1.3):.4f} at a span of 1.3 V (tangent)", file=sys.stderr)
        if args.what == "figures":
            figures = model_figures(folder, folder / "params.txt")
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
