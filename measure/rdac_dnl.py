"""The rdac's DNL bench (benches/rdac_dnl.sp) on a ladder with a sheet-resistance gradient along its array."""
import csv
import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "benches", "rdac_dnl.sp")
UNIT_TABLE = os.path.join(ROOT, "build", "layout", "rdac_units.csv")
UNIT_WIDTH = 2e-6
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# chains from a leg's far end to its ladder node, far end first
CHAINS = {f"s{bit}": [f"XG{bit}b", f"XG{bit}a"] for bit in range(8)}
CHAINS.update({"t0": ["XTd", "XTc", "XTb", "XTa"], "s8": ["XUd", "XUc", "XUb", "XUa"],
               "vrp": ["XRC1", "XRC2"], "vrn": ["XRC4", "XRC3"]})
LADDER = [f"n{k}" for k in range(7)] + ["vc"]


class BenchError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"cannot read the value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def joined(lines):
    """Netlist lines with continuations joined."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def subcircuit(lines, name="rdac"):
    """(first, last): the indices of .subckt NAME and its .ends in lines."""
    first = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            first = index
        elif words[:1] == [".ends"] and first is not None:
            return first, index
    raise BenchError(f"no .subckt {name} in the netlist")


def ladder_units(body):
    """{unit name: line index} for every ladder unit, found by walking its chain of rppd units."""
    units = {}
    for index, line in enumerate(body):
        words = line.split()
        if len(words) < 5 or words[4].lower() != "rppd":
            continue
        params = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        a, b = words[1].lower(), words[2].lower()
        if abs(value(params.get("w", "0")) - UNIT_WIDTH) > 1e-9 or a == b:
            continue
        units[index] = (a, b)
    at = {}
    for index, (a, b) in units.items():
        at.setdefault(a, []).append(index)
        at.setdefault(b, []).append(index)

    named = {}
    for end, chain in CHAINS.items():
        net = end
        for name in chain:
            free = [i for i in at.get(net, []) if i not in named.values()]
            if len(free) != 1:
                raise BenchError(f"{name}: {len(free)} candidate units on {net}")
            named[name] = free[0]
            a, b = units[free[0]]
            net = b if a == net else a
        if net not in LADDER + ["vcb"]:
            raise BenchError(f"the chain from {end} ends on {net}")
    for k in range(7):
        ends = {LADDER[k], LADDER[k + 1]}
        links = [i for i, nets in units.items() if set(nets) == ends and i not in named.values()]
        if len(links) != 1:
            raise BenchError(f"XL{k}: {len(links)} units between {sorted(ends)}")
        named[f"XL{k}"] = links[0]
    if len(named) != len(units):
        raise BenchError(f"{len(units) - len(named)} ladder units left unnamed")
    return named


def with_gradient(body, named, positions):
    """body with each named unit's l scaled by 1 + gradient x (x - the array's centre) / its span,
    x the unit's centre in the layout script's table; the deck sets the gradient."""
    xs = [positions[name] for name in named]
    centre, span = (max(xs) + min(xs)) / 2, max(xs) - min(xs)
    lines = list(body)
    for name, index in named.items():
        relative = (positions[name] - centre) / span
        words = lines[index].split()
        for k, word in enumerate(words):
            if word.lower().startswith("l="):
                words[k] = f"l={{{value(word[2:]):.6e}*(1+gradient*({relative:+.5f}))}}"
        lines[index] = " ".join(words)
    return lines


def read_positions(path=UNIT_TABLE):
    with open(path) as handle:
        return {row["unit"]: float(row["x_um"]) for row in csv.DictReader(handle)}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        lines = joined(handle.readlines())
    first, last = subcircuit(lines)
    body = lines[first + 1:last]
    named = ladder_units(body)
    positions = read_positions()
    missing = sorted(set(named) - set(positions))
    if missing:
        raise BenchError(f"no position in {UNIT_TABLE} for {', '.join(missing)}")
    cells = lines[:first + 1] + with_gradient(body, named, positions) + lines[last:]
    with open(os.path.join(folder, "cells_gradient.spice"), "w") as handle:
        handle.write("\n".join(cells) + "\n")

    with open(DECK) as handle:
        deck = handle.read().splitlines()
    run = [deck[0], f".include {os.environ['SIGNOFF_HEADER']}", ".include cells_gradient.spice"] + deck[1:]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(run) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} (see {folder}/run.log)")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(line.strip())

    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE))
    names = ["dnl_rising_lsb", "dnl_falling_lsb", "dnl_flat_lsb", "lsb_uv", "d8_step_lsb"]
    absent = [name for name in names if name not in figures]
    if absent:
        raise BenchError(f"the deck printed no {', '.join(absent)} (see {folder}/run.log)")
    for name in names:
        print(f"{name} = {figures[name]}")
    print(f"dnl_lsb = {max(float(figures['dnl_rising_lsb']), float(figures['dnl_falling_lsb'])):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"rdac_dnl: {error}", file=sys.stderr)
        sys.exit(1)
