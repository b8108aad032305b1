"""Input offset read from a waveform, and the worst of several.

An amplifier at a non-inverting gain G with its input at VCM shows its input-referred offset
as (V(OUT) - V(VCM)) / G. The simulator's time steps are uneven, so the mean over a window is
the time integral (trapezoids) divided by the window's length, not the mean of the samples.
"""
import bisect


def value_at(time, values, t):
    """The value at time t, interpolated linearly between the samples around it."""
    if not time[0] <= t <= time[-1]:
        raise ValueError(f"time {t} outside the record [{time[0]}, {time[-1]}]")
    index = bisect.bisect_left(time, t)
    if time[index] == t or index == 0:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)


def window_mean(time, values, start, stop):
    """Time average of values over [start, stop], with linear interpolation at both ends."""
    if not stop > start:
        raise ValueError(f"empty window [{start}, {stop}]")
    if len(time) != len(values) or len(time) < 2:
        raise ValueError("time and values differ in length, or hold fewer than two points")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] outside the record [{time[0]}, {time[-1]}]")

    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def input_offset(time, out, vcm, start, stop, gain):
    """Input-referred offset in volts: the window mean of V(OUT) - V(VCM), over the gain."""
    if gain == 0:
        raise ValueError("gain 0")
    difference = [o - c for o, c in zip(out, vcm)]
    return window_mean(time, difference, start, stop) / gain


def worst_magnitude(values):
    """The largest magnitude among the values (the sign is dropped)."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    return max(abs(value) for value in values)


def step(time, values, edge, before, after):
    """Output step at an edge: the value `after` seconds past it, less the mean over the
    `before` seconds that end at it (the settled level before the edge)."""
    return value_at(time, values, edge + after) - window_mean(time, values, edge - before, edge)


def dip(time, values, edge, after):
    """The output's excursion after an edge, against its value `after` seconds past it:
    (peak, area), the signed deviation of largest magnitude and the time integral of the
    deviation over [edge, edge + after], in volts and volt-seconds."""
    final = value_at(time, values, edge + after)
    deviation = [v - final for v in values]
    inside = [(t, d) for t, d in zip(time, deviation) if edge < t < edge + after]
    points = [(edge, value_at(time, values, edge) - final)] + inside + [(edge + after, 0.0)]
    peak = max((d for _, d in points), key=abs)
    area = sum((t1 - t0) * (d0 + d1) / 2 for (t0, d0), (t1, d1) in zip(points, points[1:]))
    return peak, area


def role_relation(pairs):
    """(shift, slope) of the line signal = shift + (1 + slope) * null through two readings of
    one amp, each (null-role offset, signal-role offset) at one code."""
    if len(pairs) != 2:
        raise ValueError(f"{len(pairs)} readings, two expected")
    (null_a, signal_a), (null_b, signal_b) = pairs
    if null_a == null_b:
        raise ValueError("two readings at one null-role offset give no slope")
    gain = (signal_b - signal_a) / (null_b - null_a)
    return signal_a - gain * null_a, gain - 1.0


def null_from_signal(signal, shift, slope):
    """The null-role offset that a signal-role reading stands for, by role_relation's line."""
    if 1.0 + slope == 0:
        raise ValueError("a slope of -1 maps every null-role offset to one signal-role offset")
    return (signal - shift) / (1.0 + slope)
