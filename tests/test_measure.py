"""Short tests of the measurement code: known answers, both signs, both orders, bad input."""
import math
import os

import numpy as np
import pytest

from measure import offset, thd, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


# --- offset -----------------------------------------------------------------------------------
def uneven_time(stop, count=400, seed=3):
    """A rising, unevenly spaced time axis from 0 to stop, like a transient's."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return list(np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop]))


@pytest.mark.parametrize("vos", [+137e-6, -137e-6, +2.5e-3, -2.5e-3])
def test_input_offset_known_both_signs(vos):
    time = uneven_time(100e-6)
    vcm = [1.65 + 1e-3 * math.sin(2e5 * t) for t in time]  # VCM wobbles; the difference counts
    out = [c + 10 * vos for c in vcm]
    got = offset.input_offset(time, out, vcm, 20e-6, 90e-6, gain=10)
    assert got == pytest.approx(vos, rel=1e-9, abs=1e-12)


def test_window_mean_weights_time_not_samples():
    # 0 V for the first half of the window with few samples, 1 V for the second with many:
    # the time average is 0.5, the sample average would be near 1.
    time = [0.0, 0.5] + list(np.linspace(0.5 + 1e-9, 1.0, 200))
    values = [0.0, 0.0] + [1.0] * 200
    assert offset.window_mean(time, values, 0.0, 1.0) == pytest.approx(0.5, abs=1e-6)


def test_window_mean_interpolates_the_edges():
    time, values = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    assert offset.window_mean(time, values, 0.5, 1.5) == pytest.approx(1.0)
    assert offset.value_at(time, values, 0.25) == pytest.approx(0.25)


@pytest.mark.parametrize("values, worst", [([120e-6, -250e-6], 250e-6), ([-250e-6, 120e-6], 250e-6),
                                           ([250e-6, -120e-6], 250e-6), ([-120e-6, 250e-6], 250e-6)])
def test_worst_magnitude_in_both_orders(values, worst):
    assert offset.worst_magnitude(values) == pytest.approx(worst)


def test_step_sign_and_size():
    time = uneven_time(20e-6)
    edge = 10e-6
    out = [1.0 if t < edge + 0.2e-6 else 1.004 for t in time]   # +4 mV step just after the edge
    assert offset.step(time, out, edge, 4e-6, 5e-6) == pytest.approx(4e-3, rel=1e-6)
    out = [1.0 if t < edge + 0.2e-6 else 0.997 for t in time]   # -3 mV step
    assert offset.step(time, out, edge, 4e-6, 5e-6) == pytest.approx(-3e-3, rel=1e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_dip_triangle_known_peak_and_area(sign):
    # a triangle 1 us wide and 100 mV deep at the edge, then the output settles 2 mV higher
    time = list(np.linspace(0, 20e-6, 20001))
    edge = 10e-6

    def out(t):
        if t < edge:
            return 1.0
        if t < edge + 1e-6:
            return 1.002 + sign * 0.1 * (1 - (t - edge) / 1e-6)
        return 1.002

    values = [out(t) for t in time]
    peak, area = offset.dip(time, values, edge, 5e-6)
    assert peak == pytest.approx(sign * 0.1, rel=1e-3)
    assert area == pytest.approx(sign * 0.05e-6, rel=1e-2)   # half of 100 mV x 1 us


def test_dip_peak_is_the_larger_excursion_in_both_orders():
    time = list(np.linspace(0, 20e-6, 20001))
    edge = 10e-6
    for first, second in ((-0.03, +0.05), (+0.05, -0.03)):
        values = [1.0 + (first if edge < t < edge + 1e-6 else second if edge + 2e-6 < t < edge + 3e-6 else 0.0)
                  for t in time]
        peak, _ = offset.dip(time, values, edge, 5e-6)
        assert peak == pytest.approx(+0.05)


@pytest.mark.parametrize("bad", [
    lambda: offset.dip([0, 1e-6], [0, 0], 0.5e-6, 5e-6),         # window past the record
    lambda: offset.window_mean([0, 1], [0, 1], 0.5, 0.5),       # empty window
    lambda: offset.window_mean([0, 1], [0, 1], -1, 0.5),        # outside the record
    lambda: offset.window_mean([0, 1], [0], 0, 1),              # lengths differ
    lambda: offset.worst_magnitude([]),                         # nothing to pick from
    lambda: offset.input_offset([0, 1], [0, 1], [0, 1], 0, 1, 0),  # gain 0
])
def test_offset_refuses_bad_input(bad):
    with pytest.raises(ValueError):
        bad()


# --- THD ----------------------------------------------------------------------------------------
def tone(time, f0, harmonics):
    """1 V at f0 plus harmonics {h: amplitude}, with unequal phases."""
    time = np.asarray(time)
    y = np.sin(2 * np.pi * f0 * time)
    for h, a in harmonics.items():
        y = y + a * np.sin(2 * np.pi * h * f0 * time + 0.7 * h)
    return y


def test_thd_known_tone():
    f0 = 10e3
    time = np.linspace(0, 600e-6, 60001)
    # H2 at -60 dBc and H3 at -66 dBc: THD = 10 log10(1e-6 + 2.51e-7) = -59.03 dBc
    y = 1.65 + tone(time, f0, {2: 1e-3, 3: 10 ** (-66 / 20)})
    expect = 10 * math.log10(1e-6 + 10 ** (-66 / 10))
    assert thd.thd_dbc(time, y, f0, 100e-6, 5) == pytest.approx(expect, abs=0.05)


def test_thd_catches_a_factor_of_two_in_amplitude():
    f0 = 10e3
    time = np.linspace(0, 600e-6, 60001)
    small = thd.thd_dbc(time, tone(time, f0, {3: 1e-3}), f0, 100e-6, 5)
    large = thd.thd_dbc(time, tone(time, f0, {3: 2e-3}), f0, 100e-6, 5)
    assert small == pytest.approx(-60.0, abs=0.05)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.05)


def test_thd_of_uneven_samples_and_floor():
    f0 = 10e3
    time = np.array(uneven_time(600e-6, count=30000))
    floor = thd.numerical_floor_dbc(time, f0, 100e-6, 5)
    assert floor < -100
    y = tone(time, f0, {2: 1e-4})                                  # -80 dBc
    assert thd.thd_dbc(time, y, f0, 100e-6, 5) == pytest.approx(-80.0, abs=0.2)


def test_thd_refuses_a_window_past_the_record():
    time = np.linspace(0, 300e-6, 3001)
    with pytest.raises(ValueError):
        thd.thd_dbc(time, np.sin(2 * np.pi * 1e4 * time), 10e3, 100e-6, 5)


def test_thd_refuses_no_fundamental():
    time = np.linspace(0, 600e-6, 6001)
    with pytest.raises(ValueError):
        thd.thd_dbc(time, np.zeros_like(time), 10e3, 100e-6, 5)


# --- waveform files -----------------------------------------------------------------------------
def test_read_a_good_record():
    columns = waves.read(os.path.join(CASES, "waves_good.txt"), need=["v(out)"])
    assert columns["time"] == [0.0, 1e-6, 2e-6]
    assert columns["v(out)"] == [1.65, 1.66, 1.67]


@pytest.mark.parametrize("name", ["waves_missing.txt", "waves_garbled.txt", "waves_short_row.txt",
                                  "waves_no_header.txt", "waves_time_falls.txt"])
def test_read_refuses_bad_records(name):
    with pytest.raises(waves.WaveError):
        waves.read(os.path.join(CASES, name), need=["v(out)"])


def test_read_refuses_a_missing_column():
    with pytest.raises(waves.WaveError):
        waves.read(os.path.join(CASES, "waves_good.txt"), need=["v(sense)"])


# --- trim table -------------------------------------------------------------------------------
from measure import trim  # noqa: E402


def write_table(path, vos, vc, d8_vos=None, d8_vc=None, drop=None, extra=""):
    """A trim table from lists of 256 values (D8 = 0); D8 = 1 adds half a step unless given."""
    lines = ["code,d8,vos_uv,vc_uv"]
    for d8 in (0, 1):
        for c in range(256):
            if drop == (c, d8):
                continue
            if d8 == 0:
                v, x = vos[c], vc[c]
            else:
                v = d8_vos[c] if d8_vos else vos[c] + 0.5 * (vos[min(c + 1, 255)] - vos[c] if c < 255 else vos[c] - vos[c - 1])
                x = d8_vc[c] if d8_vc else vc[c] + 0.5 * (vc[255] - vc[0]) / 255
            lines.append(f"{c},{d8},{v:.6f},{x:.6f}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def linear(start, step):
    return [start + step * c for c in range(256)]


def test_trim_linear_known_answer(tmp_path):
    vos = linear(-16000.0, 125.0)   # -16 mV .. +15.875 mV
    vc = linear(-100000.0, 781.25)
    f = trim.figures(trim.read(write_table(tmp_path / "t.csv", vos, vc)))
    assert f["range_low_mv"] == pytest.approx(-16.0)
    assert f["range_high_mv"] == pytest.approx(15.875 + 0.0625)  # code 255 with D8 = 1
    assert f["steepest_lsb_uv"] == pytest.approx(125.0)
    assert f["lsb_avg_uv"] == pytest.approx(125.0)
    assert f["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert f["half_lsb_ratio"] == pytest.approx(0.5)


def test_trim_falling_characteristic_keeps_signs(tmp_path):
    # offset falling with the code: the low end is at code 255, the average step is negative
    vos = linear(18000.0, -140.0)
    vc = linear(-100000.0, 781.25)
    f = trim.figures(trim.read(write_table(tmp_path / "t.csv", vos, vc)))
    assert f["range_high_mv"] == pytest.approx(18.0)
    assert f["range_low_mv"] == pytest.approx((18000.0 - 140.0 * 255 - 70.0) / 1e3)
    assert f["lsb_avg_uv"] == pytest.approx(-140.0)
    assert f["steepest_lsb_uv"] == pytest.approx(140.0)


@pytest.mark.parametrize("where", [3, 250])
def test_trim_steepest_and_dnl_found_at_either_end(tmp_path, where):
    vos = linear(-16000.0, 125.0)
    vc = linear(-100000.0, 781.25)
    for c in range(where + 1, 256):  # one offset step of 200 uV in place of 125 at `where`,
        vos[c] += 75.0               # and one VC step of 1.4 LSB
        vc[c] += 0.4 * 781.25
    f = trim.figures(trim.read(write_table(tmp_path / "t.csv", vos, vc)))
    vc_average = (vc[255] - vc[0]) / 255
    assert f["steepest_lsb_uv"] == pytest.approx(200.0)
    assert f["dnl_lsb"] == pytest.approx(1.4 * 781.25 / vc_average - 1)
    assert f["offset_monotonic"] == 1


def test_trim_smooth_bend_is_not_dnl(tmp_path):
    # the offset bends (steps from 160 down to 90 uV) while VC is a straight line: DNL 0
    vos = [-16000.0 + 160.0 * c - 70.0 / 255 / 2 * c * c for c in range(256)]
    f = trim.figures(trim.read(write_table(tmp_path / "t.csv", vos, linear(-100000.0, 781.25))))
    assert f["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert f["steepest_lsb_uv"] == pytest.approx(160.0 - 70.0 / 255 / 2, rel=1e-6)


def test_trim_non_monotonic_step_counts_above_one(tmp_path):
    vos = linear(-16000.0, 125.0)
    vc = linear(0.0, 781.25)
    for c in range(128, 256):  # the 127/128 step goes backwards
        vos[c] -= 185.0
        vc[c] -= 1200.0
    f = trim.figures(trim.read(write_table(tmp_path / "t.csv", vos, vc)))
    assert f["dnl_lsb"] > 1.0
    assert f["offset_monotonic"] == 0


def test_trim_half_lsb_ratio_catches_a_full_lsb(tmp_path):
    vc = linear(-100000.0, 781.25)
    f = trim.figures(trim.read(write_table(tmp_path / "t.csv", linear(0.0, 125.0), vc,
                                           d8_vc=[x + 781.25 for x in vc])))
    assert f["half_lsb_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("damage", ["missing_row", "garbled", "header", "no_file", "repeat"])
def test_trim_bad_table_fails(tmp_path, damage):
    vos, vc = linear(0.0, 125.0), linear(0.0, 781.25)
    path = tmp_path / "t.csv"
    if damage == "missing_row":
        write_table(path, vos, vc, drop=(77, 1))
    elif damage == "garbled":
        write_table(path, vos, vc)
        path.write_text(path.read_text().replace("\n5,0,", "\n5,0,x"))
    elif damage == "header":
        write_table(path, vos, vc)
        path.write_text(path.read_text().replace("vos_uv", "vos_mv"))
    elif damage == "repeat":
        write_table(path, vos, vc, extra="5,0,1.0,1.0\n")
    with pytest.raises(trim.TableError):
        trim.read(path)


# --- phase bookkeeping ------------------------------------------------------------------------
from measure import phases  # noqa: E402


def test_exchanges_skip_the_power_up_edge_and_keep_order():
    # SIG1 rises at power-up (2 ns), then toggles at 127.5, 247.5, 367.5 and 487.5 us
    time = [0.0, 1e-9, 3e-9] + [x * 1e-6 for x in (127.4, 127.6, 247.4, 247.6, 367.4, 367.6, 487.4, 487.6, 490.0)]
    sig1 = [0.0, 0.0, 1.2] + [1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2]
    edges = phases.exchanges(time, sig1, 0.6, 4, after=10e-6)
    assert [round(e * 1e6, 3) for e in edges] == [127.5, 247.5, 367.5, 487.5]


def test_exchanges_too_few_fail():
    time = [0.0, 1e-9, 3e-9, 127.4e-6, 127.6e-6, 130e-6]
    sig1 = [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]
    with pytest.raises(ValueError):
        phases.exchanges(time, sig1, 0.6, 4, after=10e-6)


def test_code_at_reads_lsb_first():
    time = [0.0, 1.0]
    bits = [[0.0, 1.2], [0.0, 0.0], [0.0, 1.2]] + [[0.0, 0.0]] * 5 + [[0.0, 1.2]]  # bits 0, 2, 8
    assert phases.code_at(time, bits, 1.0, 0.6) == 0b100000101
    assert phases.code_at(time, bits, 0.0, 0.6) == 0


@pytest.mark.parametrize("pairs", [[(-2110.6e-6, -2109.3e-6), (-7776.8e-6, -7772.0e-6)],
                                   [(-7776.8e-6, -7772.0e-6), (-2110.6e-6, -2109.3e-6)]])
def test_role_relation_known_line_both_orders(pairs):
    shift, slope = offset.role_relation(pairs)
    gain = (-7772.0e-6 + 2109.3e-6) / (-7776.8e-6 + 2110.6e-6)
    assert slope == pytest.approx(gain - 1, rel=1e-9)
    assert shift == pytest.approx(-2109.3e-6 - gain * -2110.6e-6, rel=1e-9)
    # a reading maps back onto its own null-role offset, and a positive one keeps its sign
    assert offset.null_from_signal(-7772.0e-6, shift, slope) == pytest.approx(-7776.8e-6, rel=1e-9)
    assert offset.null_from_signal(shift + (1 + slope) * 3e-3, shift, slope) == pytest.approx(3e-3, rel=1e-9)


def test_role_relation_bad_input_fails():
    with pytest.raises(ValueError):
        offset.role_relation([(1e-3, 1.001e-3)])
    with pytest.raises(ValueError):
        offset.role_relation([(1e-3, 1.001e-3), (1e-3, 1.002e-3)])
    with pytest.raises(ValueError):
        offset.null_from_signal(1e-3, 0.0, -1.0)


# --- decision noise ---------------------------------------------------------------------------
from measure import noise  # noqa: E402


@pytest.mark.parametrize("window", [7.5e-6, 1e-6])
def test_decision_noise_white_known_answer(window):
    # white noise averaged over T: e / sqrt(2 T); a factor of 2 in T or e would be far off
    frequency = np.geomspace(1, 1e9, 181)
    got = noise.decision_noise(frequency, np.full(181, 30e-9), window)
    assert got == pytest.approx(30e-9 / math.sqrt(2 * window), rel=1e-3)


def test_decision_noise_band_below_the_window_passes_whole():
    # 1 uV/sqrt(Hz) from 1 to 100 Hz, far below 1 / T: the whole band, e sqrt(99 Hz)
    assert noise.decision_noise([1, 100], [1e-6, 1e-6], 7.5e-6) == pytest.approx(1e-6 * math.sqrt(99), rel=1e-5)
    # the same band at 400 kHz, three nulls of the sinc up, is mostly rejected
    assert noise.decision_noise([4e5, 4.0001e5], [1e-6, 1e-6], 7.5e-6) < 1e-6 * math.sqrt(10) * 0.1


def test_decision_noise_flicker_grows_with_its_density():
    frequency = np.geomspace(1, 1e7, 141)
    flicker = 2.3e-6 * np.sqrt(10 / frequency) + 30e-9
    low = noise.decision_noise(frequency, flicker, 7.5e-6)
    assert noise.decision_noise(frequency, 2 * flicker, 7.5e-6) == pytest.approx(2 * low, rel=1e-9)
    assert low > noise.decision_noise(frequency, np.full(141, 30e-9), 7.5e-6)


@pytest.mark.parametrize("frequency, density, window", [
    ([1, 10], [1e-9], 7.5e-6),                  # lengths differ
    ([10, 1], [1e-9, 1e-9], 7.5e-6),            # falling frequency
    ([0, 10], [1e-9, 1e-9], 7.5e-6),            # zero frequency
    ([1, 10], [1e-9, -1e-9], 7.5e-6),           # negative density
    ([1, 10], [1e-9, float("nan")], 7.5e-6),    # not a number
    ([1, 10], [1e-9, 1e-9], 0.0),               # no window
])
def test_decision_noise_bad_input_fails(frequency, density, window):
    with pytest.raises(noise.NoiseError):
        noise.decision_noise(frequency, density, window)


def test_read_density_good_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency  en\n 1.0  8.5e+03\n 10.0  2.3e+03\n")
    assert noise.read_density(str(good)) == ([1.0, 10.0], [8.5e3, 2.3e3])
    for name, text in (("short.txt", " frequency en\n 1.0 8.5e+03\n 10.0\n"),
                       ("word.txt", " frequency en\n 1.0 8.5e+03\n 10.0 x\n"),
                       ("header.txt", " 1.0 8.5e+03\n 10.0 2.3e+03\n 100 1e3\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(noise.NoiseError):
            noise.read_density(str(path))
    with pytest.raises(noise.NoiseError):
        noise.read_density(str(tmp_path / "missing.txt"))


# --- rdac ladder units ------------------------------------------------------------------------
def schematic_rdac():
    from measure import rdac_dnl
    with open(os.path.join(os.path.dirname(__file__), "..", "ip", "rdac.spice")) as handle:
        lines = rdac_dnl.joined(handle.readlines())
    first, last = rdac_dnl.subcircuit(lines)
    return rdac_dnl, lines[first + 1:last]


def test_ladder_units_named_from_their_chains():
    rdac_dnl, body = schematic_rdac()
    named = rdac_dnl.ladder_units(body)
    assert len(named) == 35
    for name, index in named.items():
        assert body[index].split()[0] == name


def test_gradient_scales_length_by_position():
    rdac_dnl, body = schematic_rdac()
    named = rdac_dnl.ladder_units(body)
    positions = {name: float(k) for k, name in enumerate(sorted(named))}
    lines = rdac_dnl.with_gradient(body, named, positions)
    first = sorted(named)[0]
    assert lines[named[first]].endswith("l={3.840000e-04*(1+gradient*(-0.50000))}")


def test_ladder_with_a_unit_on_the_wrong_node_is_refused():
    rdac_dnl, body = schematic_rdac()
    broken = [line.replace("XUc  ua2 ua3", "XUc  ua2 ua1") for line in body]
    with pytest.raises(rdac_dnl.BenchError):
        rdac_dnl.ladder_units(broken)


# BAND RMS OF A RECORD
def test_band_rms_of_a_tone_in_band_is_its_rms():
    interval = 120e-6
    t = np.arange(100000) * interval
    tone = 3.0 * np.sin(2 * np.pi * 2.5 * t) + 0.7  # 2.5 Hz sits on a bin; the mean goes
    assert noise.band_rms(tone, interval, 0.1, 10) == pytest.approx(3.0 / math.sqrt(2), rel=1e-6)


def test_band_rms_leaves_out_a_tone_beyond_the_band():
    interval = 120e-6
    t = np.arange(100000) * interval
    inside = np.sin(2 * np.pi * 5.0 * t)
    outside = 10.0 * np.sin(2 * np.pi * 50.0 * t)
    assert noise.band_rms(inside + outside, interval, 0.1, 10) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert noise.band_rms(outside, interval, 0.1, 10) < 1e-9


def test_band_rms_of_white_noise_scales_with_the_band():
    interval = 1e-3
    generator = np.random.default_rng(1)
    record = generator.normal(0.0, 1.0, 400000)
    # white noise of unit variance spreads evenly to Nyquist (500 Hz): 100 of 500 Hz hold a fifth
    assert noise.band_rms(record, interval, 50, 150) == pytest.approx(math.sqrt(0.2), rel=0.03)


@pytest.mark.parametrize("values, interval, low, high", [
    ([], 1e-3, 0.1, 10),
    ([1.0, 2.0, float("nan"), 1.0, 2.0], 1.0, 0.1, 0.2),
    (np.zeros(1000), 120e-6, 0.1, 10),       # 0.12 s: its bins are 8.3 Hz apart
    (np.zeros(100000), 120e-6, 0.1, 5000),   # past Nyquist (4167 Hz)
    (np.zeros(100000), 120e-6, 10, 0.1),     # band upside down
    (np.zeros(100000), 0.0, 0.1, 10),
])
def test_band_rms_refuses_bad_input(values, interval, low, high):
    with pytest.raises(noise.NoiseError):
        noise.band_rms(values, interval, low, high)
