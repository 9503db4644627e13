import argparse
import sys

import numpy as np
from matplotlib.figure import Figure

from .__main__ import periods
from .errors import MeasureError, PeriodError
from .figures import endpoint_errors_mv, inl_curve, pick
from .periods import count_windows
from .raw import read_raw
from .runs import netlist_of, run_of

SIZE_INCHES = (9, 6)
DPI = 100


def load(args):
    raw = read_raw(args.rawfile)
    time = raw.time()
    windows = count_windows(time, raw.vector(args.cnt_en))
    if windows.count == 0:
        raise PeriodError("the run has no complete count window")
    return raw, time, windows


def title(args, what):
    """The given title, or what is plotted with the bench, corner and netlist of the run that holds the input."""
    if args.title:
        return args.title
    bench, corner, folder = run_of(args.endpoints if args.kind == "drift" else args.rawfile)
    netlist = "model" if args.kind == "drift" else netlist_of(folder)
    return f"{what}: {bench} bench, {corner}, {netlist}"


def save(figure, args, heading):
    figure.suptitle(heading)
    figure.tight_layout()
    figure.savefig(args.output, dpi=DPI)


def fast(args):
    heading = title(args, "ramp and end points")
    raw, time, windows = load(args)
    far, refh, refl = raw.vector(args.far), raw.vector(args.refh), raw.vector(args.refl)
    if windows.count < 2:
        raise PeriodError(f"the ramp panel needs two count windows, the run has {windows.count}")
    errors = endpoint_errors_mv(time, far, refl, windows)
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    ramp, endpoint = figure.subplots(2, 1)

    # last two periods
    period = windows.rise[-1] - windows.rise[-2]
    shown = (time >= windows.rise[-2] - 0.05 * period) & (time <= windows.rise[-1] + period)
    microseconds = time[shown] * 1e6
    ramp.plot(microseconds, refh[shown], color="grey", linestyle="--", linewidth=0.8, label="refh, refl")
    ramp.plot(microseconds, refl[shown], color="grey", linestyle="--", linewidth=0.8)
    ramp.plot(microseconds, far[shown], color="tab:blue", label=args.far)
    for rise, fall in zip(windows.rise[-2:], windows.fall[-2:]):
        ramp.axvspan(rise * 1e6, fall * 1e6, color="tab:orange", alpha=0.1)
    ramp.set_xlabel("time (us)")
    ramp.set_ylabel("far end (V)")
    ramp.legend(loc="upper right", fontsize="small")
    ramp.grid(alpha=0.3)

    endpoint_panel(endpoint, errors, args.steps, args.limit_mv)
    save(figure, args, heading)


def endpoint_panel(axes, errors, steps, limit_mv):
    number = np.arange(1, len(errors) + 1)
    axes.axhspan(-limit_mv, limit_mv, color="tab:green", alpha=0.15, label=f"+/-{limit_mv:g} mV")
    for index, step in enumerate(steps):
        if step < len(errors):
            axes.axvline(step + 0.5, color="tab:red", linestyle=":", label="step" if index == 0 else None)
    axes.plot(number, errors, marker="o", markersize=3, linewidth=0.8, color="tab:blue")
    # power-up errors run to 100 mV and more, so the scale is linear only around the band
    axes.set_yscale("symlog", linthresh=2 * limit_mv)
    axes.set_xlim(0.5, len(errors) + 0.5)
    axes.set_xlabel("period")
    axes.set_ylabel("end point error (mV)")
    axes.legend(loc="upper right", fontsize="small")
    axes.grid(alpha=0.3)


def endpoints(args):
    heading = title(args, "end points")
    raw, time, windows = load(args)
    errors = endpoint_errors_mv(time, raw.vector(args.far), raw.vector(args.refl), windows)
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    endpoint_panel(figure.subplots(), errors, args.steps, args.limit_mv)
    save(figure, args, heading)


def read_model_points(path):
    """End point lines of a model run: period, time, range, vref_h, vref_l, end point, start level."""
    try:
        points = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if points.shape[1] != 7 or points.shape[0] == 0:
        raise MeasureError(f"{path}: expected lines of 7 numbers, found {points.shape[0]} lines "
                           f"of {points.shape[1]}")
    if not np.all(np.isfinite(points)):
        raise MeasureError(f"{path}: holds values that are not numbers")
    return points


