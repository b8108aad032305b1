"""The dither bench: amp 2 held on the boundary between codes 128 and 129 of this corner's trim
table, amp 1 inside code 128, and the comparator's decision noise from the amp's .noise
density; the signal-role residual over 10^5 phases of the model, with the controller's rule for
the last bit and with every search kept (AGREE = 1), which shows that the boundary is held.
Its block runs (trimfast, openloop, comparator, noise) are those of the model bench."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import noise, trim  # noqa: E402
from model import dither  # noqa: E402
from model.agreement import (CLOCK, RUN_TIMES, BenchError, printed, run_deck,  # noqa: E402
                             write_parameters)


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

    # THE RECORDS
    window = 1.5 * CLOCK - comparator["delay_ns"] * 1e-9  # from the reset's opening to the sample
    decision_noise = noise.decision_noise(frequency, [e * 1e-9 for e in density], window)
    gain = 10 ** (openloop["gain_db"] / 20)
    boundary = dither.boundary_offsets(table, gain, openloop["ugb_mhz"] * 1e6, comparator["offset_mv"] * 1e-3,
                                       comparator["delay_ns"] * 1e-9)
    parameters = os.path.join(folder, "dither_parameters.txt")
    write_parameters(parameters, "written by model/dither_bench.py: amp 2 on a code boundary", table,
                     openloop, comparator, vdd, vos_mid=boundary, decision_noise=decision_noise)
    held = dither.run_record(dither.compile_model(folder), folder, parameters, "dither.log")
    kept = dither.run_record(dither.compile_model(folder, agree=1), folder, parameters, "dither_agree1.log")

    figures = {"decision_noise_uv": decision_noise * 1e6}
    figures["dither_lf_uvrms"], figures["dither_moves"], searches = dither.summary(held)
    figures["dither_lf_unheld_uvrms"], figures["dither_unheld_moves"], _ = dither.summary(kept)
    figures["dither_searches"] = searches
    for bench, seconds in RUN_TIMES.items():
        figures[f"cpu_{bench}_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dither.DitherError, ValueError, OSError, KeyError) as error:
        print(f"dither bench: {error}", file=sys.stderr)
        sys.exit(1)
