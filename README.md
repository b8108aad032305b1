# alacrity-null

alacrity-null is a continuous-time precision op-amp macro on IHP SG13G2 (sg13_hv devices,
VDD 3.0 to 3.6 V, -40 to 125 C) for bridge and shunt sensor channels. Two identical two-stage
Miller op-amps work in ping-pong: one carries the signal inside the user's feedback loop while
the other is nulled open loop by an 8-step successive-approximation search that sets the gate
VC of its trim mirror through its own 8-bit R-2R ladder. The roles swap every 24 clocks
(120 us at 200 kHz), so the signal path never breaks and drift is nulled again every 240 us.
In the half clock before each exchange the incoming amp already carries its final code and
follows OUT through two level-shift capacitors, so it takes over with its output at the signal
level. The target is a residual input offset of at most 300 uV after calibration.

```
   INP  INN          VCM                            OUT (sense point of the user's feedback)
    |    |            |                              ^
 +--v----v------------v------------------------------|---------------------------------+
 | ppswitch k (k = 1, 2), transmission gates:                                          |
 |   SIG=1:   AINP-INP  AINN-INN  AOUT-OUT          (signal role)                      |
 |   TRACK=1: AINP-CP   AINN-CN   AOUT-CN's top     (handover: follower of OUT, CP     |
 |                                                   and CN holding OUT - VCM)         |
 |   SIG=0:   AINP-VCM  AOUT-SENSE, AINN-AOUT while RST=1 (follower reset),            |
 |                                  AINN-VCM  while RST=0 (open-loop integration)      |
 +--|-----|------------------------------------------^--------------------------^------+
    v     v                                          |                          | SENSE
 opamp 1 (VC1, VCB1) <-- rdac 1 <-- lsup x9 <-- code1[8:0] --+       comparator (INN = VCM)
 opamp 2 (VC2, VCB2) <-- rdac 2 <-- lsup x9 <-- code2[8:0] --+             | CMP (VDDD)
 ppswitch 1, 2 <-- lsup x6 <-- SIG1 RST1 TRACK1 SIG2 RST2 TRACK2            v
 bias: IBIAS (10 uA) -> one sink each: opamps, comparator, rdacs     alacrity_ctrl (VDDD 1.2 V)
                                                       clk rst_n freeze force code_in[7:0]
```

## Results

The table is the one that `signoff run signoff/alacrity.toml` wrote in the `.ci/run` of
revision 18e51be on a clean clone with ../shared beside it, which the datasheet and the review
table cite. Every bench that holds the macro simulates its extraction: Magic's netlist of the
whole drawn macro, every block and the wiring between them, with each transistor's fingers
merged and coupling capacitors under 1 fF moved to ground (layout/reduce.py); a bench that holds
one block simulates that block's extraction, and the kit's buffer that loads CMP is the kit's
layout, extracted. Worst is over typical, slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V,
125 C), and over two fixed mismatch draws where the row has samples = 2; rows marked "at 3.0 V
and 125 C" run every corner again at that supply and temperature. The extracted macro holds
its devices in another order than the schematic, and the op-amp's substrate tap
(doc/design_review.rst, D5) changed that order again, so its two draws are other offsets than
those of earlier runs: against the `.ci/run` of 2fa3fec the offsets and the rows after a
calibration moved with the draws, and the rows without a draw moved within a few units of their
fourth digit, but the running THD at slow_cold (-81.59 against -81.48 dBc). The model rows
compare the real-number model, fed by block runs of the same draw, with a transistor null
phase. Every row was met but the input noise at its worst code, which stands in
signoff/pending. All six of this configuration's planted faults were caught, and it ended
SIGNOFF OPEN with only the listed noise row open.