def drift(args):
    heading = title(args, "reference drift")
    points = read_model_points(args.endpoints)
    if len(points) <= args.skip:
        raise PeriodError(f"{args.endpoints}: {len(points)} periods, none after the first {args.skip}")
    points = points[args.skip:]
    frame = np.arange(1, len(points) + 1)
    errors = (points[:, 5] - points[:, 4]) * 1e3

    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    axes = figure.subplots()
    axes.axhspan(-args.limit_mv, args.limit_mv, color="tab:green", alpha=0.15, label=f"+/-{args.limit_mv:g} mV")
    axes.plot(frame, errors, linewidth=0.8, color="tab:blue", label="end point error")
    reach = max(1.5 * args.limit_mv, 1.1 * np.max(np.abs(errors)))
    axes.set_ylim(-reach, reach)
    axes.set_xlim(0, len(points) + 1)
    axes.set_xlabel("frame")
    axes.set_ylabel("end point error (mV)")
    axes.grid(alpha=0.3)

    references = axes.twinx()
    references.plot(frame, points[:, 3], color="grey", linestyle="--", linewidth=0.8, label="vref_h")
    references.plot(frame, points[:, 4], color="grey", linestyle=":", linewidth=0.8, label="vref_l")
    references.set_ylabel("references (V)")
    lines = axes.get_legend_handles_labels()
    more = references.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], loc="upper right", fontsize="small")
    axes.text(0.01, 0.97, f"worst {errors[np.argmax(np.abs(errors))]:+.2f} mV over {len(points)} frames",
              transform=axes.transAxes, verticalalignment="top")

    save(figure, args, heading)


def inl(args):
    raw, time, windows = load(args)
    far = raw.vector(args.far)
    period = args.period or windows.count
    bits = args.codes.bit_length() - 1
    resolution = f"{bits}-bit INL" if args.codes == 1 << bits else f"INL at {args.codes} codes"
    heading = title(args, f"{resolution} of period {period}")
    rise, fall = pick(windows.rise, [period])[0], pick(windows.fall, [period])[0]
    code, error, lsb = inl_curve(time, far, rise, fall, args.codes, args.low, args.high)
    worst = error[np.argmax(np.abs(error))]

    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    axes = figure.subplots()
    axes.plot(code, error, linewidth=0.8, color="tab:blue")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlim(0, args.codes)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.grid(alpha=0.3)
    axes.text(0.01, 0.97, f"worst {worst:+.3f} LSB, LSB {lsb * 1e6:.1f} uV", transform=axes.transAxes,
              verticalalignment="top")

    save(figure, args, heading)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure.plot",
                                  description="Plots of a ramp generator bench from its raw file.")
    kinds = top.add_subparsers(dest="kind", required=True, metavar="PLOT")

    def kind(name, help):
        sub = kinds.add_parser(name, help=help)
        sub.add_argument("rawfile")
        sub.add_argument("output", metavar="OUT.png")
        sub.add_argument("--title", help="default: what is plotted, and the bench, corner and netlist of its run")
        sub.add_argument("--far", default="v(far)")
        sub.add_argument("--cnt-en", default="v(cnt_en)")
        return sub

    sub = kind("fast", "far-end ramp of the last two periods and the end point error of every period")
    sub.add_argument("--refh", default="v(refh)")
    sub.add_argument("--refl", default="v(refl)")
    sub.add_argument("--steps", type=periods, default=[12, 18, 24], help="periods after which a step lands")
    sub.add_argument("--limit-mv", type=float, default=6.0)

    sub = kind("endpoints", "end point error of every period")
    sub.add_argument("--refl", default="v(refl)")
    sub.add_argument("--steps", type=periods, default=[], help="periods after which a step lands")
    sub.add_argument("--limit-mv", type=float, default=6.0)

    sub = kind("inl", "INL of each code of one period")
    sub.add_argument("--period", type=int, help="1-based period (default: the last)")
    sub.add_argument("--codes", type=int, default=1024)
    sub.add_argument("--low", type=float, default=0.02)
    sub.add_argument("--high", type=float, default=0.98)

    # the model writes text, not a raw file
    sub = kinds.add_parser("drift", help="model end point error and references over the drift frames")
    sub.add_argument("endpoints", metavar="ENDPOINTS.txt")
    sub.add_argument("output", metavar="OUT.png")
    sub.add_argument("--title", help="default: what is plotted, and the bench, corner and netlist of its run")
    sub.add_argument("--skip", type=int, default=8, help="convergence periods before the first frame")
    sub.add_argument("--limit-mv", type=float, default=6.0)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        {"fast": fast, "endpoints": endpoints, "inl": inl, "drift": drift}[args.kind](args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
