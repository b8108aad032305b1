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
| +params=FILE | `name value`, `trim code d8 offset`, `anchor amp code offset` | parameters of one corner (always needed) |
| +phases=N | | null phases a draw (default 2) |
| +seed=N | | seed of the decision noise (default 1) |
| +draws=FILE | `vos1 vos2` (V) | one run a line |
| +offsets=FILE | `vos1 vos2 cmp_offset` (V) | one run a line, with the comparator's offset drawn too |
| +temperatures=FILE | `degrees FILE` | one run, temperature ramped from the first set to the last |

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
| typical | 10.4 uV | 109.2 uV | 107.9 uV | 97.4 uV | 60.1 uV | 0 | 0 | 110 of 2000 |
| slow_cold | 9.1 uV | 108.1 uV | 104.0 uV | 97.7 uV | 61.5 uV | 0 | 0 | 78 of 2000 |
| fast_hot | 12.4 uV | 109.9 uV | 108.5 uV | 102.3 uV | 58.9 uV | 0 | 0 | 120 of 2000 |
| typical, no noise | 0 | 92.8 uV | | | 60.0 uV | 0 | 0 | |
| slow_cold, no noise | 0 | 94.3 uV | | | 61.5 uV | 0 | 0 | |
| fast_hot, no noise | 0 | 87.2 uV | | | 58.7 uV | 0 | 0 | |

These are from `make model-mc` of revision 4c952f8 (the model, with the parameters above);
the record's own summary gives no 99.9 % and 99 % points for the runs without noise. From the
model, no draw misses the 300 uV limit or the 150 uV stretch at any corner, and no draw lies
beyond the trim range. Without the noise the residual is the trim's quantisation and the
comparator term: the largest, draw 63 at typical (amp 1 at +10.19 mV, code 70), is 92.8 uV.

The noise moves the last decision of a search wherever the offset lies within about its sigma
of a code boundary. It moved 4 to 6 % of the final codes, each by one, and the largest
residual grows by 14 to 23 uV: at fast_hot, draw 926 ends amp 2 at code 121 with +109.9 uV
where the noise-free run ends at 120 with 57.7 uV. With the earlier input pair (decision noise
18.9 to 26.1 uV) the same record gave at most 144.3 uV and moved 9 to 12 % of the codes.
Tables are in build/records/mc/CORNER/draws.csv (quiet_code1, quiet_code2 and
quiet_residual_uv are the run without noise).

![Residual histogram per corner](model_mc.png)

## Residual over a temperature ramp

`make model-temperature` runs the model_blocks bench at typical process and supply at -40, 0,
27, 55, 85, 105 and 125 C (`signoff sim ... --at temp=...` works on a command bench). It then
runs the reset-only calseek bench at the same temperatures with seed 1, whose samples 10001
and 10002 are two fixed draws (`signoff sim --samples 2 --seed 1`; the sign-off's own draws,
samples 1 and 2, are others). Each draw keeps its mismatch at every temperature. calseek gives
each amp's offset at code 128 with D8 = 0 (amp 2's at SENSE, printed to 1 uV). At 27 C they are
the draws of the model bench's runs at typical with the same seed. These figures are from
`make model-temperature` of revision d1b5791, with the four drawn blocks extracted; the draws
differ from those of earlier revisions, because the extracted netlists hold the devices in
another order.

| Temp | A | UGB | Comparator offset | Delay | Decision noise | Trim, code 0 to 255 | Draw 10001, amps 1 and 2 | Draw 10002, amps 1 and 2 |
|---|---|---|---|---|---|---|---|---|
| -40 C | 32427 | 18.90 MHz | +0.005 mV | 155 ns | 8.8 uV | -23.64 to +18.84 mV | -177.5, +225.0 uV | -205.5, -9.0 uV |
| 0 C | 33365 | 15.56 MHz | +0.012 mV | 164 ns | 9.8 uV | -23.83 to +19.11 mV | -262.2, +162.0 uV | -216.1, -28.0 uV |
| 27 C | 33722 | 13.93 MHz | +0.018 mV | 170 ns | 10.4 uV | -23.96 to +19.30 mV | -320.7, +120.0 uV | -223.3, -39.0 uV |
| 55 C | 33823 | 12.56 MHz | +0.027 mV | 178 ns | 11.1 uV | -24.12 to +19.53 mV | -382.5, +75.0 uV | -231.9, -52.0 uV |
| 85 C | 33605 | 11.38 MHz | +0.040 mV | 188 ns | 11.8 uV | -24.32 to +19.80 mV | -450.2, +26.0 uV | -243.2, -66.0 uV |
| 105 C | 33258 | 10.72 MHz | +0.053 mV | 194 ns | 12.2 uV | -24.48 to +20.01 mV | -496.9, -8.0 uV | -252.7, -76.0 uV |
| 125 C | 32729 | 10.11 MHz | +0.070 mV | 201 ns | 12.7 uV | -24.66 to +20.22 mV | -546.1, -42.0 uV | -265.2, -88.0 uV |

The model loads the seven sets and ramps from -40 to 125 C over 165 phases, which is 1 C a
phase, with the decision noise of each temperature (seed 1). Note that this is far faster than
any real ramp (165 C in 20 ms). The model is quasi-static, however, and the only effect of the
speed is the 1 C that passes during a phase.

| Draw | Exchanges | Worst residual, from the model | Codes held | Code changes (back at the next exchange) | Over 300 uV |
|---|---|---|---|---|---|
| 10001 | 165, -39 to 125 C | +98.1 uV (amp 2, code 128, 93 C) | amp 1: 129 to 131; amp 2: 126 to 128 | amp 1: 6 (3); amp 2: 8 (5) | 0 |
| 10002 | 165, -39 to 125 C | -98.4 uV (amp 2, code 127, -31 C) | amp 1: 129; amp 2: 127 to 128 | amp 1: 0; amp 2: 2 (1) | 0 |

From the model, every exchange over the ramp stays within 99 uV, under the stretch as well.
An amp drifts with its mid-code offset and with the trim table's span, which grows by 6 % from
-40 to 125 C, and its code steps by one where the residual passes half an LSB. Near such a
boundary the decision noise makes the last bit dither: the code steps away and back at the next
exchange (9 of the 16 changes). With the earlier input pair and its decision noise of 18 to
27 uV, the same record reached 145.4 uV. Tables are in
build/records/temperature/sample_*/exchanges.csv.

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
| `make model-mc` | model-blocks (trimfast, openloop, comparator and noise at 3 corners), then 3 x 1000 draws of three phases, with and without the decision noise | 1310 s |
| `make model-temperature` | 7 block runs, 14 calseek runs, 2 ramps of 165 phases | 341 s |
| `make model-linearity` | model-blocks, then 7449 points of one phase | 554 s |

These are the user times of the runs of 4c952f8 (model-mc) and d1b5791 (the other two), each
beside a `.ci/run` on the same 8 cores.

Summaries are in build/records/{mc,temperature,linearity}/summary.txt. A record with a miss
still writes its tables and plot, then exits with an error, so `make model-linearity` fails on
the eleven points above. model/plots.py draws the three plots from the tables.
