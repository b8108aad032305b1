"""Phase bookkeeping of a whole-circuit run, from the logic's own outputs in the record."""
import bisect


def crossings(time, values, level):
    """Times where values cross level, either way, linearly interpolated."""
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) or (a >= 0 > b):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return found


def code_at(time, bits, t, level):
    """The number that the bit waveforms (LSB first) show at time t."""
    index = min(bisect.bisect_left(time, t), len(time) - 1)
    return sum((1 << k) for k, bit in enumerate(bits) if bit[index] > level)


def exchanges(time, sig1, level, count, after):
    """The first `count` exchange edges: SIG1 crossings after the reset's release at `after`
    (SIG1 rises to its reset value at power-up, which is no exchange); fewer is an error."""
    edges = [t for t in crossings(time, sig1, level) if t > after]
    if len(edges) < count:
        raise ValueError(f"{len(edges)} exchanges after {after:g} s in the record, {count} expected")
    return edges[:count]
