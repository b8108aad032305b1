# alacrity-null: design failures, their causes and fixes

Each entry: what failed, where it showed, the cause, the fix, and the figure after the fix
(with the run that made it; all runs are schematic runs with `signoff sim` at the corner named).

## 1. Output gate of the switch slice over 100 Ohm (ppswitch)
- Seen: the first cut of the output transmission gate measured about 105 Ohm at typical in a
  DC check of the gate alone, over the 100 Ohm bound of the architecture.
- Cause: sized for the middle of the swing only; at VCM +- 1 V one device of the pair is
  nearly off and the other carries the whole current.
- Fix: NMOS 60 um (12 fingers) and PMOS 160 um (32 fingers), both at 0.45 um: at most about
  54 Ohm at tt and 76 Ohm at ss, -40 C, 3.0 V over VCM +- 1 V.

## 2. The controller pin `force` is a Verilog keyword
- Seen: Icarus rejected the port list of the first RTL.
- Cause: `force` is reserved in Verilog and SystemVerilog.
- Fix: the port is `force_en` in rtl/alacrity_ctrl.sv; the architecture's pin name stays
  `force` in the documents, and the wrapper maps it (din[3]).

## 3. d_cosim bit order
- Seen: in the first co-simulation smoke test the code bits came out reversed.
- Cause: ngspice's d_cosim maps the first node of each bracket of the A-element to the highest
  bit of the Verilog vector, not to bit 0.
- Fix: the deck's brackets list the nodes from the highest bit down (benches/harness.inc), and
  the wrapper's comment says so.

## 4. Level shifter rest devices populated with m = 0 made the matrix singular (lsup)
- Seen: the trim bench's operating points each fell back through gmin and source stepping to a
  transient operating point ("singular matrix" at the bulk node of the absent device); about
  10 s per point.
- Cause: the rest state (0 or 1 while VDDD is absent) was chosen by a parameter through the
  kit device's multiplier m, and an instance with m = 0 leaves nodes with no conductance.
- Fix: one core with all three rest devices and their gates as ports; two cells, `lsup`
  (rests at 0) and `lsup1` (rests at 1), turn the unused ones off. Both load Q and K alike,
  so the shifters of SIG1 and SIG2 stay matched. The lsup bench at typical: delays 0.665 ns
  and 0.636 ns, rest levels 0 V and 3.3 V.

## 5. Trim bench too slow as separate operating points
- Seen: 512 `op` analyses each started with gmin stepping: about 2 s a point, 17 min a run.
- Fix: one DC sweep of a code voltage, the bits taken from it by B sources at VDDD levels;
  each point starts from the last: 28 s a run.

## 6. Trim range high side under 15 mV (rdac replicas)
- Seen: first cut of the replica lengths (VRP 4.9 um, VRN 3.2 um, span 0.20 V): trim bench at
  typical gave range_low_mv = -16.47, range_high_mv = 14.07 (limit at least 15).
- Cause: the trim characteristic bends (steeper at low codes, where MR2 is most resistive) and
  the op-amp's systematic offset at code 128 is +0.48 mV, so the positive side is shorter.
- Fix: replica lengths 5.05 um and 3.08 um (span about 0.22 V). Trim bench at typical:
  range_low_mv = -19.57, range_high_mv = 16.00, steepest_lsb_uv = 199.7.

## 7. DNL counted the trim characteristic's bend
- Seen: dnl_lsb = 0.38 at typical with a ladder whose steps are even.
- Cause: the first definition compared each offset step with the average offset step, so the
  smooth 1/(VC - Vt) bend of the trim device counted as DNL; the bend is what
  steepest_lsb_uv (at most 1.5x the average) holds.
- Fix: dnl_lsb is the ladder's DNL, from VC; offset_monotonic is printed beside it. Typical:
  dnl_lsb = 0.116.

## 8. The adc bridge's unknown band doubled the controller's clock
- Seen: in the first whole-circuit cal run (typical, no mismatch) the phases were 60 us,
  not 120 us, and each rising clock edge moved the sequencer twice (a glitch on RST).
- Cause: the adc_bridge thresholds were 0.3 and 0.7 VDDD; between them its output is
  unknown, and Icarus takes 0 -> x -> 1 as two rising edges.
- Fix: one threshold at half VDDD (in_low = in_high) in benches/harness.inc.

## 9. Whole-circuit transients over the 4-minute budget
- Seen: the cal run (reset + 4 phases, 490 us) took about 14 min on one thread at typical
  (before fix 8, with twice the clock activity); a 40 us profile: 4310 time points, 14151
  iterations, 4.9 ms an iteration.
- Cause: about 1080 devices, of which the 22 level shifters are 616 (28 each) and take about
  3 ms of each iteration; each active clock edge costs about 300 time points of 10-30 ps while
  the logic gates switch. A profile with a two-inverter stand-in for the shifters (not a
  product circuit) ran at 1.9 ms an iteration.
- Tried, on the same 40 us profile deck (copies in a scratch folder, not in the project):
  1. method = trap in place of gear: 2471 accepted points in place of 3228, 55 s in place of
     78 s (-30 %). Not taken: SG13G2 MOS are known to stop with "timestep too small", which
     gear with reltol 1e-4 avoids, and -30 % does not reach 4 min anyway.
  2. reltol = 1e-3 in place of 1e-4 (on the stand-in deck): 1518 accepted points in place of
     2938 (-48 %). Not taken: the Newton tolerance at OUT would be about 1.65 mV, more than
     the 1 mV of output (gain 10 x 100 uV) that the cal bench must resolve.
  3. (diagnosis, not a fix) shifters replaced by two inverters: 1.9 ms an iteration in place
     of 4.9 ms, which locates the cost.
- Not fixed yet: the cost goes with the shifters' device count; a smaller contention-free
  shifter is the next step. See doc/design_review.rst, F10, and signoff/pending (runtime_budget).

## 10. Loop bench: no operating point with the other amp in its follower reset
- Seen: the loop bench's operating point failed at typical (dynamic gmin, true gmin and source
  stepping all failed; the transient operating point stalled with "timestep too small").
- Cause: with the nulled amp in its follower reset, SENSE sits within its offset (about
  0.5 mV) of VCM, so the comparator's two open-loop gain stages sit at their trip point: a
  DC solution with a gain of about 1e5 that Newton does not reach at reltol 1e-4.
- Fix: the other amp sits in its open-loop integration (RST = 0), so its output and the
  comparator rest saturated; the signal amp's loop does not see the null side. The operating
  point then converges by dynamic gmin stepping at reltol 1e-4.

## 11. Whole-circuit operating point failed at slow_cold with one mismatch draw
- Seen: in the first whole `signoff run`, the cal bench at slow_cold, sample 1, stopped before
  its transient: gmin and source stepping failed and the transient operating point ended in
  "timestep too small". The other five cal runs converged (residual 39 to 71 uV).
- Cause: not isolated; the DC operating point of the whole macro (22 shifters with
  latch-like holders, two open-loop amplifiers, a comparator) converged only by dynamic gmin
  stepping at the other corners and draws, so it was on the edge everywhere.
- Fix: the whole-circuit decks (cal, exchange, thd, power) start at power-up instead: every
  node at 0 V (uic), VDD, VDDD and VCM ramp in 1 us, and the 10 us reset settles the circuit
  (a 20 us check of that draw: OUT and SENSE settle within 2 us, and the comparator resolves
  the 1.34 mV offset of amp 2).

## 12. Loop bench: operating point on the edge of convergence with two macros
- Seen: with fix 10 in place, the loop bench (two macro instances, one for each amp in the
  signal role) still found no operating point at slow_cold (dynamic gmin stepping ran for
  over 6 min). rshunt = 1e12 mended slow_cold but broke typical and fast_hot in the next
  whole run (gmin and source stepping failed, the transient operating point stopped with
  "timestep too small").
- Cause: two whole macros in one matrix: a Newton problem twice the size, at the edge of
  convergence, so that any change of conditioning moved which corner failed.
- Fix: one macro; the first AC run has amp 1 in the signal role, then the role pins are
  altered and the second run has amp 2. No rshunt. Typical 68.97 deg, fast_hot 65.21 deg,
  slow_cold 71.59 deg (signoff sim at each corner, no mismatch).

