* modelforce: each amp's offset at a few codes in its null and its signal role, for the model
* The macro with its pins driven from the deck, no controller. It holds the same devices in the
* same order as the decks built on harness.inc (the gain network's ten rppd, the comparator's
* stdcell load, then the macro), so a seed and sample draw the same mismatch here as in
* benches/modelcal.sp; the controller, its bridges and plain R, C and sources draw nothing.
* Both ladders get the same code. The amp in the signal role is read at OUT over the gain of 10,
* the amp in the null role at SENSE in its follower reset; each read ends 50 ns before the
* next edge (model/agreement.py holds the windows).
*   0 to 10 us    power-up at code 128, amp 1 signal, amp 2 null; read over 6 to 9.9 us as
*                 the reset of the calibration decks
*   10, 13, 16 us codes 127, 96 and 160; read over the last microsecond of each 3 us
*   19 us         roles exchanged, code 128; 22 us code 96; the run ends at 25 us
.include ip/alacrity.spice

* SUPPLIES, VCM AND BIAS as in harness.inc
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vddd  vddd 0 pwl(0 0 1u {vddd})
Vcm   vcm_s 0 pwl(0 0 1u {vdd/2})
Rcm   vcm_s vcm 10
Ibias vdd ibias 10u
Rib   vdd ibias 20meg

* GAIN 10 as in harness.inc
XRf1 out f1 0 rppd w=1u l=38.5u
XRf2 f1  f2 0 rppd w=1u l=38.5u
XRf3 f2  f3 0 rppd w=1u l=38.5u
XRf4 f3  f4 0 rppd w=1u l=38.5u
XRf5 f4  f5 0 rppd w=1u l=38.5u
XRf6 f5  f6 0 rppd w=1u l=38.5u
XRf7 f6  f7 0 rppd w=1u l=38.5u
XRf8 f7  f8 0 rppd w=1u l=38.5u
XRf9 f8  inn 0 rppd w=1u l=38.5u
XRg  inn vcm 0 rppd w=1u l=38.5u

* COMPARATOR LOAD as in harness.inc
X_cmpbuf cmp_d CMP vddd 0 sg13g2_buf_1

* PINS
* VDDD levels with 1 ns edges behind 500 Ohm, as the controller's bridges and drivers; the
* levels that are high at power-up rise with VDDD. Code bits 0 to 4 move together.
Vsig1 sig1_s 0 pwl(0 0 1u {vddd} 19u {vddd} 19.001u 0)
Vrst1 rst1_s 0 pwl(0 0 19u 0 19.001u {vddd})
Vsig2 sig2_s 0 pwl(0 0 19u 0 19.001u {vddd})
Vrst2 rst2_s 0 pwl(0 0 1u {vddd} 19u {vddd} 19.001u 0)
Vb7   b7_s   0 pwl(0 0 1u {vddd} 10u {vddd} 10.001u 0 16u 0 16.001u {vddd} 22u {vddd} 22.001u 0)
Vb6   b6_s   0 pwl(0 0 10u 0 10.001u {vddd} 16u {vddd} 16.001u 0 22u 0 22.001u {vddd})
Vb5   b5_s   0 pwl(0 0 10u 0 10.001u {vddd} 19u {vddd} 19.001u 0 22u 0 22.001u {vddd})
Vb40  b40_s  0 pwl(0 0 10u 0 10.001u {vddd} 13u {vddd} 13.001u 0)
R_sig1 sig1_s sig1 500
R_rst1 rst1_s rst1 500
R_sig2 sig2_s sig2 500
R_rst2 rst2_s rst2 500
R_trk1 trk1 0 500
R_trk2 trk2 0 500
R_c1_0 b40_s c1_0 500
R_c1_1 b40_s c1_1 500
R_c1_2 b40_s c1_2 500
R_c1_3 b40_s c1_3 500
R_c1_4 b40_s c1_4 500
R_c1_5 b5_s  c1_5 500
R_c1_6 b6_s  c1_6 500
R_c1_7 b7_s  c1_7 500
R_c1_8 c1_8  0    500
R_c2_0 b40_s c2_0 500
R_c2_1 b40_s c2_1 500
R_c2_2 b40_s c2_2 500
R_c2_3 b40_s c2_3 500
R_c2_4 b40_s c2_4 500
R_c2_5 b5_s  c2_5 500
R_c2_6 b6_s  c2_6 500
R_c2_7 b7_s  c2_7 500
R_c2_8 c2_8  0    500

* THE MACRO
X1 vdd 0 vddd inp inn out vcm ibias sig1 rst1 sig2 rst2 trk1 trk2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 CMP alacrity

* input at VCM through 1 kOhm and 5 pF at OUT, as in modelcal
Rs    vcm inp 1k
Cl    out vcm 5p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(x1.sense)
tran 20n 25u 0 200n uic
wrdata modelforce_waves.txt v(out) v(vcm) v(x1.sense)
.endc
.end
