# alacrity-null: review table

One line for each finding of the plan's design review (F1 to F10), naming the run or test that
shows it handled and its result now, then the cases of the second review of the plan. All
figures are from schematic runs (`signoff sim signoff/alacrity.toml BENCH --corner C`, or the
whole `signoff run` of `.ci/run` on a clean clone where the line says so); nothing here is from an extracted layout or the
model, which do not exist yet. "Nominal" means a run with no mismatch (`--samples 0`).

## Findings of the first review (F1 to F10)

| Finding | How it is handled | Shown by | Result now |
|---|---|---|---|
| F1 follower reset, not a clamp | ppswitch closes AINN to AOUT with AINP at VCM while RST = 1; the controller closes RST for the first clock of each step | cal bench in `.ci/run`'s whole `signoff run` (typical, sample 1) | Amp 2's first search: SENSE railed at +1088 mV and -1636 mV after the first two integrations, and each following reset brought it back to within the trial code's offset of VCM (-7.9 mV, then -3.1 mV); trial 0x76 left +4 uV, which the comparator read as high (+3.6 mV after the integration), so the search ended at 0x75 with D8 = 1; residual -64 uV. Over the six cal runs (three corners, two draws) the residual is 32 to 64 uV. The planned large-offset case (a railed step followed by a residual of the other sign, codes checked against the trim table) is not built yet. |
| F2 D8 weighs half an LSB | split 4R termination, one leg fixed at VRN through an always-on switch, one switched by D8 (ip/rdac.spice) | trim bench, half_lsb_ratio | 0.502 at typical (0.435 to 0.572 over the codes), 0.502 at slow_cold and fast_hot |
| F3 stretch budget | budget table in the architecture; trim bench prints steepest_lsb_uv and dnl_lsb | trim bench at three corners | steepest_lsb_uv 190.2 / 199.7 / 224.7 uV (slow_cold / typical / fast_hot): within the 240 uV of the 300 uV budget, not within the stretch's 150 uV; dnl_lsb 0.116 / 0.116 / 0.131, within 0.25, not within the stretch's 0.15 at fast_hot |
| F4 ladder loads its reference | each rdac has its own replicas and two buffers (PMOS-pair OTA and PMOS follower), output resistance under R/500 = 100 Ohm | rdacloop bench (output resistance), trim bench (dnl_lsb, offset_monotonic) | closed-loop output resistance 57 to 71 Ohm at codes 0, 128, 255 (typical); dnl_lsb 0.116, offset monotonic in the code at all three corners |
| F5 trim gain follows the overdrive | VRN and VRP are gate voltages of diode-connected NMOS of the trim device's type at 10 uA each, their lengths setting the span in proportion to the overdrive | trim bench at three corners | range -18.74 / +15.17 mV (slow_cold), -19.57 / +16.00 (typical), -21.87 / +18.10 (fast_hot): every corner meets +-15 mV; the low side passes 20 mV at fast_hot (no row bounds it). The crossings are not run yet. |
| F6 THD budget | second stage 0.6 mA, gain-10 network 90 k / 10 k in rppd, output gate at most 100 Ohm | thd bench in the whole `signoff run` | thd_dbc -91.98 / -91.31 / -86.85 dBc (slow_cold / typical / fast_hot) at 2.00 Vpp into 10 kOhm; numerical floor -147.5 to -148.6 dBc |
| F7 level shifters and power-up | contention-free shifter, rests at its reset state while VDDD is absent (lsup and lsup1 from one core) | lsup bench, typical; exchange bench gap_ns in the whole `signoff run` | delays 0.665 / 0.636 ns, rest levels 0 V and 3.3 V with VDDD at 0; output-gate gap at the exchanges after calibration 0.008 to 0.120 ns over three corners and two draws (limit 100 ns). The exchange bench's waveform (typical, sample 1, the same run) dips about 122 mV at 200 ns after each exchange, as the incoming amp leaves its follower reset at VCM while OUT sits 0.5 V above it, and is within 0.1 mV of its 5 us value by 1 us; the row reads at 5 us. The lsup bench at the crossings (ss, -40 C, VDDD 1.08 V, VDD 3.6 V) and the power-up deck for each supply order are not built yet. |
| F8 force and freeze restart | each amp's last complete code in its own register; force only overrides the ladders; releasing either restarts at step 0 (rtl/alacrity_ctrl.sv) | none yet | The controller's bench, which would release both pins at every clock position, is not built yet (logic_bench is pending). |
| F9 the model reads the trim table | the trim bench writes trim_table.csv (every code, D8 = 0 and 1) at each corner | trim bench | The table exists; the model is not built yet (model_agreement is pending). |
| F10 CI time | whole-circuit runs with few saved nodes and a 200 ns maximum step, from power-up | timing of the runs | Not met for the runs with the controller active: a cal or exchange run takes about 10 min on one thread (over the 4 min budget; doc/failures.md, 9); the frozen thd run about 3 min (eight runs sharing 8 cores). The whole `.ci/run` of this revision took 24 min on 8 cores on a clean clone (its spec check 1458 s). |

## Cases of the second review of the plan

Entered where the case held for the plan; each names the run that settles it now.

| Case | Held for the plan? | Now |
|---|---|---|
| 1. No bench showed the stability of the ladder's reference buffers (VRN and VRP feed the R-2R ladder through feedback buffers under R/500; a buffer near instability would still settle within the reset, and neither the DC trim sweep nor the late offset read would see it) | Yes: the plan's benches covered only the two op-amps' loops. | Fixed: benches/rdacloop.sp breaks each buffer's loop at its feedback gate (rdac_core has the feedback inputs as ports; rdac ties them), with the real ladder, switches, divider and the op-amp's trim-gate loads, at codes 0, 128 and 255, and prints the phase margin of each of the six cases. The project's row rdac_buffer_phase_margin (at least 55 deg) holds its worst at every corner: 74.8 deg at typical, 78.6 at slow_cold, 72.8 at fast_hot (unity-gain frequency 1.5 to 1.8 MHz, DC loop gain 39 to 44 dB). |