## 13. Tap-ring contacts too close at the corners (op-amp layout)
- Seen: the first DRC run of the drawn op-amp core (`signoff run signoff/opamp.toml --only
  drc,lvs`) reported six Cnt.b errors (contact space).
- Cause: the contacts of the horizontal and vertical sides of each tap ring met at the
  corners 0.17 um apart on the diagonal.
- Fix: layout/opamp.py starts the vertical sides' contacts 1.2 um from the corners. The same
  run then reports zero DRC errors and an LVS match.

## 14. `make layout` did nothing
- Seen: after the layout script was added, `make layout` reported nothing to do.
- Cause: the target has the name of the folder layout/, which exists, so make took it as up
  to date.
- Fix: the target is phony.

## 15. Whole-circuit transients ran with a truncation-error factor of 1 (run time, attempt 4)
- Seen: every log of a deck with the co-simulated controller says "Reducing trtol to 1 for
  xspice 'A' devices". A 30 us profile of the cal deck at typical spent 80 of its 101 s in
  device loads, over 2004 time points with 516 rejected.
- Cause: ngspice lowers trtol from its default of 7 to 1 for the whole circuit once any XSPICE
  device is present, so the analog part takes about twice the time points that the same
  netlist takes without the bridges.
- Fix: `set xtrtol=7` in the configuration's [spice] init keeps the default for these decks.
  The cal bench at typical with no mismatch, same netlist and revision (the first cut's
  shifters), run side by side on a loaded machine: 1499 CPU-s with trtol 1, 954 CPU-s with 7
  (-36 %); every figure equal (residual 16.862 and 16.863 uV, initial offsets 484.83 and
  485.13 uV, the same codes in all three null phases).

## 16. Whole-circuit transients: kit buffers and solver (run time, attempt 5)
- Seen: a 60 us profile of the cal deck at typical (with the shifters and rdac of this
  revision and xtrtol = 7) took 138 s, 110 s of it in device loads, over 3296 time points.
- Tried on copies of that deck: KLU in place of the sparse solver, 134 s (-3 %); KLU with the
  22 kit buffers between the bridges and the shifters replaced by the bridges' 1 ns edges
  behind 500 Ohm, 114 s (-18 %).
- Taken: the buffers' removal. They were a stand-in for the controller's output stage, which
  the bridge edge and a driver's output resistance model as well; the comparator's output is
  still loaded by a kit cell as the controller's input.
- Not taken: KLU. In the thd deck (frozen roles, a 10 kHz sine) it ran for over 5 minutes on
  the first 40 us, where the sparse solver took 102 s (2079 time points, 6242 iterations);
  in the first whole run with it, each thd run passed 18 CPU-minutes unfinished.
- Not met: the new rdac buffers and shifters settle over more time points at each SAR edge
  than the first cut's (3296 against 2390 in the same 60 us), so the whole-circuit run is
  still over 5 minutes on one thread (signoff/pending, runtime_budget).

## 17. Level shifter: the contention-free mirror shifter broke the trim sweep (lsup)
- Seen: with a shifter that sets its state by current pulses through a mirror and holds it
  with a weak keeper (12 devices), the trim bench's DC sweep at slow_cold hit about 135
  gmin-stepping events and was stopped after 600 s; the shifters alone converged in 14 s.
  A stronger keeper (0.3u/100u) gave 40 events in 203 s; a cross-coupled pair with 0.3u/4u
  pull-ups 128 events in 483 s.
- Cause: once a pulse ends, the mirror nodes are held by nothing, and Newton overshoots at
  every bit flip with the rdac downstream.
- Fix: a ratioed cross-coupled shifter (10 devices): HV pull-downs 3u/0.5u against
  cross-coupled HV PMOS 0.3u/2u, 4.0x stronger at ss, -40 C, VDDD 1.08 V, VDD 3.6 V and 5.7x
  at 3.0 V, every node held by a conducting device, one DC solution for each input. This
  departs from the plan's contention-free shifter (doc/design_review.rst, F7). The trim sweep
  at slow_cold then took 80 s with one gmin-stepping event for each half of the sweep, which
  also appears with ideal bit sources in place of the shifters and points into the ladder.
- Skew: the first pair had 2.1 ns of rise/fall skew at typical; the output inverter at
  2u/1u brought it to -1.19 ns (-0.68 to -1.81 ns over the corners and crossings).

## 18. rdac reference buffer tail without headroom (rdac, R3)
- Seen: ss, 3.0 V, -40 C: the VRP buffer's PMOS tail had 0.126 V of Vsd against a Vdsat
  near 0.3 V.
- Cause: a PMOS-input pair under a reference of 1.4 to 1.6 V on a 3.0 V supply.
- Fix: an NMOS-input two-stage buffer (PMOS common-source output at 20 uA, Miller
  compensated). Its first tail and bias at 5u/8u and 10u/8u left only 114 mV of margin at
  slow_cold; at 10u/2u and 20u/2u the smallest margin of the whole reference path is
  278.8 mV at slow_cold, 3.0 V (rdacop bench).

## 19. Trim range spread over corners with a span that follows the overdrive alone (rdac)
- Seen: in a scratch run the high end of the range spread from 20.1 to 25.6 mV between
  slow_cold and fast_hot (27 %).
- Cause: the trim gain per volt of VC hardly moves over the corners once MR1 and MR2 are
  4u/4u, so a span proportional to the overdrive over-corrects.
- Fix: the span is the replicas' Vgs difference plus 10 uA through a 12.6 k rppd; the high
  end then spreads 2 % (18.80 to 19.22 mV over the corners and crossings, trim and trimfast
  benches).

## 20. Ladder DNL from the leg switches (rdac)
- Seen: 0.11 LSB of DNL at the 127/128 carry with the buffers' output resistance at 13 Ohm.
- Cause: the 130 Ohm switches sit in the 2R legs but not in the R links.
- Fix: each link is 0.26 um longer (67 Ohm), so a leg with its switch stays twice a link:
  DNL 0.022 LSB at typical.

## 21. rdacloop operating point at slow_cold, code 128 (rdac)
- Seen: the loop bench's first operating point failed at slow_cold, code 128, with three
  rdac copies in one matrix; each copy alone converged.
- Fix: a .nodeset on the reference rails in the bench; every corner and crossing converges.

## 22. Trim bench without an operating point at ss, 3.6 V, -40 C (crossing)
- Seen: `make crossings`, trim bench at ss_cold_hv: dynamic gmin, true gmin and source
  stepping failed and the transient operating point stopped with "timestep too small". The
  same op-amp and rdac without the shifters (trimfast) converged there.
- Cause: the binary sweep flips eight shifters and eight leg switches at once at the 127/128
  carry. Newton from the code-127 solution fails there (itl2 = 200 did not help), and so does
  the from-scratch fallback at code 128. The nine shifters need about 38 Newton iterations
  for each flip, each over the whole matrix.
- Fix: one DC sweep over 0..511 in Gray order with D8 as bit 8, so each point flips one
  shifter and one switch and starts from the last solution; KLU in that deck (it has no
  .noise), with which no point in the middle of the sweep falls back to gmin stepping.
  ss_cold_hv: -25.140 / +19.363 mV, steepest LSB 225.1 uV, 81 s; slow_cold: the same table
  as before within 0.1 uV, 48 s against 91 s. One gmin-stepping event remains at the first
  point, where every leg switch is off in the all-zero starting guess and the ladder floats;
  the op-amp and rdac alone show it too.

## 23. The extracted op-amp core simulated finger by finger (run time, attempt 6)
- Seen: the extracted core had 131 transistors against the schematic's 10, because Magic
  extracts every finger as a device; a 60 us profile of the cal deck at typical took 47.7 s,
  37.6 s of it in device loads, over 3233 time points. The whole cal run alone on one thread
  took 6 min 16 s (typical, no mismatch).
- Cause: each finger is its own PSP evaluation at every Newton iteration: XM7's 60 fingers and
  XM6's 20 alone cost more than the 22 level shifters.
