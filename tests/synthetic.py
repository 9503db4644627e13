import numpy as np

EDGE = 1e-9
HOLD = 150e-9
RESET_SLEW = 50e-9
VDDD = 1.2
WINDOW_CURRENT = 1.2e-3
RESET_CURRENT = 1.8e-3


def period(refh, refl, end, window=1.5e-6, length=2e-6, lead=0.0, bow=0.0, codes=1024, rising=False):
    """One count window: the ramp falls from refh to end, or rises from refl to it, reaching it as
    count enable falls."""
    return dict(refh=refh, refl=refl, end=end, window=window, length=length, lead=lead, bow=bow,
                codes=codes, rising=rising)


def first_level(item):
    return item["refl"] if item.get("rising") else item["refh"]


def build(periods, start=1e-6, step=5e-9, partial=False):
    """Bench-like vectors for a list of periods, with time as the first entry.

    Count enable crosses half its swing exactly at t0 and t0 + window of each period. A bow
    of B LSB adds B * 4x(1 - x) LSB over the window, x running from 0 to 1. The supply
    vector is the negative of a current that is WINDOW_CURRENT inside the window and
    RESET_CURRENT outside it. v(ideal) is the ramp without its bow.
    """
    far = [(0.0, first_level(periods[0]))]
    cnt_en = [(0.0, 0.0)]
    refh = [(0.0, periods[0]["refh"])]
    refl = [(0.0, periods[0]["refl"])]
    current = [(0.0, -RESET_CURRENT)]
    bows = []

    t0 = start
    for index, item in enumerate(periods):
        following = periods[min(index + 1, len(periods) - 1)]
        stop = t0 + item["window"]
        reset = stop + HOLD
        far += [(t0 - item["lead"], first_level(item)), (stop, item["end"]), (reset, item["end"]),
                (reset + RESET_SLEW, first_level(following))]
        cnt_en += [(t0 - EDGE / 2, 0.0), (t0 + EDGE / 2, VDDD), (stop - EDGE / 2, VDDD),
                   (stop + EDGE / 2, 0.0)]
        current += [(t0 - EDGE / 2, -RESET_CURRENT), (t0 + EDGE / 2, -WINDOW_CURRENT),
                    (stop - EDGE / 2, -WINDOW_CURRENT), (stop + EDGE / 2, -RESET_CURRENT)]
        for points, key in ((refh, "refh"), (refl, "refl")):
            points += [(reset - EDGE / 2, item[key]), (reset + EDGE / 2, following[key])]
        if item["bow"]:
            slope = (first_level(item) - item["end"]) / (item["window"] + item["lead"])
            bows.append((t0, stop, item["bow"] * slope * item["window"] / item["codes"]))
        t0 += item["length"]

    if partial:
        cnt_en += [(t0 - EDGE / 2, 0.0), (t0 + EDGE / 2, VDDD)]
        end = t0 + 200e-9
    else:
        end = stop + HOLD + 100e-9

    breaks = [t for points in (far, cnt_en, refh, refl, current) for t, _ in points]
    time = np.unique(np.concatenate((np.arange(0.0, end, step), breaks, [end])))
    time = time[time <= end]

    def trace(points):
        at, values = zip(*points)
        return np.interp(time, at, values)

    ideal = trace(far)
    ramp = ideal.copy()
    for begin, finish, size in bows:
        inside = (time >= begin) & (time <= finish)
        x = (time[inside] - begin) / (finish - begin)
        ramp[inside] += size * 4 * x * (1 - x)

    return {
        "time": time,
        "v(far)": ramp,
        "v(cnt_en)": trace(cnt_en),
        "v(refh)": trace(refh),
        "v(refl)": trace(refl),
        "i(vmeas)": trace(current),
        "v(ideal)": ideal,
    }


def bow_inl(bow, codes, low):
    """INL of a symmetric quadratic bow against the line through the first kept code."""
    first = np.ceil(low * codes)
    x = (first + 0.5) / codes
    return bow * (1 - 4 * x * (1 - x))
