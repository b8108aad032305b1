"""Reading ngspice `wrdata` files written with wr_vecnames and wr_singlescale set.

The first line names the columns (the scale first); every other line holds one number a column.
Anything else (a missing file, a missing column, a short or non-numeric line, a time axis that
does not rise) is an error: a measurement never runs on a garbled record.
"""
import math


class WaveError(ValueError):
    """The waveform file can't be read as a complete record."""


def read(path, need=()):
    """{name: list of floats} with 'time' first; `need` lists columns that must be present."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first column is {names[:1]}, not time")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise WaveError(f"{path}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise WaveError(f"{path}:{number}: {word!r} is not finite")
            columns[name].append(value)
    time = columns["time"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not rise")
    missing = [name for name in need if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    return columns