- Fix: layout/reduce.py merges the fingers that share gate, bulk, length and the pair of
  source/drain nets into one device with ng fingers, their widths and junction areas added on
  their own nets, and drops the dummies that have all four terminals on one net; every
  capacitor of Magic's extraction stays. signoff takes the result as the extracted netlist
  (`extracted`), checks it against the schematic and against Magic's capacitance (opamp.toml:
  LVS match, wiring 490 fF). The same profile took 27.9 s (-42 %) over 3277 time points; six
  cal runs at the three corners with two draws, six at once on 8 cores, took 3 min 45 s of
  wall time and 21 CPU-minutes (`signoff sim ... cal --samples 2 -j 6`).
- The mismatch draw moved: a merged device draws one Vth offset for its total area in place
  of one for each finger (the same distribution), so the fixed draws differ from those of the
  earlier runs.

## 24. Loop bench and the VDDD-absent detector: no operating point (loop, vdddet)
- Seen: with the merged core (23) the loop bench's second operating point (amp 2 in the signal
  role) failed at typical: dynamic gmin, true gmin and source stepping failed, and the
  transient operating point stopped with "timestep too small". Tried on copies of the deck:
  KLU; itl1 = 1000 with 50 gmin and source steps; .nodeset on OUT, INN and the signal amp's
  nodes; the nulled amp in its follower reset with code 255; rshunt = 1e12 and gmin = 1e-10:
  all failed. rshunt = 1e10 converged at typical but failed at typical and fast_hot once the
  deck kept its L/C loop break. A transient operating point with a 10 us supply ramp
  (`optran`) worked at typical and stopped at slow_cold and fast_hot with "trouble with node
  x1.xdet.u".
- Cause: the detector's pull-up was two 0.3u/50u PMOS in series; their middle node U is held
  only by the channel of two devices carrying 0.3 uA, and the transient operating point could
  not step it. (The trim bench's transient operating point stopped on the same node.)
- Fix: one 0.3u/100u PMOS in place of the two (the same current); the loop bench finds its
  operating points by a transient with a 10 us supply ramp (`optran 0 0 0 10n 50u 10u`) and
  injects its test signal as a voltage in series with the feedback at INN in place of the
  1 MH / 1 F break (which a transient cannot settle). Phase margin at typical 62.72 deg, the
  same as the L/C break's 62.74 deg; slow_cold 65.61 deg, fast_hot 59.11 deg (copies of the
  deck with the new detector).

## 25. Trim bench: gmin stepping with the merged core (R6, attempts)
- Seen: with the merged core the trim bench runs in 2 to 22 s, but falls back to dynamic gmin
  stepping 1 time at typical and 3 times at slow_cold and fast_hot (first point and points in
  the sweep; `signoff sim` at the three corners).
- Tried, on copies of the deck:
  1. rshunt = 1e10: one event left (the first point), and every offset moved by 4 to 6 uV.
     Not taken: it changes the circuit that the table describes.
  2. gminsteps = 0 with .nodeset on every shifter, every leg switch's inverter and the
     references: source stepping found the first point at fast_hot with the table unchanged
     (within 0.1 uV), but failed at slow_cold and at points in the sweep at typical.
  3. A transient operating point (`optran`) for the first point and for any point whose
     Newton fails: 51 to 111 s with a 10 ns step (no gmin stepping, two or three transient
     operating points), 30 to 50 s and one failure with a 100 ns step. Not taken: slower
     than gmin stepping, and one failure.
- Not met: R6's "no gmin stepping" (signoff/pending, trim_sweep_runtime); the run time under a
  minute is met.

## 26. Ladder DNL under mismatch, and the reference buffers' margin after the fix (rdac)
- Seen: the trim bench with its shifters, 20 draws at typical (seed 1), DNL up to 0.34 LSB at
  the 127/128 carry against 0.25 (trimfast: up to 0.29 LSB over 10 draws at slow_cold and
  fast_hot).
- Cause: the width mismatch of the 1 um rppd units.
- Fix: every unit of the ladder and of the VCB strings at w = 2 um, l = 384 um (the same
  49.4 k, half the sigma), each link 0.52 um longer for the switch. trimfast, 10 draws at each
  corner: DNL 0.021 to 0.144 LSB; the nominal trim table is unchanged (range -24.2 to
  -25.0 mV and +19.0 to +19.2 mV, DNL 0.020 to 0.032 LSB).
- Then: the ladder's four times larger capacitance on VRP and VRN lowered the reference
  buffers' phase margin from 65.0 to 56.5 deg at fast_hot (the .ci/run of that revision),
  1.5 deg above the row. The Miller capacitor grew from 1.5 to 2.1 pF (38 x 38 um): 66.5 deg
  at fast_hot, output resistance unchanged at 18.6 Ohm (rdacloop, `signoff sim` at the three
  corners). The planted fault follows the new size (3.8 um in place of 38 um).

## 27. No operating point at ss, 3.6 V, -40 C with the merged core (trim, openloop; crossing)
- Seen: `make crossings`: the openloop and trim benches at ss_cold_hv found no operating
  point (gmin, source stepping and the transient fallback failed; singular matrix at ladder
  nodes such as xr.xcore.n1 and at the rppd models' internal nodes).
- Cause: from the all-zero guess every leg switch is off, the ladder floats, and Newton's
  first steps drive the rppd units far outside their range.
- Fix: .nodeset on the ladder's nodes near mid-rail (benches/rdac_ladder.inc, both decks) and on the leg switches'
  inverters and the shifters (trim). KLU refuses a .nodeset on the ladder's nodes ("KLU mode
  cannot create a new element"), so the trim deck returns to the default solver: one
  gmin-stepping event a corner (first point), 5 to 16 s. ss_cold_hv: trim -25.14 / +19.36 mV,
  steepest LSB 225.1 uV; openloop 90.4 dB, 11.8 MHz, 69.3 deg.

## 28. Power bench stopped at power-up (power)
- Seen: in the `.ci/run` after the rdac buffers' 2.1 pF capacitor (26), the power bench at
  typical (no mismatch) stopped 0.47 us into the supply ramp with "timestep too small" at
  VCM; the cal, exchange and thd benches with the same harness ran.
- Tried on copies of the deck, 3 us each: a 2 us supply ramp in place of 1 us, and a 5 ns
  first step in place of 20 ns, both passed the point; gmin = 1e-11 did not.
- Fix: the power bench's transient starts with a 5 ns step (the deck alone; the supplies still
  ramp in 1 us as in every whole-circuit deck). Power 4.897 mW at typical.

## 29. The model bench's trim table took two minutes in one mismatch draw (model)
- Seen: the first cut of the model bench ran the trim deck (op-amp, rdac and nine shifters)
  inside its command; at typical, sample 10001, its DC sweep fell back to dynamic gmin
  stepping 103 times and took 127 s, against 4 s for sample 10002 (`signoff sim ... model
  --samples 2 --seed 1`).
- Cause: the same shifter flips in a DC sweep as in 25, with this draw's mismatch.
- Fix: the model bench reads its table from the trimfast deck (the bits at VDD levels through
  1 kOhm, no shifters), which sweeps in 4 s with two events in both draws. The shifters only
  set full-rail levels on the ladder's switches, so the table is the same circuit's.

## 30. Glitch on the follower-reset outputs at an exchange (controller)
- Seen: reading the controller for its flow: rst1 and rst2 were ANDs of the role flop and the
  reset flop, both of which switch on the exchange edge. If the reset flop rises first, the
  amp that takes the signal sees its follower reset close for tens of picoseconds.
- Fix: one flop for each amp's reset, loaded with the next role's value; the outputs rst1 and
  rst2 come straight from flops. The model runs of the two mismatch draws at typical give the
  same codes before and after.

## 31. Flow set-up (controller flow)
- Power rings did not fit (PDN-0351) with a 10 um core margin: the platform's rings need about
  16.5 um, so the flow keeps the platform's 17.5 um.
- KLayout DRC counted 15 items on the bare block, all of them density and fill rules of the
  assembled chip. The flow's count runs the rule set without its density rules.
- OpenROAD stopped (signal 11) when the slew violation count was asked before any limit check;
  the report runs `report_check_types ... -violators` first.
- This OpenSTA has no `sta::find_corner`; slack is read with `sta::worst_slack -corner NAME`.

