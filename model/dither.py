"""Last-bit dither: the model with one amp held at a code boundary under the comparator's
decision noise, over a long record, with the controller's rule for its last bit and without."""
import os
import re
import subprocess

from measure import noise

CLOCK = 5e-6
PHASE = 24 * CLOCK   # one null phase, and the time a signal-role residual holds
PHASES = 100000      # 12 s: bins 0.083 Hz apart
SETTLED = 4          # phases left out at the start: the first searches from reset
BAND = (0.1, 10.0)   # Hz
SEED = 1
SOURCES = ["rtl/alacrity_ctrl.sv", "model/alacrity_pair.sv", "model/alacrity_model_tb.sv"]
EXCHANGE = re.compile(r"^draw 1 phase (\d+) amp (\d) code (\d+) d8 (\d) residual (\S+) uV$")


class DitherError(RuntimeError):
    """The dither record could not be made."""


def threshold(gain, ugb, cmp_offset, cmp_delay):
    """The nulled amp's input offset at which the comparator flips: its offset over the gain
    that the amp reaches 1.5 clocks after its reset opens, one comparator delay before the read
    (the model's output_of, from the follower's level)."""
    tau = gain / (2 * 3.141592653589793 * ugb)
    decay = 2.718281828459045 ** (-(1.5 * CLOCK - cmp_delay) / tau)
    return cmp_offset / (gain * (1 - decay) + gain / (1 + gain) * decay)


def boundary_offsets(table, gain, ugb, cmp_offset, cmp_delay):
    """Mid-code offsets (V) that put amp 2 on the boundary between codes 128 and 129, where the
    last trial decides at even odds, and amp 1 half an LSB inside code 128. table is the trim
    table {(code, d8): (offset uV, ...)}; a higher code raises the offset."""
    flip = threshold(gain, ugb, cmp_offset, cmp_delay)
    step = (table[(129, 0)][0] - table[(128, 0)][0]) * 1e-6
    if not step > 0:
        raise DitherError(f"the trim table does not rise from code 128 to 129 ({step * 1e6:.3f} uV)")
    return flip - step / 2, flip - step


def compile_model(folder, agree=None):
    """The controller and the pair model; agree=None keeps the controller's own rule."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    name = "dither.vvp" if agree is None else f"dither_agree{agree}.vvp"
    vvp = os.path.join(folder, name)
    define = [] if agree is None else [f"-DAGREE={agree}"]
    result = subprocess.run(["iverilog", "-g2012", *define, "-o", vvp] + [os.path.join(root, s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DitherError(f"iverilog: {result.stderr.strip()}")
    return vvp


def run_record(vvp, folder, parameters, log):
    """[(amp, code, d8, residual uV)] of each exchange, in order."""
    command = ["vvp", "-n", vvp, f"+params={parameters}", f"+phases={PHASES}", f"+seed={SEED}", "+sampled"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise DitherError(f"the model stopped (see {folder}/{log})")
    record = []
    for line in result.stdout.splitlines():
        match = EXCHANGE.match(line.strip())
        if match:
            if int(match.group(1)) != len(record) + 1:
                raise DitherError(f"phase {match.group(1)} printed out of order in {log}")
            record.append((int(match.group(2)), int(match.group(3)), int(match.group(4)), float(match.group(5))))
    if len(record) != PHASES:
        raise DitherError(f"the model printed {len(record)} of {PHASES} phases")
    return record


def summary(record):
    """The record's 0.1 to 10 Hz content (uVrms) of the signal-role residual, and how often
    amp 2 kept another code than at its search before."""
    settled = record[SETTLED:]
    content = noise.band_rms([residual for _, _, _, residual in settled], PHASE, *BAND)
    # to 1 pV: a record whose codes never move leaves only rounding (about 1e-15 uV)
    content = round(content, 6)
    codes = [(code, d8) for amp, code, d8, _ in settled if amp == 2]
    moves = sum(1 for before, after in zip(codes, codes[1:]) if before != after)
    return content, moves, len(codes)
