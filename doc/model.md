# Model

The real-number model of the pair (model/alacrity_pair.sv) stands in for the two op-amps, their
trim ladders, the signal switches and the comparator. It runs under the controller's own RTL
(rtl/alacrity_ctrl.sv) in model/alacrity_model_tb.sv, so every decision and code is the
controller's. Its parameters come from block runs of the transistor benches at one corner, and
the sign-off's model_agreement row holds it to a two-phase transistor calibration
(model/agreement.py). We use it here for what the transistor benches can't afford: many offset
draws, a slow temperature ramp and every trim code. Every figure below is from the model, with
parameters from the runs named beside it.

## Equations

- An amp's input offset is its mid-code offset plus the trim table at its code, taken relative
  to code 128 with D8 = 0: vos(k, c) = vos_mid(k) + T(c) - T(128).
- The model bench scales the table below and above code 128 for each amp, to the offsets that
  its transistor run of the same draw reads at codes 64 and 192 (trim_scale_low and
  trim_scale_high, 1.01 to 1.07 in the sign-off draws). The records here use the table as it
  is (scales of 1).
- In the signal role the amp's input-referred error is that offset. This is the residual.
- In its follower reset the nulled amp's output sits at vos A / (1 + A) from VCM.
- When the reset opens, with both inputs at VCM, the output moves as a single-pole amplifier
  from there toward A vos, with the time constant A / (2 pi UGB), and stops at the swing limits.
