from dataclasses import dataclass

import numpy as np

from .errors import PeriodError


def find_edges(time, signal, hysteresis=0.1):
    """Rising and falling crossings of half the signal's maximum.

    A state changes only when the signal leaves a band of plus or minus hysteresis times the
    maximum, so a slow or ringing edge counts once. Its time is the last threshold crossing
    before that, interpolated linearly.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    top = signal.max()
    if top <= 0:
        raise PeriodError(f"count enable never rises above 0 V (maximum {top:g} V)")
    threshold = top / 2
    band = hysteresis * top

    state = np.full(len(signal), -1)
    state[signal > threshold + band] = 1
    state[signal < threshold - band] = 0
    known = np.flatnonzero(state >= 0)
    if len(known) < 2:
        return np.array([]), np.array([])

    changes = known[1:][np.diff(state[known]) != 0]
    previous = known[np.searchsorted(known, changes) - 1]
    rising, falling = [], []
    for start, stop in zip(previous, changes):
        segment = signal[start:stop + 1]
        up = segment[-1] > threshold
        if up:
            crossed = (segment[:-1] <= threshold) & (segment[1:] > threshold)
        else:
            crossed = (segment[:-1] >= threshold) & (segment[1:] < threshold)
        index = start + np.flatnonzero(crossed)[-1]
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        at = time[index] + fraction * (time[index + 1] - time[index])
        (rising if up else falling).append(at)
    return np.array(rising), np.array(falling)


@dataclass
class Windows:
    """Count windows: period n runs from rise[n-1] to fall[n-1]."""

    rise: np.ndarray
    fall: np.ndarray
    rising: np.ndarray

    @property
    def count(self):
        return len(self.rise)

    def duration(self):
        return self.fall - self.rise

    def check(self, periods, bench):
        if self.count != periods:
            raise PeriodError(f"{bench} expects {periods} count windows, the run has {self.count}")


def count_windows(time, cnt_en):
    rising, falling = find_edges(time, cnt_en)
    if len(falling) and (not len(rising) or falling[0] < rising[0]):
        falling = falling[1:]
    complete = min(len(rising), len(falling))
    return Windows(rising[:complete], falling[:complete], rising)