## 32. Model 2 LSB from the transistors in the large-offset draws (model)
- Seen: in the `.ci/run` of the first model bench, the amp with about -3.8 mV of initial offset
  (sample 2 at every corner) ended 1 to 2 LSB higher in the model than on transistors, 2 LSB at
  slow_cold: the row met with no margin.
- Cause: the model took each amp's offset at code 128 from its own draw but the trim slope from
  the trimfast table, another draw's ladder and op-amp. The trim gain differs by some percent
  between draws (range ends -26.6 to -21.9 mV over 20 draws, doc/mismatch.md), and 22 codes
  from mid-scale that is 1 to 2 LSB.
- Fix: the transistor deck reads each amp's offset at codes 64 and 192 as well, under freeze
  and force before the calibration (benches/modelcal.sp), and the model scales the table below
  and above code 128 to them (trim scales 1.01 to 1.07). `signoff sim` at slow_cold and
  fast_hot, the sign-off's two draws: 0 to 1 LSB.
- Also met: under force the nulled amp's reset closes one clock after the code changes (the
  reset flop sees the synchronised pin one edge later), so the code-64 reading starts 1.5 us
  after that edge.

## 33. The model bench over its run-time budget after the handover (model)
- Seen: with the handover's devices the model bench took 207 CPU-s a run at typical (user time
  of `signoff sim ... model --samples 2 --seed 1 -j 2` over its two runs), against 147 CPU-s
  for the bench of the revision before, run on the same machine the same hour. Its modelcal
  transient (reset, the force readings, two null phases, 287 us) took 11096 time points at
  about 18 ms each; a null phase alone takes 4000 to 4400 points, the power-up about 970.
- Tried on 60 us of that deck: `.options klu`, unfinished after 130 s where the sparse solver
  took 41 s (stopped); a 2 us maximum step in place of 200 ns, 38.7 s against 40.9 s.
- Fix: the model's readings of the draw move to their own deck (benches/modelforce.sp, 25 us,
  six codes), and the calibration deck runs one null phase and ends 4.95 us after its exchange
  (132.45 us). 111 to 138 CPU-s a run at the three corners with two draws.
- Cost: one search a draw is compared in place of two; amp 1's search, which starts from the
  signal role, is not.

## 34. The trim table's shape across the mid-scale carry (model)
- Seen: between two of a draw's own readings, the trimfast table's shape (another draw's
  ladder) gave the offsets 16 to 32 codes away within 0.3 to 3.5 uV, but code 127 from readings
  at 112 and 128 was 31 to 34 uV off (both amps of sample 10001 at typical, a force sweep over
  eight codes from 64 to 192).
- Cause: the step from 127 to 128 switches every bit of the ladder, and its DNL differs between
  draws by about 0.2 LSB; the smaller carries differ by a few microvolts.
- Fix: readings at 127 and at 128, and the table's shape used only within each side of the
  carry (96 to 127, 128 to 160).

## 35. Bandwidth and phase margin thin at 3.0 V and 125 C (op-amp core)
- Seen: the rows at 3.0 V and 125 C at every corner, extracted core (`signoff sim
  signoff/alacrity.toml openloop` and `loop` at typical, slow_cold and fast_hot with `--at
  vdd=3.0 --at temp=125`): UGB 8.98, 8.20 and 9.88 MHz, open-loop phase margin 64.8, 67.1 and
  62.3 deg, signal-role phase margin 61.0, 63.2 and 58.4 deg. Every row was met, but not the
  10 % margin that we hold there (8.8 MHz, 60.5 deg): UGB missed it at slow_cold (ss, wcs)
  and the signal-role margin at fast_hot (ff, bcs).
- Cause: UGB follows gm1/Cc, and gm1 is lowest at ss and 125 C. Most of the phase lost at the
  crossover comes from the mirror pole at d1 (M3 and M4 are wide and degenerated by MR1 and
  MR2), not from the output pole. The 1.1 k nulling resistor placed its zero near the output
  pole, so a smaller Cc alone traded one figure for the other: 26 x 26 um gave 9.17 MHz at
  slow_cold and 59.5 deg open-loop at fast_hot (ngspice on copies of the openloop run decks
  at 3.0 V and 125 C with Rz and Cc edited in the extracted netlist).
- Fix (first attempt): Cc from 28 x 28 um to 26 x 26 um (1.18 to 1.02 pF) and Rz from 1u/4u
  to 1u/14u rppd (1.1 to 3.7 k), so that the zero moves to about 45 MHz, ahead of the mirror
  pole. The resistor hangs 10 um lower beside the channel and the x column runs down to its
  foot. `signoff run signoff/opamp.toml`: SIGNOFF PASS (zero DRC errors, LVS match, extracted
  gain 89.36 dB at worst). At 3.0 V and 125 C, extracted core, `signoff sim` as above: UGB
  10.29, 9.47 and 11.21 MHz, open-loop phase margin 70.7, 74.1 and 67.1 deg, signal-role
  phase margin 66.3, 69.5 and 62.6 deg, gain 89.38, 89.53 and 89.15 dB at typical, slow_cold
  and fast_hot. At the locked corners UGB is 12.86, 13.97 and 11.28 MHz and the signal-role
  margin 69.5, 74.8 and 63.4 deg.
- Other rows after the fix, extracted core, `signoff sim` with `--samples 2 --seed 1` where
  the row draws mismatch: trim range -24.35 to -24.96 mV and +19.00 to +19.25 mV (unchanged);
  residual offset 80.4 and 82.9 uV at slow_cold, 73.1 and 84.5 uV at fast_hot; THD -90.28 dBc
  at fast_hot; power 4.866 mW at typical; model against transistors 0 LSB at the three
  corners; exchange step 0.26 to 0.48 mV at typical, 0.07 to 0.91 mV at slow_cold and 0.93
  to 1.32 mV at fast_hot. The step 5 us after the exchange is the gain of 10 times the two
  amps' residual offsets apart (fast_hot sample 10001: 73.1 against -19.4 uV, step 0.93 mV),
  so it moves with the codes that each draw lands on: 0.03 to 0.13 mV at fast_hot with the
  old compensation (the same command on the core before the change).

## 36. Output dip at the exchange with the incoming amp as a follower of OUT (ppswitch, attempt 1)
- Seen: exchange bench, input at VCM + 90 mV then VCM - 90 mV, `signoff sim ... exchange` with
  the first handover (in the half clock after the last sample the nulled amp takes its final code
  and closes as a follower of OUT: AINP to OUT, AINN to AOUT). With OUT at VCM + 0.9 V the dip
  was -202 mV and -29 mV us at typical and -272 mV and -37.6 mV us at slow_cold (rows at most
  300 mV and 40 mV us, stretch 50 mV and 5 mV us); with OUT at VCM - 0.9 V, +42 mV and
  +5.5 mV us. thdrun at typical gave -66.5 dBc (window from 100 us, see 38).
- Cause: as a follower of OUT the pair's common mode sits at OUT. Its tail needs about 1.02 V
  above the input (a DC sweep of the extracted core as a follower at typical), so above about
  VCM + 0.35 V at 3.3 V the tail source leaves saturation (tail at 3.29 V with OUT at
  VCM + 0.9 V) and the pair and mirror run at a fraction of their current. At the exchange the
  common mode falls 0.8 V to INP, the tail and the mirror node recharge, and the charge they
  take from the first stage moves the Miller node. Two extracted cores with ideal switches
  gave the same -203 mV and -30 mV us.
- Fix: see 37.

## 37. Handover through level-shift capacitors (ppswitch, attempt 2)
- Change: two 0.3 pF cmim capacitors in each slice hold V(OUT) - V(VCM) outside the handover
  (CP from OUT, CN from OUT through a gate, both bottom plates at VCM). In the handover their
  bottom plates drive AINP and AINN and CN's top moves to AOUT, so the amp still follows OUT
  (by charge conservation AINP = AINN exactly when AOUT = OUT) while its pair's common mode
  stays near VCM. Across the exchange edge the common mode then moves by V(INP) - V(VCM) plus
  the change of OUT during the handover, not by 0.8 V.
- Figures, `signoff sim ... exchange --corner typical` (2 draws): OUT at VCM + 0.9 V, -61 mV
  and -2.3 mV us; at VCM - 0.9 V, +46 mV and +6.1 mV us; step 0.07 to 0.17 mV. thdrun at
  typical: -78.6 dBc. Two extracted cores with ideal switches had predicted -35 and +32 mV,
  -4.6 and +4.2 mV us.
