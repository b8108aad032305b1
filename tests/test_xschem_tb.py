"""Short tests of the xschem testbench's check: known answers, both signs, bad input."""
import os

import numpy as np
import pytest

from measure import waves, xschem_tb

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDDD = 1.2
VCM = 1.65
EXCHANGES = (127.5e-6, 247.5e-6)


def record(vin=10e-3, gain=10.0, vos=(40e-6, -60e-6), codes=(0x17A, 0x185), stop=270e-6,
           exchanges=EXCHANGES, moving=None, seed=5):
    """A synthetic record of the testbench: SIG1 high to the first exchange, low to the second,
    high again; amp 2 carries OUT between the exchanges with offset vos[0] and code codes[0],
    amp 1 after the second with vos[1] and codes[1]. `moving` = (amp, time) flips that amp's
    bit 0 at that time."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, 4000)
    time = list(np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop]))
    w = {"time": time, "v(vddd)": [VDDD] * len(time), "v(vcm)": [VCM] * len(time),
         "v(inp)": [VCM + vin] * len(time)}
    w["v(sig1)"] = [VDDD if t < exchanges[0] or t >= exchanges[1] else 0.0 for t in time]
    w["v(out)"] = [VCM + gain * (vin + (vos[0] if exchanges[0] <= t < exchanges[1] else vos[1]))
                   for t in time]
    for amp, code in ((2, codes[0]), (1, codes[1])):
        for i in range(9):
            level = []
            for t in time:
                value = 0x080 if t < exchanges[amp % 2] else code   # reset value until its search ends
                if moving and moving[0] == amp and t >= moving[1]:
                    value ^= 1
                level.append(VDDD if value >> i & 1 else 0.0)
            w[f"v(c{amp}_{i})"] = level
    return w


def test_known_answer():
    figures, failures = xschem_tb.check(record())
    assert failures == []
    assert figures["exchange1_us"] == pytest.approx(127.5, abs=0.05)
    assert figures["exchange2_us"] == pytest.approx(247.5, abs=0.05)
    assert figures["code2"] == 0x17A and figures["code1"] == 0x185
    assert figures["input_mv"] == pytest.approx(10.0, rel=1e-9)
    assert figures["gain2"] == pytest.approx(10 * (10e-3 + 40e-6) / 10e-3, rel=1e-9)
    assert figures["gain1"] == pytest.approx(10 * (10e-3 - 60e-6) / 10e-3, rel=1e-9)
    assert figures["error2_uv"] == pytest.approx(40.0, rel=1e-6)
    assert figures["error1_uv"] == pytest.approx(-60.0, rel=1e-6)


@pytest.mark.parametrize("vin", [+10e-3, -10e-3])
def test_negative_input_passes(vin):
    figures, failures = xschem_tb.check(record(vin=vin))
    assert failures == []
    assert figures["gain1"] == pytest.approx(10 - 6e-2 * np.sign(vin), rel=1e-9)


@pytest.mark.parametrize("gain", [5.0, 20.0, -10.0])
def test_wrong_gain_or_sign_fails(gain):
    figures, failures = xschem_tb.check(record(gain=gain))
    assert len([f for f in failures if "ten times" in f]) == 2
    assert figures["gain1"] == pytest.approx(gain * (1 - 6e-3), rel=1e-9)


@pytest.mark.parametrize("vos", [(350e-6, 0.0), (0.0, -350e-6)])
def test_residual_over_the_limit_fails_for_either_amp(vos):
    _, failures = xschem_tb.check(record(vos=vos))
    assert len(failures) == 1 and "ten times" in failures[0]
    assert failures[0].startswith("amp 2" if vos[0] else "amp 1")


@pytest.mark.parametrize("codes, amp", [((0x07A, 0x185), 2), ((0x17A, 0x085), 1)])
def test_reset_code_fails(codes, amp):
    _, failures = xschem_tb.check(record(codes=codes))
    assert failures == [f"amp {amp}: D8 clear, the code is still the reset value"]


@pytest.mark.parametrize("amp, when", [(2, 240e-6), (1, 260e-6)])
def test_code_moving_in_its_window_fails(amp, when):
    _, failures = xschem_tb.check(record(moving=(amp, when)))
    assert len(failures) == 1 and failures[0].startswith(f"amp {amp}: code moves")


def test_input_at_vcm_fails():
    _, failures = xschem_tb.check(record(vin=0.0))
    assert len(failures) == 2 and all("input 0 mV" in f for f in failures)


def test_exchanges_a_phase_apart():
    _, failures = xschem_tb.check(record(exchanges=(127.5e-6, 237.5e-6)))
    assert failures[0].startswith("exchanges 110 us apart")


def test_one_exchange_can_not_run():
    with pytest.raises(ValueError, match="1 exchanges"):
        xschem_tb.check(record(exchanges=(127.5e-6, 300e-6)))


def test_record_ending_before_amp_1_window_can_not_run():
    with pytest.raises(ValueError, match="outside the record"):
        xschem_tb.check(record(stop=262e-6))


def write(path, w):
    names = list(w)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(w[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_main_passes_a_good_file(tmp_path, capsys):
    path = tmp_path / "alacrity_tb_waves.txt"
    write(path, record())
    assert xschem_tb.main(["xschem_tb.py", str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "xschem check: PASS"


def test_main_fails_a_wrong_gain(tmp_path, capsys):
    path = tmp_path / "alacrity_tb_waves.txt"
    write(path, record(gain=5.0))
    assert xschem_tb.main(["xschem_tb.py", str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "xschem check: FAIL"


def test_main_missing_column(tmp_path):
    w = record()
    del w["v(c1_8)"]
    path = tmp_path / "alacrity_tb_waves.txt"
    write(path, w)
    assert xschem_tb.main(["xschem_tb.py", str(path)]) == 2


@pytest.mark.parametrize("name", ["waves_missing.txt", "waves_garbled.txt", "waves_short_row.txt",
                                  "waves_no_header.txt", "waves_time_falls.txt"])
def test_main_bad_files(name, capsys):
    assert xschem_tb.main(["xschem_tb.py", os.path.join(CASES, name)]) == 2
    assert "can't run" in capsys.readouterr().err


def test_main_garbled_value(tmp_path):
    path = tmp_path / "alacrity_tb_waves.txt"
    write(path, record())
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError):
        waves.read(str(path))
    assert xschem_tb.main(["xschem_tb.py", str(path)]) == 2


def test_main_without_argument():
    assert xschem_tb.main(["xschem_tb.py"]) == 2
