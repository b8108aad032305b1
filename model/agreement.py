"""The model bench: block runs, the real-number model and a transistor calibration of one draw."""
import math
import os
import re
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
MODEL_MID = re.compile(r"^draw 1 vos_mid amp 1 (\S+) uV amp 2 (\S+) uV$")
COSIM = "$ROOT/build/alacrity_cosim.vvp"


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


def run_deck(bench, folder):
    """Run benches/BENCH.sp with signoff's header and netlist in folder; returns its output."""
    os.makedirs(folder, exist_ok=True)
    body = expand(f"benches/{bench}.sp")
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
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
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


# each amp's offset at three codes: (code, window start, window stop), benches/modelcal.sp
WINDOWS = ((128, 6e-6, 9.9e-6), (64, 24e-6, 26.9e-6), (192, 31e-6, 34.9e-6))


def transistor_record(folder):
    """Offsets at codes 128, 64 and 192 and the two final codes, from the calibration record."""
    names = ["v(out)", "v(vcm)", "v(x1.sense)", "v(sig1)"] + [f"v(c{k}_{i})" for k in (1, 2) for i in range(9)]
    w = waves.read(os.path.join(folder, "modelcal_waves.txt"), need=names)
    t = w["time"]
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    edges = phases.exchanges(t, w["v(sig1)"], level, 2, RESET_END)
    # amp 1 in the signal role at OUT over the gain, amp 2 in its follower reset at SENSE
    record = {}
    for code, start, stop in WINDOWS:
        record[f"vos1_c{code}_uv"] = offset.input_offset(t, w["v(out)"], w["v(vcm)"], start, stop, GAIN) * 1e6
        record[f"vos2_c{code}_uv"] = offset.input_offset(t, w["v(x1.sense)"], w["v(vcm)"], start, stop, 1.0) * 1e6
    # the code that each amp takes into the signal role, one clock after its exchange
    for name, amp, edge in (("code2_phase1", 2, edges[0]), ("code1_phase2", 1, edges[1])):
        bits = [w[f"v(c{amp}_{i})"] for i in range(9)]
        code = phases.code_at(t, bits, min(edge + CLOCK / 2, t[-1]), level)
        record[name] = code & 0xFF
        record["d8_" + name] = code >> 8
    return record


def trim_scales(table, transistors):
    """Each amp's trim gain against the table's, below and above code 128."""
    middle = table[(128, 0)][0]
    scales = {}
    for amp in (1, 2):
        for side, code in (("low", 64), ("high", 192)):
            step = table[(code, 0)][0] - middle
            if step == 0:
                raise BenchError(f"the trim table has no step from code 128 to {code}")
            scales[f"trim_scale_{side}{amp}"] = (transistors[f"vos{amp}_c{code}_uv"] - transistors[f"vos{amp}_c128_uv"]) / step
    return scales


def write_parameters(path, header, table, vos1, vos2, scales, openloop, comparator, vdd):
    """The model's parameter file: SI units, the trim table as offsets in volts."""
    with open(path, "w") as handle:
        handle.write(f"# {header}\n")
        handle.write(f"vos_mid1 {vos1:.9e}\nvos_mid2 {vos2:.9e}\n")
        for name, value in scales.items():
            handle.write(f"{name} {value:.6f}\n")
        handle.write(f"gain {10 ** (openloop['gain_db'] / 20):.6e}\nugb {openloop['ugb_mhz'] * 1e6:.6e}\n")
        handle.write(f"cmp_offset {comparator['offset_mv'] * 1e-3:.6e}\ncmp_delay {comparator['delay_ns'] * 1e-9:.6e}\n")
        # the output stage's swing, an estimate: 0.1 V from each rail (only the sign of SENSE is read)
        handle.write(f"swing_high {vdd / 2 - 0.1:.4f}\nswing_low {-(vdd / 2 - 0.1):.4f}\n")
        for (code, d8), (vos_uv, _) in sorted(table.items(), key=lambda item: (item[0][1], item[0][0])):
            handle.write(f"trim {code} {d8} {vos_uv * 1e-6:.9e}\n")


