"""Short tests of the model bench's renaming of probes into extracted cells."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import agreement  # noqa: E402

NETLIST = """.subckt rdac D0 VC VDD VSS
X1 xw0_db D0 VSS VSS sg13_hv_nmos w=1u l=1u
.ends rdac
.subckt lsup_core A Y VDD VSS
X1 QB A VSS VSS sg13_hv_nmos w=1u l=1u
.ends lsup_core
.subckt lsup A Y VDD VSS
Xc A Y VDD VSS lsup_core
.ends lsup
"""


def test_probe_into_an_extracted_cell_is_joined_and_others_kept(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    cells = agreement.flat_nets(str(path))
    assert set(cells) == {"rdac", "lsup_core"}
    lines = ["Xr d0 vc vdd 0 rdac", "Xl0 a y vdd 0 lsup",
             ".nodeset v(xr.xw0.db)=3.3 v(xl0.xc.qb)=3.3 v(xr.xw9.db)=1 v(vc)=1.4"]
    out = agreement.flattened(lines, cells)
    # the extracted rdac's net is renamed; the hierarchical shifter, a net the cell lacks and
    # a top-level net are left as written
    assert out[2] == ".nodeset v(xr.xw0_db)=3.3 v(xl0.xc.qb)=3.3 v(xr.xw9.db)=1 v(vc)=1.4"


def test_missing_netlist_fails(tmp_path):
    try:
        agreement.flat_nets(str(tmp_path / "none.spice"))
    except OSError:
        return
    raise AssertionError("a missing netlist was read")