- What is left is the load current: before the edge the incoming amp drives no load, and at
  the edge its output stage must take the 99 uA of 10 kOhm and the 100 kOhm network at 0.9 V.
  The stretch limits (5 mV us, 50 mV, -80 dBc) stay missed.

## 38. Running THD read over the first, uncalibrated phase (thdrun)
- Seen: the first thdrun deck read its window from 100 us, as the frozen thd bench does. The
  fit residual held a 2.6 mV step at the first exchange.
- Cause: until the first exchange (127.5 us) amp 1 carries the signal with its reset code 128;
  it is nulled only in the second phase.
- Fix: the window starts at 130 us, after the first exchange, and holds the exchanges at 247.5
  and 367.5 us. The tone's phase puts the first of them on the output's positive peak.

## 39. exchange_step not judged once the step became small (exchange)
- Seen: with the handover the step 5 us after the edge is 0.07 to 0.17 mV, and signoff did not
  judge the row ("seems not to be printed in mV").
- Cause: signoff takes a figure three orders under its limit as a missing unit prefix.
- Fix: the exchange bench lists step_mv in as_printed; the post prints it in mV.

## 40. CI over its CPU figure (sign-off run time)
- Seen: the `.ci/run` of 1c16075 on a clean clone took 147.5 CPU-minutes (user 8794 s, system
  57 s, /usr/bin/time over the whole tree) and 32 min on 8 cores, against the 100 CPU-minutes
  that we hold it to. A cal run took 356 to 423 s, an exchange run 326 to 379 s and a thdrun
  run 312 to 347 s, eight at once, over the 5 minutes that we hold a whole-circuit run to.
- Cause, as far as measured: the added runs (three thdrun, three loop at 3.0 V and 125 C, six
  model runs for the new planted fault, two more logic runs) are about 2900 CPU-s. Each
  whole-circuit run spends about 20 ms per time point on its 1100 devices, and 58 % of its
  points sit in the 250 ns after each rising clock edge (exchange record, typical). The same
  cal deck of the revision before the handover (d5ff8eb, two draws, typical) took 263 to 291 s
  beside the new one's 324 to 338 s on this machine, and 193 to 225 s in that revision's own
  CI: the machine is slower today, and the new devices and draws add about 20 %.
- Attempts, none kept: KLU on the cal deck (first 140 us) ran over 5 min against 80 s with the
  default solver; the loop bench's transient operating point over 20 us in place of 50 us
  cut its run from 257 to 107 s at slow_cold but landed on a wrong operating point (UGB
  1.08 MHz against 13.86 MHz); a 100 ns step hint for that operating point ran slower than
  the 10 ns one.
- The `.ci/run` of c1130f7, with the same circuits and figures, took 137.3 CPU-minutes and
  30.4 min; its cal runs 334 to 364 s, exchange 307 to 326 s, thdrun 277 to 320 s.
- Not met: listed in signoff/pending (ci_cpu_total).

## 41. Phase margin lost to the quiet input pair (opamp, noise)
- Seen: the pair grown from 20u/2u to 60u/6u and MR1/MR2 from 4u/4u to 12u/12u (nine times
  the area at the same W/L) bring the 0.1 to 10 Hz noise from 22.3 to 7.8 uVrms at fast_hot
  (noise bench, extracted core). On the schematic the open-loop phase margin fell from 77 to
  60 deg at typical and to 53.2 deg at fast_hot, and the signal-role margin through the
  switches to 46.0 deg at typical and 42.7 deg at 3.0 V and 125 C (loop bench).
- Cause: each pair device now has 0.96 pF of Cgs and 0.21 pF of Cgb on the tail (its bulk),
  about 2.7 pF in all. Above 2gm/C(tail), about 12 MHz, the tail no longer follows a
  single-ended input, so the whole signal current goes through the mirror and the mirror pole
  costs twice the phase. A 2.5 pF capacitor on the old pair's tail alone took 12.6 deg.
  Through the switches, the 2 kOhm input gates and the 1.2 pF gate made a pole near 60 MHz.
- Fix: Rz from 3.7 to 9 k (zero near 14 MHz), Cc from 1.02 to 1.26 pF, and the signal-role
  input gates four times wider. Extracted core with schematic switches: signal-role margin
  63.0 deg and UGB 9.56 MHz at the worst of 3.0 V, 125 C. Steps on the way: Rz 7.4 k alone
  gave 54.5 deg at typical through the switches; with the wider gates 53.1 deg at fast_hot;
  eight times wider gates added only 1 deg.

## 42. Latch-up spacing in the wide pair well (opamp layout)
- Seen: KLayout LU.a, 8 places where P+ diffusion of the pair lay more than 20 um from an
  n-well tap, once the pair rows grew to 55 um.
- Cause: the pair's well was tapped only by its ring.
- Fix: an n-tap strip across the well between pair rows, joined to the ring at both ends.

## 43. Comparator delay doubled once drawn (comparator layout)
- Seen: the first drawing gave 0.293 us of delay at 10 mV overdrive at typical against
  0.132 us on the schematic (comparator_delay bench).
- Cause: Metal2 tracks ran across the whole cell and loaded S1 with about 55 fF and X2 with
  about 42 fF; the S1 and X2 gate tracks and columns ran side by side, 4.2 fF of coupling
  that the second stage multiplies as a Miller capacitance.
- Fix: each track runs only from its column to the farthest strip it serves, signal columns
  are 0.6 um wide, the VSS column runs between S1 and X2 and their gate tracks sit 1.6 um
  apart (1.5 fF). 0.172 us at typical, 0.198 us at fast_hot.

## 44. Overlapping vias on the comparator's Z route (comparator layout)
- Seen: KLayout V1.a, V1.b and M2.c1 at one place.
- Cause: the Metal2 route of Z crossed the Metal1 of the thin-oxide gate row, and a landing
  pad on Z added a second overlap, so two vias were drawn over each other.
- Fix: the pad went, the gate row moved up 0.5 um, and the script stops if the route could
  overlap it again.

## 45. The rdac buffers' loops could not be opened on the drawn cell (rdacloop)
- Seen: rdacloop simulated the schematic rdac_core from its own include; with the feedback tie
  drawn inside the cell, the extracted rdac had no input to break.
- Fix: the drawn cell takes the core's pins (VRP, VRN, FBP, FBN); ip/alacrity.spice and the
  decks tie FBP to VRP and FBN to VRN, and rdacloop opens them on the extracted cell.

## 46. rdac faults that no longer reached the simulated netlist (planted faults)
- Seen: once the rdac was extracted, the patches of ip/rdac.spice alone (buffer capacitor,
  span resistor) changed nothing that the benches simulate, and the span patch no longer
  applied (its context held a removed wire-load line).
- Fix: both patches change the schematic and the layout alike and the faults build with
  `make layout`.

## 47. rdacop's device probes unresolved on the extracted rdac (layout/reduce.py)
- Seen: rdacop reads Vds - Vdsat of named devices; the merged transistors of the extraction
  were numbered XR n.
- Fix: reduce.py names each merged transistor after its schematic device where nets, model and
  length single it out.

## 48. Single-cut vias on the rdac's reference rails (rdac layout)
- Seen: by estimate from sheet and cut resistance, each leg switch saw about 27 Ohm on VRN and
  15 Ohm on VRP, against the 67 Ohm by which each link is lengthened to match a switch.
- Fix: 3 x 3 via arrays to every switch, about 4 and 3 Ohm.

## 49. Rule failures of the first drawings (rdac and ppswitch layouts)
- Seen, rdac: NW.e1 (tap 0.60 um from the well edge, rule 0.62), TGO.a at the row ends, V2.a
  (offset cut grids under one pad), TM1.a (a 1.4 um TopMetal1 riser, rule 1.64), Pin.e (VC pin
  on a 0.3 um head), V1.b, and V2/V3/V4.b1 on 4 x 4 via arrays. ppswitch: V4.b1, 34 times, on
  the 4 x 4 Via4 arrays under each capacitor's bottom plate.
