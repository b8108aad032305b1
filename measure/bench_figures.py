"""Figures of the command benches flow and logic, each gathered from several runs.

flow: the figures.txt of the flow run of each pair count (flow/report.tcl). The single-pair
run keeps its names; a run of N pairs prints its figures as pairsN_NAME and its area against N
single controllers as pairsN_area_ratio.

logic: the log of each logic bench. Every log must hold exactly one line 'failures = N'; it is
printed as failures_BENCH, and their sum as failures.
"""
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def read_figures(path):
    """The figures of a file of 'name = number' lines; anything else in it is an error."""
    figures = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            if not line.strip():
                continue
            match = FIGURE.match(line)
            if not match or not NUMBER.match(match.group(2)):
                raise ValueError(f"{path}:{number}: not 'name = number': {line.rstrip()}")
            name, value = match.groups()
            if name in figures:
                raise ValueError(f"{path}:{number}: {name} given twice")
            figures[name] = value
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def flow_figures(runs):
    """(name, text) pairs from {pair count: figures}; the single-pair run must be among them."""
    if 1 not in runs:
        raise ValueError("no single-pair flow run")
    single_area = float(runs[1]["area_um2"])
    if single_area <= 0:
        raise ValueError(f"single-pair area {single_area} um2")
    out = list(runs[1].items())
    for pairs in sorted(runs):
        if pairs == 1:
            continue
        out += [(f"pairs{pairs}_{name}", value) for name, value in runs[pairs].items()]
        ratio = float(runs[pairs]["area_um2"]) / (pairs * single_area)
        out.append((f"pairs{pairs}_area_ratio", f"{ratio:.3f}"))
    return out


FAILURES = re.compile(r"^failures = (\S*)\s*$")


def logic_failures(bench, text):
    """The bench's log with its failures line renamed, and its count of failures."""
    lines, counts = [], []
    for line in text.splitlines():
        match = FAILURES.match(line)
        if match:
            if not match.group(1).isdigit():
                raise ValueError(f"{bench}: garbled failures line: {line}")
            counts.append(int(match.group(1)))
            line = f"failures_{bench} = {match.group(1)}"
        lines.append(line)
    if len(counts) != 1:
        raise ValueError(f"{bench}: {len(counts)} failures lines, expected one")
    return lines, counts[0]


def main(argv):
    if len(argv) < 3 or argv[1] not in ("flow", "logic"):
        raise SystemExit("usage: bench_figures.py flow N=FIGURES ... | logic BENCH=LOG ...")
    runs = {}
    for argument in argv[2:]:
        key, _, path = argument.partition("=")
        if not path or key in runs:
            raise SystemExit(f"bad argument {argument}")
        runs[key] = path
    try:
        if argv[1] == "flow":
            figures = {int(key): read_figures(path) for key, path in runs.items()}
            for name, value in flow_figures(figures):
                print(f"{name} = {value}")
        else:
            logs = []
            for bench, path in runs.items():
                with open(path) as file:
                    logs.append(logic_failures(bench, file.read()))
            for lines, _ in logs:
                print("\n".join(lines))
            print(f"failures = {sum(count for _, count in logs)}")
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"bench_figures.py: {error!r}")


if __name__ == "__main__":
    main(sys.argv)