- The comparator reads SENSE (the nulled amp's output) every 10 ns, compares it with its own
  offset and passes the result on after its delay. The controller samples CMP 1.5 clocks
  (7.5 us) after the reset opens.

The SAR decision therefore flips where the nulled amp's offset equals the comparator's offset
divided by the gain G that the amp reaches by the read, G = A (1 - e^(-t/tau)) + A/(1 + A)
e^(-t/tau) with t = 7.5 us less the comparator's delay. G is 510 at typical, 540 at slow_cold
and 456 at fast_hot, so the comparator's offset enters the residual divided by about 500. We
call that quotient the comparator term.

### Temperature and comparator draws

We added to the model and its testbench without changing what they did before:

- `load_temperature(FILE, degrees)` stores a parameter set, in rising temperature.
- `set_temperature(degrees)` puts every parameter and every table entry on the straight line
  between the two stored sets around that temperature. Outside the stored span the run stops.

| Plusarg | File lines | Run |
|---|---|---|
| +params=FILE | `name value`, `trim code d8 offset` | parameters of one corner (always needed) |
| +phases=N | | null phases a draw (default 2) |
| +draws=FILE | `vos1 vos2` (V) | one run a line |
| +offsets=FILE | `vos1 vos2 cmp_offset` (V) | one run a line, with the comparator's offset drawn too |
| +temperatures=FILE | `degrees FILE` | one run, temperature ramped from the first set to the last |

The ramp moves linearly from the release of rst_n to the end of the last phase and is updated
on every rising clock edge. With +temperatures each exchange line is followed by
`draw D phase P temperature T C`. We checked that the other outputs did not change: with the
logic bench's parameter file and a typical parameter file of the sign-off's model bench, 44
draws of three phases gave the same 132 exchange lines before and after the additions, and
the logic bench still reports no failure.

## Parameters

`make model-blocks` runs `signoff sim model/records.toml model_blocks` at the three corners.
Its command bench (model/blocks.py) runs the trimfast, openloop and comparator decks through the
sign-off's header and netlist, as model/agreement.py does, without mismatch and with the
extracted op-amp core. It writes each corner's parameter file with zero mid-code offsets, and
each record sets its own.

| Parameter | Bench | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Open-loop gain A (10 Hz) | openloop | 90.28 dB | 89.68 dB | 90.00 dB |
| UGB | openloop | 11.08 MHz | 11.72 MHz | 9.93 MHz |
| Comparator offset | comparator | +0.007 mV | -0.004 mV | +0.056 mV |
| Comparator delay (10 mV overdrive) | comparator | 131 ns | 123 ns | 151 ns |
| Trim at code 0, D8 = 0 | trimfast | -24.10 mV | -24.81 mV | -23.82 mV |
| Trim at code 255, D8 = 1 | trimfast | +19.25 mV | +19.40 mV | +19.56 mV |
| LSB, smallest to largest | trimfast | 135.3 to 216.4 uV | 135.1 to 224.5 uV | 138.2 to 213.0 uV |
| D8 step over the local LSB | trimfast | 0.497 to 0.503 | 0.498 to 0.503 | 0.496 to 0.508 |
| Output swing from VCM | estimate, 0.1 V from each rail | 1.55 V | 1.40 V | 1.70 V |
| Gain at the read, G | from A, UGB and delay | 510 | 540 | 456 |

The trim values are relative to code 128 with D8 = 0. A mid-code offset can be nulled between
-19.32 and +24.10 mV at typical (-19.47 to +24.81 mV at slow_cold, -19.63 to +23.81 mV at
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

| Corner | Max | 99.9 % | 99 % | Median | Over 300 uV | Over 150 uV |
|---|---|---|---|---|---|---|
| typical | 93.9 uV | 90.5 uV | 86.9 uV | 60.5 uV | 0 | 0 |
| slow_cold | 93.1 uV | 89.9 uV | 87.8 uV | 60.1 uV | 0 | 0 |
| fast_hot | 94.6 uV | 91.6 uV | 86.4 uV | 59.9 uV | 0 | 0 |

From the model, no draw misses the 300 uV limit or the 150 uV stretch at any corner, and no
draw lies beyond the trim range. The widest draw is at least 5.1 mV inside the negative end
of the nulled span at every corner. In the model the residual is the trim's quantisation alone. The drawn comparator
offset moves a decision by at most 4.8 uV (2.2 mV over G = 456). The largest residual, draw 681
at typical (amp 2 at +9.29 mV, code 74), is half the local LSB (92 uV) plus the comparator term
of that draw's comparator offset (-1.02 mV, so 2.0 uV at the input). Tables are in
build/records/mc/CORNER/draws.csv.

![Residual histogram per corner](model_mc.png)

## Residual over a temperature ramp

`make model-temperature` runs the model_blocks bench at typical process and supply at -40, 0,
27, 55, 85, 105 and 125 C (`signoff sim ... --at temp=...` works on a command bench). It then
runs the reset-only calseek bench at the same temperatures with seed 1, whose samples 10001
and 10002 are two fixed draws (`signoff sim --samples 2 --seed 1`; the sign-off's own draws,
samples 1 and 2, are others). Each draw keeps its mismatch at every temperature. calseek gives
each amp's offset at code 128 with D8 = 0. At 27 C, draw 10001 reads -2109.3 and +96.0 uV, and
a `signoff sim ... model --samples 2 --seed 1` run of the model bench read -2109.2 and +95.7 uV
for the same draw.

| Temp | A | UGB | Comparator offset | Delay | Trim, code 0 to 255 | Draw 10001, amps 1 and 2 | Draw 10002, amps 1 and 2 |
|---|---|---|---|---|---|---|---|
| -40 C | 31606 | 12.90 MHz | -0.008 mV | 120 ns | -23.53 to +18.61 mV | -2086.0, +226.0 uV | +305.5, +425.0 uV |
| 0 C | 32425 | 11.78 MHz | -0.002 mV | 126 ns | -23.88 to +18.99 mV | -2100.4, +148.0 uV | +277.6, +434.0 uV |
| 27 C | 32657 | 11.08 MHz | +0.007 mV | 131 ns | -24.10 to +19.25 mV | -2109.3, +96.0 uV | +257.8, +438.0 uV |
| 55 C | 32608 | 10.42 MHz | +0.017 mV | 137 ns | -24.35 to +19.54 mV | -2119.4, +42.0 uV | +236.4, +440.0 uV |
| 85 C | 32223 | 9.78 MHz | +0.030 mV | 144 ns | -24.63 to +19.88 mV | -2132.5, -16.0 uV | +212.1, +438.0 uV |
| 105 C | 31769 | 9.39 MHz | +0.043 mV | 149 ns | -24.83 to +20.11 mV | -2143.3, -55.0 uV | +194.7, +434.0 uV |
| 125 C | 31147 | 9.01 MHz | +0.060 mV | 154 ns | -25.05 to +20.36 mV | -2156.7, -95.0 uV | +175.5, +428.0 uV |

The model loads the seven sets and ramps from -40 to 125 C over 165 phases, which is 1 C a
phase. Note that this is far faster than any real ramp (165 C in 20 ms). The model is
quasi-static, however, and the only effect of the speed is the 1 C that passes during a
phase.

| Draw | Exchanges | Worst residual, from the model | Codes held | Over 300 uV |
|---|---|---|---|---|
| 10001 | 165, -39 to 125 C | -83.7 uV (amp 2, code 127, 77 C) | amp 1: 140; amp 2: 126 to 128 | 0 |
| 10002 | 165, -39 to 125 C | -81.6 uV (amp 1, code 126, 124 C) | amp 1: 126; amp 2: 125 | 0 |

From the model, every exchange over the ramp stays within 84 uV, under the stretch as well. An
amp whose code holds drifts with the mid-code offset and with the trim table's span, which
grows by 8 % from -40 to 125 C. The drift is about 2 uV/C for amp 2 of draw 10001, mostly
its own mid-code offset. Its code
steps by one wherever the residual passes half an LSB. Tables are in
build/records/temperature/sample_*/exchanges.csv.

![Residual over the ramp](model_temperature.png)

## Trim linearity

`make model-linearity` sweeps amp 2's mid-code offset in 20 uV steps, under a quarter of the
smallest LSB. The sweep runs from 3 mV beyond one end of the nulled span to 3 mV beyond the
other, at each corner, with one null phase and amp 1 at zero. The bound inside the span is half
the local LSB (the step from the final code to the next) plus the comparator term.

| Corner | Points | Codes reached | Monotonic | Largest residual inside the span | Largest residual over its bound | Points over the bound |
|---|---|---|---|---|---|---|
| typical | 2472 | 256 of 256 | yes | 104.7 uV | 1.001 | 2 |
| slow_cold | 2515 | 256 of 256 | yes | 108.4 uV | 1.000 | 0 |
| fast_hot | 2473 | 256 of 256 | yes | 105.9 uV | 1.003 | 2 |

From the model, every code is reached and the code falls monotonically as the offset rises at
every corner. Four points exceed the bound, by 0.04 to 0.33 uV, and are listed as misses:

| Corner | Offset | Code | Residual | Bound | D8 step over the local LSB |
|---|---|---|---|---|---|
| typical | -14.421 mV | 220 | -71.30 uV | 71.26 uV | 0.498 |
| typical | +3.579 mV | 107 | +86.62 uV | 86.54 uV | 0.501 |
| fast_hot | +7.814 mV | 83 | +89.58 uV | 89.37 uV | 0.502 |
| fast_hot | +18.354 mV | 27 | +97.10 uV | 96.77 uV | 0.504 |

Each lies at the edge of its code's interval, where the code's D8 step differs from half its
LSB. The residual's true bound is the larger of the D8 step and the LSB less the D8 step, not
half the LSB. The point at code 220 exceeds its bound by less than the trim table's 0.1 uV
resolution at that code, and the other three by more than theirs. Beyond the nulled span the code stays at 0 or 255 and the residual grows one for
one with the offset, up to 3.1 mV at the sweep's ends (about 300 points a corner).

![Final code and residual against the offset](model_linearity.png)

## Runs

Each target rebuilds the layout extraction first, as the other targets do. The CPU time is the
user time of the whole target, ngspice and the model included.

| Target | Runs | CPU time |
|---|---|---|
| `make model-blocks` | 3 block runs (trimfast, openloop, comparator) | 29 s |
| `make model-mc` | model-blocks, then 3 x 1000 draws of three phases | 562 s |
| `make model-temperature` | 7 block runs, 14 calseek runs, 2 ramps of 165 phases | 252 s |
| `make model-linearity` | model-blocks, then 7460 points of one phase | 466 s |

Summaries are in build/records/{mc,temperature,linearity}/summary.txt. A record with a miss
still writes its tables and plot, then exits with an error, so `make model-linearity` fails on
the four points above. model/plots.py draws the three plots from the tables.