- Fix: each moved or resized in the scripts; the capacitor straps are 1.2 um tall (4 x 3
  arrays).

## 50. CI over its CPU figure with four drawn blocks (sign-off run time)
- Seen: the `.ci/run` of 4c952f8 (all four blocks drawn and extracted) passed in 30.2 min on 8
  cores with 118.5 CPU-minutes (user 7048 s, system 63 s), over the 115 held for it.
- Cause, as far as measured: whole-circuit runs are about 102 of those minutes (cal six runs,
  exchange six, thdrun three, model twelve with the planted fault's reruns). A whole-circuit
  run spends 80 % of its time loading devices, at 3.6 Newton iterations a time point, and the
  extraction's capacitors had first made each run a third slower (cal at typical, first 60 us:
  64.1 s against 47.8 s with no parasitic capacitors).
- Attempts before that run, all kept: the loop bench on the analog path with its role pins as
  sources (benches/signalpath.inc), 15.3 to 0.7 min in all; the thd bench the same way from its
  operating point, 4.5 to 2.9 min; the exchange bench ends after the third exchange (375 us
  against 495), the cal bench reads amp 2 in the first clocks of phase 4 (395 us against 490)
  and the power bench reads phase 1 (130 us against 250); layout/reduce.py moves coupling
  capacitors under 1 fF to ground at both ends (64.1 to 47.2 s on the 60 us case).
