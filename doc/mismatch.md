# Mismatch

The sign-off draws two fixed mismatch samples for the calibration and exchange rows. Longer
draws run outside CI with `make mc` (run for this revision, its four parts side by side): 20 fixed-seed draws (seed 1) of the trim and comparator
benches and 4 of the cal bench at each of the three corners. Every figure below is from the
schematic with the op-amp core as its extracted layout, and names the run that made it.

## Comparator

`signoff sim signoff/alacrity.toml comparator --samples 20 --seed 1` at each corner, this
revision:

| Corner | Offset, least to greatest | Offset sigma | Delay at 10 mV overdrive |
|---|---|---|---|
| typical | -1.15 to +1.30 mV | 0.665 mV | 123 to 142 ns |
| slow_cold | -1.14 to +1.25 mV | 0.649 mV | 115 to 134 ns |
| fast_hot | -1.14 to +1.39 mV | 0.690 mV | 141 to 164 ns |

Three sigma is 2.1 mV at the worst corner, inside the 5 mV of the comparator's budget.

## Trim

`make mc`, this revision: the trim bench (op-amp, rdac and its nine shifters) with 20 draws
(seed 1) at each corner:

| Corner | Low end | High end | Steepest LSB | DNL |
|---|---|---|---|---|
| typical | -26.57 to -21.90 mV | +16.70 to +21.16 mV | 207.5 to 229.0 uV | 0.024 to 0.165 LSB |
| slow_cold | -27.19 to -22.49 mV | +16.91 to +21.50 mV | 215.3 to 237.5 uV | 0.020 to 0.162 LSB |
| fast_hot | -26.39 to -21.70 mV | +16.89 to +21.32 mV | 204.4 to 224.7 uV | 0.032 to 0.149 LSB |

Every draw is monotonic, meets the specification's 15 mV at both ends, keeps the steepest LSB
under 240 uV and DNL under 0.25 LSB. The trimfast bench (no shifters, bits at VDD levels
through 1 kOhm) with 10 draws at each corner gave DNL 0.021 to 0.144 LSB in the runs that
sized the ladder.

With the 1 um units of the revision before, the trim bench gave up to 0.34 LSB over 20 draws
at typical, and trimfast up to 0.29 LSB over 10 draws at slow_cold and fast_hot: the width
mismatch of the units at the 127/128 carry. Units twice as wide (w = 2 um, l = 384 um) halve
it at four times the ladder's area (doc/failures.md, 26).

One target of the plan is still missed: the high end falls under +18 mV in some draws (down
to +16.70 mV). The amp's own offset shifts the whole curve, so a draw costs the high end what
it gives the low end; the specification's 15 mV holds in every draw.

Most draws start their DC sweep with one to a few gmin-stepping events; some take up to 178
(signoff/pending, trim_sweep_runtime).

## Calibration

`make mc`, this revision: the cal bench with 4 draws (seed 1) at each corner:

| Corner | Untrimmed, amp 1 | Untrimmed, amp 2 | Residual, larger of the two |
|---|---|---|---|
| typical | -2.11 to +2.86 mV | +0.10 to +1.69 mV | 20.7 to 70.3 uV |
| slow_cold | -2.06 to +2.96 mV | +0.23 to +1.76 mV | 41.5 to 76.6 uV |
| fast_hot | -2.18 to +2.74 mV | -0.09 to +1.58 mV | 47.2 to 80.0 uV |

Every draw calibrates, within the 300 uV row and the 150 uV stretch.

## Large-offset calibration (F1)

The sign-off's own draw at typical, sample 2, gives amp 2 an untrimmed offset of -3.93 mV
(amp 1 -1.43 mV). We read the cal record of the `.ci/run` of 57248b2, before the comparator's
synchroniser cut the integration from 10 to 7.5 us; the `.ci/run` of d4ca571 ends on the same
code. Amp 2's first null phase: code 128 rails the output at VCM - 1.63 V ten microseconds
after the reset opens; 192
rails it the other way (+1.65 V); 160, 144, 152, 148, 150 and 151 leave +1.22, -0.98, +0.12,
-0.43, -0.16 and -0.02 V. Every decision follows the sign of the output (in every cal record
of the run, the comparator agreed with SENSE at each of the 28 to 31 reads where SENSE was
more than 5 mV from VCM), and the search ends at 151 with D8 = 1. The trim table of the trim
bench at typical (no mismatch) moves the offset by +3.856 mV from code 128 to code 151 with
D8 = 1, the closest code to the -3.93 mV to null (77 uV left); the cal run leaves 60 uV.
`make caloffset` finds such a draw again for a
later revision: it runs the reset-only calseek bench (the cal bench's netlist, so the same
draw) over seeds 1 to 10 and then the cal bench at the first seed with an offset over 3 mV.
It was not run for this revision.
