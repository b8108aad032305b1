"""The model's parameters at one corner: trimfast, openloop, comparator and noise runs, no draw."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import agreement  # noqa: E402
from agreement import BenchError, printed, run_deck  # noqa: E402
from measure import noise, trim  # noqa: E402

CLOCK = 5e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # BLOCK RUNS
    run_deck("trimfast", os.path.join(folder, "trim"))
    table = trim.read(os.path.join(folder, "trim", "trim_table.csv"))
    openloop = printed(run_deck("openloop", os.path.join(folder, "openloop")), ["gain_db", "ugb_mhz"], "openloop")
    comparator = printed(run_deck("comparator", os.path.join(folder, "comparator")), ["offset_mv", "delay_ns"], "comparator")
    run_deck("noise", os.path.join(folder, "noise"))
    frequency, density = noise.read_density(os.path.join(folder, "noise", "noise_density.txt"))

    # DECISION NOISE
    # The comparator reads the integration 1.5 clocks after the reset opens, less its own delay:
    # the input averaged over that window, from the amp's .noise density (written in nV/sqrt(Hz)).
    window = 1.5 * CLOCK - comparator["delay_ns"] * 1e-9
    decision_noise = noise.decision_noise(frequency, [e * 1e-9 for e in density], window)

    # PARAMETER FILE
    # Mid-code offsets are left at zero: each record sets its own, from draws or from calseek.
    parameters = os.path.join(folder, "model_parameters.txt")
    header = f"written by model/blocks.py: corner {os.environ['SIGNOFF_CORNER']}, {os.environ['SIGNOFF_TEMP']} C, {vdd} V"
    agreement.write_parameters(parameters, header, table, openloop, comparator, vdd, decision_noise=decision_noise)

    middle = table[(128, 0)][0]
    figures = {
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "gain_db": openloop["gain_db"],
        "ugb_mhz": openloop["ugb_mhz"],
        "cmp_offset_mv": comparator["offset_mv"],
        "cmp_delay_ns": comparator["delay_ns"],
        "decision_noise_uv": decision_noise * 1e6,
        "trim_low_mv": (table[(0, 0)][0] - middle) * 1e-3,
        "trim_high_mv": (table[(255, 1)][0] - middle) * 1e-3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, noise.NoiseError, ValueError, OSError, KeyError) as error:
        print(f"model blocks: {error}", file=sys.stderr)
        sys.exit(1)