- Not kept: a larger time-step limit (500 ns and 1 us against 200 ns, 1 to 3 % fewer points:
  the points sit at the clock edges); method=trap (a fifth fewer iterations, but gear is what
  cured the kit's "timestep too small" stops).
- Fix: reltol 2e-4 in the whole-circuit decks (benches/harness.inc), a fifth fewer
  iterations on the 60 us case (11557 to 9214). The cal bench at typical with both draws gave
  the same codes and offsets within 1 nV of the 1e-4 run of 4c952f8's CI; the dips moved by
  0.04 mV in peak.
- Result: the `.ci/run` of 2cef8d3 (with fix 51) passed in 24.3 min on 8 cores with
  87.6 CPU-minutes (user 5203 s, system 55 s); a cal run took 203 to 216 s and an exchange run
  175 to 201 s, eight at once. That of d1b5791 (with fix 52) took 86.3 CPU-minutes.

## 51. A planted fault's build broken by a drawing beside it (make gds)
- Seen: in the `.ci/run` of 976b486 the fault rdac_buffer_cap failed to build ("the fault's
  build failed, which is no catch"): the kit's PCell library could not find
  via_stack_code.py in the temp folder while rdac.py drew. The run of 4c952f8 had built the
  same faults.
- Cause: the library writes each of its modules, preprocessed, under a fixed name in the temp
  folder, loads it and deletes it; the sign-off builds the two rdac faults side by side, so one
  drawing deleted the other's file.
- Fix: `make gds` gives each drawing a temp folder of its own (TMPDIR). Six rdac drawings at
  once then all passed.

## 52. A loop gain of 66 dB at 1 MHz from the solver, not the circuit (openloop, extraction)
- Seen: `make model-temperature` stopped at -40 C: the openloop bench at typical process and
  -40 C found no unity-gain crossing below 1 GHz; its gain rose from 44 dB at 100 kHz to 66 dB
  at 1 MHz, and VC and VCB moved 1.3 V for 1 V at INN. The loop bench at the same point gave
  69.7 deg and 17.7 MHz, and the sign-off's corners were all sane.
- Cause: Magic leaves each rppd's poly body as a floating net, which the extraction ties to
  ground with 1e15 Ohm. With the bench's 1 F coupling capacitor and 1 MH loop break, the sparse
  solver's result at that point was numerical: with the rdac or the core as its schematic, or
  with those resistors at 1 GOhm, the same deck gives 18.9 MHz and 80.9 deg.
- Fix: layout/reduce.py gives the floating islands 1 GOhm (a 0.1 ms time constant on their
  0.1 pF). The bench at typical and -40 C: 90.22 dB, 18.90 MHz, 80.9 deg.

## 53. No operating point for the loop bench on the whole macro (loop)
- Seen: with the loop and thd benches on the whole macro (benches/roles.inc, the shifters and
  the detector in the circuit) the loop bench at typical found no operating point: dynamic and
  true gmin stepping, source stepping and ngspice's transient fallback all failed after 4.5 min
  of CPU. At 3.0 V and 125 C it converged. With ABSENT given its level, amp 1's point converged
  at once but amp 2's, after the role sources were altered, failed the same way.
- Cause: Newton's first guess puts ABSENT and the role shifters' latches where the shifters'
  rest devices and pull-downs fight. A copy of the deck with the detector's output replaced by a
  1 Ohm tie to VSS converged in 10 s; with the detector alone and its output left free, the same.
- Fix: roles.inc sets `.nodeset v(x1.absent)=0` (VDDD is up), and the loop bench gives the
  role shifters' outputs their levels as nodesets from the role parameters, with a `reset` before
  the second role. Both roles converged at once on the schematic shifters: 71.56 and 71.56 deg at
  typical, 12 s for the whole deck.
- Seen again on the extracted macro: in a whole `signoff run` the loop bench lost one role's
  operating point at typical and, once that was mended, at typical with 3.0 V and 125 C; thd lost
  its operating point at typical. Nodesets on the shifters' inner nodes, KLU, gmin 1e-10 and
  other transient-op settings each failed somewhere.
- Fix: a shunt from every node to ground (ngspice's rshunt), 100 MOhm in the loop bench and
  1 GOhm in thd. Every corner of both converged, 35 s of CPU a loop run. The loop gain at 10 Hz
  falls by about 1.4 dB and the margins move by at most 0.05 deg; 100 MOhm cost thd 1.4 dB at
  fast_hot, and 1 GOhm about 0.15 dB (-89.65 against -89.80 dBc with the schematic shifters).

## 54. Rule failures of the first macro drawing (layout/alacrity.py)
- Seen: the kit's deck on the first drawing, with a stand-in for the rdac, gave V3.b1 (34) and
  V4.b1 (935), Pin.f_M3 (12) and V3.b (2).
- Cause: draw.py's vias() puts up to 4 x 4 cuts where two wide tracks cross, and the 4 um supply
  rails made such arrays, which need a wider cut space; the macro's signal pins were 0.6 um
  wide on 0.4 um tracks; at each side stub a pad stack from Metal3 to Metal5 and the stub itself
  each got a Via3 at nearly the same place.
- Fix: vias() takes a limit (3 for the macro, 4 as before for the blocks); each pin is as wide as
  its track; a stub's pads start one metal above the stub. The deck then found nothing.

## 55. First drawing of the shifter tile: 9 rule failures (layout/lsup.py)
- Seen: V1.a 1, V1.b 2, NW.e1 2, pSD.b 2 and M1.d 2 in lsup and lsup1 alone.
- Cause: vias() cut a Via1 wherever a source strip crossed the VSS rail beside the tap's own, and
  two same-net overlaps at one place merged into a 0.29 um cut; the VDD tap sat 0.3 um from the
  side edges, where NW.e1 asks 0.62 um of n-well around it and the cell's edge ends the well; the
  three PMOS PCells' pSD left slivers of 0.04 and 0.12 um; a contacted gate head of 0.29 um square
  is 0.084 um2 of Metal1 (0.09 asked).
- Fix: source strips drawn onto their taps outside the routed shapes, one Metal1 shape a via
  site, the VDD tap 0.7 um from the edges, one pSD over the PMOS row, taller gate heads. No
  error in either cell, in the 16 abutted pairs of both cells in both flips, and in a mixed row
  of 24.

## 56. The kit buffer simulated from its netlist while listed with its layout (configurations)
- Seen: with sg13g2_buf_1 listed with the kit's layout, the comparator bench gave the same delay
  as with its netlist (170.37 ns), and ngspice logged "redefinition of .subckt sg13g2_buf_1,
  ignored". The same warning stood in every earlier run.
- Cause: the kit's standard-cell netlist in [spice] include is read before the cells that signoff
  supplies, and ngspice keeps the first definition of a subcircuit.
- Fix: the include is gone from every configuration; the buffer is a [[cell]] with the kit's
  layout and netlist, and the model bench lists it. The delay is then 170.36 ns.

## 57. The ladder's legs in bit order under a gradient (rdac layout)
- Seen: with a 1 % sheet-resistance gradient along the drawn array, applied to the extracted
  units by their positions, the DNL was 0.108 / 0.110 / 0.125 LSB at typical / slow_cold /
  fast_hot (0.023 / 0.021 / 0.034 without it).
- Cause: in bit order a linear gradient lands on the 127/128 carry.
- Fix: XL6 in the middle and each leg's two units, the link pairs and the termination halves
  mirrored about it; the VCB string in ABBA order. With the gradient in either direction: 0.029 /
  0.027 / 0.043 LSB (signoff/rdac.toml).

## 58. Input noise over its row away from mid-code (noise, rdac and op-amp)
- Seen: the noise bench at codes 0, 64, 128, 192 and 255 gives its worst at code 0: 8.81 /
  8.03 / 9.99 uVrms at typical / slow_cold / fast_hot (limit 8), against 6.62 / 5.84 / 7.77 at
  code 128; 10.52 at code 0 at a fast-NMOS slow-PMOS corner at 3.0 V and 125 C (a scratch
  configuration, not kept).
- Cause, from the .noise contributions at typical, code 0: the rdac gives 3.9 uV, mostly the
  PMOS bias copies' flicker current (XPRN 2.0, XPRP 1.9 uV) through the replicas' 1/gm of 45 k;
  the op-amp gives 7.9 uV, the input pair about 4.2 uV each, the bias diode XMB 3.9 uV and the
  tail XMT 2.0 uV. XMB and XMT reach the input because at code 0 the trimmed mirror is far from
  balance. A noiseless rdac would still leave 7.89 / 8.87 uV at typical / fast_hot.
- Attempt 1 (kept): a 25.6 k rppd under the source of each PMOS bias copy of the rdac: 8.52 /
  7.77 / 9.65 uVrms on the extracted rdac. 36 k (tried first, 8.43 / 7.69 / 9.55 on the
  schematic) left IB at 0.77 V at slow_cold 3.0 V, too near the bias sink's floor.
- Attempt 2: attempt 1 with the buffers' pairs at 20u/8u: 8.27 / 7.55 / 9.37, but the buffers'
  phase margin at fast_hot fell from 65.5 to 58.8 deg; with their loads at 8u/20u too, 8.18 /
  7.47 / 9.27 and 49.4 deg. Not taken.
- Attempt 3: the op-amp's XMB and XMT four times longer at the same current density (XM7 to 50
  fingers), drawn (signoff/opamp.toml passed): 7.37 / 6.50 / 8.66 uVrms, every open-loop row met.
  Not taken: with it one of the two cal runs at typical stopped with "timestep too small" at
  246.8 us, at an exchange. A larger input pair (84u/8.4u, or 74u/7.4u with Rz 5.7 k) met the
  noise (6.14 / 5.44 / 7.17) but no choice of Rz and Cc kept slow_cold's gain margin, fast_hot's
  phase margin (47.1 deg in the signal role) and the hot, low-supply bandwidth together.
- Open: the row stays listed in signoff/pending with 9.65 uVrms at fast_hot. Meeting it needs a
  larger input pair with the compensation reworked, and the tail chain of attempt 3.

## 59. Running THD over its row with the first wiring of the macro (thdrun)
- Seen: in the first whole `signoff run` on the extracted macro, thd_running read -68.64 dBc at
  fast_hot (limit -70; -74.24 with the leaf blocks) and -73.39 at typical. The record at
  fast_hot showed OUT kicked by 2 to 11 mV at each release of the nulled amp's follower reset,
  every 15 us, more in the phases where amp 1 was nulled.
- Cause: the macro's first wiring packed each channel's lanes in order of their start, so SENSE
  ran 1.1 um from VCM and RST1, each amp's output beside INN, and CMP among the analog lanes
  of the top channel; the nulled amp's rail-to-rail output reached OUT through them.
- Fix: the nets are packed by class (quiet analog, the supplies as a shield, swinging outputs,
  logic), 4 um apart; then OUT, each amp's INN and the rest line were moved after the macro's
  review (doc/design_review.rst, M3, M4, M6). The whole run of 11a1e93, with the classes alone,
  gave -73.05 dBc at fast_hot.

## 60. Margins that the drawn macro took from rows (whole-circuit benches)
- Seen, in the `.ci/run` of 17c3878 against that of d1b5791 (four leaf blocks drawn, the
  wiring between them estimated): signal-role phase margin 64.16 against 64.28 deg (63.14
  against 63.26 at 3.0 V and 125 C); running THD -72.80 against -74.24 dBc; exchange dip 9.83
  against 9.46 mV us and 80.0 against 74.6 mV; frozen THD -89.65 against -89.80 dBc; shifter
  skew -1.62 against -1.37 ns; ladder rails settled in 2.05 against 2.00 us; buffer margin
  63.19 against 63.46 deg; reference headroom 277.04 against 277.11 mV; unity-gain bandwidth
  10.770 against 10.779 MHz (9.556 against 9.565 at 3.0 V and 125 C); model residual agreement
  0.28 against 0.07 uV; residual offset 90.9 against 73.0 uV.
- Cause: the macro's own wiring (about 2.4 pF in all) on OUT, each amp's output and inputs and
  SENSE, and its couplings from the nulled amp's rail-to-rail output (failures 59); the drawn
  shifter tile's slower fall (skew); the rdac's new ladder order and bias resistors (buffer
  margin, headroom, bandwidth and settling, each by a fraction of a percent); the extracted
  macro's device order, which draws other mismatch (residual and model agreement; the residual
  is the SAR's quantisation of another offset, and stays within the budget's 210 uV).
- Fix: none needed for a limit; each row keeps at least 4 % of margin (running THD, 2.8 dB).
  The noise row, which now reads its worst code, is missed (failures 58).

## 61. Last-bit dither at a code boundary, and a rule of two agreeing searches (controller)
- Seen: in the model at fast_hot with the comparator's decision noise (12.4 uV rms), an amp
  whose offset falls on the boundary between two codes kept the lower in about half of its
  searches and the upper in the rest, so its signal-role residual stepped by one LSB between
  null phases. Over 10^5 phases (model bench, sim of d732bc4 at fast_hot, both draws) the amp
  moved its kept code in 25013 of 49998 searches and the signal-role residual held
  2.65 to 2.71 uVrms from 0.1 to 10 Hz, against 1 uVrms for the new row last_bit_dither.
- Cause: the last trial of the SAR is decided by noise when the offset sits within a noise
  sigma of the threshold, and every search is kept. The code is then a random telegraph at
  the search rate (4167 searches a second per amp), whose power spreads up to 2 kHz.
- First attempt, on paper: keep a one-LSB move only when two successive searches agree. At even
  odds that moves the code on a quarter of the searches instead of half, a slower telegraph
  that puts more of the same total power below 10 Hz, so the content in the band grows. A
  telegraph of one-LSB steps q (about 170 uV, seen at OUT half the time) that moves λ times a
  second, with its corner below 0.1 Hz, holds about (q/2) sqrt(2 λ (1/0.1 Hz - 1/10 Hz)) / 2π
  in the band: under 1 uVrms only for λ below about 3e-4 a second.
- Fix: the controller keeps a one-LSB move only after AGREE = 24 successive searches of the amp
  found the same code (rtl/alacrity_ctrl.sv). At even odds a run of 24 comes once in
  2^25 searches, so the code moves about once in 2.2 hours (λ = 1.2e-4 a second), which the
  estimate above puts at 0.67 uVrms in the long run. Moves of two LSB or more, and the first
  search after reset, are kept at once, so drift beyond an LSB is still followed; a true
  one-LSB move waits 24 searches of the amp (5.8 ms with one pair, 240 us x NPAIRS each). The
  same 10^5-phase record gives 0 moves and 0 uVrms in the band.

## 62. The clock tree's root over Liberty's fanout limit (flow, one pair)
- Seen: with the agreement counters the single-pair controller grew to 605 cells, and the
  flow's clock tree, with a buffer every 100 um, hung all 16 of its cluster buffers on the root
  buffer, against Liberty's fanout limit of 8 (flow bench on the RTL of 73d36c3 with CTS_BUF_DISTANCE = 100).
- Cause: at 100 um the tree of a 179 um die has a single level above its clusters.
- Fix: CTS_BUF_DISTANCE = 50 (flow/config.mk) gives the tree one more level of buffers, and no
  clock buffer drives more than 5, for one pair and for four.

## 63. The two-pair bench stalled at its first output (pairs, d_cosim)
- Seen: the bench of two macros on one controller had not reached 12 us after 6 CPU-minutes,
  and a deck of the controller and its bridges alone, with no transistor in it, did not reach
  100 ns in 100 s. The one-pair decks run the same bridges in seconds.
- Cause: the cosim wrapper for two pairs had one output port of 48 bits. The Icarus shim of
  d_cosim (ivlng) keeps each port's value in 32 bits, so its loop over the changed bits of a
  wider port never ends, and ngspice spins in the shim's step at the first output change
  (gdb on the stalled run).
- Fix: rtl/alacrity_cosim2.sv gives each pair its own output port of 24 bits, in the same
  order of nodes, so the deck is unchanged. The controller-only deck then ran 12 us in 0.01 s.

## 64. The two-pair bench over its 12 CPU-minutes (pairs)
- Seen: after the fix of 63 each run of the bench took 7.1 min (two draws at typical, `signoff
  sim signoff/alacrity.toml pairs --corner typical --samples 2 --seed 1`), 14.2 CPU-minutes
  for the bench, over the 12 that we hold it to. Its residuals were 76.9 and 65.6 uV.
- Cause: two extracted macros and their logic over 267.5 us, which the second pair's first
  phase needs (its exchange is at 247.5 us). A row of samples needs two draws at least.
- Fix: the deck takes ngspice's KLU solver instead of the default sparse one. The same two runs
  took 5.4 min each and printed the same codes and residuals to the last digit.

## 65. The model bench split every path at the letter r (model bench)
- Seen: `make model-temperature` stopped before its first ramp with "garbled line 1" in the
  ramp's temperatures file, whose lines hold a temperature and a parameter file's path.
- Cause: the bench's line splitter, rewritten for NPAIRS pairs, tests for a carriage return
  with the literal "\r". Icarus does not read that escape and takes it as the letter r, so a
  path broke into several words. The offsets and draws files hold only numbers and were read
  as before, so the 1000-draw record was not touched.
- Fix: the carriage return is matched by its byte value, 13 (model/alacrity_model_tb.sv).

## 66. The model's block runs without the kit buffer (model records)
- Seen: `make model-blocks` failed at every corner, the comparator deck reporting an unknown
  subcircuit sg13g2_buf_1.
- Cause: the comparator deck loads its output with the kit's buffer, which signoff now
  extracts as a cell of its own. The model bench of the sign-off names it, but
  model/records.toml did not.
- Fix: sg13g2_buf_1 is added to the cells of the model_blocks bench in model/records.toml.

## 67. The lockstep bench took 11 minutes for 100000 clocks (logic bench)
- Seen: in the `.ci/run` of 4f44f03 the lockstep bench of `make logic` ran 11.3 min, and again
  in each of the three planted faults that the logic bench judges, about 45 CPU-minutes of the
  run's budget for a bench of two small controllers.
- Cause: every logic bench was built with the pair's model, which the lockstep bench does not
  instantiate. Icarus made the model a root of its own, and its 10 ns loop over SENSE ran
  beside the bench for all 500 ms of simulated time.
- Fix: the lockstep bench is built without the model (Makefile, LOGIC_BENCHES). The same bench
  takes 8.3 s and prints the same counts: 66376 output changes, 3811 exchanges, 0 failures.

## 68. The dither records ran at every draw and again under a planted fault (model bench)
- Seen: in the `.ci/run` of 4f44f03 each of the model bench's six runs (three corners, two
  draws) spent about 4 of its 7 to 8 minutes on the two dither records of 10^5 phases, and the
  planted fault amp2_d8_from_amp1, which the model bench catches, ran all six again one after
  the other: about 48 CPU-minutes for one row. The whole run took 318.6 CPU-minutes against
  the 145 that it is held to (with the lockstep bench of 67).
