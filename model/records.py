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

# PAIRS ON ONE CONTROLLER
PAIRS = 4             # pairs of the shared records
RAMP_PAIRS = (2, 4)   # shared ramps, besides the single pair
SAMPLED_DRAWS = 300   # draws of the single pair that the sampled comparator is checked on
SAMPLED_SHARED = 100  # and of the four pairs
MC_PAIRS_HEADER = ["corner", "pair", "worst_uv", "worst_pair", "worst_draw", "over_limit", "over_stretch",
                   "quiet_worst_uv"]
RAMP_PAIRS_HEADER = ["record", "pair", "sample", "worst_uv", "worst_pair", "worst_phase", "worst_temperature_c",
                     "over_limit", "alone_worst_uv"]

# TEMPERATURE RAMP
RAMP_PHASES = 165  # 1 C a phase from -40 to 125 C, whatever the number of pairs

# LINEARITY SWEEP
SWEEP_STEP = 20e-6  # under a quarter of the smallest LSB (about 140 uV)
SWEEP_MARGIN = 3e-3  # beyond each end of the range

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
MID = re.compile(rf"^draw (\d+)(?: pair (\d+))? vos_mid amp 1 {NUMBER} uV amp 2 {NUMBER} uV$")
EXCHANGE = re.compile(rf"^draw (\d+) phase (\d+)(?: pair (\d+))? amp ([12]) code (\d+) d8 ([01]) residual {NUMBER} uV$")
TEMPERATURE = re.compile(rf"^draw (\d+) phase (\d+) temperature {NUMBER} C$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


USAGE = """usage:
    records.py mc BLOCKS OUT                     1000 draws at each corner
    records.py temperature BLOCKS SEEK OUT       a ramp over the temperatures of BLOCKS, with
                                                 the mid-code offsets of the calseek run SEEK
    records.py linearity BLOCKS OUT              a fine sweep of amp 2's offset at each corner
    records.py sampled BLOCKS OUT                the sampled comparator against the 10 ns loop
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
def compile_model(folder, pairs=1, agree=None):
    """The bench with the controller for `pairs` pairs; agree=None keeps the controller's rule."""
    name = "model" + (f"_pairs{pairs}" if pairs > 1 else "") + (f"_agree{agree}" if agree is not None else "")
    vvp = os.path.join(folder, name + ".vvp")
    options = [f"-Palacrity_model_tb.NPAIRS={pairs}"] + ([f"-DAGREE={agree}"] if agree is not None else [])
    result = subprocess.run(["iverilog", "-g2012", *options, "-o", vvp] + [os.path.join(ROOT, s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"iverilog: {result.stderr.strip()}")
    return vvp


def parse_output(text, phases, pairs=1, ramp=False):
    """{draw: {"mid": {pair: (vos1, vos2)}, "phases": {phase: record}}} in uV from the bench's
    output. Each phase ends in the exchange of one pair, in turn from pair 1; a single pair's
    lines name no pair. With ramp set every exchange carries its temperature."""
    draws = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if match := MID.match(line):
            draw, pair = int(match.group(1)), int(match.group(2) or 1)
            if (match.group(2) is None) != (pairs == 1) or not 1 <= pair <= pairs:
                raise RecordError(f"an offset line that does not fit {pairs} pair(s): {line}")
            record = draws.setdefault(draw, {"mid": {}, "phases": {}})
            if pair in record["mid"] or record["phases"]:
                raise RecordError(f"draw {draw}: pair {pair}'s offsets out of place")
            record["mid"][pair] = (float(match.group(3)), float(match.group(4)))
        elif match := EXCHANGE.match(line):
            draw, phase, pair, amp, code, d8 = (int(match.group(k) or 1) for k in range(1, 7))
            if (match.group(3) is None) != (pairs == 1):
                raise RecordError(f"an exchange line that does not fit {pairs} pair(s): {line}")
            if pair != (phase - 1) % pairs + 1:
                raise RecordError(f"draw {draw} phase {phase}: pair {pair} out of turn")
            if draw not in draws:
                raise RecordError(f"draw {draw}: an exchange before its offsets")
            if phase in draws[draw]["phases"]:
                raise RecordError(f"draw {draw}: phase {phase} printed twice")
            draws[draw]["phases"][phase] = {"pair": pair, "amp": amp, "code": code, "d8": d8,
                                            "residual": float(match.group(7))}
        elif (match := TEMPERATURE.match(line)) and ramp:
            draw, phase = int(match.group(1)), int(match.group(2))
            entry = draws.get(draw, {}).get("phases", {}).get(phase)
            if entry is None or "temperature" in entry:
                raise RecordError(f"draw {draw} phase {phase}: a temperature without its exchange")
            entry["temperature"] = float(match.group(3))
        else:
            raise RecordError(f"an unread line of the model: {line}")
    if not draws:
        raise RecordError("the model printed no draw")
    for draw, record in draws.items():
        if sorted(record["mid"]) != list(range(1, pairs + 1)):
            raise RecordError(f"draw {draw}: offsets of pairs {sorted(record['mid'])} of {pairs}")
        if sorted(record["phases"]) != list(range(1, phases + 1)):
            raise RecordError(f"draw {draw}: the model printed phases {sorted(record['phases'])} of {phases}")
        if ramp and any("temperature" not in entry for entry in record["phases"].values()):
            raise RecordError(f"draw {draw}: an exchange without its temperature")
    return draws


def worst_of(residuals):
    """{pair: [(residual, where), ...]} to each pair's largest magnitude as (pair, residual,
    where), in pair order, and the largest of them all."""
    if not residuals or sorted(residuals) != list(range(1, len(residuals) + 1)):
        raise RecordError(f"residuals of pairs {sorted(residuals)}")
    each = []
    for pair in sorted(residuals):
        if not residuals[pair]:
            raise RecordError(f"pair {pair}: no residual")
        residual, where = max(residuals[pair], key=lambda item: abs(item[0]))
        each.append((pair, residual, where))
    return each, max(each, key=lambda item: abs(item[1]))


def own_exchanges(record, pair):
    """A pair's exchanges in a draw, in order."""
    return [entry for _, entry in sorted(record["phases"].items()) if entry["pair"] == pair]


def settled(record, pair):
    """A pair's amp 1 after its own second null phase and amp 2 after its third, and the
    larger residual magnitude of the two."""
    exchanges = own_exchanges(record, pair)
    if len(exchanges) < 3:
        raise RecordError(f"pair {pair}: {len(exchanges)} null phases of its own, 3 needed")
    amp1, amp2 = exchanges[1:3]
    if amp1["amp"] != 1 or amp2["amp"] != 2:
        raise RecordError(f"pair {pair}: the roles are not in the expected order")
    return amp1, amp2, max(abs(amp1["residual"]), abs(amp2["residual"]))


def run_model(vvp, folder, parameters, phases, option, pairs=1, sampled=True, log="model.log"):
    """Run the model; the draws as parse_output gives them. sampled=False keeps the comparator's
    10 ns loop."""
    command = ["vvp", "-n", vvp, f"+params={parameters}", f"+phases={phases}", f"+seed={SEED}", option]
    if sampled:
        command.append("+sampled")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RecordError(f"the model stopped (see {folder}/{log})")
    return parse_output(result.stdout, phases, pairs, option.startswith("+temperatures="))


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
    shared_vvp = compile_model(out, PAIRS)
    vos, comparator, shared_vos, shared_comparator = mc_draws()

    summary, pairs_table, missed = [], [], False
    for corner in CORNERS:
        if corner not in files:
            raise RecordError(f"no block run at {corner} under {blocks}")
        folder = os.path.join(out, corner)
        os.makedirs(folder, exist_ok=True)
        values = read_parameters(files[corner])
        offsets = os.path.join(folder, "offsets.txt")
        write_offsets(offsets, values, vos[:, None, :], comparator[:, None], 1)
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

        lines, table, shared_missed = record_mc_shared(shared_vvp, folder, files[corner], values, shared_vos,
                                                       shared_comparator, rows)
        summary.extend(lines)
        pairs_table.extend(table)
        missed |= shared_missed

    write_table(os.path.join(out, f"pairs{PAIRS}.csv"), MC_PAIRS_HEADER, pairs_table)

    head = (f"residual after the third null phase, larger of the two amps; {DRAWS} draws, seed {SEED}, "
            f"sigma {SIGMA_AMP * 1e3:.2f} mV an amp, comparator sigma {SIGMA_COMPARATOR * 1e3:.2f} mV; "
            f"then {DRAWS} draws for each of {PAIRS} pairs on one controller")
    return head, summary, missed


def mc_draws():
    """The single pair's draws, and those of the shared record: its pair 1 takes the single
    pair's draws and the others the next ones of the same generator. The comparator's drawn
    offset adds to its nominal one."""
    rng = numpy.random.default_rng(SEED)
    vos = rng.normal(0.0, SIGMA_AMP, size=(DRAWS, 2))
    comparator = rng.normal(0.0, SIGMA_COMPARATOR, size=DRAWS)
    more_vos = rng.normal(0.0, SIGMA_AMP, size=(DRAWS, PAIRS - 1, 2))
    more_comparator = rng.normal(0.0, SIGMA_COMPARATOR, size=(DRAWS, PAIRS - 1))
    shared_vos = numpy.concatenate([vos[:, None, :], more_vos], axis=1)
    shared_comparator = numpy.concatenate([comparator[:, None], more_comparator], axis=1)
    return vos, comparator, shared_vos, shared_comparator


def write_offsets(path, values, vos, comparator, pairs):
    """The bench's +offsets file: a line a draw, "vos1 vos2 cmp_offset" of each pair in turn."""
    with open(path, "w") as handle:
        for k in range(len(vos)):
            handle.write(" ".join(f"{vos[k, p, 0]:.9e} {vos[k, p, 1]:.9e} {values['cmp_offset'] + comparator[k, p]:.9e}"
                                  for p in range(pairs)) + "\n")


def record_mc_shared(vvp, corner_folder, parameters, values, vos, comparator, single_rows):
    """The draws of PAIRS pairs through one controller, each pair three null phases of its own
    (3 x PAIRS phases); summary lines and whether a pair missed the limit."""
    corner = os.path.basename(corner_folder)
    folder = os.path.join(corner_folder, f"pairs{PAIRS}")
    quiet_folder = os.path.join(folder, "quiet")
    os.makedirs(quiet_folder, exist_ok=True)
    offsets = os.path.join(folder, "offsets.txt")
    write_offsets(offsets, values, vos, comparator, PAIRS)
    phases = 3 * PAIRS
    draws = run_model(vvp, folder, parameters, phases, f"+offsets={offsets}", PAIRS)
    quiet = os.path.join(quiet_folder, "parameters.txt")
    write_parameters(quiet, parameters, {"decision_noise": 0.0})
    still = run_model(vvp, quiet_folder, quiet, phases, f"+offsets={offsets}", PAIRS)
    for run in (draws, still):
        if sorted(run) != list(range(1, DRAWS + 1)):
            raise RecordError(f"{corner}: the model of {PAIRS} pairs ran {len(run)} of {DRAWS} draws")

    # each pair after its own third null phase
    low, high = nulled_span(values)
    rows, residual, quiet_residual = [], numpy.zeros((DRAWS, PAIRS)), numpy.zeros((DRAWS, PAIRS))
    moved, differ = numpy.zeros(PAIRS, dtype=int), 0
    for k in range(DRAWS):
        for p in range(PAIRS):
            amp1, amp2, residual[k, p] = settled(draws[k + 1], p + 1)
            still1, still2, quiet_residual[k, p] = settled(still[k + 1], p + 1)
            moved[p] += (amp1["code"] != still1["code"]) + (amp2["code"] != still2["code"])
            if p == 0:
                differ += (amp1["code"] != single_rows[k][4]) + (amp2["code"] != single_rows[k][6])
            beyond = int(not (low <= vos[k, p, 0] <= high and low <= vos[k, p, 1] <= high))
            rows.append([k + 1, p + 1, f"{vos[k, p, 0] * 1e6:.3f}", f"{vos[k, p, 1] * 1e6:.3f}",
                         f"{(values['cmp_offset'] + comparator[k, p]) * 1e6:.3f}",
                         amp1["code"], amp1["residual"], amp2["code"], amp2["residual"], f"{residual[k, p]:.3f}",
                         still1["code"], still2["code"], f"{quiet_residual[k, p]:.3f}", beyond])
    write_table(os.path.join(folder, "draws.csv"),
                ["draw", "pair", "vos1_uv", "vos2_uv", "cmp_offset_uv", "code1", "residual1_uv", "code2",
                 "residual2_uv", "residual_uv", "quiet_code1", "quiet_code2", "quiet_residual_uv",
                 "beyond_range"], rows)

    single = max(float(row[8]) for row in single_rows)
    each, worst = worst_of({p + 1: [(residual[k, p], k + 1) for k in range(DRAWS)] for p in range(PAIRS)})
    lines = [f"  {PAIRS} pairs on one controller, {phases} phases a draw (pair 1 on the draws above, "
             f"the others on their own): worst residual of each pair, beside the single pair's {single:.1f} uV"]
    table, missed = [], False
    for pair, value, draw in each:
        p = pair - 1
        over_limit = int((residual[:, p] > LIMIT_UV).sum())
        over_stretch = int((residual[:, p] > STRETCH_UV).sum())
        missed |= over_limit > 0
        table.append([corner, pair, f"{value:.3f}", pair, draw, over_limit, over_stretch, f"{quiet_residual[:, p].max():.3f}"])
        lines.append(f"    pair {pair}: max {value:.1f} uV (draw {draw}), 99 % {numpy.percentile(residual[:, p], 99):.1f} uV, "
                     f"median {numpy.median(residual[:, p]):.1f} uV; over {LIMIT_UV:.0f} uV: {over_limit}, "
                     f"over {STRETCH_UV:.0f} uV: {over_stretch}; without the noise max {quiet_residual[:, p].max():.1f} uV, "
                     f"{moved[p]} of {2 * DRAWS} codes moved by the noise")
    table.append([corner, "all", f"{worst[1]:.3f}", worst[0], worst[2], int((residual > LIMIT_UV).sum()),
                  int((residual > STRETCH_UV).sum()), f"{quiet_residual.max():.3f}"])
    lines.append(f"    worst of the {PAIRS} pairs: {worst[1]:.1f} uV (pair {worst[0]}, draw {worst[2]}); "
                 f"over {LIMIT_UV:.0f} uV: {int((residual > LIMIT_UV).sum())} of {PAIRS * DRAWS}")
    lines.append(f"    pair 1's final codes against the single pair's on the same draws: {differ} of {2 * DRAWS} differ")
    for row in rows:
        if float(row[9]) > STRETCH_UV:
            label = "miss" if float(row[9]) > LIMIT_UV else "stretch miss"
            lines.append(f"    {label}: draw {row[0]} pair {row[1]}, vos1 {row[2]} uV, vos2 {row[3]} uV, comparator {row[4]} uV, "
                         f"codes {row[5]} and {row[7]}, residuals {row[6]} and {row[8]} uV"
                         + (", beyond the trim range" if row[13] else ""))
    return lines, table, missed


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


def ramp_listing(folder, temperatures, paths):
    """The bench's +temperatures file: "degrees FILE ..." with each pair's parameter file."""
    listing = os.path.join(folder, "temperatures.txt")
    with open(listing, "w") as handle:
        for k, degrees in enumerate(temperatures):
            handle.write(f"{degrees} " + " ".join(path[k] for path in paths) + "\n")
    return listing


def ramp_rows(record, samples):
    """[phase, temperature, pair, sample, amp, code, d8, residual] of each exchange of a ramp."""
    return [[phase, entry["temperature"], entry["pair"], samples[entry["pair"] - 1], entry["amp"], entry["code"],
             entry["d8"], entry["residual"]] for phase, entry in sorted(record["phases"].items())]


def code_changes(rows, amp):
    """An amp's codes over a ramp, its code changes and how many of them returned at the next exchange."""
    codes = [row[5] for row in rows if row[4] == amp]
    steps = sum(a != b for a, b in zip(codes, codes[1:]))
    back = sum(a == c != b for a, b, c in zip(codes, codes[1:], codes[2:]))
    return codes, steps, back


def worst_text(rows):
    worst = max(rows, key=lambda row: abs(row[7]))
    rms = math.sqrt(sum(row[7] ** 2 for row in rows) / len(rows))
    return (f"worst {worst[7]:+.1f} uV (amp {worst[4]}, code {worst[5]}, {worst[1]:+.1f} C), "
            f"rms {rms:.1f} uV over {len(rows)} exchanges")


def record_temperature(blocks, seek, out):
    files = {temperature_of(name): path for name, path in parameter_files(blocks).items()}
    temperatures = sorted(files)
    offsets = seek_offsets(seek)
    samples = sorted(offsets)
    if len(samples) < max(RAMP_PAIRS):
        raise RecordError(f"{len(samples)} calseek draws under {seek}, the shared ramps need {max(RAMP_PAIRS)}")
    os.makedirs(out, exist_ok=True)
    vvp = {(pairs, agree): compile_model(out, pairs, agree) for pairs in (1,) + RAMP_PAIRS for agree in (None, 1)}

    summary, missed = [], False
    summary.append("block figures against temperature (typical process and supply):")
    for degrees in temperatures:
        values = read_parameters(files[degrees])
        summary.append(f"  {degrees:+6.1f} C: gain {values['gain']:.0f}, ugb {values['ugb'] / 1e6:.3f} MHz, "
                       f"comparator {values['cmp_offset'] * 1e3:+.3f} mV and {values['cmp_delay'] * 1e9:.1f} ns, "
                       f"trim {values['trim'][0, 0] * 1e3:+.2f} to {values['trim'][1, 255] * 1e3:+.2f} mV, "
                       f"threshold {threshold(values) * 1e6:+.2f} uV, decision noise {values['decision_noise'] * 1e6:.2f} uV rms")

    # ONE PAIR
    # Each draw alone, with the controller's rule for the last bit and with every search kept
    # (AGREE = 1), which the shared ramps below are set against.
    paths, alone = {}, {}
    for sample in samples:
        if sorted(offsets[sample]) != temperatures:
            raise RecordError(f"sample {sample}: calseek temperatures {sorted(offsets[sample])} against blocks {temperatures}")
        folder = os.path.join(out, f"sample_{sample}")
        os.makedirs(os.path.join(folder, "agree1"), exist_ok=True)

        # each temperature's block parameters with this draw's mid-code offsets
        paths[sample] = []
        for degrees in temperatures:
            vos1, vos2 = offsets[sample][degrees]
            path = os.path.join(folder, f"parameters_{degrees:+.0f}.txt")
            write_parameters(path, files[degrees], {"vos_mid1": vos1, "vos_mid2": vos2})
            paths[sample].append(path)
        listing = ramp_listing(folder, temperatures, [paths[sample]])
        draws = run_model(vvp[1, None], folder, paths[sample][0], RAMP_PHASES, f"+temperatures={listing}")
        free = run_model(vvp[1, 1], os.path.join(folder, "agree1"), paths[sample][0], RAMP_PHASES,
                         f"+temperatures={listing}")
        rows = ramp_rows(draws[1], [sample])
        alone[sample] = (rows, ramp_rows(free[1], [sample]))

        write_table(os.path.join(folder, "exchanges.csv"),
                    ["phase", "temperature_c", "amp", "code", "d8", "residual_uv"],
                    [[row[0], row[1], row[4], row[5], row[6], row[7]] for row in rows])
        worst = max(rows, key=lambda row: abs(row[7]))
        misses = [row for row in rows if abs(row[7]) > LIMIT_UV]
        missed |= bool(misses)
        summary.append(f"sample {sample}: mid-code offsets "
                       + ", ".join(f"{d:+.0f} C {v[0] * 1e6:+.1f}/{v[1] * 1e6:+.1f} uV" for d, v in sorted(offsets[sample].items())))
        summary.append(f"  {len(rows)} exchanges from {rows[0][1]:+.1f} to {rows[-1][1]:+.1f} C, worst residual "
                       f"{worst[7]:+.1f} uV (amp {worst[4]}, code {worst[5]}, {worst[1]:+.1f} C); "
                       f"over {LIMIT_UV:.0f} uV: {len(misses)}")
        for amp in (1, 2):
            codes, steps, back = code_changes(rows, amp)
            summary.append(f"  amp {amp}: codes {min(codes)} to {max(codes)}, {steps} changes between its "
                           f"{len(codes)} exchanges, {back} of them returning at the next one")
        summary.append(f"  every search kept (AGREE = 1): {worst_text(alone[sample][1])}")
        for row in misses:
            summary.append(f"  miss: phase {row[0]}, {row[1]:+.1f} C, amp {row[4]}, code {row[5]}, {row[7]:+.1f} uV")

    # PAIRS ON ONE CONTROLLER
    # The first draws, pair k on the k-th, over the same phases: the ramp keeps its rate in
    # degrees a second, and each amp is nulled every 2 x pairs phases.
    table = []
    for pairs in RAMP_PAIRS:
        taken = samples[:pairs]
        folder = os.path.join(out, f"pairs{pairs}")
        os.makedirs(os.path.join(folder, "agree1"), exist_ok=True)
        listing = ramp_listing(folder, temperatures, [paths[sample] for sample in taken])
        shared = {}
        for agree, where in ((None, folder), (1, os.path.join(folder, "agree1"))):
            draws = run_model(vvp[pairs, agree], where, paths[taken[0]][0], RAMP_PHASES,
                              f"+temperatures={listing}", pairs)
            shared[agree] = ramp_rows(draws[1], taken)
            write_table(os.path.join(where, "exchanges.csv"),
                        ["phase", "temperature_c", "pair", "sample", "amp", "code", "d8", "residual_uv"], shared[agree])
        interval = 2 * pairs * 24 * CLOCK
        rate = (temperatures[-1] - temperatures[0]) / (RAMP_PHASES * 24 * CLOCK)
        summary.append(f"{pairs} pairs on one controller, samples {', '.join(str(s) for s in taken)}: each amp nulled "
                       f"every {2 * pairs} phases ({interval * 1e6:.0f} us, {interval * rate:.1f} C of the ramp)")
        for agree, label in ((None, "controller's rule"), (1, "every search kept (AGREE = 1)")):
            each, worst = worst_of({k + 1: [(row[7], row) for row in shared[agree] if row[2] == k + 1]
                                    for k in range(pairs)})
            for pair, value, row in each:
                sample = taken[pair - 1]
                rows = [entry for entry in shared[agree] if entry[2] == pair]
                misses = [entry for entry in rows if abs(entry[7]) > LIMIT_UV]
                if agree is None:
                    missed |= bool(misses)
                single = alone[sample][0 if agree is None else 1]
                changes = ", ".join(f"amp {amp} {code_changes(rows, amp)[1]}" for amp in (1, 2))
                summary.append(f"  pair {pair} (sample {sample}), {label}: {worst_text(rows)}; "
                               f"code changes {changes}; over {LIMIT_UV:.0f} uV: {len(misses)}")
                summary.append(f"    the same draw alone: {worst_text(single)}")
                for entry in misses:
                    summary.append(f"    miss: phase {entry[0]}, {entry[1]:+.1f} C, amp {entry[4]}, code {entry[5]}, "
                                   f"{entry[7]:+.1f} uV")
                table.append([f"ramp, {pairs} pairs, {label}", pair, sample, f"{value:.3f}", pair, row[0],
                              f"{row[1]:.3f}", len(misses), f"{max(abs(entry[7]) for entry in single):.3f}"])
            pair, value, row = worst
            over = sum(abs(entry[7]) > LIMIT_UV for entry in shared[agree])
            summary.append(f"  worst of the {pairs} pairs, {label}: {value:+.1f} uV (pair {pair}, amp {row[4]}, "
                           f"code {row[5]}, phase {row[0]}, {row[1]:+.1f} C); over {LIMIT_UV:.0f} uV: {over}")
            table.append([f"ramp, {pairs} pairs, {label}", "all", "", f"{value:.3f}", pair, row[0], f"{row[1]:.3f}",
                          over, ""])

    write_table(os.path.join(out, "pairs.csv"), RAMP_PAIRS_HEADER, table)

    head = (f"residual of the amp entering the signal role at each exchange, typical process and supply, "
            f"{RAMP_PHASES} phases from {temperatures[0]:+.0f} to {temperatures[-1]:+.0f} C, one pair and "
            f"{' and '.join(str(p) for p in RAMP_PAIRS)} pairs on one controller")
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
        # The comparator's 10 ns loop: the points sit on code boundaries, where the read of
        # the sampled comparator, up to 10 ns later, can decide otherwise.
        draws = run_model(vvp, folder, quiet, 1, f"+draws={offsets}", sampled=False)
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


# SAMPLED COMPARATOR
def record_sampled(blocks, out):
    """The first draws of the residual record with the comparator decided at each read only and
    with its 10 ns loop: one pair at each corner, and the pairs on one controller at typical."""
    files = parameter_files(blocks)
    os.makedirs(out, exist_ok=True)
    vos, comparator, shared_vos, shared_comparator = mc_draws()
    runs = [(corner, 1, SAMPLED_DRAWS) for corner in CORNERS] + [("typical", PAIRS, SAMPLED_SHARED)]

    summary, missed = [], False
    for corner, pairs, count in runs:
        if corner not in files:
            raise RecordError(f"no block run at {corner} under {blocks}")
        folder = os.path.join(out, corner if pairs == 1 else f"{corner}_pairs{pairs}")
        os.makedirs(folder, exist_ok=True)
        values = read_parameters(files[corner])
        offsets = os.path.join(folder, "offsets.txt")
        if pairs == 1:
            write_offsets(offsets, values, vos[:count, None, :], comparator[:count, None], 1)
        else:
            write_offsets(offsets, values, shared_vos[:count], shared_comparator[:count], pairs)
        vvp = compile_model(folder, pairs)
        phases = 3 * pairs
        quick = run_model(vvp, folder, files[corner], phases, f"+offsets={offsets}", pairs, log="sampled.log")
        slow = run_model(vvp, folder, files[corner], phases, f"+offsets={offsets}", pairs, sampled=False, log="loop.log")
        if sorted(quick) != list(range(1, count + 1)) or sorted(slow) != list(range(1, count + 1)):
            raise RecordError(f"{corner}: the model ran {len(quick)} and {len(slow)} of {count} draws")
        exchanges = codes = residuals = 0
        for k in quick:
            for phase, entry in quick[k]["phases"].items():
                other = slow[k]["phases"][phase]
                exchanges += 1
                codes += (entry["code"], entry["d8"]) != (other["code"], other["d8"])
                residuals += entry["residual"] != other["residual"]
        missed |= codes > 0 or residuals > 0
        summary.append(f"{corner}, {pairs} pair{'s' if pairs > 1 else ''}: {count} draws of {phases} phases with the "
                       f"decision noise, {exchanges} exchanges; codes that differ: {codes}, residuals that differ: {residuals}")

    head = "final codes and residuals with the sampled comparator against its 10 ns loop, the residual record's first draws"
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
    elif kind == "sampled" and len(arguments) == 3:
        head, summary, missed = record_sampled(arguments[1], arguments[2])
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
