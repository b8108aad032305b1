# Model

The real-number model of the pair (model/alacrity_pair.sv) stands in for the two op-amps, their
trim ladders, the signal switches and the comparator. It runs under the controller's own RTL
(rtl/alacrity_ctrl.sv) in model/alacrity_model_tb.sv, so every decision and code is the
controller's. Its parameters come from block runs of the transistor benches at one corner. The
sign-off's model bench (model/agreement.py) holds it to one transistor null phase of the same
mismatch draw, on the final code (model_agreement) and on the residual offset that the nulled
amp then carries in the signal role (model_residual_agreement). We use the model for what the
transistor benches can't afford: many offset draws, a slow temperature ramp and every trim
code. Every figure below is from the model unless it says transistors, with parameters from
the runs named beside it.

## Equations

- An amp's null-role offset at code c (D8 = d) follows the trim table T from the trimfast
  bench, taken relative to code 128 with D8 = 0. In the records it is the amp's mid-code
  offset plus the table: vos(k, c) = vos_mid(k) + T(c) - T(128).
- In the model bench each amp has four offsets of its own draw (anchors), two each side of the
  mid-scale carry: codes 96 and 127, and 128 and 160. On the side that holds c the table only
  gives the shape between the two anchors a and b of that side:
  vos(k, c) = V(k, a) + (V(k, b) - V(k, a)) (T(c) - T(a)) / (T(b) - T(a)). Codes beyond the
  outer anchors follow the same line, and D8 = 1 takes the table's half step at the side's scale.
- In the signal role an amp's input-referred error is
  vos_signal(k, c) = shift(k) + (1 + slope(k)) vos(k, c). The slope holds the gain network's
  ratio error and the output level's effect through the finite gain. This is the residual.
- In its follower reset the nulled amp's output sits at vos A / (1 + A) from VCM.
- When the reset opens, with both inputs at VCM, the output moves as a single-pole amplifier
  from there toward A (vos + n), with the time constant A / (2 pi UGB), and stops at the swing
  limits. n is a fresh normal draw with the decision noise as its sigma at every opening
  (zero in the model bench).