- Cause: the records rode on the model bench because it already made their block runs. The
  row needs only one record at each corner: the bench places amp 2 on the boundary of the trim
  table that it reads, so a draw moves the boundary and not what the rule does at it; and a
  fault that the model's agreement catches has no use for them.
- Fix: a dither bench of its own (model/dither_bench.py) with the block runs that the records
  need (trimfast, openloop, comparator, noise), once at each corner without mismatch. It takes
  4.2 to 4.5 CPU-minutes a corner here, with the same figures at each corner as before: 0
  moves with the rule, 25013 of 49998 searches without.

## 69. The whole run over its CPU budget on a slower machine (all benches)
- Seen: the `.ci/run` of 2fa3fec, with 67 and 68 mended, took 244.2 CPU-minutes and 62.0 min
  on 8 cores, over the 145 CPU-minutes that it is held to. Its thdrun runs took 6.7 to 8.5 min,
  over the 6 minutes of a whole-circuit run, and the two-pair bench 15.9 min, over its 12.
- Cause: mostly the machine. Two cal runs at typical, alone on it, took 6.4 CPU-minutes
  each; the `.ci/run` of 17c3878 took 3.2 to 4.1 min a cal run, eight at once.
  The whole-circuit benches of the specification (cal, exchange, thdrun, thd, power, the model
  bench's transistor runs) are two thirds of the run and cannot be left out.
- Tried: ngspice's KLU solver in benches/harness.inc, which every whole-circuit deck includes.
  Two cal runs at typical took 711 s of CPU against 768 s without it, a rough comparison (other
  draws and another load), 7 %, too little to change the verdict for a change of solver in
  every locked row's deck; not taken.
- Now: the `.ci/run`s of 18e51be and d2c1fb6, on a machine about twice as fast, took 122.3 and
  123.7 CPU-minutes, within the 145, and the row left signoff/pending. On the slower machine the
  run would still be over. A smaller cut would need fewer whole-circuit runs, which the
  specification's rows fix.

## 70. Parts of the op-amp's NMOS diffusion out of a substrate tie's reach (layout, LU.b)
- Seen: the middle of the trim row and of the first mirror row lay 20 to 30 um from the VSS
  ring around the op-amp's NMOS region, over the kit's 20 um (LU.b, "any portion of
  N+Activ"): 12 parts in each op-amp and 24 in the macro, by layout/latchup.py on the drawing
  of 4b48ef2. The sign-off's DRC passed, because the kit's deck flags only an N+ diffusion
  that no part of comes within 20 um of a tie.
- Cause: the region holds four rows inside one ring, 51 um tall, with no tie between the rows;
  the input pair's n-well had taps between its rows for LU.a, the p-substrate none.
- Fix: a substrate tap across the region between the trim and first mirror rows, joined to the
  ring (layout/opamp.py), and layout/latchup.py, which reads LU.b part by part on every drawn
  cell and the macro in the unit tests (tests/test_latchup.py): 0 parts out of reach in each.

## 71. No operating point for the loop bench at typical with 3.0 V and 125 C (loop)
- Seen: in the CI run of c8125b7, with the op-amp's substrate tap of 70 (opamp wiring 809 fF
  against 806), the loop bench at typical, 3.0 V and 125 C found no operating point in either
  role: Newton, dynamic and true gmin stepping, source stepping and ngspice's transient
  fallback (100 ns steps for 10 us) all failed, the last with "timestep too small". Every
  other corner converged with the same margins to the third decimal as before.
- Cause: the bench's operating point is fragile (53), and the transient fallback's default
  step is coarse for the macro's fast nodes.
- Tried: the fallback with a supply ramp of 10 us (optran 0 0 0 10n 20u 10u) converged to
  another point, IBIAS at 0.49 V against 1.28 V, with the margin at 63.3 deg against 69.2: not
  taken.
- Fix: the loop bench sets the fallback to 10 ns steps for 20 us, with Newton and both
  steppings still tried first. Both roles converge there at 69.21 deg (sim of c8125b7 on the
  extracted macro); 5 ns steps for 40 us give the same figures to the fifth digit, so the point
  is settled. The other five corners keep their figures (CI run of 18e51be).
