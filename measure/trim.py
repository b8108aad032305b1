"""The trim characteristic: figures from the trim bench's table of offset against code.

The table (trim_table.csv) has the header code,d8,vos_uv,vc_uv and one row for every code
0..255 with D8 = 0 and with D8 = 1: the input-referred offset of the follower and VC - VCB,
both in uV. Anything else (a missing or repeated row, a header that differs, a value that is not
a finite number) is an error.
"""
import csv
import math


class TableError(ValueError):
    """The trim table can't be read as a complete record."""


HEADER = ["code", "d8", "vos_uv", "vc_uv"]


def read(path):
    """{(code, d8): (vos_uv, vc_uv)} for all 512 points."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    if not rows or [word.strip().lower() for word in rows[0]] != HEADER:
        raise TableError(f"{path}: the header is not {','.join(HEADER)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 4:
            raise TableError(f"{path}:{number}: {len(row)} values for 4 columns")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise TableError(f"{path}:{number}: {row!r} holds something that is not a number") from None
        if not all(map(math.isfinite, values)):
            raise TableError(f"{path}:{number}: a value is not finite")
        code, d8 = values[0], values[1]
        if code != int(code) or not 0 <= code <= 255 or d8 not in (0, 1):
            raise TableError(f"{path}:{number}: code {code} d8 {d8} is out of range")
        key = (int(code), int(d8))
        if key in table:
            raise TableError(f"{path}:{number}: code {key[0]} d8 {key[1]} appears twice")
        table[key] = (values[2], values[3])
    missing = [key for key in ((c, d) for d in (0, 1) for c in range(256)) if key not in table]
    if missing:
        raise TableError(f"{path}: {len(missing)} points missing, first code {missing[0][0]} d8 {missing[0][1]}")
    return table


def figures(table):
    """The trim bench's figures.

    range_low_mv, range_high_mv: the most negative and most positive offsets at the ends of the
      code range (codes 0 and 255, D8 = 0 and 1).
    lsb_avg_uv: the average step of the offset from code 0 to 255 (D8 = 0), signed.
    steepest_lsb_uv: the largest magnitude of one code step (D8 = 0).
    dnl_lsb: the ladder's differential non-linearity, from VC: the largest |VC step / average VC
      step - 1| over the codes (D8 = 0); a step against the trend counts above 1. The trim
      characteristic's smooth bend is not DNL: steepest_lsb_uv holds it.
    offset_monotonic: 1 if every code step moves the offset the same way, else 0.
    half_lsb_ratio: the mean over codes of (VC(c, D8=1) - VC(c, 0)) / the average VC step;
      half_lsb_ratio_min, _max: its extremes over the codes.
    """
    vos = [table[(c, 0)][0] for c in range(256)]
    ends = [table[(c, d)][0] for c in (0, 255) for d in (0, 1)]
    steps = [b - a for a, b in zip(vos, vos[1:])]
    average = (vos[255] - vos[0]) / 255
    if average == 0:
        raise TableError("the offset does not move with the code")
    vc = [table[(c, 0)][1] for c in range(256)]
    vc_lsb = (vc[255] - vc[0]) / 255
    if vc_lsb == 0:
        raise TableError("VC does not move with the code")
    vc_steps = [b - a for a, b in zip(vc, vc[1:])]
    ratios = [(table[(c, 1)][1] - table[(c, 0)][1]) / vc_lsb for c in range(256)]
    return {
        "range_low_mv": min(ends) / 1e3,
        "range_high_mv": max(ends) / 1e3,
        "lsb_avg_uv": average,
        "steepest_lsb_uv": max(abs(s) for s in steps),
        "dnl_lsb": max(abs(s / vc_lsb - 1) for s in vc_steps),
        "offset_monotonic": int(all(s * average > 0 for s in steps)),
        "half_lsb_ratio": sum(ratios) / len(ratios),
        "half_lsb_ratio_min": min(ratios),
        "half_lsb_ratio_max": max(ratios),
    }
