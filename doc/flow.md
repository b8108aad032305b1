# Controller flow

We take the controller (module alacrity_ctrl, rtl/alacrity_ctrl.sv alone) through the stock
OpenROAD-flow-scripts of the machine on ihp-sg13g2, to a routed and filled block, and read its
timing and rule counts at the slow and fast corners. The figures feed the rows flow_slack and
flow_violations through the sign-off's command bench `flow`.

## How it is run

- `make flow` empties build/flow and runs the flow's own Makefile in $FLOW_HOME with
  DESIGN_CONFIG=flow/config.mk, WORK_HOME=build/flow and NUM_CORES=1, up to `finish`. Yosys reads
  the SystemVerilog with its built-in slang frontend. KLayout then runs the flow's deck
  (sg13g2_minimal) on 6_final.gds.
- `make flow-bench` runs flow/report.tcl in OpenROAD on 6_final.odb and the flow's 6_final.spef
  and prints the figures. A report that is missing or can't be parsed stops it with an error.
- The flow is run from an empty folder every time, because its Makefile does not track
  config.mk, the SDC or the Tcl hooks.

## Constraints

- The clock is timed at 20 ns, although the controller runs at 200 kHz (5 us). At the real period
  every path has microseconds of slack, so we use a period that still shows the logic's margin.
- cmp is sampled on the falling edge, and so are the handover flops (hand1, hand2), so the paths
  from those flops into the SAR and to the code and track outputs get half a period (10 ns).
  These are the worst setup paths.
- freeze, force_en and cmp enter through synchroniser flops, and code_in only reaches the code
  outputs through the force multiplexer. Each of them is bounded by set_max_delay of one period
  with -ignore_clock_latency, with no hold check.
- rst_n only clears the two-flop reset synchroniser, so it is a false path. The synchronised
  reset is timed (recovery and removal).
- The outputs have an output delay of 0 and a load of 20 fF (the level shifters' inputs and
  their wires).
- A derate of 5 % (set_timing_derate -early 0.95 -late 1.05) applies to cells and nets at both
  corners, and the clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

## Corners and flow settings

| Setting | Value |
|---|---|
| CORNERS | slow (sg13g2_stdcell_slow_1p08V_125C), fast (sg13g2_stdcell_fast_1p32V_m40C) |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns |
| Floorplan | CORE_UTILIZATION 40 %, square, die 141.8 um x 141.8 um (the platform's power ring takes 17.5 um a side) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8 (Liberty's fanout limit), 100 um |
| Routing tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/tracks.tcl) |
| Global routing layer adjustment | 0.3 (flow/fastroute.tcl) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 |

The flow places its filler after detailed routing, so we leave out the decap cells, whose Metal1
inside the row the routes do not avoid. The metal density fill of the flow (USE_FILL) is off.

No port budget follows the clock tree (the inputs are bounded without clock latency, and the
outputs have ample slack), so we keep the flow's own timing repair after the tree.

The report reads both Liberty files in one session. The parasitics come from the flow's single
OpenRCX extraction and are used at both corners.

## Violations counted

- Detailed routing DRC: the violations in the router's final report (5_route_drc.rpt).
- Antenna: check_antennas on the final layout.
- Max slew, max capacitance and max fanout over both corners (report_check_types).
- KLayout DRC: every rule of the flow's sg13g2_minimal deck except its density rules
  (densityRules=false). The global density and 800 um window rules of Activ, GatPoly, Metal1 to
  Metal5 and TopMetal1 and 2 are judged on the assembled chip, after its fill. On the bare block
  they flag 15 items.

## Results

The controller with the handover (outputs track1 and track2), from `make flow-bench` in an empty
build/flow at commit 1e5c6e1, whose RTL is that of 3d1192a. The figures are those of the routed
block. `signoff sim signoff/alacrity.toml flow --out build/flow-sim` on the same commit printed
the same figures.

| Figure | Value |
|---|---|
| Standard cells (fill excluded) | 352 |
| Standard-cell area | 5009.6 um2 |
| Setup slack, slow / fast | 7.690 ns / 8.962 ns |
| Hold slack, slow / fast | 0.383 ns / 0.127 ns |
| slack_ns (worst of the four) | 0.127 ns |
| Routing DRC, antenna, slew, capacitance, fanout | 0, 0, 0, 0, 0 |
| KLayout DRC (without density rules) | 0 |
| violations | 0 |
| CPU time of `make flow-bench` | 148 s (136.3 s user, 12.1 s system), one thread, 153 s wall |
| CPU time of the signoff run of the bench | 165 s (148.1 s user, 16.6 s system), 160 s wall |

Detailed routing took 80 s of CPU of it. The handover added 58 cells and 764 um2 to the
294 cells and 4245.7 um2 of the controller before it (the `.ci/run` of d4ca571), and the die
grew from 132.3 um to 141.8 um a side at the same utilisation.

The worst setup path now runs from the falling-edge cmp flop through the handover's code
multiplexer (the final code {1, decided}) to the code outputs, at the slow corner. Before the
handover it ended at the SAR registers, with 8.413 ns. The worst hold path is still the
clock-within-step counter (sub) at the fast corner, just above the flow's hold margin of 0.1 ns.
The handover flops' recovery from the reset synchroniser is timed over half a period, with
9.05 ns of slack at the slow corner.
