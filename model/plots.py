# This script generated doc/model_mc.png, doc/model_temperature.png and doc/model_linearity.png
# from the tables of make model-mc, model-temperature and model-linearity:
# python3 model/plots.py mc|temperature|linearity RECORD_FOLDER doc/NAME.png
import glob
import os
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import CORNERS, LIMIT_UV, STRETCH_UV, read_table  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 80


def limits(axis, vertical):
    line = axis.axvline if vertical else axis.axhline
    line(LIMIT_UV, color="red", linewidth=0.8, label=f"{LIMIT_UV:.0f} uV")
    line(STRETCH_UV, color="orange", linewidth=0.8, linestyle="--", label=f"{STRETCH_UV:.0f} uV")


def plot_mc(folder, axes):
    axis = axes[0]
    for corner in CORNERS:
        residual = numpy.array(read_table(os.path.join(folder, corner, "draws.csv"))["residual_uv"], dtype=float)
        quiet = numpy.array(read_table(os.path.join(folder, corner, "draws.csv"))["quiet_residual_uv"], dtype=float)
        line = axis.hist(residual, bins=numpy.arange(0, 160, 4), histtype="step", label=corner)[2][0]
        axis.hist(quiet, bins=numpy.arange(0, 160, 4), histtype="step", linestyle=":", color=line.get_edgecolor(),
                  label=f"{corner}, no noise")
    limits(axis, vertical=True)
    axis.set_xlim(0, 320)
    axis.set_xlabel("residual offset, larger of the two amps (uV)")
    axis.set_ylabel("draws")
    axis.set_title("Residual after the third null phase, 1000 draws, with and without decision noise (model)", fontsize=8)
    axis.legend(fontsize=7)


def plot_temperature(folder, axes):
    for path in sorted(glob.glob(os.path.join(folder, "sample_*", "exchanges.csv"))):
        table = read_table(path)
        sample = os.path.basename(os.path.dirname(path)).split("_")[1]
        temperature = numpy.array(table["temperature_c"], dtype=float)
        residual = numpy.array(table["residual_uv"], dtype=float)
        code = numpy.array(table["code"], dtype=int)
        amp = numpy.array(table["amp"], dtype=int)
        for k, marker in ((1, "o"), (2, "s")):
            line, = axes[0].plot(temperature[amp == k], residual[amp == k], marker, markersize=2.5,
                                 label=f"draw {sample}, amp {k}")
            axes[1].step(temperature[amp == k], code[amp == k], where="mid", linewidth=0.8, color=line.get_color())
    axes[0].axhline(LIMIT_UV, color="red", linewidth=0.8, label=f"+/-{LIMIT_UV:.0f} uV")
    axes[0].axhline(-LIMIT_UV, color="red", linewidth=0.8)
    axes[0].set_ylim(-330, 330)
    axes[0].set_ylabel("residual entering the signal role (uV)")
    axes[0].set_title("Residual over a -40 to 125 C ramp with decision noise, typical (model)", fontsize=9)
    axes[0].legend(fontsize=6, ncol=4, loc="upper center")
    axes[1].set_ylabel("final code")
    axes[1].yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes[1].set_xlabel("temperature (C)")


def plot_linearity(folder, axes):
    for corner in CORNERS:
        table = read_table(os.path.join(folder, corner, "sweep.csv"))
        offset = numpy.array(table["vos2_uv"], dtype=float) * 1e-3
        residual = numpy.array(table["residual_uv"], dtype=float)
        bound = numpy.array(table["bound_uv"], dtype=float)
        over = numpy.array(table["over_bound"], dtype=int) == 1
        axes[0].plot(offset, numpy.array(table["code"], dtype=int), linewidth=0.8, label=corner)
        line, = axes[1].plot(offset, bound, linewidth=0.6, label=f"{corner}, bound")
        axes[1].plot(offset, -bound, linewidth=0.6, color=line.get_color())
        axes[1].plot(offset, residual, ".", markersize=0.8, color=line.get_color())
        axes[1].plot(offset[over], residual[over], "x", color="red", markersize=5)
    axes[0].set_ylabel("final code")
    axes[0].legend(fontsize=7)
    axes[0].set_title("Amp 2 after one null phase against its offset (model)", fontsize=9)
    axes[1].set_ylim(-250, 250)
    axes[1].set_ylabel("residual (uV)")
    axes[1].set_xlabel("mid-code offset (mV); x: over half the local LSB plus the comparator term")
    axes[1].legend(fontsize=6, loc="lower center", ncol=3)


def main(kind, folder, out):
    rows = 1 if kind == "mc" else 2
    figure, axes = plt.subplots(rows, 1, figsize=(SIZE[0], SIZE[1] * (1.4 if rows == 2 else 1)), sharex=True, squeeze=False)
    {"mc": plot_mc, "temperature": plot_temperature, "linearity": plot_linearity}[kind](folder, axes[:, 0])
    for axis in axes[:, 0]:
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("mc", "temperature", "linearity"):
        print("usage: plots.py mc|temperature|linearity RECORD_FOLDER OUT.png", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
