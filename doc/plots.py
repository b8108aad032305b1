"""Generates the datasheet's PNG plots in doc/ from the benches' own outputs.

Usage: python3 doc/plots.py RUN [NOISE]
  RUN    a sign-off or `signoff sim` output folder holding spec/BENCH/RUN/ for trim, cal,
         exchange, thd, thdrun and loop (build/signoff/alacrity after `signoff run`)
  NOISE  the output folder of `signoff sim ... noise` (default: RUN)
Every plot names the bench and run it was drawn from.
"""
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import offset, phases, thd, trim, waves  # noqa: E402

DOC = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["typical", "slow_cold", "fast_hot"]
CLOCK = 5e-6
VDDD = {"typical": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}


def run_folder(root, bench, corner):
    """The first run of a bench at a corner: spec/BENCH/CORNER or spec/BENCH/CORNER_sample_N."""
    found = sorted(glob.glob(os.path.join(root, "spec", bench, corner))
                   + glob.glob(os.path.join(root, "spec", bench, corner + "_sample_*")))
    if not found:
        raise FileNotFoundError(f"no {bench} run at {corner} under {root}")
    return found[0]


def label(folder):
    return "/".join(folder.split(os.sep)[-2:])


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, name), dpi=90)
    plt.close(figure)


def plot_trim(root):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = run_folder(root, "trim", corner)
        table = trim.read(os.path.join(folder, "trim_table.csv"))
        codes = list(range(256))
        axis.plot(codes, [table[(c, 0)][0] / 1e3 for c in codes], label=corner)
    axis.set_xlabel("code (D8 = 0)")
    axis.set_ylabel("input offset (mV)")
    axis.set_title("Trim characteristic, trim bench (extracted rdac and core)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "trim.png")


def code_trace(w, amp, level):
    bits = [w[f"v(c{amp}_{i})"] for i in range(8)]
    return [sum(1 << k for k, bit in enumerate(bits) if bit[i] > level) for i in range(len(w["time"]))]


def plot_calibration(root):
    folder = run_folder(root, "cal", "typical")
    names = ["v(out)", "v(vcm)", "v(x1.sense)", "v(cmp)", "v(sig1)"] + [f"v(c2_{i})" for i in range(9)]
    w = waves.read(os.path.join(folder, "cal_waves.txt"), need=names)
    t = np.array(w["time"])
    level = VDDD["typical"] / 2
    edges = phases.exchanges(w["time"], w["v(sig1)"], level, 1, 10e-6)
    span = (t > 10e-6) & (t < edges[0] + 2e-6)
    figure, axes = plt.subplots(3, 1, figsize=(6.5, 5.2), sharex=True)
    axes[0].step(t[span] * 1e6, np.array(code_trace(w, 2, level))[span], where="post")
    axes[0].set_ylabel("amp 2 code")
    sense = np.array(w["v(x1.sense)"]) - np.array(w["v(vcm)"])
    axes[1].plot(t[span] * 1e6, sense[span])
    axes[1].set_ylabel("SENSE - VCM (V)")
    axes[2].plot(t[span] * 1e6, np.array(w["v(cmp)"])[span])
    axes[2].set_ylabel("CMP (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"First null phase (amp 2), cal bench {label(folder)}", fontsize=9)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    save(figure, "calibration.png")


def plot_exchange(root):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=False)
    # the second exchange sees OUT at VCM + 0.9 V, the third at VCM - 0.9 V (benches/exchange.sp)
    cases = ((1, "OUT at VCM + 0.9 V, 10 kOhm"), (2, "OUT at VCM - 0.9 V, 10 kOhm"))
    folder = run_folder(root, "exchange", "typical")
    w = waves.read(os.path.join(folder, "exchange_waves.txt"), need=["v(out)", "v(sig1)"])
    t = w["time"]
    tt = np.array(t)
    edges = phases.exchanges(t, w["v(sig1)"], VDDD["typical"] / 2, 3, 10e-6)
    for axis, (index, title) in zip(axes, cases):
        edge = edges[index]
        peak, area = offset.dip(t, w["v(out)"], edge, 5e-6)
        final = offset.value_at(t, w["v(out)"], edge + 5e-6)
        span = (tt > edge - 3e-6) & (tt < edge + 5e-6)
        axis.plot((tt[span] - edge) * 1e6, (np.array(w["v(out)"])[span] - final) * 1e3)
        axis.set_title(f"{title}\npeak {peak * 1e3:.1f} mV, area {area * 1e9:.2f} mV us", fontsize=8)
        axis.set_xlabel(f"time after exchange (us), {label(folder)}", fontsize=8)
        axis.set_ylabel("V(OUT) less its 5 us value (mV)")
        axis.grid(True, alpha=0.3)
    save(figure, "exchange.png")


def plot_thd(root):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    cases = (("thd", 20e-6, "roles frozen"), ("thdrun", 130e-6, "roles running"))  # the benches' windows
    for axis, (bench, start, title) in zip(axes, cases):
        folder = run_folder(root, bench, "typical")
        w = waves.read(os.path.join(folder, "thd_waves.txt"), need=["v(out)", "v(vcm)"])
        signal = [o - c for o, c in zip(w["v(out)"], w["v(vcm)"])]
        samples = thd.coherent(w["time"], signal, 10e3, start, 3)
        magnitude = thd.spectrum(samples)
        fundamental = magnitude[3]
        frequency = np.arange(len(magnitude)) * 10e3 / 3
        dbc = 20 * np.log10(np.maximum(magnitude, 1e-20) / fundamental)
        shown = np.arange(1, 31)  # every bin to 100 kHz, the harmonics among them
        axis.plot(frequency[shown] / 1e3, dbc[shown], ".", color="0.6", label="other bins")
        bins = np.arange(3, 31, 3)  # the fundamental and harmonics 2 to 10
        axis.stem(frequency[bins] / 1e3, dbc[bins], bottom=-160, label="harmonics")
        value = thd.thd_dbc(w["time"], signal, 10e3, start, 3)
        axis.set_title(f"{title}, THD {value:.1f} dBc\n{bench} bench {label(folder)}", fontsize=8)
        axis.set_xlabel("frequency (kHz)")
        axis.set_ylim(-160, 5)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("dBc, 2 Vpp 10 kHz, gain 10, 10 kOhm")
    axes[1].legend(fontsize=7)
    save(figure, "thd.png")


def plot_bode(root):
    folder = run_folder(root, "loop", "typical")
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for amp in (1, 2):
        data = np.loadtxt(os.path.join(folder, f"loop_amp{amp}.txt"))
        frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]
        axes[0].semilogx(frequency, gain, label=f"amp {amp}")
        axes[1].semilogx(frequency, phase, label=f"amp {amp}")
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title(f"Loop gain in the signal role, unity feedback, 5 pF, loop bench {label(folder)}", fontsize=8)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, "bode.png")


def plot_noise(root):
    folder = run_folder(root, "noise", "typical")
    data = np.loadtxt(os.path.join(folder, "noise_density.txt"), skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2:
        raise ValueError(f"{folder}/noise_density.txt is not two columns of frequency and density")
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.loglog(data[:, 0], data[:, 1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/sqrt(Hz)")
    axis.set_title(f"Input voltage noise density, an estimate from .noise, noise bench {label(folder)}", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, "noise.png")


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    root = sys.argv[1]
    noise_root = sys.argv[2] if len(sys.argv) == 3 else root
    plot_trim(root)
    plot_calibration(root)
    plot_exchange(root)
    plot_thd(root)
    plot_bode(root)
    plot_noise(noise_root)


if __name__ == "__main__":
    main()
