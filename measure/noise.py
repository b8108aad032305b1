"""Input noise that a decision over an integration window sees, from a .noise density.

The nulled amp integrates its input for a window T before the comparator reads it, so the
decision sees the input averaged over T. The average weights the noise power density by
sinc^2(pi f T), whose noise bandwidth is 1 / (2 T); white noise e gives e / sqrt(2 T).
"""
import math

import numpy


class NoiseError(ValueError):
    """The density can't be read as a spectrum."""


TAIL = 20  # the exact weight up to TAIL / T; above it sinc^2 is replaced by its mean 1 / (2 (pi f T)^2)


def read_density(path):
    """(frequency, density) from ngspice's wrdata of a noise plot (V/sqrt(Hz), or as written)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    if len(lines) < 3 or lines[0][0].lower() != "frequency" or len(lines[0]) != 2:
        raise NoiseError(f"{path}: no 'frequency NAME' header with rows below it")
    frequency, density = [], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != 2:
            raise NoiseError(f"{path}:{number}: {len(words)} values for 2 columns")
        try:
            frequency.append(float(words[0]))
            density.append(float(words[1]))
        except ValueError:
            raise NoiseError(f"{path}:{number}: {words!r} holds something that is not a number") from None
    return frequency, density


def decision_noise(frequency, density, window):
    """RMS of the input averaged over `window` seconds, from a density in V/sqrt(Hz) given at
    rising frequencies (log-log interpolation between the points, nothing outside them)."""
    f = numpy.asarray(frequency, dtype=float)
    e = numpy.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != e.shape or len(f) < 2:
        raise NoiseError("frequency and density differ in length, or hold fewer than two points")
    if not (numpy.all(numpy.isfinite(f)) and numpy.all(numpy.isfinite(e))):
        raise NoiseError("a frequency or density is not finite")
    if f[0] <= 0 or numpy.any(numpy.diff(f) <= 0):
        raise NoiseError("the frequencies are not positive and rising")
    if numpy.any(e <= 0):
        raise NoiseError("a density is zero or negative")
    if not window > 0:
        raise NoiseError(f"window {window} is not positive")

    def power(at):
        return numpy.exp(2 * numpy.interp(numpy.log(at), numpy.log(f), numpy.log(e)))

    # the exact weight up to TAIL / T: log steps below 1 / T, linear steps above
    top = min(max(TAIL / window, f[0]), f[-1])
    knee = min(max(1 / window, f[0]), top)
    grid = numpy.geomspace(f[0], knee, 2000) if knee > f[0] else numpy.array([f[0]])
    if top > knee:
        grid = numpy.concatenate([grid, numpy.linspace(knee, top, 200 * TAIL)[1:]])
    weight = numpy.sinc(grid * window) ** 2  # numpy's sinc(x) is sin(pi x) / (pi x)
    total = numpy.trapezoid(power(grid) * weight, grid) if len(grid) > 1 else 0.0

    # beyond TAIL / T the weight at its mean
    if f[-1] > top:
        tail = numpy.geomspace(top, f[-1], 2000)
        total += numpy.trapezoid(power(tail) / (2 * (math.pi * tail * window) ** 2), tail)
    return math.sqrt(total)


def band_rms(values, interval, low, high):
    """RMS of a record's content from `low` to `high` Hz: a series sampled every `interval`
    seconds, its mean removed, from its one-sided periodogram with no window. The record must
    be long enough for a bin to fall at or below `low`, and `high` must be under Nyquist."""
    x = numpy.asarray(values, dtype=float)
    if x.ndim != 1 or len(x) < 4:
        raise NoiseError("the record is not a series of at least four values")
    if not numpy.all(numpy.isfinite(x)):
        raise NoiseError("the record holds a value that is not finite")
    if not interval > 0 or not 0 < low < high:
        raise NoiseError(f"interval {interval} and band {low} to {high} Hz are not positive and rising")
    n = len(x)
    resolution = 1 / (n * interval)
    if resolution > low:
        raise NoiseError(f"a record of {n * interval:.3g} s has bins {resolution:.3g} Hz apart, coarser than {low} Hz")
    if high >= 1 / (2 * interval):
        raise NoiseError(f"{high} Hz is not under the record's Nyquist frequency {1 / (2 * interval):.6g} Hz")
    spectrum = numpy.fft.rfft(x - x.mean())
    frequency = numpy.arange(len(spectrum)) * resolution
    power = 2 * numpy.abs(spectrum) ** 2 / n ** 2  # one-sided: below Nyquist every bin counts twice
    band = (frequency >= low) & (frequency <= high)
    return math.sqrt(power[band].sum())
