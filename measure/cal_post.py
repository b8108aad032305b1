"""Post-processing of the cal bench: offsets and codes from the whole-circuit run.

Reads cal_waves.txt in $SIGNOFF_DIR and prints, as 'name = number':
  vos1_init_uv, vos2_init_uv   offsets at code 128, D8 = 0, at the end of reset (amp 1 at OUT
                               over the gain, amp 2 in its follower reset at SENSE)
  vos1_uv                      amp 1 over the last four clocks of phase 3 (code from phase 2)
  vos2_uv                      amp 2 over four clocks of phase 4 (code from phase 3), from 5 us
                               after the third exchange
  residual_offset_uv           the larger magnitude of the two
  code2_phase1, code1_phase2, code2_phase3 and their d8_*: the codes in the signal role
  dip_peak_mv, dip_area_mvus   V(OUT)'s excursion after the second and third exchanges (OUT at
                               VCM) against its value 5 us after the edge: the larger peak and
                               area of the two
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import offset, phases, waves  # noqa: E402

GAIN = 10.0
CLOCK = 5e-6
RESET_END = 10e-6  # the reset state holds to the first active edge at 12.5 us


def main(folder):
    names = ["v(out)", "v(vcm)", "v(x1.sense)", "v(sig1)"] + [f"v(c{k}_{i})" for k in (1, 2) for i in range(9)]
    w = waves.read(os.path.join(folder, "cal_waves.txt"), need=names)
    t = w["time"]
    vddd = float(os.environ["SIGNOFF_VDDD"])  # the corner's logic supply, set by signoff
    level = vddd / 2
    edges = phases.exchanges(t, w["v(sig1)"], level, 3, RESET_END)
    figures = {}
    figures["vos1_init_uv"] = offset.input_offset(t, w["v(out)"], w["v(vcm)"], RESET_END - 4e-6, RESET_END - 0.1e-6, GAIN) * 1e6
    figures["vos2_init_uv"] = offset.input_offset(t, w["v(x1.sense)"], w["v(vcm)"], RESET_END - 4e-6, RESET_END - 0.1e-6, 1.0) * 1e6
    # amp 1 carries the signal in phase 3 (ends at the third exchange), amp 2 in phase 4 (from it)
    windows = (("vos1_uv", edges[2] - 4 * CLOCK, edges[2] - 0.1e-6),
               ("vos2_uv", edges[2] + CLOCK, edges[2] + 5 * CLOCK))
    for name, start, end in windows:
        figures[name] = offset.input_offset(t, w["v(out)"], w["v(vcm)"], start, end, GAIN) * 1e6
    figures["residual_offset_uv"] = offset.worst_magnitude([figures["vos1_uv"], figures["vos2_uv"]])
    # each code while its amp carries the signal, with the read of its offset
    for name, amp, when in (("code2_phase1", 2, edges[1] - CLOCK), ("code1_phase2", 1, edges[2] - CLOCK),
                            ("code2_phase3", 2, edges[2] + 5 * CLOCK)):
        bits = [w[f"v(c{amp}_{i})"] for i in range(9)]
        code = phases.code_at(t, bits, when, level)
        figures[name] = code & 0xFF
        figures["d8_" + name] = code >> 8
    dips = [offset.dip(t, w["v(out)"], edge, 5e-6) for edge in edges[1:3]]
    figures["dip_peak_mv"] = offset.worst_magnitude([peak for peak, _ in dips]) * 1e3
    figures["dip_area_mvus"] = offset.worst_magnitude([area for _, area in dips]) * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(os.environ["SIGNOFF_DIR"])
