# Crossings

We ran each block's shortest bench once at the corners that the specification's ranges allow
beyond the sign-off's own three. The corners are in crossings/crossings.toml and `make
crossings` runs them with `signoff sim`. Every figure here is from `make crossings` of revision
ca92a33, with the op-amp core, the rdac, the switch slice and the comparator as their extracted
layouts and the bias, shifters and detector as schematics. No mismatch was drawn (`signoff
sim` without samples). That revision's netlists carry every coupling capacitor of the
extraction; revision 3aeae78 moves those under 1 fF to ground at both ends (layout/reduce.py),
which leaves every node's capacitance as it was, and d1b5791 ties the extraction's floating
islands to ground through 1 GOhm in place of 1e15 Ohm (doc/failures.md, 52).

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
| openloop gain, dB | 90.7 | 89.6 | 90.1 | 90.2 | 90.2 | at least 74 |
| openloop UGB, MHz | 19.87 | 10.69 | 9.59 | 16.91 | 10.48 | at least 8 |
| openloop phase margin, deg | 84.7 | 72.5 | 83.9 | 76.7 | 84.0 | at least 55 |
| loop phase margin, deg | 73.3 | 63.2 | 74.6 | 65.0 | 75.8 | at least 55 |
| trim range low, mV | -25.28 | -23.59 | -26.15 | -22.03 | -26.77 | at most -18 (R2), -15 (row) |
| trim range high, mV | +19.68 | +19.01 | +20.70 | **+17.61** | +21.17 | at least +18 (R2), +15 (row) |
| trim steepest LSB, uV | 225.5 | 208.2 | 233.3 | 195.3 | 236.8 | at most 240 |
| trim DNL, LSB | 0.026 | 0.052 | 0.088 | 0.030 | 0.026 | at most 0.25 |
| rdacloop phase margin, deg | 80.3 | 63.5 | 72.7 | 70.0 | 72.9 | at least 55 |
| rdacloop output resistance, Ohm | 11.3 | 20.4 | 21.3 | 13.1 | 18.7 | at most 90 |
| rdacop headroom at 3.0 V, mV | 277.1 | 343.5 | 367.0 | 277.1 | 343.5 | at least 100 |
| comparator offset, mV | 0.004 | 0.099 | 0.084 | 0.007 | 0.064 | |
| comparator delay, ns | 162 | 195 | 211 | 161 | 195 | |
| lsup skew, ns | -0.68 | -1.72 | -1.96 | -1.04 | -1.37 | within +-5 |
| lsup idle current, nA | 0.002 | 13.1 | 0.42 | 0.002 | 15.5 | at most 100 |
| power-up settling, VDDD first, us | 1.78 | 1.81 | 1.70 | 1.55 | 1.94 | at most 27.5 |

The loop runs hold each crossing's own supply and temperature; the rows at 3.0 V and 125 C
run again from crossings/crossings.toml, since it includes the sign-off configuration. The
shifters' rest levels are within 0.001 mV of their rails at every crossing, with VDDD absent
and after it arrives, in both supply orders.

## Misses

- **Range high end at ss_cold_bcs.** +17.61 mV against the +18 mV target of the plan's
  repair (the specification's row asks for 15 mV): low rppd (bcs) narrows the span. Listed in
  signoff/pending.
- The steepest LSB at ff_hot_wcs, 242.3 uV over the 240 uV of the residual-offset budget with
  the earlier core, is 236.8 uV with the larger input pair: the pair's gm/Id moved the trim
  gain by about 2 %.

The remaining case would need a corner in the locked limits to become a row of the sign-off.