In the same run the eight configurations of kind analog ended SIGNOFF PASS, each with zero DRC
errors, an LVS match and its row on the block alone, extracted, at every corner: the op-amp
core's open-loop gain (signoff/opamp.toml), the rdac's ladder DNL with a 1 % sheet gradient
(signoff/rdac.toml), the slice's output gate (signoff/ppswitch.toml), the comparator's delay
(signoff/comparator.toml), the bias mirror's copy error (signoff/bias.toml), the detector's
current (signoff/vdddet.toml), the shifter's skew (signoff/lsup.toml) and the whole macro's
quiescent current with its LEF checked (signoff/macro.toml). Their planted layout faults (an
op-amp pair drain strip on the wrong track, a ladder unit drawn to the wrong node, VC and VCB
crossed between an rdac and its op-amp) were caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: residual offset after the third null phase | at most 300 | 82.384 | uV | typical sample 2 | 73.581 | 82.384 | met |
| Residual offset, larger of the two amplifiers, after the third null phase | at most 300 | 82.384 | uV | typical sample 2 | 5.6655 | 82.384 | met |
| Residual offset, stretch | at most 150 | 82.384 | uV | typical sample 2 | 5.6655 | 82.384 | met (stretch) |
| Trim range, most negative input offset the trim produces (codes 0 and 255) | at most -15 | -23.726 | mV | fast_hot | -25.093 | -23.726 | met |
| Trim range, most positive input offset the trim produces (codes 0 and 255) | at least 15 | 19.101 | mV | fast_hot | 19.101 | 19.563 | met |
| Open-loop gain into 5 pF, no resistive load | at least 74 | 90.007 | dB | slow_cold | 90.007 | 90.564 | met |
| Unity-gain bandwidth into 5 pF | at least 8 | 10.768 | MHz | fast_hot | 10.768 | 19.468 | met |
| Phase margin into 5 pF | at least 55 | 72.51 | deg | fast_hot | 72.51 | 84.947 | met |
| Phase margin of each amplifier in its signal role, unity feedback through the switches, 5 pF | at least 55 | 64.164 | deg | fast_hot | 64.164 | 72.981 | met |
| THD, gain 10 with kit resistors, 2 Vpp at 10 kHz into 10 kOhm, roles frozen | at most -70 | -89.651 | dBc | fast_hot | -94.939 | -89.651 | met |
| THD, stretch | at most -80 | -89.651 | dBc | fast_hot | -94.939 | -89.651 | met (stretch) |
| Output step at role exchange, gain 10, DC input, 5 us after the exchange | at most 8 | 0.82956 | mV | fast_hot sample 2 | 0.092258 | 0.82956 | met |
| Supply power at typical, calibration running | at most 9 | 4.9121 | mW | typical | 4.9121 | 4.9121 | met |
| Final trim codes, real-number model against transistors | at most 2 | 0 | LSB | typical sample 1 | 0 | 0 | met |
| Controller bench and reset test: failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Controller after the stock flow: worst slack at slow and fast with 5% derate | at least 0 | 0.109 | ns | typical | 0.109 | 0.109 | met |
| Controller after the stock flow: routing and DRC violations | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst phase margin of the rdac's reference buffers (VRN and VRP), real ladder and gate loads, codes 0, 128 and 255 | at least 55 | 63.19 | deg | fast_hot | 63.19 | 93.107 | met |
| Closed-loop output resistance of VRP and VRN at 10 Hz, worst over codes 0, 128 and 255; the bound is R/500 for the smallest ladder unit R over the corners (45.4 k at fast_hot) | at most 90 | 18.828 | Ohm | fast_hot | 12.67 | 18.828 | met |
| Smallest Vds - Vdsat over the rdac's bias copies, replicas and reference buffers, codes 0, 128 and 255 | at least 100 | 277.04 | mV | slow_cold vdd=3.0 | 277.04 | 344.18 | met |
| Level shifter, rise delay minus fall delay, A at VDDD/2 to Y at VDD/2 | at least -5, at most 5 | -1.622 | ns | fast_hot | -1.622 | -1.416 | met |
| Level shifter, idle current from VDD and VDDD, the larger of A high and A low | at most 100 | 15.54 | nA | fast_hot | 0.0020536 | 15.54 | met |
| Level shifters with VDDD absent (lsup at 0, lsup1 at 1), error from their rails, read from a transient | at most 50 | 0.001 | mV | fast_hot | 2.0857e-09 | 0.001 | met |
| VDDD-absent detector, current from VDD with VDDD up | at most 1000 | 298.07 | nA | typical | 279.8 | 298.07 | met |
| VDD first: ladder rails (VRP, VRN, VCB, VC) within 1 LSB of their final value after VDDD arrives, before the first SAR decision | at most 27.5 | 0 | us | typical | 0 | 0 | met |
| VDDD first: ladder rails (VRP, VRN, VCB, VC) within 1 LSB of their final value after VDD arrives, before the first SAR decision | at most 27.5 | 2.049 | us | fast_hot | 1.585 | 2.049 | met |
| VDD first: shifter outputs at their reset state while VDDD is absent and after it arrives, error from their rails | at most 50 | 0.00087352 | mV | fast_hot | 2.9706e-06 | 0.00087352 | met |
| VDDD first: shifter outputs at their reset state after VDD arrives, error from their rails | at most 50 | 0.00087305 | mV | fast_hot | 2.4485e-06 | 0.00087305 | met |
| Dip at the role exchange: largest area of OUT against its value 5 us after the edge, from the edge to 5 us, gain 10, OUT at VCM + 0.9 V and VCM - 0.9 V into 10 kOhm and 5 pF, both exchanges after calibration | at most 40 | 9.63 | mV us | fast_hot sample 2 | 2.2249 | 9.63 | met |
| Dip area at the role exchange, stretch | at most 5 | 9.63 | mV us | fast_hot sample 2 | 2.2249 | 9.63 | missed (stretch) |
| Dip at the role exchange: largest deviation of OUT from its value 5 us after the edge, within 5 us of the edge, same conditions | at most 300 | 79.054 | mV | fast_hot sample 2 | 51.984 | 79.054 | met |
| Dip peak at the role exchange, stretch | at most 50 | 79.054 | mV | fast_hot sample 2 | 51.984 | 79.054 | missed (stretch) |
| THD with the roles running: gain 10 with kit resistors, 2 Vpp at 10 kHz into 10 kOhm, two exchanges in the window, the first on the positive peak | at most -70 | -72.798 | dBc | fast_hot | -81.585 | -72.798 | met |
| THD with the roles running, stretch | at most -80 | -72.798 | dBc | fast_hot | -81.585 | -72.798 | missed (stretch) |
| Open-loop gain into 5 pF, no resistive load, at 3.0 V and 125 C at every corner | at least 74 | 89.588 | dB | fast_hot temp=125 vdd=3.0 | 89.588 | 90.086 | met |
| Unity-gain bandwidth into 5 pF, at 3.0 V and 125 C at every corner | at least 8 | 9.5542 | MHz | slow_cold temp=125 vdd=3.0 | 9.5542 | 10.691 | met |
| Phase margin into 5 pF, at 3.0 V and 125 C at every corner | at least 55 | 72.393 | deg | fast_hot temp=125 vdd=3.0 | 72.393 | 84.162 | met |
| Phase margin of each amplifier in its signal role, unity feedback through the switches, 5 pF, at 3.0 V and 125 C at every corner | at least 55 | 63.145 | deg | fast_hot temp=125 vdd=3.0 | 63.145 | 74.504 | met |
| Input voltage noise of the op-amp in its signal role, 0.1 to 10 Hz, .noise on the extracted core with its rdac, worst of codes 0, 64, 128, 192 and 255 (the bench also prints each code and the density at mid-code) | at most 8 | 9.6518 | uV | fast_hot | 7.7736 | 9.6518 | missed |
| Residual offset in the signal role of the nulled amp, model against transistors, when the model matched its final code (no figure otherwise) | at most 30 | 0.42867 | uV | slow_cold sample 2 | 0.16209 | 0.42867 | met |
| 0.1 to 10 Hz content of the signal-role residual from last-bit dither: model over 10^5 phases, amp 2 held on a code boundary of the corner's trim table, decision noise from the amp's .noise density (the bench also prints the figure without the rule for the last bit) | at most 1 | 0 | uV | typical | 0 | 0 | met |
| Two macros on one controller (NPAIRS = 2): residual offset of each macro's amp 2 in the signal role after its first null phase, the larger of the two | at most 300 | 40.028 | uV | typical sample 2 | 30.133 | 40.028 | met |
| Two macros on one controller (NPAIRS = 2): macros whose amp 2 carries a searched code (D8 = 1) after its first null phase | at least 2 | 2 |  | typical sample 1 | 2 | 2 | met |
| Controller serving four pairs after the stock flow: worst slack at slow and fast with 5% derate | at least 0 | 0.116 | ns | typical | 0.116 | 0.116 | met |
| Controller serving four pairs after the stock flow: routing and DRC violations | at most 0 | 0 |  | typical | 0 | 0 | met |

