from pathlib import Path
from typing import NamedTuple

import numpy as np

from .errors import MeasureError, VectorError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# above this many periods of 4 sin^2(pi f T) its mean, 2, stands in for it
OSCILLATING_PERIODS = 50
POINTS_PER_PERIOD = 256
POINTS_PER_DECADE = 200


class RampNoise(NamedTuple):
    continuous: float
    reset: float
    cf: float

    @property
    def total(self):
        return self.continuous + self.reset + self.cf


LOOP_VALUES = ("c3", "cf", "g")


def read_loop(path):
    """C3, Cf and g from a file of name-value lines, as python3 -m model loop writes it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the loop values: {error}") from None
    values = {}
    for line in lines:
        words = line.split()
        try:
            name, number = words
            number = float(number)
        except ValueError:
            raise MeasureError(f"{path}: garbled line {line!r}") from None
        if name in values:
            raise MeasureError(f"{path}: {name} is given twice")
        values[name] = number
    if sorted(values) != sorted(LOOP_VALUES) or not all(np.isfinite(list(values.values()))):
        raise MeasureError(f"{path} must give {', '.join(LOOP_VALUES)} once each, as numbers")
    return values


def read_spectrum(raw, name="onoise_spectrum"):
    """Frequency and noise density of a noise1 plot."""
    if raw.names[0] != "frequency":
        raise VectorError(f"{raw.path}: scale is {raw.names[0]!r}, not frequency ({raw.plotname})")
    frequency = raw.vector("frequency")
    density = raw.vector(name)
    if np.iscomplexobj(density):
        raise VectorError(f"{raw.path}: {name!r} is complex, a noise density is real")
    return frequency, density


def check_sweep(frequency, density, seconds):
    if seconds <= 0:
        raise MeasureError(f"ramp length must be positive, not {seconds:g} s")
    if len(frequency) < 2:
        raise MeasureError("the sweep has fewer than two points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rise from point to point")
    if np.any(density <= 0):
        raise MeasureError("noise density must be positive at every point for log-log interpolation")
    if frequency[0] > 0.1 / seconds:
        raise MeasureError(
            f"sweep starts at {frequency[0]:g} Hz, above 0.1/T = {0.1 / seconds:g} Hz for T = {seconds:g} s"
        )
    if frequency[-1] < 2 * OSCILLATING_PERIODS / seconds:
        raise MeasureError(
            f"sweep stops at {frequency[-1]:g} Hz, below {2 * OSCILLATING_PERIODS}/T = "
            f"{2 * OSCILLATING_PERIODS / seconds:g} Hz for T = {seconds:g} s"
        )


def log_interp(at, frequency, spectrum):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum)))


def trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1])) / 2)


def power_law_integral(frequency, spectrum):
    """Integral of a spectrum that follows a power law between its points."""
    log_ratio = np.log(frequency[1:] / frequency[:-1])
    exponent = np.log(spectrum[1:] / spectrum[:-1]) / log_ratio + 1
    x = exponent * log_ratio
    factor = np.ones_like(x)
    nonzero = x != 0
    factor[nonzero] = np.expm1(x[nonzero]) / x[nonzero]
    return float(np.sum(spectrum[:-1] * frequency[:-1] * log_ratio * factor))


def below_sweep(frequency, spectrum, seconds):
    """Part under the first point, with the first segment's power law carried down to 0 Hz."""
    slope = np.log(spectrum[1] / spectrum[0]) / np.log(frequency[1] / frequency[0])
    if slope <= -3:
        raise MeasureError(
            f"spectrum falls as f^{slope:.2f} at the start of the sweep, so the ramp noise depends "
            "on where the sweep starts; the operating point needs a dc path that flattens it"
        )
    # small-angle series of 4 sin^2(x), x = pi f T, to its second term
    x = np.pi * frequency[0] * seconds
    return float(spectrum[0] * frequency[0] * (4 * x**2 / (slope + 3) - 4 / 3 * x**4 / (slope + 5)))


def continuous_variance(frequency, density, seconds):
    """Variance of the ramp end against its start, integral of S(f) 4 sin^2(pi f T) df."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check_sweep(frequency, density, seconds)
    spectrum = density**2
    corner = OSCILLATING_PERIODS / seconds

    # oscillating part on a dense grid, log-spaced at the low end
    decades = np.log10(corner / frequency[0])
    grid = np.concatenate((
        np.geomspace(frequency[0], corner, int(np.ceil(decades * POINTS_PER_DECADE)) + 1),
        np.linspace(0, corner, OSCILLATING_PERIODS * POINTS_PER_PERIOD + 1),
        frequency[frequency < corner],
    ))
    grid = np.unique(grid[(grid >= frequency[0]) & (grid <= corner)])
    oscillating = trapezoid(grid, log_interp(grid, frequency, spectrum) * 4 * np.sin(np.pi * grid * seconds)**2)

    above = frequency > corner
    knots = np.concatenate(([corner], frequency[above]))
    values = np.concatenate((log_interp([corner], frequency, spectrum), spectrum[above]))
    flat = 2 * power_law_integral(knots, values)

    return below_sweep(frequency, spectrum, seconds) + oscillating + flat


def top_decade_share(frequency, density, variance):
    """Share of the variance in the sweep's last decade, where 4 sin^2 averages to 2."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(density, dtype=float)**2
    start = frequency[-1] / 10
    inside = frequency > start
    knots = np.concatenate(([start], frequency[inside]))
    values = np.concatenate((log_interp([start], frequency, spectrum), spectrum[inside]))
    return 2 * power_law_integral(knots, values) / variance


def kt_over_c(capacitance, temp_c):
    if capacitance <= 0:
        raise MeasureError(f"capacitance must be positive, not {capacitance:g} F")
    return BOLTZMANN * (temp_c + KELVIN) / capacitance


def loop_factor(gain):
    """Variance factor g/(2-g) of a sample that the loop carries from period to period."""
    if not 0 < gain < 2:
        raise MeasureError(f"loop gain must lie between 0 and 2, not {gain:g}")
    return gain / (2 - gain)


def ramp_noise(frequency, density, seconds, c3, cf, gain, temp_c):
    """Variances of the ramp end: continuous from .noise, reset of C3, Cf sample through the loop."""
    return RampNoise(
        continuous_variance(frequency, density, seconds),
        kt_over_c(c3, temp_c),
        kt_over_c(cf, temp_c) * loop_factor(gain),
    )
