"""The model's long records: residual offset over draws and over a temperature ramp, trim linearity."""
import glob
import math
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/alacrity_ctrl.sv", "model/alacrity_pair.sv", "model/alacrity_model_tb.sv"]
CORNERS = ["typical", "slow_cold", "fast_hot"]
CLOCK = 5e-6
LIMIT_UV = 300.0    # the specification's row
STRETCH_UV = 150.0  # its stretch

# DRAWS
SEED = 1
DRAWS = 1000
SIGMA_AMP = 4e-3           # the plan's budget for one amp; the draws measured so far are smaller
SIGMA_COMPARATOR = 0.69e-3  # largest measured sigma over the corners (doc/mismatch.md)

# TEMPERATURE RAMP
RAMP_PHASES = 165  # 1 C a phase from -40 to 125 C

# LINEARITY SWEEP
SWEEP_STEP = 20e-6  # under a quarter of the smallest LSB (about 140 uV)
SWEEP_MARGIN = 3e-3  # beyond each end of the range

MID = re.compile(r"^draw (\d+) vos_mid amp 1 (\S+) uV amp 2 (\S+) uV$")
EXCHANGE = re.compile(r"^draw (\d+) phase (\d+) amp (\d) code (\d+) d8 (\d) residual (\S+) uV$")
TEMPERATURE = re.compile(r"^draw (\d+) phase (\d+) temperature (\S+) C$")


USAGE = """usage:
    records.py mc BLOCKS OUT                     1000 draws at each corner
    records.py temperature BLOCKS SEEK OUT       a ramp over the temperatures of BLOCKS, with
                                                 the mid-code offsets of the calseek run SEEK
    records.py linearity BLOCKS OUT              a fine sweep of amp 2's offset at each corner
BLOCKS is the --out folder of `signoff sim model/records.toml model_blocks`."""


class RecordError(RuntimeError):
    """A run did not give what a record needs."""


# PARAMETERS
def parameter_files(blocks):
    """{run name: model_parameters.txt} of a model_blocks run, e.g. 'typical' or 'typical_temp_85.0'."""
    found = {}
    for path in glob.glob(os.path.join(blocks, "spec", "model_blocks", "*", "model_parameters.txt")):
        found[os.path.basename(os.path.dirname(path))] = path
    if not found:
        raise RecordError(f"no model_parameters.txt under {blocks}/spec/model_blocks")
    return found


def read_parameters(path):
    """The parameter file as the model reads it: the trim table relative to code 128, D8 = 0."""
    values, trim = {}, numpy.full((2, 256), numpy.nan)
    with open(path) as handle:
        for line in handle:
            words = line.split("#")[0].split()
            if not words:
                continue
            if words[0] == "trim":
                trim[int(words[2]), int(words[1])] = float(words[3])
            else:
                values[words[0]] = float(words[1])
    if numpy.isnan(trim).any():
        raise RecordError(f"{path}: the trim table is not complete")
    values["trim"] = trim - trim[0, 128]
    return values


def threshold(values):
    """The nulled amp's input offset at which the comparator flips: its offset over the gain that
    the amp reaches 1.5 clocks after its reset opens, one comparator delay before the sample."""
    gain, ugb = values["gain"], values["ugb"]
    tau = gain / (2 * math.pi * ugb)
    decay = math.exp(-(1.5 * CLOCK - values["cmp_delay"]) / tau)
    return values["cmp_offset"] / (gain * (1 - decay) + gain / (1 + gain) * decay)


def nulled_span(values):
    """The mid-code offsets that codes 255 and 0 (D8 = 1) null, widened by half an end LSB."""
    trim = values["trim"]
    low = -trim[1, 255] - (trim[0, 255] - trim[0, 254]) / 2
    high = -trim[1, 0] + (trim[0, 1] - trim[0, 0]) / 2
    return low, high


def write_parameters(path, source, replace):
    """A copy of a parameter file with some of its named values replaced; each must be there."""
    lines, found = [], set()
    with open(source) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] in replace:
                line = f"{words[0]} {replace[words[0]]:.9e}\n"
                found.add(words[0])
            lines.append(line)
    if set(replace) - found:
        raise RecordError(f"{source}: no {', '.join(sorted(set(replace) - found))} to replace")
    with open(path, "w") as handle:
        handle.writelines(lines)


