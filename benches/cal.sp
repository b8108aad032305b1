* cal: whole-circuit calibration at gain 10, input at VCM, reset, 3 phases and 5 clocks of the 4th
* The macro on transistors with the controller co-simulated. Residual offset is read in the
* signal role at OUT (gain 10, kit rppd 90 k / 10 k, Rg returned to VCM), input at VCM:
* amp 1 over the last four clocks of phase 3 (code from phase 2), amp 2 over four clocks of
* phase 4 from 5 us after it takes OUT (code from phase 3, the third null phase). Initial
* offsets are read during reset, both at code 128, D8 = 0: amp 1 in the signal role at OUT,
* amp 2 in its follower reset at SENSE.
* Timeline: rst_n rises at 2 us, the first active clock edge is at 12.5 us; exchanges at
* 127.5, 247.5 and 367.5 us.
.include benches/harness.inc

* freeze, force and code_in low
Vfrz  frz_s  0 0
Vfrc  frc_s  0 0
Vcin7 cin7_s 0 0
Vcin6 cin6_s 0 0

* input at VCM through a 1 kOhm source (a bridge's output)
Rs    vcm inp 1k
Cl   out vcm 5p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(x1.sense) v(x1.aout1) v(x1.aout2) v(cmp) v(sig1) v(sig2) v(rst1) v(rst2)
+ v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
tran 20n 395u 0 200n uic
* offsets and codes are read from this record by measure/cal_post.py
wrdata cal_waves.txt v(out) v(vcm) v(x1.sense) v(x1.aout1) v(x1.aout2) v(cmp) v(sig1) v(sig2) v(rst1) v(rst2)
+ v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
.endc
.end
