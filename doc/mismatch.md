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
at VDD levels through 1 kOhm, no shifters), from the rdac's design runs of this revision:

| Corner | Low end | High end | Steepest LSB | DNL |
|---|---|---|---|---|
| slow_cold | -26.26 to -22.47 mV | +17.46 to +20.20 mV | 210.8 to 230.0 uV | up to 0.28 LSB |
| fast_hot | -25.49 to -21.71 mV | +17.22 to +19.88 mV | 198.9 to 216.4 uV | up to 0.29 LSB |

Every draw is monotonic and meets the specification's 15 mV at both ends. Two targets of the
plan are missed:
- The high end falls under +18 mV in some draws. The amp's own offset shifts the whole curve
  (-1.4 to -1.9 mV at code 128 in those draws), so a draw costs the high end what it gives the
  low end.
- DNL reaches 0.29 LSB at the 127/128 carry against 0.25. The cause is the width mismatch of
  the 1 um rppd units; units twice as wide (w = 2 um, l = 384 um) would halve it at about four
  times the ladder's area. Not tried yet.

## Not run in this revision

The 20-draw trim bench (with its shifters) and the 4-draw cal bench of `make mc` were not run
for this revision: the cal bench takes about 15 CPU-minutes a draw (doc/failures.md, 16), and
the trim bench with shifters finds no operating point at one crossing (doc/crossings.md). The
calibration's mismatch figures are those of the sign-off's two draws at each corner (README).
