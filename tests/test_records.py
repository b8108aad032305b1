"""Short tests of the model records' reading of the bench and their worst-of picking."""
import os

import pytest

from model import records
from model.records import RecordError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# --- the bench's output -----------------------------------------------------------------------
def test_four_pairs_known_answer():
    draws = records.parse_output(case("model_pairs4.txt"), 12, 4)
    assert sorted(draws) == [1, 2]
    assert draws[2]["mid"][3] == (9000.0, 250.0)
    assert draws[1]["mid"][4] == (4000.0, 1000.0)
    assert draws[2]["phases"][7] == {"pair": 3, "amp": 1, "code": 200, "d8": 1, "residual": -250.5}
    assert draws[2]["phases"][12] == {"pair": 4, "amp": 2, "code": 171, "d8": 0, "residual": 99.0}
    assert [entry["amp"] for entry in records.own_exchanges(draws[1], 2)] == [2, 1, 2]
    assert [entry["code"] for entry in records.own_exchanges(draws[1], 2)] == [110, 116, 111]


def test_settled_takes_the_second_and_third_own_phases():
    draws = records.parse_output(case("model_pairs4.txt"), 12, 4)
    # amp 1 the larger, then amp 2 the larger
    amp1, amp2, residual = records.settled(draws[1], 1)
    assert (amp1["code"], amp2["code"], residual) == (121, 140, 80.25)
    amp1, amp2, residual = records.settled(draws[1], 2)
    assert (amp1["code"], amp2["code"], residual) == (116, 111, 95.0)
    # pair 2's first phase (300 uV, before its search settled) is not counted
    assert records.settled(draws[2], 2)[2] == 70.0
    assert records.settled(draws[2], 3)[2] == 250.5


def test_settled_needs_three_own_phases():
    draws = records.parse_output(case("model_pairs4.txt"), 12, 4)
    del draws[1]["phases"][9]
    with pytest.raises(RecordError):
        records.settled(draws[1], 1)


def test_four_pairs_worst_of_each_and_of_all():
    draws = records.parse_output(case("model_pairs4.txt"), 12, 4)
    residuals = {pair: [(records.settled(draws[k], pair)[2], k) for k in sorted(draws)] for pair in range(1, 5)}
    each, worst = records.worst_of(residuals)
    assert each == [(1, 80.25, 1), (2, 95.0, 1), (3, 250.5, 2), (4, 99.0, 2)]
    assert worst == (3, 250.5, 2)


def test_single_pair_lines_name_no_pair():
    text = ("draw 1 vos_mid amp 1 10.000 uV amp 2 -20.000 uV\n"
            "draw 1 phase 1 amp 2 code 129 d8 1 residual -61.250 uV\n"
            "draw 1 phase 2 amp 1 code 128 d8 1 residual 7.500 uV\n")
    draws = records.parse_output(text, 2)
    assert draws[1]["mid"] == {1: (10.0, -20.0)}
    assert draws[1]["phases"][1] == {"pair": 1, "amp": 2, "code": 129, "d8": 1, "residual": -61.25}
    with pytest.raises(RecordError):
        records.parse_output(text, 2, 2)


def test_pair_lines_read_as_one_pair_fail():
    with pytest.raises(RecordError):
        records.parse_output(case("model_pairs4.txt"), 12, 1)


def test_a_pair_too_many_or_too_few_fails():
    with pytest.raises(RecordError):
        records.parse_output(case("model_pairs4.txt"), 12, 2)
    with pytest.raises(RecordError):
        records.parse_output(case("model_pairs4.txt"), 15, 5)


@pytest.mark.parametrize("name", ["model_pairs4_no_pair3.txt", "model_pairs4_garbled.txt",
                                  "model_pairs4_out_of_turn.txt", "model_pairs4_short.txt"])
def test_broken_output_fails(name):
    with pytest.raises(RecordError):
        records.parse_output(case(name), 12, 4)


def test_a_phase_twice_fails():
    text = case("model_pairs4.txt")
    line = "draw 1 phase 3 pair 3 amp 2 code 128 d8 1 residual 81.000 uV\n"
    with pytest.raises(RecordError):
        records.parse_output(text.replace(line, line + line), 12, 4)


def test_no_output_fails():
    with pytest.raises(RecordError):
        records.parse_output("", 12, 4)
    with pytest.raises(RecordError):
        records.parse_output("model/alacrity_model_tb.sv:270: $finish called at 5 (1ps)\n", 12, 4)


def test_ramp_known_answer():
    draws = records.parse_output(case("model_ramp_pairs2.txt"), 4, 2, ramp=True)
    rows = records.ramp_rows(draws[1], [10001, 10002])
    assert rows[1] == [2, -38.0, 2, 10002, 2, 127, 1, -98.25]
    each, worst = records.worst_of({pair: [(row[7], row[0]) for row in rows if row[2] == pair] for pair in (1, 2)})
    assert each == [(1, 60.0, 3), (2, -98.25, 2)]
    assert worst == (2, -98.25, 2)


def test_ramp_without_a_temperature_fails():
    with pytest.raises(RecordError):
        records.parse_output(case("model_ramp_pairs2_no_temperature.txt"), 4, 2, ramp=True)


def test_temperature_outside_a_ramp_fails():
    with pytest.raises(RecordError):
        records.parse_output(case("model_ramp_pairs2.txt"), 4, 2)


# --- worst of the pairs -----------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [((10.0, "a"), (-30.0, "b")), ((-30.0, "b"), (10.0, "a"))])
def test_worst_of_either_order_and_sign(first, second):
    each, worst = records.worst_of({1: [first, second], 2: [(20.0, "c")]})
    assert each == [(1, -30.0, "b"), (2, 20.0, "c")]
    assert worst == (1, -30.0, "b")


@pytest.mark.parametrize("larger", [1, 2])
def test_worst_of_the_pairs_either_order(larger):
    residuals = {1: [(40.0, 7)], 2: [(-45.0, 9)]}
    residuals[larger] = [(-250.0, 3)]
    each, worst = records.worst_of(residuals)
    assert worst == (larger, -250.0, 3)
    assert [pair for pair, _, _ in each] == [1, 2]


def test_worst_of_a_missing_or_empty_pair_fails():
    with pytest.raises(RecordError):
        records.worst_of({1: [(1.0, 1)], 3: [(2.0, 1)]})
    with pytest.raises(RecordError):
        records.worst_of({1: [(1.0, 1)], 2: []})
    with pytest.raises(RecordError):
        records.worst_of({})
