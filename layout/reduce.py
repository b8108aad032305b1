"""Merge the fingers of each transistor in Magic's extraction of the op-amp core.

usage: reduce.py EXTRACTED.spice REDUCED.spice
"""
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def reduce(lines):
    # Magic writes each finger as a device, each one a PSP evaluation per Newton iteration.
    # Fingers on the same gate, bulk, length and source/drain pair are one transistor with ng
    # fingers; widths and junction areas add, each area on its own net. Dummies with all four
    # terminals on one net carry nothing and go. Other lines pass through.
    out, groups, order = [], {}, []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 \
                or fields[5] not in MOS:
            out.append(line)
            continue
        d, g, s, b, model = fields[1:6]
        params = dict(p.split("=", 1) for p in fields[6:])
        if d == g == s == b:
            continue
        key = (model, g, b, frozenset((d, s)), params["l"], params.get("pre_layout", "1"))
        if key not in groups:
            groups[key] = {"d": d, "s": s, "w": 0.0, "ng": 0, "area": {}, "perim": {}}
            order.append(key)
            out.append(key)
        dev = groups[key]
        dev["w"] += value(params["w"])
        dev["ng"] += int(params.get("ng", "1"))
        for net, a, p in ((d, "ad", "pd"), (s, "as", "ps")):
            dev["area"][net] = dev["area"].get(net, 0.0) + value(params.get(a, "0"))
            dev["perim"][net] = dev["perim"].get(net, 0.0) + value(params.get(p, "0"))
    if not order:
        raise ValueError("no MOS device found")
    result = []
    for n, item in enumerate(out):
        if not isinstance(item, tuple):
            result.append(item)
            continue
        model, g, b, _, l, pre = item
        dev = groups[item]
        d, s = dev["d"], dev["s"]
        # source on the bulk's net and drain on the gate's, as drawn in a schematic: Newton's
        # first guesses follow the terminal order
        if d == b or s == g:
            d, s = s, d
        result.append(
            f"XR{n} {d} {g} {s} {b} {model} w={dev['w']:.6g} l={l} ng={dev['ng']}"
            f" ad={dev['area'].get(d, 0.0):.6g} pd={dev['perim'].get(d, 0.0):.6g}"
            f" as={dev['area'].get(s, 0.0) if s != d else 0.0:.6g}"
            f" ps={dev['perim'].get(s, 0.0) if s != d else 0.0:.6g} pre_layout={pre}\n")
    return result


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as f:
        lines = f.readlines()
    if not any(line.startswith(".subckt") for line in lines):
        sys.exit(f"{sys.argv[1]}: no .subckt")
    reduced = reduce(lines)
    with open(sys.argv[2], "w") as f:
        f.write(f"* {sys.argv[2]}: written by layout/reduce.py from {sys.argv[1]}\n")
        f.writelines(reduced)


if __name__ == "__main__":
    main()