# MODEL
def compile_model(folder):
    vvp = os.path.join(folder, "model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"iverilog: {result.stderr.strip()}")
    return vvp


def run_model(vvp, folder, parameters, phases, option):
    """Run the model; {draw: {"mid": (vos1, vos2), "phases": {phase: record}}} in uV."""
    command = ["vvp", "-n", vvp, f"+params={parameters}", f"+phases={phases}", f"+seed={SEED}", option]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RecordError(f"the model stopped (see {folder}/model.log)")
    draws = {}
    for line in result.stdout.splitlines():
        line = line.strip()
        if match := MID.match(line):
            draws[int(match.group(1))] = {"mid": (float(match.group(2)), float(match.group(3))), "phases": {}}
        elif match := EXCHANGE.match(line):
            draw, phase, amp, code, d8 = (int(match.group(k)) for k in range(1, 6))
            draws[draw]["phases"][phase] = {"amp": amp, "code": code, "d8": d8, "residual": float(match.group(6))}
        elif match := TEMPERATURE.match(line):
            draws[int(match.group(1))]["phases"][int(match.group(2))]["temperature"] = float(match.group(3))
    for draw, record in draws.items():
        if sorted(record["phases"]) != list(range(1, phases + 1)):
            raise RecordError(f"draw {draw}: the model printed phases {sorted(record['phases'])} of {phases}")
    return draws


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(str(value) for value in row) + "\n")


def read_table(path):
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        rows = [line.strip().split(",") for line in handle if line.strip()]
    return {name: [row[k] for row in rows] for k, name in enumerate(header)}


# RESIDUAL OVER DRAWS
def record_mc(blocks, out):
    files = parameter_files(blocks)
    os.makedirs(out, exist_ok=True)
    vvp = compile_model(out)

    # the same draws at every corner; the comparator's drawn offset adds to its nominal one
    rng = numpy.random.default_rng(SEED)
    vos = rng.normal(0.0, SIGMA_AMP, size=(DRAWS, 2))
    comparator = rng.normal(0.0, SIGMA_COMPARATOR, size=DRAWS)

    summary, missed = [], False
    for corner in CORNERS:
        if corner not in files:
            raise RecordError(f"no block run at {corner} under {blocks}")
        folder = os.path.join(out, corner)
        os.makedirs(folder, exist_ok=True)
        values = read_parameters(files[corner])
        offsets = os.path.join(folder, "offsets.txt")
        with open(offsets, "w") as handle:
            for k in range(DRAWS):
                handle.write(f"{vos[k, 0]:.9e} {vos[k, 1]:.9e} {values['cmp_offset'] + comparator[k]:.9e}\n")
        draws = run_model(vvp, folder, files[corner], 3, f"+offsets={offsets}")
        if sorted(draws) != list(range(1, DRAWS + 1)):
            raise RecordError(f"{corner}: the model ran {len(draws)} of {DRAWS} draws")

        # the same draws without the decision noise, for the codes that the noise moved
        quiet_folder = os.path.join(folder, "quiet")
        os.makedirs(quiet_folder, exist_ok=True)
        quiet = os.path.join(quiet_folder, "parameters.txt")
        write_parameters(quiet, files[corner], {"decision_noise": 0.0})
        still = run_model(vvp, quiet_folder, quiet, 3, f"+offsets={offsets}")
        if sorted(still) != list(range(1, DRAWS + 1)):
            raise RecordError(f"{corner}: the noise-free model ran {len(still)} of {DRAWS} draws")

        # after the third null phase: amp 1 with its code from phase 2, amp 2 from phase 3
        low, high = nulled_span(values)
        rows, residual, quiet_residual, moved = [], numpy.zeros(DRAWS), numpy.zeros(DRAWS), 0
        for k in range(DRAWS):
            amp1, amp2 = draws[k + 1]["phases"][2], draws[k + 1]["phases"][3]
            still1, still2 = still[k + 1]["phases"][2], still[k + 1]["phases"][3]
            if amp1["amp"] != 1 or amp2["amp"] != 2 or still1["amp"] != 1 or still2["amp"] != 2:
                raise RecordError(f"{corner} draw {k + 1}: the roles are not in the expected order")
            residual[k] = max(abs(amp1["residual"]), abs(amp2["residual"]))
            quiet_residual[k] = max(abs(still1["residual"]), abs(still2["residual"]))
            moved += (amp1["code"] != still1["code"]) + (amp2["code"] != still2["code"])
            beyond = int(not (low <= vos[k, 0] <= high and low <= vos[k, 1] <= high))
            rows.append([k + 1, f"{vos[k, 0] * 1e6:.3f}", f"{vos[k, 1] * 1e6:.3f}",
                         f"{(values['cmp_offset'] + comparator[k]) * 1e6:.3f}",
                         amp1["code"], amp1["residual"], amp2["code"], amp2["residual"], f"{residual[k]:.3f}",
                         still1["code"], still2["code"], f"{quiet_residual[k]:.3f}", beyond])
        write_table(os.path.join(folder, "draws.csv"),
                    ["draw", "vos1_uv", "vos2_uv", "cmp_offset_uv", "code1", "residual1_uv", "code2",
                     "residual2_uv", "residual_uv", "quiet_code1", "quiet_code2", "quiet_residual_uv",
                     "beyond_range"], rows)

        over_limit = [row for row in rows if float(row[8]) > LIMIT_UV]
        over_stretch = [row for row in rows if float(row[8]) > STRETCH_UV]
        missed |= bool(over_limit)
        summary.append(f"{corner}: {DRAWS} draws, residual max {residual.max():.1f} uV, "
                       f"99.9 % {numpy.percentile(residual, 99.9):.1f} uV, 99 % {numpy.percentile(residual, 99):.1f} uV, "
                       f"median {numpy.median(residual):.1f} uV; over {LIMIT_UV:.0f} uV: {len(over_limit)}, "
                       f"over {STRETCH_UV:.0f} uV: {len(over_stretch)}")
        summary.append(f"  nulled span {low * 1e3:+.2f} to {high * 1e3:+.2f} mV, comparator {values['cmp_offset'] * 1e3:+.3f} mV nominal, "
                       f"threshold {threshold(values) * 1e6:+.2f} uV at the input")
        summary.append(f"  decision noise {values['decision_noise'] * 1e6:.2f} uV rms: it moved {moved} of {2 * DRAWS} final codes "
                       f"against the same draws without it; residual without it: max {quiet_residual.max():.1f} uV, "
                       f"median {numpy.median(quiet_residual):.1f} uV")
        for row in over_stretch:
            label = "miss" if float(row[8]) > LIMIT_UV else "stretch miss"
            summary.append(f"  {label}: draw {row[0]}, vos1 {row[1]} uV, vos2 {row[2]} uV, comparator {row[3]} uV, "
                           f"codes {row[4]} and {row[6]}, residuals {row[5]} and {row[7]} uV"
                           + (", beyond the trim range" if row[12] else ""))

    head = (f"residual after the third null phase, larger of the two amps; {DRAWS} draws, seed {SEED}, "
            f"sigma {SIGMA_AMP * 1e3:.2f} mV an amp, comparator sigma {SIGMA_COMPARATOR * 1e3:.2f} mV")
    return head, summary, missed


