"""Post-processing of the thd bench: THD by FFT of V(OUT) - V(VCM).

Reads thd_waves.txt in $SIGNOFF_DIR and prints, as 'name = number':
  thd_dbc    harmonics 2 to 9 over the fundamental, three whole periods of 10 kHz from 100 us
             (from --start SECONDS where the bench gives one)
  floor_dbc  the same path applied to a pure sine at the simulator's own time points
  vout_pp    the output's peak-to-peak swing over the window; outside 1.8 to 2.2 V the post fails
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import thd, waves  # noqa: E402

F0 = 10e3
START = 100e-6
PERIODS = 3


def main(folder, start):
    w = waves.read(os.path.join(folder, "thd_waves.txt"), need=["v(out)", "v(vcm)"])
    t = w["time"]
    signal = [o - c for o, c in zip(w["v(out)"], w["v(vcm)"])]
    samples = thd.coherent(t, signal, F0, start, PERIODS)
    swing = max(samples) - min(samples)
    if not 1.8 <= swing <= 2.2:
        raise SystemExit(f"the output swings {swing:.4g} V peak to peak, not the 2 V that the row is stated at")
    print(f"thd_dbc = {thd.thd_dbc(t, signal, F0, start, PERIODS):.6g}")
    print(f"floor_dbc = {thd.numerical_floor_dbc(t, F0, start, PERIODS):.6g}")
    print(f"vout_pp = {swing:.6g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, default=START, help="window start (s)")
    main(os.environ["SIGNOFF_DIR"], parser.parse_args().start)