def run_model(folder, parameters):
    """Compile the controller with the model and run two phases; the codes it prints."""
    vvp = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, p) for p in ("rtl/alacrity_ctrl.sv", "model/alacrity_pair.sv", "model/alacrity_model_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", vvp, f"+params={parameters}", "+phases=2"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model stopped (see {folder}/model.log)")
    model = {}
    for line in result.stdout.splitlines():
        match = MODEL_MID.match(line.strip())
        if match:
            model["model_vos1_mid_uv"], model["model_vos2_mid_uv"] = float(match.group(1)), float(match.group(2))
        match = MODEL_CODE.match(line.strip())
        if match:
            phase, amp, code, d8 = (int(match.group(k)) for k in range(1, 5))
            name = f"code{amp}_phase{phase}"
            model[name] = code
            model["d8_" + name] = d8
            model[f"residual{amp}_uv"] = float(match.group(5))
    need = ["model_vos1_mid_uv", "model_vos2_mid_uv", "code2_phase1", "code1_phase2"]
    if any(name not in model for name in need):
        raise BenchError(f"the model's output lacks {[n for n in need if n not in model]}")
    return model


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # BLOCK RUNS
    run_deck("trimfast", os.path.join(folder, "trim"))
    table = trim.read(os.path.join(folder, "trim", "trim_table.csv"))
    openloop = printed(run_deck("openloop", os.path.join(folder, "openloop")), ["gain_db", "ugb_mhz"], "openloop")
    comparator = printed(run_deck("comparator", os.path.join(folder, "comparator")), ["offset_mv", "delay_ns"], "comparator")

    # TRANSISTOR CALIBRATION, which first gives the draw's own offsets at three codes
    run_deck("modelcal", os.path.join(folder, "modelcal"))
    transistors = transistor_record(os.path.join(folder, "modelcal"))
    scales = trim_scales(table, transistors)

    # MODEL
    parameters = os.path.join(folder, "model_parameters.txt")
    write_parameters(parameters, "written by model/agreement.py from this corner's block runs", table,
                     transistors["vos1_c128_uv"] * 1e-6, transistors["vos2_c128_uv"] * 1e-6, scales,
                     openloop, comparator, vdd)
    model = run_model(folder, parameters)

    figures = {
        "gain_db": openloop["gain_db"],
        "ugb_mhz": openloop["ugb_mhz"],
        # the nulled amp's gain over the 7.5 us from the reset's opening to the comparator's sample
        "integration_gain": 2 * math.pi * openloop["ugb_mhz"] * 1e6 * 7.5e-6,
        "cmp_offset_mv": comparator["offset_mv"],
        "cmp_delay_ns": comparator["delay_ns"],
        "vos1_mid_uv": transistors["vos1_c128_uv"],
        "vos2_mid_uv": transistors["vos2_c128_uv"],
        "vos1_c64_uv": transistors["vos1_c64_uv"],
        "vos2_c64_uv": transistors["vos2_c64_uv"],
        "vos1_c192_uv": transistors["vos1_c192_uv"],
        "vos2_c192_uv": transistors["vos2_c192_uv"],
        **scales,
        "model_vos1_mid_uv": model["model_vos1_mid_uv"],
        "model_vos2_mid_uv": model["model_vos2_mid_uv"],
        "code2_phase1": transistors["code2_phase1"],
        "model_code2_phase1": model["code2_phase1"],
        "code1_phase2": transistors["code1_phase2"],
        "model_code1_phase2": model["code1_phase2"],
        "model_residual1_uv": model["residual1_uv"],
        "model_residual2_uv": model["residual2_uv"],
    }
    errors = [abs(transistors[name] - model[name]) for name in ("code2_phase1", "code1_phase2")]
    if transistors["d8_code2_phase1"] != 1 or transistors["d8_code1_phase2"] != 1:
        raise BenchError("a transistor search ended without D8 = 1")
    figures["code_error_lsb"] = max(errors)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