# RESIDUAL OVER A TEMPERATURE RAMP
def temperature_of(name):
    match = re.search(r"_temp_(-?[0-9.]+)", name)
    if not match:
        raise RecordError(f"{name}: no temperature in the run's name")
    return float(match.group(1))


def seek_offsets(seek):
    """{sample: {temperature: (vos1, vos2)}} in V, from the calseek runs' logs."""
    found = {}
    for log in glob.glob(os.path.join(seek, "spec", "calseek", "*", "run.log")):
        name = os.path.basename(os.path.dirname(log))
        sample = re.search(r"_sample_(\d+)$", name)
        if not sample:
            raise RecordError(f"{name}: no sample in the run's name")
        with open(log) as handle:
            figures = dict(re.findall(r"^(vos[12]_init_uv) = (\S+)$", handle.read(), re.MULTILINE))
        if len(figures) != 2:
            raise RecordError(f"{log}: no vos1_init_uv or vos2_init_uv")
        found.setdefault(int(sample.group(1)), {})[temperature_of(name)] = (
            float(figures["vos1_init_uv"]) * 1e-6, float(figures["vos2_init_uv"]) * 1e-6)
    if not found:
        raise RecordError(f"no calseek logs under {seek}")
    return found


def record_temperature(blocks, seek, out):
    files = {temperature_of(name): path for name, path in parameter_files(blocks).items()}
    temperatures = sorted(files)
    offsets = seek_offsets(seek)
    os.makedirs(out, exist_ok=True)
    vvp = compile_model(out)

    summary, missed = [], False
    summary.append("block figures against temperature (typical process and supply):")
    for degrees in temperatures:
        values = read_parameters(files[degrees])
        summary.append(f"  {degrees:+6.1f} C: gain {values['gain']:.0f}, ugb {values['ugb'] / 1e6:.3f} MHz, "
                       f"comparator {values['cmp_offset'] * 1e3:+.3f} mV and {values['cmp_delay'] * 1e9:.1f} ns, "
                       f"trim {values['trim'][0, 0] * 1e3:+.2f} to {values['trim'][1, 255] * 1e3:+.2f} mV, "
                       f"threshold {threshold(values) * 1e6:+.2f} uV, decision noise {values['decision_noise'] * 1e6:.2f} uV rms")
    for sample in sorted(offsets):
        if sorted(offsets[sample]) != temperatures:
            raise RecordError(f"sample {sample}: calseek temperatures {sorted(offsets[sample])} against blocks {temperatures}")
        folder = os.path.join(out, f"sample_{sample}")
        os.makedirs(folder, exist_ok=True)

        # each temperature's block parameters with this draw's mid-code offsets
        points = []
        for degrees in temperatures:
            vos1, vos2 = offsets[sample][degrees]
            path = os.path.join(folder, f"parameters_{degrees:+.0f}.txt")
            write_parameters(path, files[degrees], {"vos_mid1": vos1, "vos_mid2": vos2})
            points.append(f"{degrees} {path}\n")
        listing = os.path.join(folder, "temperatures.txt")
        with open(listing, "w") as handle:
            handle.writelines(points)
        draws = run_model(vvp, folder, points[0].split()[1], RAMP_PHASES, f"+temperatures={listing}")

        rows = [[phase, record["temperature"], record["amp"], record["code"], record["d8"], record["residual"]]
                for phase, record in sorted(draws[1]["phases"].items())]
        write_table(os.path.join(folder, "exchanges.csv"),
                    ["phase", "temperature_c", "amp", "code", "d8", "residual_uv"], rows)
        worst = max(rows, key=lambda row: abs(row[5]))
        misses = [row for row in rows if abs(row[5]) > LIMIT_UV]
        missed |= bool(misses)
        summary.append(f"sample {sample}: mid-code offsets "
                       + ", ".join(f"{d:+.0f} C {v[0] * 1e6:+.1f}/{v[1] * 1e6:+.1f} uV" for d, v in sorted(offsets[sample].items())))
        summary.append(f"  {len(rows)} exchanges from {rows[0][1]:+.1f} to {rows[-1][1]:+.1f} C, worst residual "
                       f"{worst[5]:+.1f} uV (amp {worst[2]}, code {worst[3]}, {worst[1]:+.1f} C); "
                       f"over {LIMIT_UV:.0f} uV: {len(misses)}")
        for amp in (1, 2):
            codes = [row[3] for row in rows if row[2] == amp]
            steps = sum(a != b for a, b in zip(codes, codes[1:]))
            back = sum(a == c != b for a, b, c in zip(codes, codes[1:], codes[2:]))
            summary.append(f"  amp {amp}: codes {min(codes)} to {max(codes)}, {steps} changes between its "
                           f"{len(codes)} exchanges, {back} of them returning at the next one")
        for row in misses:
            summary.append(f"  miss: phase {row[0]}, {row[1]:+.1f} C, amp {row[2]}, code {row[3]}, {row[5]:+.1f} uV")

    head = (f"residual of the amp entering the signal role at each exchange, typical process and supply, "
            f"{RAMP_PHASES} phases from {temperatures[0]:+.0f} to {temperatures[-1]:+.0f} C")
    return head, summary, missed