Stretch rows missed (they gate nothing): the exchange dip's area (9.63 mV us against 5) and
peak (79.1 mV against 50), and the running THD (-72.8 dBc against -80), all at fast_hot.

signoff/pending lists one row of the specification's configuration that is missed, the input
noise at its worst code (9.65 uVrms at fast_hot, code 0, against 8; doc/failures.md, 58), and
three items that are not rows: a target of the plan missed at one crossing (the trim range's
high end at ss, 3.0 V, -40 C with bcs passives, +17.61 mV against +18; doc/crossings.md), the
trim bench's gmin stepping (doc/failures.md, 25), and what the macro still lacks for a chip's
power grid and timing (supply straps on the top metals, a supply name apart from the kit flow's
core net, a Liberty view; doc/design_review.rst, M1). Each is printed by `.ci/run`.

Run time in the `.ci/run` of 18e51be: 32.0 min on 8 cores and 122.3 CPU-minutes (user 7246 s
and system 89 s of its process tree), within the 145 CPU-minutes that we hold it to. Wall times
of each run from its folder's file times, one thread each, eight at once: cal 2.8 to 3.5 min,
exchange 2.6 to 3.1, thdrun 3.6 to 4.4, model 1.7 to 1.8, dither 1.9 to 2.0, pairs 5.1 and
4.4, power 1.3, thd 0.8 to 1.1, loop 0.3 to 1.2, the flow bench 9.8 (one pair, then four) and
the logic bench 1.7; thdrun is within the 6 minutes that a whole-circuit run on the extracted
macro is held to, and the two-pair bench's 9.5 minutes within its 12. On two cores of that
machine the run would take about 67 minutes by estimate (the planted faults one after another,
12.3 min, and the rest sharing the two cores), within CI's 120. The `.ci/run`s of 2fa3fec and
be7c8c5, with the same benches on a machine of the same kind, took 244.2 and 276.4
CPU-minutes (62.0 and 67.5 min on 8 cores), thdrun 6.7 to 8.5 min and the two-pair bench
15.9: a cal run took 6.4 CPU-minutes there, alone, and 2.8 to 3.5 min here with eight at once,
so the figure follows the machine's speed by a factor of two, and on the slower machine two
cores would need about 130 minutes. The `.ci/run` of d2c1fb6, which changed only documents and a comment, took
123.7 CPU-minutes and 31.2 min here.

