"""Check of the xschem testbench's run (xschem/alacrity_tb.sch, `make xschem`).

The testbench holds the macro at gain 10 with a small DC input and its controller, from
power-up to just after the second role exchange, so each amp has had its first null phase.
Reads the record that the testbench writes (wrdata with wr_vecnames and wr_singlescale) and
prints, as 'name = number':
  exchange1_us, exchange2_us   the first two role exchanges (SIG1 edges after reset)
  code2, code1                 amp 2's code over its window before the second exchange, and
                               amp 1's over its window after it; bit 8 is D8, set by every
                               search and clear only in the reset value
  input_mv                     V(INP) - V(VCM) over amp 1's window
  gain2, gain1                 (V(OUT) - V(VCM)) / (V(INP) - V(VCM)) over each window
  error2_uv, error1_uv         (V(OUT) - V(VCM)) / 10 - (V(INP) - V(VCM)), input-referred
then each check that failed and a last line 'xschem check: PASS' or 'xschem check: FAIL'.
Exit 0 on PASS, 1 on FAIL, 2 when the record can't be read or lacks what the checks need.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import offset, phases, waves  # noqa: E402

GAIN = 10.0
CLOCK = 5e-6
RESET_END = 10e-6      # the reset state holds to the first active edge at 12.5 us
PHASE = 24 * CLOCK     # one null phase, exchange to exchange
ERROR_LIMIT = 300e-6   # input-referred, the residual offset allowed after calibration
INPUT_LEAST = 1e-3     # a smaller input leaves the gain reading to the offset

BITS = [f"v(c{amp}_{i})" for amp in (1, 2) for i in range(9)]
NEED = ["v(out)", "v(vcm)", "v(inp)", "v(sig1)", "v(vddd)"] + BITS


def codes_over(time, bits, start, stop, level):
    """Every code (LSB first bits) that the record shows in [start, stop]."""
    inside = [i for i, t in enumerate(time) if start <= t <= stop]
    if not inside:
        raise ValueError(f"no sample in [{start:g}, {stop:g}] s")
    return sorted({sum(1 << k for k, bit in enumerate(bits) if bit[i] > level) for i in inside})


def check(w):
    """(figures, failures) of one record, `w` as waves.read returns it."""
    t = w["time"]
    level = w["v(vddd)"][-1] / 2
    edges = phases.exchanges(t, w["v(sig1)"], level, 2, RESET_END)
    windows = {2: (edges[1] - 4 * CLOCK, edges[1] - 0.1e-6),   # amp 2 carries the signal
               1: (edges[1] + CLOCK, edges[1] + 4 * CLOCK)}    # amp 1 carries the signal
    figures = {"exchange1_us": edges[0] * 1e6, "exchange2_us": edges[1] * 1e6}
    failures = []

    if abs(edges[1] - edges[0] - PHASE) > CLOCK / 2:
        failures.append(f"exchanges {(edges[1] - edges[0]) * 1e6:.4g} us apart, {PHASE * 1e6:.4g} expected")

    for amp in (2, 1):
        start, stop = windows[amp]
        bits = [w[f"v(c{amp}_{i})"] for i in range(9)]
        codes = codes_over(t, bits, start, stop, level)
        figures[f"code{amp}"] = codes[0]
        if len(codes) > 1:
            failures.append(f"amp {amp}: code moves in its signal window ({codes})")
        if not codes[0] >> 8:
            failures.append(f"amp {amp}: D8 clear, the code is still the reset value")

        vin = offset.window_mean(t, [p - c for p, c in zip(w["v(inp)"], w["v(vcm)"])], start, stop)
        vout = offset.window_mean(t, [o - c for o, c in zip(w["v(out)"], w["v(vcm)"])], start, stop)
        if abs(vin) < INPUT_LEAST:
            failures.append(f"amp {amp}: input {vin * 1e3:.4g} mV, at least {INPUT_LEAST * 1e3:g} mV needed")
            continue
        figures["input_mv"] = vin * 1e3
        figures[f"gain{amp}"] = vout / vin
        error = vout / GAIN - vin
        figures[f"error{amp}_uv"] = error * 1e6
        if abs(error) > ERROR_LIMIT:
            failures.append(f"amp {amp}: OUT off ten times the input by {error * 1e6:.4g} uV at the input, "
                            f"at most {ERROR_LIMIT * 1e6:g}")
    return figures, failures


def main(argv):
    if len(argv) != 2:
        print("usage: xschem_tb.py WAVES", file=sys.stderr)
        return 2
    try:
        figures, failures = check(waves.read(argv[1], need=NEED))
    except ValueError as error:   # waves.WaveError is one
        print(f"xschem check: can't run: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"failed: {failure}")
    print("xschem check: " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
