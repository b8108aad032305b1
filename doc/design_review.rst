Design review
=============

The plan was reviewed before design (findings F1 to F10), again for the ladder's reference
buffers (case C1), and the first cut was reviewed with its netlists and runs (R1 to R8). The
table keeps, for each finding, the failing case, its severity, the fix or the reason for none,
and the run or test that covers it with its result now.

Figures name their run. "CI run" is the `.ci/run` of this revision on a clean clone, whose
`signoff run signoff/alacrity.toml` simulates the op-amp core as its extracted layout and every
other block as its schematic; "crossings" is `make crossings` (doc/crossings.md); "sim" is
`signoff sim signoff/alacrity.toml BENCH --corner C` with no mismatch. Nothing here comes from a
model, which does not exist yet.

Severity: high, the main function or a locked row fails; medium, a row passes without margin
or only at some corners; low, a figure outside the rows.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - F1
     - The output clamp could not reset a railed nulled amp; the next decision read the old
       sign.
     - high
     - A follower reset (AINN to AOUT, AINP at VCM) for the first clock of each step.
     - cal bench, CI run: every draw calibrates at every corner (residual 29.6 to 81.4 uV over three corners and two draws, untrimmed -0.52 to -2.76 mV). The large-offset
       case (a draw of several mV) is not built: signoff/pending, cal_large_offset_case.
   * - F2
     - D8 on the 2R termination weighed a full LSB.
     - high
     - The termination split into two 4R legs, one switched by D8.
     - trim bench, half_lsb_ratio 0.500 at typical (sim), 0.499 to 0.501 at the crossings.
   * - F3
     - The stretch budget did not add up.
     - low
     - Stretch needs a steepest LSB of 150 uV and DNL under 0.15 LSB.
     - trim bench: steepest LSB 216.5 uV at typical (sim), so the stretch's 150 uV is not met;
       the 300 uV budget's 240 uV is met at the three corners, missed at the crossing
       ff_hot_wcs (242.4 uV).
   * - F4
     - The ladder loaded its own unbuffered reference string.
     - high
     - Each rdac has its own references, buffered under R/500.
     - rdacloop, CI run: output resistance 12.6 to 18.6 Ohm (row rdac_reference_rout, at most 90 Ohm);
       DNL 0.022 LSB at typical (sim), up to 0.29 LSB over 10 draws (doc/mismatch.md, a miss
       against 0.25).
   * - F5
     - A trim span that followed VDD spread the range 2 to 4 times over the corners.
     - high
     - Replica references; the span is the replicas' Vgs difference plus 10 uA through a
       12.6 k rppd, since the trim gain per volt of VC hardly moves over the corners with
       MR1 and MR2 at 4u/4u.
     - trim bench, CI run: -24.2 to -25.0 mV and +19.0 to +19.2 mV over the three corners. Crossings: -21.9 to -27.3 mV and +17.35 to +21.2 mV.
   * - F6
     - The THD budget could not give -70 dBc.
     - high
     - Second stage 0.6 mA, 90 k / 10 k rppd network, output gate at most 100 Ohm.
     - thd bench, CI run: -90.9 to -96.2 dBc at 2.00 Vpp, numerical floor under -150 dBc.
   * - F7
     - Level shifters at the low logic supply, and the power-up order.
     - high
     - Shifters with 3x margin at ss, -40 C, VDDD 1.08 V, VDD 3.6 V, resting at the reset
       state while VDDD is absent. The plan asked for a contention-free stage; the shifter is
       now a ratioed cross-coupled pair (pull-downs 4.0x the pull-ups at that corner, 5.7x at
       3.0 V), because the contention-free version broke the trim bench's DC sweep
       (doc/failures.md, 17). One VDDD-absent detector (vdddet) serves the 22 shifters.
     - lsup bench and power-up decks, CI run: rows shifter_skew, shifter_rest_levels,
       powerup_* met at every corner; exchange bench gap -0.99 to -1.16 ns (an overlap; limit 100 ns).
   * - F8
     - Releasing force or freeze mid-phase handed a partial code to the signal path.
     - high
     - Last complete code per amp; release restarts the phase at step 0.
     - Not covered yet: the controller's bench is later work (signoff/pending, logic_bench).
   * - F9
     - One trim slope could not hold the model within 2 LSB.
     - medium
     - The model reads the trim table of every code.
     - The trim bench writes the table; the model is later work (model_agreement pending).
   * - F10
     - CI time.
     - medium
     - Whole-circuit runs at most 4 min (5 min after R5) on one thread.
     - Not met: the CI run of this revision took 224 CPU-minutes (34.6 min on 8 cores) against 80; a cal or exchange run about 13 to 17 minutes on one thread under that load, against 5 (doc/failures.md, 9, 15, 16; signoff/pending, runtime_budget).
   * - C1
     - No bench showed the stability of the ladder's reference buffers.
     - medium
     - benches/rdacloop.sp opens each buffer's loop with the real ladder and gate loads.
     - rdacloop, CI run: phase margin 65.0 to 91.0 deg (row rdac_buffer_phase_margin). The planted
       fault tests/faults/rdac_buffer_cap.patch (Miller capacitor a digit short) fails that
       row: caught in the CI run (faults: 1 of 1 passed).
   * - R1
     - Reference rails thought slow at power-up (wrong, kept as a check).
     - low
     - None needed.
     - Power-up decks, CI run: rails within 1 LSB 1.3 to 1.6 us after the later supply at
       every corner and crossing, against the first decision at 27.5 us (rows
       powerup_settling_vdd_first and powerup_settling_vddd_first).
   * - R2
     - Trim range met by 1 % at slow_cold; the characteristic bent (steepest over average
       LSB 1.43).
     - medium
     - MR1 and MR2 4u/4u; span with a fixed IR part; devices of the span sized for
       matching.
     - trim bench, CI run: -24.2 to -25.0 mV and +19.0 to +19.2 mV over the three corners; steepest over average LSB 1.22 to 1.29 (sim). Misses:
       +17.35 mV at the crossing ss_cold_bcs and below +18 mV in some mismatch draws
       (doc/crossings.md, doc/mismatch.md). Unequal wiring of the drawn core: s3 against s4
       0.10 Ohm (about 3 uV of offset), d1 against x 0.07 Ohm (layout/wiring.py).
   * - R3
     - rdac buffer tail out of saturation at slow_cold.
     - medium
     - NMOS-input two-stage buffers.
     - rdacop, CI run: smallest Vds - Vdsat of the reference path 278.8 mV at slow_cold, 3.0 V (row
       rdac_reference_headroom, at least 100 mV at 3.0 and 3.6 V).
   * - R4
     - The level shifter's absent detector was not regenerative at 3.0 V; rest levels read
       from a DC operating point.
     - medium
     - One detector for the macro with a defined pull-up that VDDD overpowers; rest levels
       read from transients.
     - lsup bench and power-up decks, CI run: ABSENT at VDD at 3.0 and 3.6 V, rest levels
       within 0.001 mV of their rails.
   * - R5
     - CPU time of the sign-off run.
     - high
     - xtrtol kept at 7 with the bridges (-36 %), shifters of 10 devices in place of 28,
       KLU and no kit buffers behind the bridges (-18 %).
     - Not met: the CI run of this revision took 224 CPU-minutes (34.6 min on 8 cores) against 80; a cal or exchange run about 13 to 17 minutes on one thread under that load, against 5.
   * - R6
     - Trim sweep needed gmin stepping at slow_cold (475 s).
     - medium
     - A shifter with a unique DC solution.
     - trim bench, swept in Gray order: 48 s at slow_cold (sim), 81 s at the crossing
       ss_cold_hv, with one gmin-stepping event at the first point. Not met
       (signoff/pending, trim_sweep_runtime).
   * - R7
     - CMP and rst_n enter the flops unsynchronised.
     - medium
     - Controller work, later.
     - Not covered yet (logic_bench pending).
   * - R8
     - Output dip at each exchange.
     - low
     - The datasheet will show the dip's peak and area; a lower dip is later work.
     - Exchange bench record, CI run: not measured on the exchange bench; the cal bench record of the first CI run of this revision (typical, sample 1, same netlist) dips 29.5 to 136.4 mV at the exchanges and is within 0.1 mV of its 5 us value 0.39 to 0.75 us after the edge.
