# Crossings

We ran each block's shortest bench once at the corners that the specification's ranges allow
beyond the sign-off's own three. The corners are in crossings/crossings.toml and `make
crossings` runs them with `signoff sim`. Every figure here is from that run of this revision (the ss_cold_hv trim and openloop
figures from `signoff sim crossings/crossings.toml` after fix 27 of doc/failures.md),
on the schematic except the op-amp core, which is the extracted layout in every bench. No
mismatch was drawn (`signoff sim` without samples).

| Crossing | Process | VDD | Temp | Passives | VDDD |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 3.6 V | -40 C | wcs | 1.08 V |
| ff_hot_lv | ff | 3.0 V | 125 C | bcs | 1.08 V |
| ss_hot_lv | ss | 3.0 V | 125 C | wcs | 1.08 V |
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs | 1.08 V |
| ff_hot_wcs | ff | 3.6 V | 125 C | wcs | 1.32 V |

## Results

| Bench and figure | ss_cold_hv | ff_hot_lv | ss_hot_lv | ss_cold_bcs | ff_hot_wcs | Bound |
|---|---|---|---|---|---|---|
| openloop gain, dB | 90.4 | 89.2 | 89.5 | 89.9 | 89.9 | at least 74 |
| openloop UGB, MHz | 11.79 | 9.88 | 8.20 | 13.54 | 8.62 | at least 8 |
| openloop phase margin, deg | 69.3 | 62.3 | 67.1 | 64.0 | 67.0 | at least 55 |
| loop phase margin, deg | 66.4 | 58.5 | 63.2 | 59.6 | 64.2 | at least 55 |
| trim range low, mV | -25.14 | -24.09 | -26.61 | -21.94 | -27.29 | at most -18 (R2), -15 (row) |
| trim range high, mV | +19.36 | +19.07 | +20.74 | **+17.35** | +21.23 | at least +18 (R2), +15 (row) |
| trim steepest LSB, uV | 225.1 | 213.0 | 237.9 | 195.0 | **242.3** | at most 240 |
| trim DNL, LSB | 0.026 | 0.052 | 0.088 | 0.030 | 0.026 | at most 0.25 |
| rdacloop phase margin, deg | 83.1 | 66.5 | 75.7 | 72.9 | 75.9 | at least 55 |
| rdacloop output resistance, Ohm | 11.2 | 20.0 | 20.8 | 12.8 | 18.5 | at most 90 |
| rdacop headroom at 3.0 V, mV | 278.8 | 346.6 | 370.1 | 278.8 | 346.6 | at least 100 |
| comparator offset, mV | -0.010 | 0.091 | 0.075 | -0.004 | 0.056 | |
| comparator delay, ns | 123 | 152 | 160 | 123 | 151 | |
| lsup skew, ns | -0.68 | -1.72 | -1.96 | -1.04 | -1.37 | within +-5 |
| lsup idle current, nA | 0.002 | 13.1 | 0.42 | 0.002 | 15.5 | at most 100 |
| power-up settling, VDDD first, us | 1.78 | 1.75 | 1.68 | 1.53 | 1.85 | at most 27.5 |

The rdac's ladder units are 2 um wide and its buffers' Miller capacitor 2.1 pF in this
revision (doc/failures.md, 26).

The shifters' rest levels are within 0.001 mV of their rails at every crossing, with VDDD
absent and after it arrives, in both supply orders.

## The op-amp core after its compensation change

The openloop and loop rows of the table above are from the core with a 1.18 pF Miller
capacitor and a 1.1 k nulling resistor. With 1.02 pF and 3.7 k (doc/failures.md, 35) we ran
both benches again at each crossing with `signoff sim crossings/crossings.toml`, extracted
core, no mismatch. The loop runs took the crossing's own supply and temperature with `--at`,
so that the rows at 3.0 V and 125 C did not repeat them.
These loop runs had the switch slice of the first handover (before its level-shift
capacitors, doc/failures.md, 37); the two 0.3 pF capacitors of each slice on OUT take about
2 deg from the signal-role margin (ff, 3.0 V, 125 C: 62.6 deg here, 60.6 deg in the `.ci/run`
of 1c16075). The crossings were not run again with them.

| Bench and figure | ss_cold_hv | ff_hot_lv | ss_hot_lv | ss_cold_bcs | ff_hot_wcs | Bound |
|---|---|---|---|---|---|---|
| openloop gain, dB | 90.4 | 89.2 | 89.5 | 89.9 | 89.9 | at least 74 |
| openloop UGB, MHz | 14.06 | 11.21 | 9.47 | 15.67 | 9.97 | at least 8 |
| openloop phase margin, deg | 79.4 | 67.1 | 74.1 | 70.8 | 74.4 | at least 55 |
| loop phase margin, deg | 75.9 | 62.6 | 69.5 | 65.7 | 71.1 | at least 55 |

ss_hot_lv and ff_hot_lv are now also held in every sign-off run by the project's rows at
3.0 V and 125 C (signoff/alacrity.toml), which reach them from slow_cold and fast_hot.

## Misses

- **Trim and openloop at ss_cold_hv.** With the merged op-amp core both benches first found
  no DC operating point at this crossing; a .nodeset on the ladder's nodes mends both
  (doc/failures.md, 27). The trim bench gives -25.14 / +19.36 mV, steepest LSB 225.1 uV,
  DNL 0.026 LSB.
- **Steepest LSB at ff_hot_wcs.** 242.3 uV against the 240 uV of the residual-offset budget,
  with the range at -27.3 / +21.2 mV: high rppd (wcs) widens the span through its IR part
  while the fast devices keep the trim gain. Listed in signoff/pending.
- **Range high end at ss_cold_bcs.** +17.35 mV against the +18 mV target of the plan's
  repair (the specification's row asks for 15 mV): low rppd (bcs) narrows the span. Listed in
  signoff/pending.

Both remaining cases would need a corner in the locked limits to become rows of the sign-off.
