# Mismatch

The sign-off draws two fixed mismatch samples for the calibration and exchange rows. Longer
draws run outside CI with `make mc`: 20 fixed-seed draws (seed 1) of the trim and comparator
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

Ten draws (seed 1) of the trimfast bench (the trim bench's op-amp and rdac with the code bits
at VDD levels through 1 kOhm, no shifters) at each corner, with the ladder's rppd units at
w = 2 um, l = 384 um (`signoff sim signoff/alacrity.toml trimfast --samples 10 --seed 1`):

| Corner | Low end | High end | Steepest LSB | DNL |
|---|---|---|---|---|
| typical | -27.36 to -22.44 mV | +16.33 to +20.03 mV | 207.9 to 222.0 uV | 0.023 to 0.128 LSB |
| slow_cold | -27.87 to -23.00 mV | +16.55 to +20.17 mV | 215.4 to 230.2 uV | 0.021 to 0.132 LSB |
| fast_hot | -27.42 to -22.32 mV | +16.41 to +20.35 mV | 205.2 to 218.5 uV | 0.031 to 0.144 LSB |

Every draw is monotonic and meets the specification's 15 mV at both ends, and DNL stays
under 0.25 LSB. With the 1 um units of the revision before, the trim bench with its shifters
gave up to 0.34 LSB over 20 draws at typical (the run that was stopped when the units were
widened), and trimfast up to 0.29 LSB over 10 draws at slow_cold and fast_hot: the width
mismatch of the units at the 127/128 carry. Units twice as wide halve it at four times the
ladder's area.

One target of the plan is still missed: the high end falls under +18 mV in some draws. The
amp's own offset shifts the whole curve, so a draw costs the high end what it gives the low
end.

## Large-offset calibration (F1)

The sign-off's own draw at typical, sample 2, gives amp 2 an untrimmed offset of -3.93 mV
(amp 1 -1.42 mV), from the cal record of the `signoff run` before the ladder units were
widened (the op-amps' draws do not depend on the ladder). Read from that record, amp 2's first
null phase: code 128 rails the output at VCM - 1.63 V ten microseconds after the reset opens;
192 rails it the other way (+1.65 V); 160, 144, 152, 148, 150 and 151 leave +1.22, -0.98,
+0.12, -0.43, -0.16 and -0.02 V. Every decision follows the sign of the output, and the search
ends at 151 with D8 = 1. The trim table of the trim bench at typical (no mismatch) moves the
offset by +3.856 mV from code 128 to code 151 with D8 = 1, the closest code to the -3.93 mV to
null (77 uV left); the cal run leaves 60 uV. `make caloffset` finds such a draw again for a
later revision: it runs the reset-only calseek bench (the cal bench's netlist, so the same
draw) over seeds 1 to 10 and then the cal bench at the first seed with an offset over 3 mV.
It was not run for this revision.

## Not run in this revision

The 20-draw trim bench (with its shifters) and the 4-draw cal bench of `make mc` were not run
for this revision: the cal bench takes about 15 CPU-minutes a draw (doc/failures.md, 16), and
the trim bench with shifters finds no operating point at one crossing (doc/crossings.md). The
calibration's mismatch figures are those of the sign-off's two draws at each corner (README).
