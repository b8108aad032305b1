* modelcal: two-phase whole-circuit calibration for the model bench, gain 10, input at VCM
* The cal bench's circuit run through reset and two null phases (amp 2 nulled in phase 1, amp 1
* in phase 2). The model bench (model/agreement.py) runs this deck and reads, from the one
* record, each amp's offset at code 128 during reset (its own draw, fed to the model) and the
* final codes of both searches (compared with the model's).
.include benches/harness.inc

* freeze and force low
Vfrz  frz_s  0 0
Vfrc  frc_s  0 0

* input at VCM through a 1 kOhm source (a bridge's output)
Rs    vcm inp 1k
Cl   out vcm 5p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(x1.sense) v(cmp) v(sig1) v(rst1) v(rst2)
+ v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
* the second exchange is at 247.5 us
tran 20n 250u 0 200n uic
wrdata modelcal_waves.txt v(out) v(vcm) v(x1.sense) v(cmp) v(sig1) v(rst1) v(rst2)
+ v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
.endc
.end
