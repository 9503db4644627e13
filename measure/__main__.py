import argparse
import sys

from .errors import MeasureError
from .recipes import RECIPES


def periods(text):
    """'13-15,20' -> [13, 14, 15, 20]"""
    values = []
    for part in text.split(","):
        first, dash, last = part.partition("-")
        values += range(int(first), int(last if dash else first) + 1)
    return values


def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure",
                                  description="Figures of a ramp generator bench from its raw file.")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name, count, help):
        sub = benches.add_parser(name, help=help)
        sub.add_argument("rawfile")
        sub.add_argument("--periods", type=int, default=count, help="count windows in the run (%(default)s)")
        sub.add_argument("--far", default="v(far)")
        sub.add_argument("--cnt-en", default="v(cnt_en)")
        sub.add_argument("--refh", default="v(refh)")
        sub.add_argument("--refl", default="v(refl)")
        sub.add_argument("--limit-mv", type=float, default=6.0, help="recovery band (%(default)s mV)")
        return sub

    def ramp(sub, codes, low, high):
        sub.add_argument("--codes", type=int, default=codes)
        sub.add_argument("--low", type=float, default=low, help="first share of the window kept for INL")
        sub.add_argument("--high", type=float, default=high, help="share of the window where INL stops")
        sub.add_argument("--floor", help="second vector for the INL floor")
        sub.add_argument("--span-step-mv", type=float, default=100.0,
                         help="span change that makes a step count for loop gain")

    def rising(sub, default=""):
        sub.add_argument("--rising", type=periods, default=periods(default) if default else [],
                         help="periods whose ramp rises, ending at vref_h")

    sub = bench("fast", 30, "fast range with reference steps")
    sub.add_argument("--steps", type=periods, default=[12, 18, 24], help="periods after which a step lands")
    sub.add_argument("--turns", type=periods, default=[], help="periods after which the direction changes")
    sub.add_argument("--restarts", type=periods, default=[], help="periods after which RST_N restarts the generator")
    sub.add_argument("--inl-period", type=int, help="falling period of inl_lsb and idd_ma (the last falling one)")
    rising(sub)
    sub.add_argument("--settled", type=periods, default=periods("3-5"),
                     help="periods after the counter auto-zero, judged with the last three of each segment")
    sub.add_argument("--supply", default="i(vmeas)")
    sub.add_argument("--sign", type=int, choices=(1, -1), required=True,
                     help="supply current is SIGN times the supply vector")
    ramp(sub, 1024, 0.02, 0.98)

    sub = bench("fast_span", 7, "fast range, linearity of chosen periods")
    sub.add_argument("--inl-periods", type=periods, default=periods("4,7"), help="periods whose worst INL is printed")
    sub.add_argument("--codes", type=int, default=1024)
    sub.add_argument("--low", type=float, default=0.02, help="first share of the window kept for INL")
    sub.add_argument("--high", type=float, default=0.98, help="share of the window where INL stops")

    sub = bench("slow", 9, "fast periods, then slow ones with a step")
    sub.add_argument("--fast-periods", type=int, default=4)
    sub.add_argument("--steps-slow", type=periods, default=[1], help="slow periods after which a step lands")
    ramp(sub, 4096, 0.0, 1.0)
    rising(sub)

    def rising_all(sub):
        sub.add_argument("--rising-all", action="store_true", help="every period rises, ending at vref_h")

    sub = bench("slow_powerup", 12, "slow range from power-up")
    rising_all(sub)

    sub = bench("slow_steps", 12, "fast periods, then slow ones with steps")
    sub.add_argument("--fast-periods", type=int, default=4)
    sub.add_argument("--steps-slow", type=periods, default=[1, 4])
    rising_all(sub)

    sub = bench("sequence", 12, "fast, slow and fast again")
    sub.add_argument("--slow-periods", type=periods, default=periods("7-8"))
    sub.add_argument("--endpoint-periods", type=periods, default=periods("3-6,7-8,9-12"))
    sub.add_argument("--endpoint-periods-rising", type=periods, default=[],
                     help="rising periods judged (all rising periods when not given)")
    rising(sub)

    sub = bench("mismatch", 5, "fast range, one mismatch sample")
    sub.add_argument("--endpoint-periods", type=periods, default=periods("3-5"))
    sub.add_argument("--endpoint-periods-rising", type=periods, default=[])
    rising(sub)

    sub = benches.add_parser("noise", help="ramp noise from the noise1 plot of .noise")
    sub.add_argument("rawfile")
    sub.add_argument("--ramp-seconds", type=float, default=36e-6, metavar="SECONDS",
                     help="ramp length T (%(default)s s)")
    sub.add_argument("--loop", required=True, metavar="FILE",
                     help="C3, Cf and the loop gain g of the run, as python3 -m model loop writes them")
    sub.add_argument("--temp-c", type=float, default=27.0, metavar="CELSIUS",
                     help="temperature of the kT/C terms (%(default)s C)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        report = RECIPES[args.bench](args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in report.figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for problem in report.problems:
        print(f"error: {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