The technique is that of C.-G. Yu and R. L. Geiger, "An Automatic Offset Compensation Scheme
with Ping-Pong Control for CMOS Operational Amplifiers", IEEE Journal of Solid-State Circuits,
vol. 29, no. 5, May 1994, sections II to IV (programmable current-mirror load, ping-pong
control). What differs here: a SAR search in place of the up/down counter, a half-LSB bit that
centres the result, a follower reset before each decision, switches kept inside each loop,
a handover through level-shift capacitors before each exchange, ladder references that track
the trim device, HV devices on one 3.3 V supply, and a 1.2 V controller behind level shifters.

Every analog block is on transistors and the controller is co-simulated. Every block is
drawn, one KLayout script each (layout/opamp.py, rdac.py, ppswitch.py, comparator.py,
bias.py, vdddet.py, and lsup.py for both level shifters), DRC and LVS clean, each with its own
configuration of kind analog and one row on that block alone. Every part of their N+ diffusion
outside an n-well lies within 20 um of a substrate tie, in each block and in the macro: the
kit's rule LU.b read part by part by layout/latchup.py, which the unit tests run on every
drawing (the kit's deck, as the sign-off runs it, flags only a diffusion that no part of comes
within reach). The macro itself is a hard block:
layout/alacrity.py places the seven blocks and the 24 shifters on a fixed plan and wires them
with straight tracks, layout/lef.py writes its abstract (build/layout/alacrity.lef), and
signoff/macro.toml checks its rules, its match, its LEF and one row on the extracted macro.
Every bench that holds the macro simulates its extraction, the wiring between the blocks
included; a bench that holds one block simulates that block's extraction. A real-number model
of the pair (model/) runs the controller's RTL for the records that are too long for transistors.
It takes its parameters from block runs only (a force sweep of the same mismatch draw gives
each amp's trim and its null-to-signal difference) and is held to a transistor null phase on
the final code and on the residual in the signal role. The controller has a self-checking
bench with a reset test (tests/logic/) and goes through the kit's stock OpenROAD flow (flow/).

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, the other figures
of the same run with their sources (untrimmed offsets, the exchange dips at both levels, the
running THD spectrum, the trim step, the controller's area, and the model's records over 1000
draws and a temperature ramp) and the main curves. Mismatch beyond the two sign-off draws is in
doc/mismatch.md, the crossings in doc/crossings.md, and every finding of the reviews with its
run in doc/design_review.rst.

## Using it

Tools this project needs, not installed by any package manager here:
- `signoff`, the sign-off command (`signoff help`). Its last line is the verdict; only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
  signoff/pending.
- ngspice with OSDI and d_cosim (ivlng), Icarus Verilog (`iverilog`, `vvp`), Magic and
  netgen, the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`, and a Python with the klayout module
  for the layout script (`$PYTHON_EXE`, by default /opt/eda/bin/python3).
- OpenROAD, Yosys (with its built-in slang frontend), KLayout and OpenROAD-flow-scripts at
  `$FLOW_HOME` (by default /opt/orfs/flow) for the controller's flow.
- xschem (3.4.7 here) for the xschem view, whose netlist runs in the ngspice above.

The Python packages that the measurement code and its tests import are in requirements.txt;
`make deps` installs them, and both commands below call it.

On a fresh machine, two commands:

    make cal     # the main job: the whole circuit calibrating itself at typical (about 4 min)
    make test    # the tests: unit tests of the measurement code, the xschem testbench's
                 # check, then signoff run on each configuration in signoff/

Other targets:

| Target | What it does |
|---|---|
| `make sim BENCH=trim` | one bench at typical while designing |
| `make xschem` | the xschem testbench netlisted by xschem, simulated and checked (part of `make test`; see below) |
| `make gds` | draws every block into build/layout/BLOCK.gds, then the macro (alacrity.gds) and its LEF (alacrity.lef) |
| `make layout` | the drawings, Magic's extraction of each block and of the macro (layout/extract.toml) and the merged netlists that the benches simulate (build/extracted/CELL_reduced.spice) |
| `make crossings` | each block's shortest bench at five crossings (doc/crossings.md) |
| `make mc` | 20 mismatch draws of the trim and comparator benches and 4 of the cal bench at each corner (doc/mismatch.md) |
| `make logic` | the controller's self-checking benches in Icarus: one pair with its reset test, four pairs on one controller, and NPAIRS = 1 in lockstep with the controller before NPAIRS (prints failures) |
| `make flow` | the controller through the stock OpenROAD flow into build/flow (doc/flow.md); `make flow-bench` adds the figures |
| `make model-mc`, `make model-temperature`, `make model-linearity` | the model's long records: 1000 offset draws at each corner and a -40 to 125 C ramp, each for one pair and for four pairs on one controller, and every trim code (doc/model.md) |
| `make model-sampled` | the model's sampled comparator against its 10 ns loop on the first draws of the 1000 (doc/model.md) |
| `make datasheet` | the datasheet's plots from the last `make test`, each block's layout plot, and the macro's layout and floor plan |
| `make caloffset` | the large-offset cal case: the first seed whose draw gives an initial offset over 3 mV (calseek bench), then the cal bench at that seed (doc/mismatch.md) |

`.ci/run` is what CI runs: it checks the tools, calls `make test`, and prints signoff/pending.

## Using the macro in xschem

The symbols are in xschem/. alacrity.sym is the macro with the datasheet's pins, in the order
of the subcircuit line of ip/alacrity.spice, so an instance calls that subcircuit directly. A
deck that holds it must include ip/alacrity.spice and its blocks' netlists (opamp, rdac,
ppswitch, comparator, lsup, vdddet and bias in ip/), as the testbench does. alacrity_ctrl.sym
is the controller, and its schematic alacrity_ctrl.sch places the d_cosim block of
rtl/alacrity_ctrl.sv (build/alacrity_cosim.vvp, built by `make rtl`) between its adc and dac
bridges, with the 500 Ohm output drivers and the kit buffer that loads CMP, as
benches/harness.inc has them.

xschem/xschemrc reads the kit's xschemrc and adds xschem/ to the library path. It also sets
ALACRITY_ROOT, the project's root, from which the testbench and the controller's schematic
take the paths of the netlists and of the compiled controller. It sets PDK to ihp-sg13g2 before
it reads the kit's rc, because that rc picks its models by PDK. From xschem/, the testbench
opens with `xschem --rcfile xschemrc alacrity_tb.sch` and netlists with

    xschem -n -q -x -r -s --rcfile xschemrc -o ../build/xschem --netlist_filename alacrity_tb.spice alacrity_tb.sch

The netlist runs as it is with `ngspice -b alacrity_tb.spice` in build/xschem. It loads the
kit's OSDI models itself (pre_osdi) and writes build/xschem/alacrity_tb_waves.txt.

The testbench (alacrity_tb.sch) holds the macro at gain 10 (Rf 9 units and Rg 1 unit of rppd,
w = 1 um, l = 38.5 um, Rg returned to VCM), 10 mV above VCM at INP through 1 kOhm, 5 pF at OUT,
the supplies, VCM, bias and clock from power-up as benches/harness.inc, and the controller. It
runs at typical (tt, 3.3 V, 27 C) without mismatch, on the blocks' schematics rather than their
extraction, from power-up to 270 us, past the second exchange at 247.5 us, so each amp has had
its first null phase. `make xschem` netlists it, runs it and checks the record with
measure/xschem_tb.py:
- the two exchanges lie 24 clocks apart,
- each amp's code is steady over its window in the signal role (amp 2 over the four clocks
  before the second exchange, amp 1 over the three clocks from one clock after it), with D8
  set, which every search sets and only the reset value lacks,
- over each window, (V(OUT) - V(VCM)) / 10 differs from V(INP) - V(VCM) by at most 300 uV,
  the residual offset allowed after calibration.

In `make xschem` (schematic, typical, no mismatch) both amps took code 129 with D8 set, and the
gain read 10.068 for each, an error of +68 uV at the input, within half of one trim step
(about 170 uV). The make took 140 s of CPU time, ngspice on one thread.

## Files

- ip/ one block a file; rtl/ the controller and its d_cosim wrapper
- xschem/ the macro's and the controller's symbols, the controller's schematic, the testbench
  and the project's xschemrc
- layout/ one script a drawn block (opamp, rdac, ppswitch, comparator, bias, vdddet, lsup) on
  the shared drawing primitives (draw.py), the macro's placement and wiring (alacrity.py) and
  its LEF writer (lef.py), their extraction configuration (extract.toml), the finger and
  small-coupling merge of the extracted netlists (reduce.py), the op-amp's wire-resistance
  estimate (wiring.py), the substrate-tie reach check (latchup.py), the layout plot (plot.py)
  and the macro's floor plan (floorplan.py)
- benches/ plain ngspice decks: openloop, core (the drawn op-amp alone), loop, trim and
  trimfast, comparator, cal and calseek (its reset alone), exchange, thd and thdrun (the roles
  running), power, rdacloop and rdacop (the reference buffers' stability and headroom), lsup,
  the two power-up decks, and one short deck for each drawn block's own row (rdac_dnl, with
  measure/rdac_dnl.py applying the sheet gradient, ppswitch_ron, comparator_delay, bias_copy,
  vdddet_iq, lsup_skew, macro_iq); benches/harness.inc holds the controller and its bridges
  for the whole-circuit decks, benches/roles.inc the macro with its logic pins held as sources
  (loop, thd), and benches/rdac_ladder.inc the ladder's first guesses;
  modelforce and modelcal (the model bench's force sweep and transistor null phase) and noise
  (the input noise estimate)
- model/ the real-number model of the pair (alacrity_pair.sv) and its testbench, the model
  bench against the transistors (agreement.py), the dither bench (dither_bench.py, dither.py)
  and the long records (records.py, blocks.py, plots.py, records.toml)
- flow/ the controller's flow settings, constraints and report script
- measure/ Python measurement code (offset, THD by FFT, trim table, phase bookkeeping), the
  benches' post scripts and the xschem testbench's check (xschem_tb.py); tests/ their tests and those of layout/reduce.py, lef.py and latchup.py, tests/cases/ the
  inputs they use, tests/logic/ the controller's bench, tests/faults/ the planted faults
- signoff/ the locked limits' copies, the configurations alacrity.toml (kind models),
  opamp.toml, rdac.toml, ppswitch.toml, comparator.toml, bias.toml, vdddet.toml and lsup.toml
  (kind analog, one a drawn block) and macro.toml (kind analog, the drawn macro with its LEF),
  and pending; crossings/ the crossings' configuration
- doc/ the datasheet (datasheet.md) and its plots with their script (plots.py), the review
  table (design_review.rst), the design failures met with cause and fix (failures.md),
  crossings.md, mismatch.md, model.md and flow.md
