"""Merge the fingers of each transistor in Magic's extraction of a drawn block, and its small
coupling capacitors into ground capacitors.

usage: reduce.py EXTRACTED.spice REDUCED.spice
"""
import glob
import os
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


# couplings under this go to ground at both ends
COUPLING_FLOOR = 1e-15
GROUND = ("VSS", "0")


def capacitors(lines, floor=COUPLING_FLOOR):
    """Capacitors on the same pair of nets summed into one, then coupling capacitors under floor
    moved to ground at both ends. Each capacitor is a matrix stamp in every Newton iteration:
    the four drawn blocks carried about 1000 each, two thirds of them couplings under 1 fF that
    sum to under 2 % of the capacitance, and they made a whole-circuit run a third slower.
    Parallel pieces are summed before the floor is applied, so a coupling drawn as several small
    pieces stays a coupling. Every node keeps its total capacitance."""
    out, pair_total = [], {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) != 4:
            out.append(line)
            continue
        a, b, c = fields[1], fields[2], value(fields[3])
        a, b = (GROUND[0] if a in GROUND else a), (GROUND[0] if b in GROUND else b)
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        if key not in pair_total:
            pair_total[key] = 0.0
            out.append(key)
        pair_total[key] += c

    # small couplings to ground, each ground capacitor at the place of its net's first entry
    merged, total = [], {}
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        c = pair_total[item]
        if GROUND[0] not in item and c < floor:
            pairs = [(item[0], GROUND[0]), (item[1], GROUND[0])]
        else:
            pairs = [item]
        for pair in pairs:
            key = tuple(sorted(pair))
            if key not in total:
                total[key] = 0.0
                merged.append(key)
            total[key] += c
    result, n = [], 0
    for item in merged:
        if isinstance(item, tuple):
            result.append(f"C{n} {item[0]} {item[1]} {total[item]:.6g}\n")
            n += 1
        else:
            result.append(item)
    return result


# a floating island's path to ground (see islands)
ISLAND_OHMS = 1e9


def islands(lines, ohms=ISLAND_OHMS):
    """The resistors that the extraction gives each floating island (an rppd's poly body, which
    Magic leaves apart from the resistor's terminals) take 1 GOhm in place of 1e15. Beside the
    openloop bench's 1 F coupling capacitor, 1e15 left ngspice's sparse solver with a loop gain
    of 66 dB at 1 MHz at typical and -40 C, where the same bench on 1 GOhm gives 23 dB as with the
    schematic rdac. 1 GOhm with an island's 0.1 pF is a 0.1 ms time constant."""
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("Rfloat") and fields[2] in GROUND:
            line = f"{fields[0]} {fields[1]} {fields[2]} {ohms:g}\n"
        out.append(line)
    return out


def schematic_devices(text, cell):
    """The transistors of cell in a schematic, flattened: {(model, gate, bulk, {drain, source},
    l): [path]}, with nets named as the extraction names them (x1/n is x1_n, in lower case)."""
    body = re.sub(r"\n\+", " ", text)
    cells, name = {}, None
    for line in body.split("\n"):
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1].lower()
            cells[name] = ([port.lower() for port in fields[2:]], [])
        elif fields[0].lower() == ".ends":
            name = None
        elif name:
            cells[name][1].append(fields)
    if cell.lower() not in cells:
        raise ValueError(f"no subcircuit {cell} in the schematic")
    found = {}

    def walk(name, path, nets):
        ports, lines = cells[name]
        for fields in lines:
            if not fields[0].upper().startswith("X"):
                continue
            words = [word for word in fields[1:] if "=" not in word]
            kind = words[-1].lower()
            local = [word.lower() for word in words[:-1]]
            where = [nets.get(net, "_".join(path + [net])) for net in local]
            if kind in MOS:
                d, g, s, b = where
                params = dict(p.lower().split("=", 1) for p in fields[1:] if "=" in p)
                key = (kind, g, b, frozenset((d, s)), value(params["l"]))
                found.setdefault(key, []).append(".".join(path + [fields[0].lower()]))
            elif kind in cells:
                walk(kind, path + [fields[0].lower()], dict(zip(cells[kind][0], where)))

    walk(cell.lower(), [], {port: port for port in cells[cell.lower()][0]})
    return found


def named(lines, devices):
    """Each merged transistor under the schematic path of the one device on its nets, so that
    a bench's probe such as @n.x1.xbp.xn1.nsg13_hv_nmos[vds] reads the same in both netlists."""
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("XR") and len(fields) > 6 and fields[5] in MOS:
            d, g, s, b, model = (field.lower() for field in fields[1:6])
            params = dict(p.split("=", 1) for p in fields[6:])
            paths = devices.get((model, g, b, frozenset((d, s)), value(params["l"])), [])
            if len(paths) == 1:
                line = " ".join([paths[0]] + fields[1:]) + "\n"
        out.append(line)
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as f:
        lines = f.readlines()
    if not any(line.startswith(".subckt") for line in lines):
        sys.exit(f"{sys.argv[1]}: no .subckt")
    reduced = islands(capacitors(reduce(lines)))
    cell = next(line.split()[1] for line in lines if line.startswith(".subckt"))
    # the schematics of every block, so that a macro's devices are named through its blocks
    text = ""
    for path in sorted(glob.glob(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "*.spice"))):
        with open(path) as f:
            text += f.read() + "\n"
    if re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE):
        reduced = named(reduced, schematic_devices(text, cell))
    with open(sys.argv[2], "w") as f:
        f.write(f"* {sys.argv[2]}: written by layout/reduce.py from {sys.argv[1]}\n")
        f.writelines(reduced)


if __name__ == "__main__":
    main()