- The comparator reads SENSE (the nulled amp's output) every 10 ns, compares it with its own
  offset and passes the result on after its delay. The controller samples CMP 1.5 clocks
  (7.5 us) after the reset opens.

The SAR decision therefore flips where the nulled amp's offset equals the comparator's offset
divided by the gain G that the amp reaches by the read, G = A (1 - e^(-t/tau)) + A/(1 + A)
e^(-t/tau) with t = 7.5 us less the comparator's delay. G is 633 at typical, 887 at slow_cold
and 492 at fast_hot (the parameters below), so the comparator's offset enters the residual
divided by 500 or more. We call that quotient the comparator term.

### Decision noise

The integration averages the amp's input over the window t, so a decision sees the input noise
weighted by sinc^2(pi f t), whose noise bandwidth is 1 / (2 t), 68 kHz at typical.
measure/noise.py integrates the .noise density of the noise bench (the extracted core with its
ladder at mid-code as a follower, 1 Hz to 10 MHz) through that weight, exactly up to 20 / t and
at the weight's mean above. Flicker noise below the first point (1 Hz) is left out, and noise
slower than a search is drawn afresh at every decision, which overstates its effect on one
code. It is an estimate from .noise, since ngspice has no periodic noise analysis.

| Corner | Window t | Decision noise (rms, at the input) |
|---|---|---|
| typical | 7.330 us | 10.4 uV |
| slow_cold | 7.340 us | 9.1 uV |
| fast_hot | 7.306 us | 12.4 uV |

These are from `make model-blocks` of revision 4c952f8 (model/blocks.py, no mismatch, the four
drawn blocks extracted). With the earlier 20u/2u input pair they were 21.8, 18.9 and 26.1 uV;
the 60u/6u pair cut the flicker part (doc/failures.md, 41). The comparator's own noise
enters divided by G and is left out. The model bench runs with the term at zero, because the
transistor transient it is compared with carries no device noise.

### Testbench options and parameter file

| Plusarg | File lines | Run |
|---|---|---|
| +params=FILE | `name value`, `trim code d8 offset`, `anchor amp code offset` | parameters of one corner for every pair (always needed) |
| +phases=N | | null phases a draw (default 2), each the turn of one pair |
| +seed=N | | seed of the decision noise (default 1), N + p - 1 for pair p |
| +sampled | | the comparator decided at each read only |
| +draws=FILE | `vos1 vos2` (V) for each pair in turn | one run a line |
| +offsets=FILE | `vos1 vos2 cmp_offset` (V) for each pair in turn | one run a line, with the comparator's offset drawn too |
| +temperatures=FILE | `degrees FILE`, one FILE for each pair | one run, temperature ramped from the first set to the last |

The bench is compiled for NPAIRS pairs on one controller (`iverilog
-Palacrity_model_tb.NPAIRS=N`, default 1), each pair with its own model instance, and
`+define+AGREE=N` sets the controller's rule for the last bit. The pairs take their null phases
in turn from pair 1, and with more than one pair every line names its pair after the draw or
phase (`draw D phase K pair P amp A ...`). With +sampled the comparator's 10 ns loop stops and
the bench calls its decision 1 ns before each falling clock edge, where the controller reads
CMP. It sees SENSE as it was one comparator delay before, which the loop only reaches to within
its 10 ns step, so a decision at a code boundary can differ. The long records of 1000 draws and
of the ramp run with +sampled, and `make model-sampled` compares it with the loop
(below). The linearity sweep keeps the loop.

The parameter file names gain, ugb, cmp_offset, cmp_delay, swing_high, swing_low, vos_mid1 and
vos_mid2; decision_noise, signal_shift1/2, signal_slope1/2 and the anchors may be left out,
which leaves their terms out. `load_temperature(FILE, degrees)` stores a parameter set, in
rising temperature, and `set_temperature(degrees)` puts every parameter, the decision noise
and every table entry on the straight line between the two stored sets around that
temperature. Outside the stored span the run stops. The ramp moves linearly from the release
of rst_n to the end of the last phase and is updated on every rising clock edge. With
+temperatures each exchange line is followed by `draw D phase P temperature T C`. The logic
bench (make logic) runs the same model and still reports no failure.

## Agreement with the transistors

The model bench (`signoff sim signoff/alacrity.toml model`, a command bench) runs these decks
through the sign-off's header and netlist at one corner and sample, one after the other:

| Deck | Gives the model | CPU time a run |
|---|---|---|
| trimfast | the trim table T (opamp and rdac alone, another draw) | 3.0 to 5.3 s |
| openloop | A at 10 Hz and the UGB | 1.0 to 1.4 s |
| comparator | its offset and delay | 2.5 to 3.0 s |
| modelforce | each amp's anchors and its signal role's line, from the same draw | 24 to 35 s |
| modelcal | nothing: the transistor record that the model must predict | 71 to 106 s |

The CPU times are those of the six runs below (`signoff sim ... --samples 2 --seed 1`), 111 to
138 s a run in all.

### The force sweep

benches/modelforce.sp drives the macro's pins from the deck, with no controller, and gives
both ladders the same code. Its devices are those of the decks built on harness.inc, in the
same order (the gain network's ten rppd, the comparator's stdcell load, then the macro), and
the kit draws mismatch in the order of the devices, so a seed and sample give it the draw of
modelcal. As a check outside the bench, we read amp 1 at OUT over the gain over 6 to 9.9 us
(code 128, before the controller acts) from both decks' records of each of the six runs below:
the readings are equal to the nanovolt (for example -2109.247 uV at typical, sample 10001). Amp 2 at SENSE over the same window reads 392.67 and -755.83 uV at typical,
where the calseek bench (the cal bench's netlist, `signoff sim ... calseek --samples 2 --seed
1`) prints +393.0 and -756.0 uV at its 1 uV resolution.

| Time | Code | Amp 1 | Amp 2 | Read over |
|---|---|---|---|---|
| 0 to 10 us | 128 | signal | null | 6 to 9.9 us |
| 10 us | 127 | signal | null | the last 0.95 us before the next edge |
| 13 us | 96 | signal | null | as above |
| 16 us | 160 | signal | null | as above |
| 19 us | 128 | null | signal | as above |
| 22 us | 96 | null | signal | to 24.95 us |

The null role is the follower reset, read at SENSE. The signal role is read at OUT over the
gain of 10. Each reading settles to 0.1 uV within 2 us of its edge. Codes 128 and 96 are read
in both roles for each amp, and the straight line through the two pairs gives shift and slope.
Amp 2's anchors are read directly. Amp 1's at 127 and 160 come from its signal-role readings
through its line, and are within 0.1 uV of a direct reading at sample 10001, typical. The 127/128
step carries every bit of the ladder, and its DNL differs between draws by about 0.2 LSB, so
the table's shape is used only within each side of it (doc/failures.md, 34).

### The transistor record

benches/modelcal.sp runs the cal bench's circuit from power-up through one null phase: amp 2
is nulled from reset, the roles exchange at 127.5 us, and the record ends 4.95 us later, before
amp 1's first follower reset opens. The bench reads amp 2's code one clock after the exchange and
its residual at OUT over the gain from 2 to 4.85 us after the exchange (settled to 0.1 uV by
2 us). Nothing of this record goes into the model. One null phase is what the run time allows
(doc/failures.md, 33), so amp 1's search, which starts from the signal role, is not compared.

The model runs one null phase with the decision noise at zero.

| Figure | Row | Limit |
|---|---|---|
| code_error_lsb, the difference of amp 2's final codes | model_agreement | 2 LSB |
| residual_error_uv, the difference of amp 2's residuals in the signal role | model_residual_agreement | 30 uV |

The final codes match when the eight code bits and D8 are equal. Only then is
residual_error_uv printed. With no matched code there is nothing to compare the residual at,
so the bench prints no residual_error_uv, says why on its error output, and the row fails for
want of its figure. residual2_uv and model_residual2_uv are printed in every run.

| Corner, sample | Code, transistors / model | Residual, transistors | Residual, model | residual_error_uv |
|---|---|---|---|---|
| typical, 10001 | 125 / 125 | -48.86 uV | -49.05 uV | 0.19 uV |
| typical, 10002 | 132 / 132 | +3.97 uV | +2.56 uV | 1.41 uV |
| slow_cold, 10001 | 125 / 125 | +64.39 uV | +64.20 uV | 0.19 uV |
| slow_cold, 10002 | 131 / 131 | -9.39 uV | -10.34 uV | 0.95 uV |
| fast_hot, 10001 | 126 / 126 | -61.40 uV | -61.33 uV | 0.07 uV |
| fast_hot, 10002 | 133 / 133 | -44.80 uV | -46.38 uV | 1.58 uV |

From `signoff sim signoff/alacrity.toml model --corner C --samples 2 --seed 1`, the schematic
macro with the extracted op-amp core: every code matched (code_error_lsb 0), and the residuals
agree within 1.6 uV.

### Planted fault

tests/faults/amp2_d8_from_amp1.patch feeds amp 2's D8 level shifter from C1_8 in place of
C2_8. The searches never set D8 and the force sweep holds both D8 pins low, so every block run
reads the same figures as without it. Amp 2 then takes the signal role after its null phase
with its half-LSB leg off, since amp 1's D8 is low.

| Run, faulted copy | typical | slow_cold | fast_hot |
|---|---|---|---|
| model: code_error_lsb | 0, 0 | 0, 0 | 0, 0 |
| model: residual_error_uv | 85.7, 82.9 uV | 87.2, 84.9 uV | 86.1, 83.1 uV |
| cal: residual_offset_uv | 125.2, 239.6 uV | 188.1, 85.6 uV | 137.8, 120.0 uV |

model_residual_agreement misses at every corner, while model_agreement and residual_offset are
met (`signoff sim` of the model and cal benches on a copy with the patch applied, samples 10001
and 10002). In the cal bench's four phases the slip also turns amp 2's leg on while amp 1
carries D8 = 1, so amp 2's residual after its third null phase lies between half and one and a
half LSB below zero, inside the 300 uV row. From the cal runs' residuals, the exchange step
would be at most 10 x 263 uV = 2.6 mV of the 8 mV row. The exchange bench was not run on the
faulted copy.

## Parameters

`make model-blocks` runs `signoff sim model/records.toml model_blocks` at the three corners.
Its command bench (model/blocks.py) runs the trimfast, openloop, comparator and noise decks
through the sign-off's header and netlist, as model/agreement.py does, without mismatch and with
the four drawn blocks extracted. It writes each corner's parameter file with zero mid-code
offsets and no anchors, and each record sets its own offsets. The figures below are from that
run of revision 4c952f8, which the 1000-draw record below uses.

| Parameter | Bench | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Open-loop gain A (10 Hz) | openloop | 90.56 dB | 90.00 dB | 90.32 dB |
| UGB | openloop | 13.85 MHz | 19.50 MHz | 10.78 MHz |
| Comparator offset | comparator | +0.018 mV | +0.008 mV | +0.065 mV |
| Comparator delay (10 mV overdrive) | comparator | 170 ns | 160 ns | 194 ns |
| Trim at code 0, D8 = 0 | trimfast | -23.96 mV | -24.97 mV | -23.41 mV |
| Trim at code 255, D8 = 1 | trimfast | +19.30 mV | +19.67 mV | +19.40 mV |
| LSB, smallest to largest | trimfast | 136.0 to 214.1 uV | 137.2 to 225.0 uV | 137.5 to 208.0 uV |
| D8 step over the local LSB | trimfast | 0.488 to 0.512 | 0.490 to 0.510 | 0.484 to 0.517 |
| Output swing from VCM | estimate, 0.1 V from each rail | 1.55 V | 1.40 V | 1.70 V |
| Gain at the read, G | from A, UGB and delay | 633 | 887 | 492 |
| Decision noise | noise, through the integration window | 10.4 uV | 9.1 uV | 12.4 uV |

The trim values are relative to code 128 with D8 = 0. A mid-code offset can be nulled between
-19.37 and +23.96 mV at typical (-19.74 to +24.97 mV at slow_cold, -19.47 to +23.40 mV at
fast_hot). These are the offsets that codes 255 and 0 with D8 = 1 null, widened by half an end
LSB, and we call this the nulled span.

## Sampled comparator

`make model-sampled` runs the first draws of the 1000-draw record twice, with +sampled and with
the comparator's 10 ns loop, with the decision noise and the same noise seeds, and compares
every exchange's final code, D8 and residual.

| Run | Draws | Phases a draw | Exchanges | Codes that differ | Residuals that differ |
|---|---|---|---|---|---|
| typical, one pair | 300 | 3 | 900 | 0 | 0 |
| slow_cold, one pair | 300 | 3 | 900 | 0 | 0 |
| fast_hot, one pair | 300 | 3 | 900 | 0 | 0 |
| typical, four pairs | 100 | 12 | 1200 | 0 | 0 |

From the model, the sampled comparator decides as the loop does on every one of the 3900
exchanges (`make model-sampled` of dbeea45). With four pairs a draw of 12 phases took 2.5 s of
CPU time with the loop and 0.03 s sampled (200 draws of the bench alone on
tests/cases/logic_params.txt), so the long records run sampled.

## Residual over 1000 draws

`make model-mc` runs 1000 draws at each corner, the same draws at each. Each amp's mid-code
offset is drawn from a normal distribution with a 4 mV sigma (seed 1), which is the plan's
budget for one amp. We measured no larger spread, because the transistor draws so far range
from -4.15 to +1.20 mV (doc/mismatch.md). The 1000 draws range from -14.20 to +15.01 mV, with a
sample sigma of 4.03 mV. The comparator's offset is the corner's own plus a normal draw with a
0.69 mV sigma (-2.18 to +2.20 mV). Each draw runs three null phases, and the residual is the
larger magnitude of amp 1 (its code from phase 2) and amp 2 (its code from phase 3), as in the
specification's row.

Each draw runs with the corner's decision noise (seed 1) and once more without it.

| Corner | Decision noise | Max | 99.9 % | 99 % | Median | Over 300 uV | Over 150 uV | Codes moved by the noise |
|---|---|---|---|---|---|---|---|---|
| typical | 10.4 uV | 114.0 uV | 108.7 uV | 98.4 uV | 60.2 uV | 0 | 0 | 111 of 2000 |
| slow_cold | 9.1 uV | 108.8 uV | 107.7 uV | 99.6 uV | 61.4 uV | 0 | 0 | 88 of 2000 |
| fast_hot | 12.4 uV | 118.5 uV | 109.7 uV | 100.7 uV | 58.3 uV | 0 | 0 | 107 of 2000 |
| typical, no noise | 0 | 89.2 uV | | | 60.2 uV | 0 | 0 | |
| slow_cold, no noise | 0 | 92.3 uV | | | 61.4 uV | 0 | 0 | |
| fast_hot, no noise | 0 | 89.2 uV | | | 58.3 uV | 0 | 0 | |

These are from `make model-mc` of revision af0ddf2 (the model with the controller's rule for
the last bit, AGREE = 24, and the sampled comparator), with the parameters of its own
model-blocks run, whose block figures lie within 0.5 % of the Parameters table.
The record's own summary gives no 99.9 % and 99 % points for the runs without noise. From the
model, no draw misses the 300 uV limit or the 150 uV stretch at any corner, and no draw lies
beyond the trim range. Without the noise the residual is the trim's quantisation and the
comparator term: the largest at slow_cold, draw 355 (amp 2 at +8.09 mV, code 83), is 92.3 uV.

The noise moves the last decision of a search wherever the offset lies within about its sigma
of a code boundary. It moved 4 to 6 % of the final codes, each by one, and the largest residual
grows by 16 to 29 uV: at fast_hot, draw 598 ends amp 1 at code 92 with +118.5 uV where the
noise-free run ends at 91 with 56.3 uV. Amp 1 is searched once in the three phases and takes
its code at once. Amp 2 is searched twice, and the rule keeps its first code when the second
search lands one LSB away, so the noise of either of its searches can stand. The record of
4c952f8, which kept every search and ran the comparator's 10 ns loop, gave at most 109.9 uV.
With the earlier input pair (decision noise 18.9 to 26.1 uV) it gave at most 144.3 uV and
moved 9 to 12 % of the codes. Tables are in build/records/mc/CORNER/draws.csv (quiet_code1,
quiet_code2 and quiet_residual_uv are the run without noise).

### Four pairs on one controller

The same record runs the 1000 draws once more with the bench compiled for four pairs
(NPAIRS = 4) on one controller, through 12 phases a draw, so that each pair has three null
phases of its own. Pair 1 takes the draws above and pairs 2 to 4 the next draws of the same
generator (seed 1), with the same sigmas. Each pair's noise has its own seed (1 to 4). A pair's
residual is taken after its own third null phase, as for one pair, and judged against the
same limits.

| Corner | Pair 1 | Pair 2 | Pair 3 | Pair 4 | Worst of the four | Over 150 uV | Over 300 uV |
|---|---|---|---|---|---|---|---|
| typical | 114.0 uV | 106.6 uV | 118.1 uV | 124.3 uV | 124.3 uV (pair 4, draw 950) | 0 of 4000 | 0 of 4000 |
| slow_cold | 108.8 uV | 120.7 uV | 109.9 uV | 111.4 uV | 120.7 uV (pair 2, draw 109) | 0 of 4000 | 0 of 4000 |
| fast_hot | 118.5 uV | 113.2 uV | 114.5 uV | 106.5 uV | 118.5 uV (pair 1, draw 598) | 0 of 4000 | 0 of 4000 |
| no noise, worst over the corners | 92.3 uV | 96.3 uV | 96.8 uV | 93.3 uV | 96.8 uV (pair 3, slow_cold) | | |

These are from the same `make model-mc` of af0ddf2 (the model). Pair 1's final codes equal
those of the single pair on every draw at every corner (0 of 2000 differ), so sharing the
sequencer and the SAR engine changes nothing in a pair's own searches. The other pairs' worst
residuals lie within the single pair's spread over other draws: the medians are 58.5 to
62.6 uV and the 99 % points 96.3 to 103.0 uV. No pair misses the 300 uV limit or the
stretch. The tables are build/records/mc/CORNER/pairs4/draws.csv, and build/records/mc/pairs4.csv
holds each pair's worst and the worst of the four at each corner.

![Residual histogram per corner](model_mc.png)

## Residual over a temperature ramp

`make model-temperature` runs the model_blocks bench at typical process and supply at -40, 0,
27, 55, 85, 105 and 125 C (`signoff sim ... --at temp=...` works on a command bench). It then
runs the reset-only calseek bench at the same temperatures with seed 1, whose samples 10001
to 10004 are four fixed draws (`signoff sim --samples 4 --seed 1`; the sign-off's own draws,
samples 1 and 2, are others). Each draw keeps its mismatch at every temperature. calseek gives
each amp's offset at code 128 with D8 = 0 (amp 2's at SENSE, printed to 1 uV). At 27 C the
first two are the draws of the model bench's runs at typical with the same seed. These figures
are from `make model-temperature` of revision dbeea45, with the four drawn blocks extracted.
The draws differ from those of d1b5791, because the macro's wiring since then holds the
devices in another order.

| Temp | A | UGB | Comparator offset | Delay | Decision noise | Trim, code 0 to 255 |
|---|---|---|---|---|---|---|
| -40 C | 32451 | 18.88 MHz | +0.005 mV | 155 ns | 8.8 uV | -23.65 to +18.85 mV |
| 0 C | 33389 | 15.55 MHz | +0.012 mV | 164 ns | 9.8 uV | -23.84 to +19.11 mV |
| 27 C | 33745 | 13.91 MHz | +0.018 mV | 170 ns | 10.4 uV | -23.97 to +19.31 mV |
| 55 C | 33845 | 12.54 MHz | +0.027 mV | 178 ns | 11.1 uV | -24.13 to +19.54 mV |
| 85 C | 33626 | 11.37 MHz | +0.040 mV | 188 ns | 11.8 uV | -24.33 to +19.81 mV |
| 105 C | 33278 | 10.71 MHz | +0.053 mV | 194 ns | 12.2 uV | -24.49 to +20.01 mV |
| 125 C | 32748 | 10.10 MHz | +0.070 mV | 201 ns | 12.7 uV | -24.67 to +20.23 mV |

| Temp | Draw 10001, amps 1 and 2 | Draw 10002 | Draw 10003 | Draw 10004 |
|---|---|---|---|---|
| -40 C | +116.2, -172.0 uV | +765.0, -750.0 uV | -602.0, -562.0 uV | -605.7, -109.0 uV |
| 0 C | +120.1, -184.0 uV | +739.1, -762.0 uV | -645.4, -589.0 uV | -608.8, -154.0 uV |
| 27 C | +123.1, -192.0 uV | +721.0, -770.0 uV | -674.4, -608.0 uV | -609.9, -185.0 uV |
| 55 C | +125.3, -201.0 uV | +701.8, -779.0 uV | -704.7, -628.0 uV | -611.5, -218.0 uV |
| 85 C | +125.6, -211.0 uV | +680.0, -791.0 uV | -738.1, -651.0 uV | -614.8, -254.0 uV |
| 105 C | +123.9, -219.0 uV | +664.3, -800.0 uV | -761.6, -668.0 uV | -618.6, -279.0 uV |
| 125 C | +119.2, -229.0 uV | +646.1, -811.0 uV | -787.5, -687.0 uV | -625.2, -305.0 uV |

The model loads the seven sets and ramps from -40 to 125 C over 165 phases, which is 1 C a
phase, with the decision noise of each temperature (seed 1) and the sampled comparator. Each
ramp runs with the controller's rule for the last bit (AGREE = 24) and once more with every
search kept (AGREE = 1). Note that this is far faster than any real ramp (165 C in 20 ms). The
model is quasi-static, however, and the speed enters only through the degrees that pass
between two searches of an amp.

| Draw | Worst residual, rule | Codes held, rule (changes) | Worst residual, every search kept | Over 300 uV |
|---|---|---|---|---|
| 10001 | +73.6 uV (amp 2, code 129, -39 C) | amp 1: 127; amp 2: 129 (0) | -98.5 uV (amp 2, code 128, -9 C) | 0 |
| 10002 | -132.1 uV (amp 1, code 123, 124 C) | amp 1: 123; amp 2: 132 (0) | +111.1 uV (amp 1, code 124, 54 C) | 0 |
| 10003 | -142.5 uV (amp 1, code 131, 86 C) | amp 1: 131 to 132 (1); amp 2: 131 (0) | -101.9 uV (amp 1, code 131, 40 C) | 0 |
| 10004 | -140.6 uV (amp 2, code 128, 61 C) | amp 1: 131 (0); amp 2: 128 to 129 (1) | -87.9 uV (amp 2, code 128, 15 C) | 0 |

From the model, every exchange of the four ramps of one pair stays within 142.5 uV, under the
stretch as well. An amp drifts with its mid-code offset and with the trim table's span, which
grows by 6 % from -40 to 125 C. With every search kept its code steps by one where the
residual passes half an LSB, and the residual stays within 111.1 uV. The rule takes such a
one-LSB step only after 24 agreeing searches of the amp, which the ramp passes in 48 C, so the
residual runs on toward one LSB before the code follows: the worst of draws 10002 to 10004
is 21 to 53 uV higher than with every search kept. Draw 10003's amp 1, for example, reaches
-142.5 uV at code 131 and 86 C, and its next search moves it to 132 with +25.7 uV. The d1b5791 record, which kept every search and ran
the comparator's loop, gave at most 98.4 uV on its two other draws. Tables are in
build/records/temperature/sample_*/exchanges.csv and agree1/exchanges.csv beside them.

### Pairs on one controller

The same record ramps two and four pairs on one controller over the same 165 phases, pair k on
draw 10000 + k, so the ramp keeps its rate in degrees a second. Each amp is then nulled every
2 x NPAIRS phases: every 4 C of the ramp with two pairs and every 8 C with four.

| Pairs | Rule | Pair 1 (10001) | Pair 2 (10002) | Pair 3 (10003) | Pair 4 (10004) | Worst of the pairs | Over 300 uV |
|---|---|---|---|---|---|---|---|
| 2 | AGREE = 24 | +73.6 uV | -132.1 uV | | | -132.1 uV (pair 2, 124 C) | 0 |
| 2 | every search kept | -106.7 uV | -91.6 uV | | | -106.7 uV (pair 1, 21 C) | 0 |
| 4 | AGREE = 24 | +73.6 uV | -124.9 uV | -174.1 uV | -216.7 uV | -216.7 uV (pair 4, amp 2, code 128, 124 C) | 0 |
| 4 | every search kept | -92.4 uV | -106.2 uV | +94.4 uV | +81.8 uV | -106.2 uV (pair 2, 102 C) | 0 |
| 1 | AGREE = 24 | +73.6 uV | -132.1 uV | -142.5 uV | -140.6 uV | | 0 |

These are from the same `make model-temperature` of dbeea45 (the model). No exchange of any
pair misses the 300 uV limit. With four pairs under the rule, pairs 3 and 4 pass the 150 uV
stretch: each amp is searched about 20 times over the whole ramp, fewer than the 24 that a
one-LSB move waits for, so no code moves at all, and the residual of pair 4's amp 2 reaches
-216.7 uV at 124 C where alone it stepped to code 129 at 63 C. This is the ramp's speed, not a
limit of the controller. The rule's delay is 24 searches, 23 ms with four pairs (24 x 960 us),
and the ramp covers 190 C in that time. A real die, whose temperature moves a few degrees a
second at most, drifts by under 0.1 C in it. With every search kept the four pairs stay
within 106.2 uV, as one pair does. The tables are build/records/temperature/pairs{2,4}/exchanges.csv,
and build/records/temperature/pairs.csv holds each pair's worst and the worst of the pairs.

![Residual and final codes over the ramp](model_temperature.png)

## Trim linearity

`make model-linearity` sweeps amp 2's mid-code offset in 20 uV steps, under a quarter of the
smallest LSB. The sweep runs from 3 mV beyond one end of the nulled span to 3 mV beyond the
other, at each corner, with one null phase and amp 1 at zero, and with the decision noise at
zero so that the quantiser alone is checked. The bound inside the span is half the local LSB
(the step from the final code to the next) plus the comparator term.

| Corner | Points | Codes reached | Monotonic | Largest residual inside the span | Largest residual over its bound | Points over the bound |
|---|---|---|---|---|---|---|
| typical | 2468 | 256 of 256 | yes | 103.2 uV | 0.999 | 0 |
| slow_cold | 2536 | 256 of 256 | yes | 107.0 uV | 1.004 | 6 |
| fast_hot | 2445 | 256 of 256 | yes | 97.7 uV | 1.004 | 5 |

These are from `make model-linearity` of revision d1b5791, with the parameters of its own
model-blocks run (the four drawn blocks extracted). From the model, every code is reached and
the code falls monotonically as the offset rises at every corner. Eleven points exceed the
bound, by at most 0.5 uV, and are listed as misses:

| Corner | Offset | Code | Residual | Bound |
|---|---|---|---|---|
| slow_cold | -15.637 mV | 226 | -72.0 uV | 71.9 uV |
| slow_cold | -15.057 mV | 222 | -73.0 uV | 72.9 uV |
| slow_cold | +1.563 mV | 119 | +87.5 uV | 87.4 uV |
| slow_cold | +2.443 mV | 114 | +88.5 uV | 88.4 uV |
| slow_cold | +17.303 mV | 36 | +103.8 uV | 103.6 uV |
| slow_cold | +22.563 mV | 11 | +107.0 uV | 106.5 uV |
| fast_hot | -19.332 mV | 255 | +70.1 uV | 70.0 uV |
| fast_hot | -16.352 mV | 233 | -72.3 uV | 72.3 uV |
| fast_hot | +11.308 mV | 63 | +89.3 uV | 89.2 uV |
| fast_hot | +14.828 mV | 44 | +95.4 uV | 95.3 uV |
| fast_hot | +19.228 mV | 21 | +97.0 uV | 96.6 uV |

Each lies at the edge of its code's interval, where the code's D8 step differs from half its
LSB (0.484 to 0.517 of it, Parameters above). The residual's true bound is the larger of the D8
step and the LSB less the D8 step, not half the LSB. Beyond the nulled span the code stays at 0
or 255 and the residual grows one for one with the offset, up to 3.1 mV at the sweep's ends
(about 300 points a corner). The earlier core gave four such points, by 0.04 to 0.33 uV.

![Final code and residual against the offset](model_linearity.png)

## Runs

Each target rebuilds the layout extraction first, as the other targets do. The CPU time is the
user time of the whole target, ngspice and the model included.

| Target | Runs | CPU time |
|---|---|---|
| `make model-mc` | model-blocks (trimfast, openloop, comparator and noise at 3 corners), then at each corner 1000 draws of three phases for one pair and of 12 phases for four pairs, each with and without the decision noise | 248 s |
| `make model-temperature` | 7 block runs, 28 calseek runs, 12 ramps of 165 phases (four draws alone, two and four pairs, each with both rules for the last bit) | 824 s |
| `make model-sampled` | model-blocks, then 300 draws of one pair at each corner and 100 draws of four pairs at typical, sampled and with the loop | 610 s |
| `make model-linearity` | model-blocks, then 7449 points of one phase | 554 s |

These are the user times of the runs of af0ddf2 (model-mc), dbeea45 (model-temperature and
model-sampled) and d1b5791 (model-linearity). Those of dbeea45 ran beside the other workers of
the same 8 cores. The records step of model-temperature, run alone (model/records.py), took 121 s.

Summaries are in build/records/{mc,temperature,sampled,linearity}/summary.txt. A record with a miss
still writes its tables and plot, then exits with an error, so `make model-linearity` fails on
the eleven points above. model/plots.py draws the three plots from the tables.
