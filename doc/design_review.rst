Design review
=============

The plan was reviewed before design (findings F1 to F10), again for the ladder's reference
buffers (case C1), the first cut was reviewed with its netlists and runs (R1 to R8), and the
built specification with its extracted core, model, controller and datasheet (S1 to S5), and
the four drawn blocks with their handover, quieter pair and substrate ties (D1 to D5), the
controller's rule for the last bit and its several pairs (P1 to P6), and the drawn macro's top
level (M1 to M6). The table keeps, for each finding, the failing case, its severity, the fix
or the reason for none, and the run or test that covers it with its result now.

Figures name their run. "CI run" is the `.ci/run` of d4ca571 and "CI run of 1c16075" and "CI
run of d1b5791" and "CI run of 11a1e93" the ones of those revisions, each on a clean clone, whose
`signoff run signoff/alacrity.toml` simulates the op-amp core as its extracted layout and every
other block as its schematic (from d1b5791 on, the rdac, the switch slice and the comparator
too as their extracted layouts, and from 11a1e93 on the whole macro as its extraction);
"crossings" is `make crossings` (doc/crossings.md); "sim" is
`signoff sim signoff/alacrity.toml BENCH --corner C` with no mismatch. Figures of the real-number
model say so.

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
     - cal bench, CI run: every draw calibrates at every corner (residual 26.4 to 85.1 uV over three
       corners and two draws, untrimmed -4.15 to +1.20 mV); make mc: 4 draws at each corner,
       20.7 to 80.0 uV. Large-offset case, CI run, typical sample 2: amp 2 at -3.93 mV; code
       128 rails its output at VCM - 1.63 V, 192 the other way (+1.65 V), every decision
       follows the output's sign, the search ends at 151 with D8 = 1, the code of the trim
       table closest to the offset (doc/mismatch.md). make caloffset finds such a draw for a
       later revision.
   * - F2
     - D8 on the 2R termination weighed a full LSB.
     - high
     - The termination split into two 4R legs, one switched by D8.
     - trim bench, half_lsb_ratio 0.500 at typical (sim), 0.499 to 0.501 at the crossings.
   * - F3
     - The stretch budget did not add up.
     - low
     - Stretch needs a steepest LSB of 150 uV and DNL under 0.15 LSB.
     - trim bench: steepest LSB 216.4 uV at typical (CI run), so the stretch's 150 uV is not met; the
       300 uV budget's 240 uV is met at the three corners and in 60 mismatch draws (make mc,
       up to 237.5 uV), missed at the crossing ff_hot_wcs (242.3 uV).
   * - F4
     - The ladder loaded its own unbuffered reference string.
     - high
     - Each rdac has its own references, buffered under R/500.
     - rdacloop, CI run: output resistance 12.4 to 18.6 Ohm (row rdac_reference_rout, at most 90
       Ohm); DNL 0.020 to 0.032 LSB at the three corners (CI run) and 0.020 to 0.165 LSB over
       20 draws at each corner with 2 um ladder units (make mc; doc/mismatch.md).
   * - F5
     - A trim span that followed VDD spread the range 2 to 4 times over the corners.
     - high
     - Replica references; the span is the replicas' Vgs difference plus 10 uA through a
       12.6 k rppd, since the trim gain per volt of VC hardly moves over the corners with
       MR1 and MR2 at 4u/4u.
     - trim bench, CI run: -24.2 to -25.0 mV and +19.0 to +19.2 mV over the three corners. Crossings:
       -21.9 to -27.3 mV and +17.35 to +21.2 mV. make mc: -21.7 to -27.2 mV and +16.7 to +21.5
       mV over 60 draws.
   * - F6
     - The THD budget could not give -70 dBc.
     - high
     - Second stage 0.6 mA, 90 k / 10 k rppd network, output gate at most 100 Ohm.
     - thd bench, CI run: -90.3 to -95.8 dBc at 2.00 Vpp.
   * - F7
     - Level shifters at the low logic supply, and the power-up order.
     - high
     - Shifters with 3x margin at ss, -40 C, VDDD 1.08 V, VDD 3.6 V, resting at the reset
       state while VDDD is absent. The plan asked for a contention-free stage; the shifter is
       now a ratioed cross-coupled pair (pull-downs 4.0x the pull-ups at that corner, 5.7x at
       3.0 V), because the contention-free version broke the trim bench's DC sweep
       (doc/failures.md, 17). One VDDD-absent detector (vdddet) serves the 22 shifters.
     - lsup bench and power-up decks, CI run: rows shifter_skew, shifter_rest_levels, powerup_* met
       at every corner and crossing; exchange bench, CI run: gap between the two output gates
       0.98 to 1.15 ns (limit 100 ns).
   * - F8
     - Releasing force or freeze mid-phase handed a partial code to the signal path.
     - high
     - Last complete code per amp; release restarts the phase at step 0.
     - logic bench (tests/logic/alacrity_logic_tb.sv, Icarus, around the model), CI run: freeze
       and force asserted and released at each of the 24 clock positions of a phase, failures 0
       (row logic_bench). The planted fault tests/faults/hold_resumes_search.patch (release
       resumes the search where it stopped) is caught.
   * - F9
     - One trim slope could not hold the model within 2 LSB.
     - medium
     - The model reads the trim table of every code.
     - model bench, CI run: the model (model/alacrity_pair.sv with the controller) reads the
       trimfast table of all 512 points at each corner, and its final codes match the
       transistors' of the same draw within 0 to 1 LSB (row model_agreement, at most 2 LSB), with
       each amp's trim slope scaled to its own offsets at codes 64 and 192 (doc/failures.md,
       32). The model's records (doc/model.md): 1000 draws at each corner at most 94.6 uV.
   * - F10
     - CI time.
     - medium
     - Whole-circuit runs at most 4 min (5 min after R5) on one thread.
     - CI run: a cal run 193 to 225 s, an exchange run 198 to 230 s, a model run 122 to 142 s on
       one thread (eight at once on 8 cores); the whole .ci/run 70.8 CPU-minutes (9.7 min on 8
       cores). Met by the merged fingers of the extracted core (doc/failures.md, 23); the
       model's transistor run is two phases.
   * - C1
     - No bench showed the stability of the ladder's reference buffers.
     - medium
     - benches/rdacloop.sp opens each buffer's loop with the real ladder and gate loads.
     - rdacloop, CI run: phase margin 66.5 to 95.3 deg with the 2.1 pF Miller capacitor (row
       rdac_buffer_phase_margin; 56.5 deg with 1.5 pF on the 2 um ladder, doc/failures.md,
       26). The planted fault tests/faults/rdac_buffer_cap.patch (Miller capacitor a digit
       short) fails that row: caught in the CI run (faults: 1 of 1 passed).
   * - R1
     - Reference rails thought slow at power-up (wrong, kept as a check).
     - low
     - None needed.
     - Power-up decks, CI run: rails within 1 LSB 1.6 to 1.9 us after the later supply at every
       corner (1.5 to 1.9 us at the crossings), against the first decision at 27.5 us (rows
       powerup_settling_vdd_first and powerup_settling_vddd_first).
   * - R2
     - Trim range met by 1 % at slow_cold; the characteristic bent (steepest over average
       LSB 1.43).
     - medium
     - MR1 and MR2 4u/4u; span with a fixed IR part; devices of the span sized for
       matching.
     - trim bench, CI run: -24.2 to -25.0 mV and +19.0 to +19.2 mV over the three corners; steepest
       over average LSB 1.25 to 1.30. Misses: +17.35 mV at the crossing ss_cold_bcs and down
       to +16.7 mV in mismatch draws (doc/crossings.md, doc/mismatch.md). DNL under mismatch
       met with 2 um units (0.165 LSB at most over 60 draws). Unequal wiring of the drawn
       core: s3 against s4 0.10 Ohm (about 3 uV of offset), d1 against x 0.07 Ohm
       (layout/wiring.py).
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
     - xtrtol kept at 7 with the bridges (-36 %), shifters of 10 devices in place of 28, no kit
       buffers behind the bridges (-18 %), and the extracted core's fingers merged into one
       device each (-42 %, doc/failures.md, 23).
     - CI run: a cal run 232 to 287 s and an exchange run 218 to 264 s on one thread, the whole
       .ci/run 65.6 CPU-minutes against 80 (57.3 in the .ci/run before, same circuits).
   * - R6
     - Trim sweep needed gmin stepping at slow_cold (475 s).
     - medium
     - A shifter with a unique DC solution; a Gray-order sweep; .nodeset on the ladder, its switches
       and the shifters for the first point.
     - trim bench, CI run: 7 to 12 s at the three corners, 16 s at the crossing ss_cold_hv, each with
       one gmin-stepping event at its first point; mismatch draws take up to 178 (make mc). No
       gmin stepping is not met (signoff/pending, trim_sweep_runtime; doc/failures.md, 25 and
       27).
   * - R7
     - CMP and rst_n enter the flops unsynchronised.
     - medium
     - CMP is sampled on the falling edge before the read edge, so a metastable sample has half
       a clock (2.5 us) to settle; the integration is 7.5 us in place of 10 us (gain about 470
       at fast_hot). rst_n is released through two flops; the harness releases it at 2 us, so
       the first active edge stays at 12.5 us. The follower resets come from one flop each
       (doc/failures.md, 30).
     - logic bench, CI run: the reset test (no unknown output from the assertion of rst_n on,
       release on the second rising edge, asynchronous return to the reset state mid-phase),
       failures 0. cal and exchange benches, CI run: rows met with the new timing.
   * - R8
     - Output dip at each exchange.
     - medium (re-rated with S1: with the roles running it set THD at -47.7 dBc)
     - The handover of S1; rows on the dip's area and peak and on the running THD.
     - As S1.
   * - S1
     - Output falls toward VCM at every exchange; THD -47.7 dBc with the roles running.
     - high
     - In the half clock after its last sample the incoming amp takes its final code and follows
       OUT (TRACK). A plain follower of OUT starved the pair's tail at VCM + 0.9 V (-272 mV,
       -37.6 mV us at slow_cold, doc/failures.md, 36), so it follows through two 0.3 pF
       capacitors that hold V(OUT) - V(VCM) and keep the pair's common mode near VCM
       (doc/failures.md, 37). Rows exchange_dip_area (40 mV us), exchange_dip_peak (300 mV) and
       thd_running (-70 dBc) with their stretch rows.
     - exchange bench, CI run of 1c16075, OUT at VCM +- 0.9 V into 10 kOhm, two draws a corner:
       area 1.72 to 8.37 mV us, peak 36.1 to 75.2 mV (stretch 5 mV us missed at typical and
       fast_hot, 50 mV at every corner). thdrun bench, same run: -80.8 to -75.5 dBc (stretch -80 missed at
       typical and fast_hot). The rest is the load current that the incoming amp takes only at
       the edge. logic bench: freeze, force and rst_n in every half clock of a phase, failures 0;
       planted fault handover_ignores_hold caught.
   * - S2
     - model_agreement passed by construction.
     - high
     - The model takes its parameters from block runs only: openloop, comparator, trimfast for
       the table's shape, and a force sweep of the same netlist (benches/modelforce.sp, the same
       devices in the same order, so the same draw) for each amp's offsets at four codes and its
       null-to-signal line. The transistor null phase is only compared. New row
       model_residual_agreement (30 uV) and a planted fault that only it catches
       (amp2_d8_from_amp1). A seeded decision noise from .noise in the long records.
     - model bench, CI run of 1c16075: codes 0 LSB apart, residuals 0.19 to 1.86 uV apart at
       every corner and draw; the fault caught. The draw check: amp 1's offset at code 128 equal
       to the nanovolt in the force and calibration records (doc/model.md). One search per run
       is compared, not two (run time, doc/failures.md, 33).
   * - S3
     - Input flicker noise 18.7 uVrms in 0.1 to 10 Hz.
     - medium
     - Input pair 60u/6u and MR1/MR2 12u/12u, nine times the area at the same W/L, drawn in
       the core; new row input_noise_low_frequency (8 uVrms) on the noise bench. The pair's
       2.7 pF on the tail cost phase margin; Rz 9 k, Cc 1.26 pF and four times wider input
       gates restored it (doc/failures.md, 41). Noise term in the datasheet's residual budget;
       the model's decision noise follows the new .noise.
     - noise bench, CI run of d1b5791: 5.84 to 7.78 uVrms (fast_hot worst), 850 nV and 73 nV
       per sqrt(Hz) at 10 Hz and 1 kHz at typical (an estimate from .noise). Model, `make
       model-mc` of 4c952f8: decision noise 9.1 to 12.4 uV, residual at most 109.9 uV over
       1000 draws (144.3 uV before).
   * - S4
     - README without its block diagram.
     - low
     - The README opens with what the IP is, its block diagram and the results table; the
       Makefile gives PDK_ROOT and PYTHON_EXE the defaults that .ci/run gives them.
     - README.md of this revision.
   * - S5
     - Bandwidth and phase margin thin at the hot, low-supply crossings.
     - medium
     - Rows open_loop_gain_hot_low, unity_gain_bw_hot_low, phase_margin_hot_low and
       signal_path_phase_margin_hot_low at 3.0 V and 125 C at every corner; Miller capacitor
       1.02 pF and nulling resistor 3.7 k (doc/failures.md, 35) for a 10 % margin there.
     - openloop and loop benches, CI run of 1c16075, at 3.0 V and 125 C: UGB 9.47 to
       11.21 MHz, phase margin 67.1 to 74.1 deg, signal-role margin 60.6 to 67.3 deg (target
       8.8 MHz and 60.5 deg met; the handover's capacitors on OUT took about 2 deg of it).
       CI run of d1b5791, with the quieter pair and Rz 9 k, Cc 1.26 pF: UGB 9.57 to
       10.70 MHz, phase margin 72.4 to 84.1 deg, signal-role margin 63.3 to 74.6 deg.
   * - D1
     - The noise row read only code 128, where the VRP and VRN noise enters VC and VCB alike
       and cancels; off mid-code it missed 8 uVrms (9.99 uVrms at fast_hot, code 0; 10.52 at
       a fast-NMOS slow-PMOS corner at 3.0 V and 125 C).
     - high
     - The noise bench runs codes 0, 64, 128, 192 and 255 and the row holds the worst. A
       25.6 k rppd under each PMOS bias copy of the rdac lowers the reference noise by a third.
       The row is still missed and listed in signoff/pending: most of what is left is the
       op-amp's input pair and tail chain, which the trimmed mirror converts away from
       mid-code; three attempts are recorded (doc/failures.md, 58).
     - noise bench, CI run of 11a1e93: 7.77 to 9.65 uVrms at the worst code (code 0), 5.84 to 7.77 at
       code 128; a noiseless rdac would leave 8.87 uVrms at fast_hot (.noise contributions).
   * - D2
     - The ladder's legs lay in bit order, so a linear gradient landed on the 127/128 carry,
       and the DNL row on an extraction without mismatch could only equal the schematic.
     - medium
     - Legs, links and termination halves mirrored about XL6 so that a linear gradient cancels
       at the MSB, dummies kept. The DNL bench (measure/rdac_dnl.py) scales each extracted
       ladder unit by a 1 % sheet gradient from its centre in the drawing's placement table,
       in both directions (doc/failures.md, 57).
     - signoff/rdac.toml, CI run of 11a1e93: 0.043 LSB at worst with the gradient (0.034 without); the
       bit-order drawing gave 0.125 LSB with the same gradient.
   * - D3
     - reduce.py moved each coupling capacitor under 1 fF to ground before summing the ones
       between the same two nets.
     - low
     - capacitors() sums the pieces of each pair of nets first, then applies the floor.
     - tests/test_reduce.py, test_parallel_pieces_add_before_the_floor; the four drawn blocks'
       reduced netlists were unchanged by it.
   * - D4
     - The SAR's last bit dithers between null phases near a code boundary (model at fast_hot:
       the kept code moved in 25013 of 49998 searches), 2.65 to 2.71 uVrms in 0.1 to 10 Hz
       from one amp, against the 1 uVrms of the row last_bit_dither.
     - medium
     - The controller keeps a one-LSB move only after AGREE = 24 successive searches of the
       amp found the same code; moves of two LSB or more and the first search after reset are
       kept at once (rtl/alacrity_ctrl.sv). A first idea, two agreeing searches, was shown on
       paper to move more of the same power into the band (doc/failures.md, 61).
     - last_bit_dither, sim of d732bc4 at fast_hot over 10^5 phases: 0 moves and 0 uVrms with
       the rule, 2.65 to 2.71 uVrms without; CI run of 18e51be, dither bench at typical,
       slow_cold and fast_hot: 0 moves and 0 uVrms with the rule, 25013 moves and 2.68 to
       2.79 uVrms without. Logic bench, boundary
       sequence (dither, one-LSB move across freeze and force, two-LSB move, restart by one
       search against it): passes; planted fault last_bit_count_kept caught by logic_bench.
       make logic, lockstep bench: NPAIRS = 1 with AGREE = 1 against the controller of 91c71f7,
       100000 clocks and 3811 exchanges, 0 failures (526 with AGREE = 2, as it should differ).
   * - D5
     - In the op-amp's NMOS region, four rows inside one substrate ring 51 um tall, the middle
       of the trim row and of the first mirror row lay 20 to 30 um from a tie, over the kit's
       20 um for any part of N+ diffusion (LU.b): 12 parts in each op-amp, 24 in the macro.
       The kit's deck as the sign-off runs it flags only a diffusion wholly out of reach, so
       signoff/opamp.toml and signoff/macro.toml passed.
     - high
     - A substrate tap across the region between the trim and first mirror rows, joined to the
       ring; layout/latchup.py reads LU.b part by part on every drawn cell and the macro
       (doc/failures.md, 70).
     - tests/test_latchup.py: 0 parts out of reach in each block and the macro (12 and 24
       before the tap, at the places the rule named). CI run of 18e51be: signoff/opamp.toml
       and signoff/macro.toml SIGNOFF PASS with the tap (opamp wiring 809 fF against 806),
       and every row of signoff/alacrity.toml on the extracted macro as before but the
       listed noise row; the loop bench needed a finer transient fallback for its operating
       point at typical with 3.0 V and 125 C (doc/failures.md, 71).
   * - P1
     - The two-pair bench stalled at its first output change: the cosim wrapper had one output
       port of 48 bits, and ngspice's Icarus shim (ivlng) keeps 32 bits a port, so its loop
       over the changed bits never ended.
     - high
     - rtl/alacrity_cosim2.sv gives each pair its own 24-bit output port, in the same order of
       nodes; the single-pair wrapper is unchanged (doc/failures.md, 63).
     - pairs bench, CI run of 18e51be: both pairs end their first null phase with D8 = 1 in
       both draws, residuals 30.1 and 6.6 uV (draw 1) and -40.0 and 24.0 uV (draw 2).
   * - P2
     - The agreement counters and NPAIRS grew the single-pair controller from 352 cells and
       5009.6 um2 to 605 cells and 9391.3 um2; with a clock buffer every 100 um the tree hung 16
       cluster buffers on its root, over Liberty's fanout limit of 8.
     - medium
     - CTS_BUF_DISTANCE = 50 um gives the tree one more level; no clock buffer drives more than
       5 (doc/failures.md, 62). The area is the cost of the rule: each amp keeps its last
       search's 8-bit code and a 5-bit count of agreeing searches. Four pairs share the
       sequencer and the SAR: 0.805 of the area of four single controllers.
     - flow rows, sim of 6baecd0 (RTL of 73d36c3): worst slack 0.109 ns (one pair) and
       0.116 ns (four), 0 fanout, slew, capacitance and DRC violations; CI run of 18e51be:
       the same slacks, 0 routing and DRC violations for one pair and for four.
   * - P3
     - The rule delays a true one-LSB move by 24 searches of the amp, 5.8 ms x NPAIRS
       (23 ms with four pairs), over which drift of 20 uV/C at 10 C/s adds 1.2 uV x NPAIRS.
     - low
     - Kept: the delay is the price of the dither's removal and is far under the drift rate of
       a die; moves of two LSB or more are not delayed. The datasheet gives the wait and its
       cost for NPAIRS.
     - logic bench, boundary sequence: the move is kept on its 24th search and not before;
       doc/datasheet.md, Several pairs.
   * - P4
     - On the model's -40 to 125 C ramp (8300 C a second) each amp of four pairs is searched
       about 20 times, fewer than the 24 of the rule, so no code moves and the worst pair reaches
       -216.7 uV, over the 150 uV stretch though within the 300 uV row.
     - low
     - None: it is the ramp's speed. 24 searches with four pairs take 23 ms, in which a die
       drifts by under 0.1 C; with every search kept the same ramp stays within 106.2 uV.
     - make model-temperature of dbeea45 (the model), doc/model.md, Pairs on one controller:
       0 exchanges over 300 uV for one, two and four pairs.
   * - P5
     - The two-pair bench took 7.1 CPU-minutes a run, 14.2 for its two draws, over the 12
       CPU-minutes that the bench is held to.
     - low
     - The deck takes ngspice's KLU solver (.options klu): 5.4 min a run, with the same codes
       and residuals to the last digit (doc/failures.md, 64).
     - pairs bench, sim at typical, 2 draws, seed 1. CI run of 18e51be, eight runs at once:
       5.1 and 4.4 min, 9.5 for the bench. CI run of 2fa3fec, on a machine about half as fast:
       8.7 and 7.2 min, 15.9 for the bench, over its 12 (doc/failures.md, 69).
   * - P6
     - The whole .ci/run of 4f44f03 took 318.6 CPU-minutes, over its 145: the lockstep logic
       bench was built with the pair's model, whose 10 ns loop ran beside it for 11 min, four
       times over with the planted faults; the dither records ran at all six model runs and
       again under the planted fault amp2_d8_from_amp1.
     - medium
     - The lockstep bench is built without the model (8.3 s, the same counts); the records
       have a bench of their own, once at each corner (doc/failures.md, 67 and 68). The rest
       of the excess is the machine's speed (69).
     - CI runs of 18e51be and d2c1fb6: 122.3 and 123.7 CPU-minutes (32.0 and 31.2 min on 8
       cores), within the 145. CI run of 2fa3fec, on a machine about half as fast: 244.2
       CPU-minutes and 62.0 min, over the 145.
   * - M1
     - The macro's 3.3 V supply pin is named VDD, as the kit flow's 1.2 V core net, whose
       global connection rule joins them; its supply pins are 2 um Metal3 pins on the top edge,
       which the stock power grid (Metal1 rails, TopMetal1 and TopMetal2) cannot reach through
       the full obstruction; there is no Liberty view for timing CMP.
     - high
     - Not mended in this revision: the datasheet says that a chip flow must connect the pins
       by name. Supply pins on the top metals, a renamed analog supply and a Liberty view
       for the logic pins are listed in signoff/pending.
     - OpenROAD's pdngen on a test top level with the macro (a scratch run, not kept):
       u0/VDD joined the core net VDD, u0/VDDD left unconnected.
   * - M2
     - The GDS's cells carried generic names (nmosHV, opamp, lsup): reading alacrity.gds
       and comparator.gds into one layout, as the flow's GDS merge does, put the comparator's
       devices into the macro's cells of the same name.
     - high
     - Every cell under the macro's top takes the prefix ``alacrity_``.
     - tests/test_lef.py, test_drawn_macro_cells_carry_its_prefix; signoff/macro.toml DRC and
       LVS on the renamed drawing, CI run of 17c3878.
   * - M3
     - The two halves' lanes were not mirrored: in amp 2's channel INN ran 0.5 um beside VCB
       (14.1 fF against 1.9 fF in amp 1's), so each follower reset kicked VCB2 alone.
     - medium
     - Lanes and trunks are packed from the axis outward, and each amp's INN is packed apart
       from VC and VCB.
     - extraction of 17c3878: VCB to INN 1.46 fF in both halves, VC to INN 0.27 fF in both.
   * - M4
     - CMP and VDDD went down the edge gap (CMP about 1.4 mm, 27 fF to d1_1), and ABSENT ran
       0.5 um beside RST1 for 318 um (32.6 fF).
     - low
     - Regions are joined through the inner gaps for logic and swinging nets and through the
       outer ones for quiet nets, never through an edge gap that no pin faces; ABSENT is a
       class of its own.
     - extraction of 17c3878: CMP to d1_1 0.08 fF, ABSENT to RST1 0.21 fF.
   * - M5
     - The rdacs' supplies and the shifter row's rails were fed through single cuts, and no
       bench sees wire resistance (parasitics = "c").
     - low
     - Supply stubs 1.2 um wide with pads of 2 x 2 cuts or more, the rails' stubs 2 x 2.
       An extraction with resistance was not run.
     - signoff/macro.toml DRC, CI run of 17c3878.
   * - M6
     - OUT was packed with the quiet nets, 0.5 um from INN (32.6 fF across the user's
       feedback resistor) and VCM (31.1 fF).
     - low
     - OUT is packed with the swinging nets, behind the supply rails.
     - extraction of 17c3878: OUT to INN 0.19 fF, OUT to VCM 0.23 fF.
