"""The model bench: block runs give the model its parameters, and one transistor null phase is
what it must predict (the final code and the residual in the signal role)."""
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import offset, phases, trim, waves  # noqa: E402

GAIN = 10.0
CLOCK = 5e-6
RESET_END = 10e-6  # the reset state holds to the first active edge at 12.5 us
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
MODEL_CODE = re.compile(r"^draw 1 phase (\d) amp (\d) code (\d+) d8 (\d) residual (\S+) uV$")
COSIM = "$ROOT/build/alacrity_cosim.vvp"

# benches/modelforce.sp: (code, the amp in its null role, read from, read to); the other amp
# is in its signal role at the same code
FORCE = (
    (128, 2, 6e-6, 9.9e-6),
    (127, 2, 12e-6, 12.95e-6),
    (96, 2, 15e-6, 15.95e-6),
    (160, 2, 18e-6, 18.95e-6),
    (128, 1, 21e-6, 21.95e-6),
    (96, 1, 24e-6, 24.95e-6),
)
ANCHORS = (96, 127, 128, 160)  # two each side of the mid-scale carry
BOTH_ROLES = (128, 96)         # codes read in both roles, for the line between them

# benches/modelcal.sp: amp 2's residual after its exchange, read while amp 1 is in its first
# follower reset (the record ends 50 ns before that reset opens)
RESIDUAL_WINDOW = (2e-6, 4.85e-6)


class BenchError(RuntimeError):
    """A block run or the model did not give what the bench needs."""


def expand(path, seen=()):
    """The file's lines with the project's .include files written in."""
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read().splitlines()
    for line in text:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = words[1].strip('"')
            if name in seen:
                raise BenchError(f"{path} includes {name} again")
            lines += expand(name, seen + (name,))
        else:
            lines.append(line)
    return lines


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


RUN_TIMES = {}  # CPU seconds of each deck run by this process


def flat_nets(netlist):
    """{cell: its nets} for each subcircuit of the netlist that holds no instance of another
    subcircuit (an extraction, flat, where the schematic's x1/n is the net x1_n)."""
    with open(netlist) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            bodies[name] = [[w.lower() for w in words[2:]]]
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            bodies[name].append([w.lower() for w in words if "=" not in w])
    cells = {}
    for name, (ports, *lines) in bodies.items():
        if any(words[0][0] == "x" and words[-1] in bodies for words in lines):
            continue
        cells[name] = set(ports).union(*(words[1:] for words in lines))
    return cells


def flattened(lines, cells):
    """The deck's probes of nets inside an extracted cell, as the extraction names them: with
    instance xr of an extracted rdac, v(xr.xw0.db) becomes v(xr.xw0_db). signoff renames them
    so in its own runs; these decks run without it."""
    instances = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            nodes = [w for w in words[1:] if "=" not in w]
            if nodes:
                instances[words[0].lower()] = nodes[-1].lower()

    def rename(match):
        parts = match.group(1).lower().split(".")
        nets = cells.get(instances.get(parts[0], ""), set())
        if len(parts) > 2 and "_".join(parts[1:]) in nets:
            return f"v({parts[0]}.{'_'.join(parts[1:])})"
        return match.group(0)

    return [re.sub(r"v\(([^()\s]+)\)", rename, line, flags=re.IGNORECASE) for line in lines]


