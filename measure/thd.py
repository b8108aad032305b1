"""THD by FFT of a simulated output.

The transient's uneven samples are interpolated onto a uniform grid that spans a whole number
of periods of the fundamental exactly, so the tone and its harmonics fall on single bins and a
rectangular window leaks nothing (coherent sampling). THD is the power of harmonics 2..N over
that of the fundamental. The numerical floor is what the same path gives for a pure sine
sampled at the simulator's own time points: a THD figure near it says nothing.
"""
import math

import numpy as np


def coherent(time, values, f0, start, periods, points_per_period=256):
    """Samples on a uniform grid of `periods` whole periods of f0 from `start`."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if f0 <= 0 or periods < 1 or points_per_period < 16:
        raise ValueError("need f0 > 0, at least one period and 16 points a period")
    stop = start + periods / f0
    if start < time[0] or stop > time[-1] + 1e-15:
        raise ValueError(f"window [{start}, {stop}] outside the record [{time[0]}, {time[-1]}]")
    count = periods * points_per_period
    grid = start + np.arange(count) / (f0 * points_per_period)
    return np.interp(grid, time, values)


def spectrum(samples):
    """One-sided amplitude spectrum of a whole-period record (bin k = k / record length)."""
    samples = np.asarray(samples, dtype=float)
    amplitude = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / len(samples)
    return amplitude


def thd_dbc(time, values, f0, start, periods, harmonics=9, points_per_period=256):
    """THD in dBc of values over `periods` periods of f0 from `start`, harmonics 2..harmonics."""
    samples = coherent(time, values, f0, start, periods, points_per_period)
    amplitude = spectrum(samples)
    fundamental = amplitude[periods]
    if fundamental <= 0:
        raise ValueError("no fundamental in the record")
    top = min(harmonics, (len(amplitude) - 1) // periods)
    if top < 2:
        raise ValueError("no harmonic below the Nyquist frequency")
    power = sum(amplitude[h * periods] ** 2 for h in range(2, top + 1))
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / fundamental ** 2)


def numerical_floor_dbc(time, f0, start, periods, harmonics=9, points_per_period=256):
    """THD that a pure sine gets through the same sampling and interpolation."""
    time = np.asarray(time, dtype=float)
    pure = np.sin(2 * np.pi * f0 * time + 0.3)
    return thd_dbc(time, pure, f0, start, periods, harmonics, points_per_period)