# TRIM LINEARITY
def record_linearity(blocks, out):
    files = parameter_files(blocks)
    os.makedirs(out, exist_ok=True)
    vvp = compile_model(out)

    summary, missed = [], False
    for corner in CORNERS:
        if corner not in files:
            raise RecordError(f"no block run at {corner} under {blocks}")
        folder = os.path.join(out, corner)
        os.makedirs(folder, exist_ok=True)
        values = read_parameters(files[corner])
        trim = values["trim"]
        low, high = nulled_span(values)
        shift = threshold(values)
        # the quantiser alone: the decision noise would blur the code steps that this record checks
        quiet = os.path.join(folder, "parameters_quiet.txt")
        write_parameters(quiet, files[corner], {"decision_noise": 0.0})

        # amp 2 alone is nulled in phase 1; amp 1 stays at zero
        sweep = numpy.arange(low - SWEEP_MARGIN, high + SWEEP_MARGIN + SWEEP_STEP / 2, SWEEP_STEP)
        offsets = os.path.join(folder, "offsets.txt")
        with open(offsets, "w") as handle:
            handle.writelines(f"0 {v:.9e}\n" for v in sweep)
        draws = run_model(vvp, folder, quiet, 1, f"+draws={offsets}")
        if sorted(draws) != list(range(1, len(sweep) + 1)):
            raise RecordError(f"{corner}: the model ran {len(draws)} of {len(sweep)} points")
        code = numpy.array([draws[k + 1]["phases"][1]["code"] for k in range(len(sweep))])
        residual = numpy.array([draws[k + 1]["phases"][1]["residual"] for k in range(len(sweep))]) * 1e-6

        # the local LSB is the step from the final code to the next one (the last step for 255)
        step = numpy.diff(trim[0])
        lsb = numpy.append(step, step[-1])[code]
        bound = lsb / 2 + abs(shift)
        inside = (sweep >= low) & (sweep <= high)
        outside_bound = inside & (numpy.abs(residual) > bound)

        # a higher offset needs a lower trim, so the code falls as the offset rises
        direction = -numpy.sign(trim[0, 255] - trim[0, 0])
        against = numpy.nonzero(numpy.sign(numpy.diff(code)) == -direction)[0]
        unreached = sorted(set(range(256)) - set(code.tolist()))
        missed |= bool(unreached) or against.size > 0 or bool(outside_bound.any())

        write_table(os.path.join(folder, "sweep.csv"),
                    ["vos2_uv", "code", "residual_uv", "bound_uv", "inside", "over_bound"],
                    [[f"{sweep[k] * 1e6:.3f}", code[k], f"{residual[k] * 1e6:.3f}", f"{bound[k] * 1e6:.3f}",
                      int(inside[k]), int(outside_bound[k])] for k in range(len(sweep))])
        summary.append(f"{corner}: {len(sweep)} points from {sweep[0] * 1e3:+.3f} to {sweep[-1] * 1e3:+.3f} mV in "
                       f"{SWEEP_STEP * 1e6:.0f} uV steps; nulled span {low * 1e3:+.3f} to {high * 1e3:+.3f} mV; "
                       f"LSB {step.min() * 1e6:.1f} to {step.max() * 1e6:.1f} uV; comparator term {shift * 1e6:+.2f} uV")
        summary.append(f"  codes reached: {256 - len(unreached)} of 256"
                       + (f", missing {unreached}" if unreached else ""))
        summary.append(f"  monotonic: {'yes' if against.size == 0 else 'no, ' + str(against.size) + ' steps against'}")
        for k in against:
            summary.append(f"  against: {sweep[k] * 1e6:.1f} uV code {code[k]} to {sweep[k + 1] * 1e6:.1f} uV code {code[k + 1]}")
        ratio = numpy.abs(residual[inside]) / bound[inside]
        summary.append(f"  inside the span: largest residual {numpy.abs(residual[inside]).max() * 1e6:.1f} uV, "
                       f"largest residual over its bound {ratio.max():.3f}; points over the bound: {int(outside_bound.sum())}")
        for k in numpy.nonzero(outside_bound)[0]:
            summary.append(f"  over: {sweep[k] * 1e6:.1f} uV, code {code[k]}, residual {residual[k] * 1e6:+.1f} uV, "
                           f"bound {bound[k] * 1e6:.1f} uV")
        beyond = ~inside
        summary.append(f"  beyond the span: {int(beyond.sum())} points, codes {sorted(set(code[beyond].tolist()))}, "
                       f"residual up to {numpy.abs(residual[beyond]).max() * 1e6:.1f} uV")

    head = "final code and residual of amp 2 after one null phase against its mid-code offset"
    return head, summary, missed


def main(arguments):
    if len(arguments) < 1:
        raise RecordError(USAGE)
    kind = arguments[0]
    arguments = [kind] + [os.path.abspath(path) for path in arguments[1:]]
    if kind == "mc" and len(arguments) == 3:
        head, summary, missed = record_mc(arguments[1], arguments[2])
    elif kind == "temperature" and len(arguments) == 4:
        head, summary, missed = record_temperature(arguments[1], arguments[2], arguments[3])
    elif kind == "linearity" and len(arguments) == 3:
        head, summary, missed = record_linearity(arguments[1], arguments[2])
    else:
        raise RecordError(USAGE)
    text = "\n".join([f"{kind}: {head} (from the model)"] + summary + [f"verdict: {'MISS' if missed else 'met'}"]) + "\n"
    with open(os.path.join(arguments[-1], "summary.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordError, ValueError, OSError, KeyError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(2)
