"""Short tests of the extracted netlist's finger merge and naming: known sums, orientation, dummies, paths, bad input."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import reduce  # noqa: E402

HEAD = ".subckt core A B OUT VDD VSS\n"
TAIL = "Cw0 A VSS 1.5e-15\n.ends core\n"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XR")]


def params(fields):
    return {k: reduce.value(v) for k, v in (p.split("=") for p in fields[6:]) if k != "pre_layout"}


def test_fingers_of_both_orientations_add_on_their_own_nets():
    lines = [HEAD,
             "X0 OUT A VSS VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u\n",
             "X1 VSS A OUT VSS sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=1u\n",
             TAIL]
    (dev,) = devices(reduce.reduce(lines))
    assert dev[1:6] == ["OUT", "A", "VSS", "VSS", "sg13_hv_nmos"]
    got = params(dev)
    assert got["w"] == pytest.approx(20e-6)
    assert got["ng"] == 2
    # OUT holds X0's drain and X1's source (1p + 7p, 2u + 8u); VSS the other two
    assert got["ad"] == pytest.approx(8e-12) and got["pd"] == pytest.approx(10e-6)
    assert got["as"] == pytest.approx(8e-12) and got["ps"] == pytest.approx(10e-6)


def test_source_goes_to_the_bulk_net_whatever_the_first_finger_says():
    lines = [HEAD, "X0 VDD B OUT VDD sg13_hv_pmos ad=1p pd=1u as=2p ps=2u w=4u l=1u\n", TAIL]
    (dev,) = devices(reduce.reduce(lines))
    assert dev[1:5] == ["OUT", "B", "VDD", "VDD"]
    got = params(dev)
    assert got["ad"] == pytest.approx(2e-12) and got["as"] == pytest.approx(1e-12)


def test_different_gate_length_or_nets_stay_apart():
    lines = [HEAD,
             "X0 OUT A VSS VSS sg13_hv_nmos w=10u l=1u\n",
             "X1 OUT A VSS VSS sg13_hv_nmos w=10u l=2u\n",
             "X2 OUT B VSS VSS sg13_hv_nmos w=10u l=1u\n",
             TAIL]
    assert len(devices(reduce.reduce(lines))) == 3


def test_shorted_dummy_is_dropped_and_other_lines_pass_through():
    lines = [HEAD,
             "X0 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=4u\n",
             "X1 OUT A VSS VSS sg13_hv_nmos w=10u l=1u\n",
             "X2 A OUT VSS rppd l=4u w=1u b=0\n",
             TAIL]
    out = reduce.reduce(lines)
    assert len(devices(out)) == 1
    assert "X2 A OUT VSS rppd l=4u w=1u b=0\n" in out and TAIL in "".join(out)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        reduce.reduce([HEAD, "X0 OUT A VSS VSS sg13_hv_nmos w=10q l=1u\n", TAIL])


def test_no_transistor_fails():
    with pytest.raises(ValueError):
        reduce.reduce([HEAD, TAIL])


SCHEMATIC = """* two levels
.subckt half IN OUT VSS
XN1  OUT  IN  VSS  VSS  sg13_hv_nmos w=5u l=2u   ; comment
XN2  mid  IN  VSS  VSS  sg13_hv_nmos w=5u
+ l=3u
.ends half
.subckt core A B OUT VDD VSS
XH   A OUT VSS half
XT   OUT B VSS VSS sg13_hv_nmos w=1u l=1u
XU   OUT B VSS VSS sg13_hv_nmos w=1u l=1u
.ends core
"""


def test_merged_transistors_take_their_schematic_paths():
    devices_by_nets = reduce.schematic_devices(SCHEMATIC, "core")
    lines = reduce.reduce([HEAD,
                           "X0 OUT A VSS VSS sg13_hv_nmos w=2.5u l=2u\n",
                           "X1 VSS A OUT VSS sg13_hv_nmos w=2.5u l=2u\n",
                           "X2 xh_mid A VSS VSS sg13_hv_nmos w=5u l=3u\n",
                           TAIL])
    names = [line.split()[0] for line in reduce.named(lines, devices_by_nets) if line[:1].upper() == "X"]
    assert names == ["xh.xn1", "xh.xn2"]


def test_two_schematic_devices_on_the_same_nets_keep_the_plain_name():
    devices_by_nets = reduce.schematic_devices(SCHEMATIC, "core")
    lines = reduce.reduce([HEAD, "X0 OUT B VSS VSS sg13_hv_nmos w=2u l=1u\n", TAIL])
    (line,) = [line for line in reduce.named(lines, devices_by_nets) if line[:1].upper() == "X"]
    assert line.startswith("XR")


def test_cell_missing_from_the_schematic_fails():
    with pytest.raises(ValueError):
        reduce.schematic_devices(SCHEMATIC, "opamp")


def caps(lines):
    return {tuple(sorted(line.split()[1:3])): reduce.value(line.split()[3])
            for line in lines if line.startswith("C")}


def test_small_couplings_go_to_ground_at_both_ends_and_pairs_add():
    lines = [HEAD,
             "C1 A VSS 2e-15\n",
             "C2 B A 0.4e-15\n",            # under the floor: to ground at A and at B
             "C3 OUT A 3e-15\n",            # kept as a coupling
             "C4 A OUT 1e-15\n",            # the same pair in the other order adds to it
             "C5 VSS B 0.5e-15\n",
             "C6 B B 9e-15\n",              # on one net: nothing
             ".ends core\n"]
    got = caps(reduce.capacitors(lines))
    assert got == {("A", "VSS"): pytest.approx(2.4e-15), ("B", "VSS"): pytest.approx(0.9e-15),
                   ("A", "OUT"): pytest.approx(4e-15)}


def test_parallel_pieces_add_before_the_floor():
    lines = [HEAD,
             "C1 A B 0.6e-15\n",              # two pieces of one coupling, 1.2 fF in all:
             "C2 B A 0.6e-15\n",              # kept as a coupling
             "C3 A OUT 0.3e-15\n",            # 0.9 fF in all: to ground at both ends
             "C4 OUT A 0.6e-15\n",
             ".ends core\n"]
    got = caps(reduce.capacitors(lines))
    assert got == {("A", "B"): pytest.approx(1.2e-15), ("A", "VSS"): pytest.approx(0.9e-15),
                   ("OUT", "VSS"): pytest.approx(0.9e-15)}


def test_a_node_keeps_its_total_capacitance():
    lines = [HEAD, "C1 A B 0.3e-15\n", "C2 A OUT 0.2e-15\n", "C3 A 0 5e-15\n", ".ends core\n"]
    got = caps(reduce.capacitors(lines))
    assert got[("A", "VSS")] == pytest.approx(5.5e-15)
    assert got[("B", "VSS")] == pytest.approx(0.3e-15)
    assert got[("OUT", "VSS")] == pytest.approx(0.2e-15)


def test_garbled_capacitor_value_fails():
    with pytest.raises(ValueError):
        reduce.capacitors([HEAD, "C1 A B 3x\n", ".ends core\n"])


def test_floating_islands_get_one_gigaohm_and_other_resistors_stay():
    lines = [HEAD, "Rfloat0 net_1_2 0 1e15\n", "Rfloat1 net_3_4 VSS 1e15\n", "R5 A B 1e15\n",
             ".ends core\n"]
    got = [line.split() for line in reduce.islands(lines) if line.startswith("R")]
    assert got == [["Rfloat0", "net_1_2", "0", "1e+09"], ["Rfloat1", "net_3_4", "VSS", "1e+09"],
                   ["R5", "A", "B", "1e15"]]
