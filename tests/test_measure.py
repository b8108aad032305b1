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


@pytest.mark.parametrize("bad", [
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
