# Crossings

We ran each block's shortest bench once at the corners that the specification's ranges allow
beyond the sign-off's own three. The corners are in crossings/crossings.toml and `make
crossings` runs them with `signoff sim`. Every figure here is from that run of this revision,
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
| openloop phase margin, deg | 69.3 | 62.4 | 67.2 | 64.0 | 67.1 | at least 55 |
| loop phase margin, deg | 66.4 | 58.5 | 63.2 | 59.7 | 64.3 | at least 55 |
| trim range low, mV | -25.14 | -24.09 | -26.61 | -21.94 | -27.29 | at most -18 (R2), -15 (row) |
| trim range high, mV | +19.36 | +19.07 | +20.74 | **+17.35** | +21.23 | at least +18 (R2), +15 (row) |
| trim steepest LSB, uV | 225.1 | 213.1 | 237.9 | 195.0 | **242.4** | at most 240 |
| trim DNL, LSB | 0.026 | 0.053 | 0.089 | 0.031 | 0.026 | at most 0.25 |
| rdacloop phase margin, deg | 80.4 | 65.1 | 74.7 | 70.7 | 73.7 | at least 55 |
| rdacloop output resistance, Ohm | 11.2 | 20.0 | 20.8 | 12.8 | 18.5 | at most 90 |
| rdacop headroom at 3.0 V, mV | 278.8 | 346.6 | 370.1 | 278.8 | 346.6 | at least 100 |
| comparator offset, mV | -0.010 | 0.091 | 0.075 | -0.004 | 0.056 | |
| comparator delay, ns | 123 | 152 | 160 | 123 | 151 | |
| lsup skew, ns | -0.68 | -1.72 | -1.96 | -1.04 | -1.37 | within +-5 |
| lsup idle current, nA | 0.002 | 13.1 | 0.42 | 0.002 | 15.5 | at most 100 |
| power-up settling, VDDD first, us | 1.51 | 1.53 | 1.50 | 1.30 | 1.60 | at most 27.5 |

The trim figures at the four other crossings come from the earlier binary sweep; the Gray-order
sweep reproduces its table within 0.1 uV at slow_cold.

The shifters' rest levels are within 0.001 mV of their rails at every crossing, with VDDD
absent and after it arrives, in both supply orders.

## Misses

- **Trim bench at ss_cold_hv.** The first run of the trim bench found no DC operating point
  at this crossing: its binary sweep flipped eight shifters at once at the 127/128 carry
  (doc/failures.md, 22). The bench now sweeps in Gray order, and gives -25.14 / +19.36 mV,
  steepest LSB 225.1 uV, DNL 0.026 LSB, in 81 s; the trimfast bench (no shifters) gives the
  same range there.
- **Steepest LSB at ff_hot_wcs.** 242.4 uV against the 240 uV of the residual-offset budget,
  with the range at -27.3 / +21.2 mV: high rppd (wcs) widens the span through its IR part
  while the fast devices keep the trim gain. Listed in signoff/pending.
- **Range high end at ss_cold_bcs.** +17.35 mV against the +18 mV target of the plan's
  repair (the specification's row asks for 15 mV): low rppd (bcs) narrows the span. Listed in
  signoff/pending.

Both remaining cases would need a corner in the locked limits to become rows of the sign-off.