def run_deck(bench, folder):
    """Run benches/BENCH.sp with signoff's header and netlist in folder; returns its output."""
    os.makedirs(folder, exist_ok=True)
    body = flattened(expand(f"benches/{bench}.sp"), flat_nets(os.environ["SIGNOFF_NETLIST"]))
    deck = [body[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in body[1:]:
        if COSIM in line:
            # ngspice lowers the case of the path, so the compiled logic is linked in
            link = os.path.join(folder, "cosim.vvp")
            if not os.path.lexists(link):
                os.symlink(os.path.join(ROOT, "build", "alacrity_cosim.vvp"), link)
            line = line.replace(COSIM, "./cosim.vvp")
        deck.append(line)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    before = cpu_seconds()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    RUN_TIMES[bench] = cpu_seconds() - before
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench}: ngspice exited with {result.returncode} (see {folder}/run.log)")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "simulation(s) aborted" not in line.lower():
            raise BenchError(f"{bench}: {line.strip()}")
    return result.stdout


def printed(output, names, bench):
    """The figures that a deck printed as 'name = number'."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{bench}: no {', '.join(missing)} in its output")
    return {name: found[name] for name in names}


# BLOCK RUN OF THE DRAW
def force_record(folder):
    """{amp: {"null": {code: V}, "signal": {code: V}}} from the modelforce record."""
    w = waves.read(os.path.join(folder, "modelforce_waves.txt"), need=["v(out)", "v(vcm)", "v(x1.sense)"])
    t = w["time"]
    readings = {1: {"null": {}, "signal": {}}, 2: {"null": {}, "signal": {}}}
    for code, null_amp, start, stop in FORCE:
        signal_amp = 3 - null_amp
        readings[null_amp]["null"][code] = offset.input_offset(t, w["v(x1.sense)"], w["v(vcm)"], start, stop, 1.0)
        readings[signal_amp]["signal"][code] = offset.input_offset(t, w["v(out)"], w["v(vcm)"], start, stop, GAIN)
    return readings


def amp_parameters(readings):
    """Each amp's null-role offsets at the anchors and its signal role's line against them.
    An anchor read in the signal role only is taken back to the null role by that line."""
    found = {}
    for amp, roles in readings.items():
        pairs = []
        for code in BOTH_ROLES:
            if code not in roles["null"] or code not in roles["signal"]:
                raise BenchError(f"amp {amp} has no reading in both roles at code {code}")
            pairs.append((roles["null"][code], roles["signal"][code]))
        shift, slope = offset.role_relation(pairs)
        anchors = {}
        for code in ANCHORS:
            if code in roles["null"]:
                anchors[code] = roles["null"][code]
            elif code in roles["signal"]:
                anchors[code] = offset.null_from_signal(roles["signal"][code], shift, slope)
            else:
                raise BenchError(f"amp {amp} has no reading at code {code}")
        found[amp] = {"anchors": anchors, "shift": shift, "slope": slope}
    return found


def write_parameters(path, header, table, openloop, comparator, vdd, vos_mid=(0.0, 0.0), amps=None,
                     decision_noise=0.0):
    """The model's parameter file: SI units, the trim table as offsets in volts. amps, when
    given, holds each amp's anchors and signal-role line (amp_parameters)."""
    with open(path, "w") as handle:
        handle.write(f"# {header}\n")
        handle.write(f"vos_mid1 {vos_mid[0]:.9e}\nvos_mid2 {vos_mid[1]:.9e}\n")
        handle.write(f"gain {10 ** (openloop['gain_db'] / 20):.6e}\nugb {openloop['ugb_mhz'] * 1e6:.6e}\n")
        handle.write(f"cmp_offset {comparator['offset_mv'] * 1e-3:.6e}\ncmp_delay {comparator['delay_ns'] * 1e-9:.6e}\n")
        # the output stage's swing, an estimate: 0.1 V from each rail (only the sign of SENSE is read)
        handle.write(f"swing_high {vdd / 2 - 0.1:.4f}\nswing_low {-(vdd / 2 - 0.1):.4f}\n")
        handle.write(f"decision_noise {decision_noise:.6e}\n")
        for amp, values in sorted((amps or {}).items()):
            handle.write(f"signal_shift{amp} {values['shift']:.9e}\nsignal_slope{amp} {values['slope']:.9e}\n")
            for code, value in sorted(values["anchors"].items()):
                handle.write(f"anchor {amp} {code} {value:.9e}\n")
        for (code, d8), (vos_uv, _) in sorted(table.items(), key=lambda item: (item[0][1], item[0][0])):
            handle.write(f"trim {code} {d8} {vos_uv * 1e-6:.9e}\n")


# TRANSISTOR RECORD
def transistor_record(folder):
    """Amp 2's final code and its residual offset in the signal role, from the modelcal record."""
    names = ["v(out)", "v(vcm)", "v(sig1)"] + [f"v(c2_{i})" for i in range(9)]
    w = waves.read(os.path.join(folder, "modelcal_waves.txt"), need=names)
    t = w["time"]
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    edge = phases.exchanges(t, w["v(sig1)"], level, 1, RESET_END)[0]
    code = phases.code_at(t, [w[f"v(c2_{i})"] for i in range(9)], edge + RESIDUAL_WINDOW[0], level)
    start, stop = (edge + s for s in RESIDUAL_WINDOW)
    return {
        "code2_phase1": code & 0xFF,
        "d8_code2_phase1": code >> 8,
        "residual2_uv": offset.input_offset(t, w["v(out)"], w["v(vcm)"], start, stop, GAIN) * 1e6,
    }


# MODEL
def run_model(folder, parameters):
    """Compile the controller with the model and run one null phase; the code it prints."""
    vvp = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, p) for p in ("rtl/alacrity_ctrl.sv", "model/alacrity_pair.sv", "model/alacrity_model_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", vvp, f"+params={parameters}", "+phases=1"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model stopped (see {folder}/model.log)")
    for line in result.stdout.splitlines():
        match = MODEL_CODE.match(line.strip())
        if match and match.group(1) == "1" and match.group(2) == "2":
            return {"code2_phase1": int(match.group(3)), "d8_code2_phase1": int(match.group(4)),
                    "residual2_uv": float(match.group(5))}
    raise BenchError(f"the model printed no code for amp 2 after phase 1 (see {folder}/model.log)")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # BLOCK RUNS
    run_deck("trimfast", os.path.join(folder, "trim"))
    table = trim.read(os.path.join(folder, "trim", "trim_table.csv"))
    openloop = printed(run_deck("openloop", os.path.join(folder, "openloop")), ["gain_db", "ugb_mhz"], "openloop")
    comparator = printed(run_deck("comparator", os.path.join(folder, "comparator")), ["offset_mv", "delay_ns"], "comparator")
    run_deck("modelforce", os.path.join(folder, "modelforce"))
    readings = force_record(os.path.join(folder, "modelforce"))
    amps = amp_parameters(readings)

    # MODEL, with its noise term at zero: the transient carries no device noise
    parameters = os.path.join(folder, "model_parameters.txt")
    mid = tuple(amps[amp]["anchors"][128] for amp in (1, 2))
    write_parameters(parameters, "written by model/agreement.py from this corner's block runs", table,
                     openloop, comparator, vdd, vos_mid=mid, amps=amps, decision_noise=0.0)
    model = run_model(folder, parameters)

    # TRANSISTOR NULL PHASE
    run_deck("modelcal", os.path.join(folder, "modelcal"))
    transistors = transistor_record(os.path.join(folder, "modelcal"))
    if transistors["d8_code2_phase1"] != 1:
        raise BenchError("the transistor search ended without D8 = 1")

    figures = {
        "gain_db": openloop["gain_db"],
        "ugb_mhz": openloop["ugb_mhz"],
        # the nulled amp's gain over the 7.5 us from the reset's opening to the comparator's sample
        "integration_gain": 2 * math.pi * openloop["ugb_mhz"] * 1e6 * 7.5e-6,
        "cmp_offset_mv": comparator["offset_mv"],
        "cmp_delay_ns": comparator["delay_ns"],
    }
    for amp in (1, 2):
        for code, value in sorted(amps[amp]["anchors"].items()):
            figures[f"null{amp}_c{code}_uv"] = value * 1e6
        figures[f"signal{amp}_c128_uv"] = readings[amp]["signal"][128] * 1e6
        figures[f"signal_shift{amp}_uv"] = amps[amp]["shift"] * 1e6
        figures[f"signal_slope{amp}"] = amps[amp]["slope"]
    figures.update({
        "code2_phase1": transistors["code2_phase1"],
        "model_code2_phase1": model["code2_phase1"],
        "code_error_lsb": abs(transistors["code2_phase1"] - model["code2_phase1"]),
        "residual2_uv": transistors["residual2_uv"],
        "model_residual2_uv": model["residual2_uv"],
    })
    matched = (transistors["code2_phase1"], transistors["d8_code2_phase1"]) == (model["code2_phase1"], model["d8_code2_phase1"])
    if matched:
        figures["residual_error_uv"] = abs(transistors["residual2_uv"] - model["residual2_uv"])

    for bench, seconds in RUN_TIMES.items():
        figures[f"cpu_{bench}_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not matched:
        # no code to compare the residual at: the row model_residual_agreement gets no figure
        print(f"model bench: amp 2 ended at code {transistors['code2_phase1']} on transistors and "
              f"{model['code2_phase1']} in the model, so residual_error_uv is not printed", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
