# Controller flow

We take the controller (module alacrity_ctrl, rtl/alacrity_ctrl.sv alone) through the stock
OpenROAD-flow-scripts of the machine on ihp-sg13g2, to a routed and filled block, and read its
timing and rule counts at the slow and fast corners. We run it twice: for the single pair of
the macro (NPAIRS = 1) and for one controller serving four pairs in turn (NPAIRS = 4), with the
same clock, constraints and settings. The figures feed the rows flow_slack and flow_violations
(one pair) and flow_pairs4_slack and flow_pairs4_violations (four pairs) through the sign-off's
command bench `flow`.

## How it is run

- `make flow` runs the flow once for each pair count, one after the other. Each run empties its
  own folder, build/flow/pairs1 or build/flow/pairs4, and runs the flow's own Makefile in
  $FLOW_HOME with DESIGN_CONFIG=flow/config.mk, WORK_HOME set to that folder, NPAIRS=1 or 4 and
  NUM_CORES=1, up to `finish`. config.mk passes NPAIRS to the top module through
  VERILOG_TOP_PARAMS. Yosys reads the SystemVerilog with its built-in slang frontend. KLayout
  then runs the flow's deck (sg13g2_minimal) on 6_final.gds.
- `make flow-bench` runs flow/report.tcl in OpenROAD on each run's 6_final.odb and 6_final.spef,
  then measure/bench_figures.py prints the figures: those of the single pair under their own
  names, those of four pairs with the prefix pairs4_, and pairs4_area_ratio, the four-pair
  standard-cell area over four times the single-pair area. A report that is missing or can't be
  parsed stops it with an error.
- The flow is run from an empty folder every time, because its Makefile does not track
  config.mk, the SDC or the Tcl hooks. The two runs never share a folder.

## Constraints

- The clock is timed at 20 ns, although the controller runs at 200 kHz (5 us). At the real period
  every path has microseconds of slack, so we use a period that still shows the logic's margin.
- cmp is sampled on the falling edge, and so are the handover flops (hand1, hand2), so the paths
  from those flops into the SAR and to the code and track outputs get half a period (10 ns).
  These are the worst setup paths.
- With four pairs, freeze, force_en and cmp are 4-bit buses and the code outputs 36 bits each;
  the SDC's port names take in every bit.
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
| Floorplan | CORE_UTILIZATION 40 %, square, die 178.9 um a side for one pair and 297.2 um for four (the platform's power ring takes 17.5 um a side) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8 (Liberty's fanout limit), 50 um |
| Routing tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/tracks.tcl) |
| Global routing layer adjustment | 0.3 (flow/fastroute.tcl) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 |

The flow places its filler after detailed routing, so we leave out the decap cells, whose Metal1
inside the row the routes do not avoid. The metal density fill of the flow (USE_FILL) is off.

With buffers every 100 um the single-pair tree put all 16 of its cluster buffers on the root
buffer, over Liberty's fanout limit of 8 (doc/failures.md, 62). At 50 um the tree has one more
level of buffers, and no clock buffer drives more than 5.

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

From `signoff sim signoff/alacrity.toml flow --out build/sim-flow` at commit 6baecd0, whose RTL
is that of 73d36c3 (the agreement rule and NPAIRS). The figures are those of the routed blocks.

| Figure | One pair | Four pairs |
|---|---|---|
| Standard cells (fill excluded) | 605 | 1944 |
| Standard-cell area | 9391.3 um2 | 30235.0 um2 |
| Area against four single controllers (pairs4_area_ratio) | | 0.805 |
| Setup slack, slow / fast | 5.241 ns / 7.983 ns | 3.978 ns / 7.462 ns |
| Hold slack, slow / fast | 0.340 ns / 0.109 ns | 0.356 ns / 0.116 ns |
| Worst slack of the four | 0.109 ns | 0.116 ns |
| Routing DRC, antenna, slew, capacitance, fanout | 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0 |
| KLayout DRC (without density rules) | 0 | 0 |
| violations | 0 | 0 |
| CPU time of the flow's steps (from its logs) | 105 s | 315 s |

The whole bench took 499 s of CPU (469.9 s user, 28.7 s system) and 491 s of wall time, about
140 s for one pair and 350 s for four, in that run. Detailed routing took 58 s of it for one
pair and 229 s for four. In the `.ci/run` of 2fa3fec the same bench printed the same slacks,
counts and one-pair area, and 30235.2 um2 for four pairs; it took 19.5 min of wall time there,
beside other runs on a slower machine.

Four pairs share the reset synchroniser, the sequencer, the step counter and the trial register,
and the SAR's decision logic; each pair adds its own synchronisers, roles, resets, handover
flops, registers and agreement counters. So four pairs take 0.805 of the area of four single
controllers.

The worst setup path runs, in both, from the falling-edge cmp flop through the handover's code
multiplexer to a code output at the slow corner (with four pairs, through the selection of the
pair's cmp as well). The worst hold path is the clock-within-step counter (sub) at the fast
corner, just above the flow's hold margin of 0.1 ns.

Before the agreement rule and NPAIRS, the controller with the handover had 352 cells and
5009.6 um2, with a worst slack of 0.127 ns (`make flow-bench` at commit 1e5c6e1, RTL of
3d1192a, buffers every 100 um).
