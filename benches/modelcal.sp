* modelcal: each amp's trim at three codes and a two-phase calibration, for the model bench
* The cal bench's circuit at gain 10, input at VCM. The model bench (model/agreement.py) runs
* this deck and reads, from the one record, each amp's offset at three codes of its own mismatch
* draw (fed to the model) and the final codes of both searches (compared with the model's).
* Timeline (first active edge 12.5 us):
*   reset, to 12.5 us     both codes 128: amp 1 read at OUT over the gain, amp 2 at SENSE in
*                         its follower reset, over 6 to 9.9 us
*   17.5 to 27 us         freeze and force, code_in 64 on both ladders; the nulled amp's reset
*                         closes one clock later (22.5 us): read over 24 to 26.9 us
*   27 to 42.5 us         code_in 192: read over 31 to 34.9 us; the pins fall at 35 us and their
*                         synchronisers release the controller at the edge of 42.5 us
*   42.5 us on            two null phases from step 0: amp 2, then amp 1 (exchanges at 162.5
*                         and 282.5 us)
.include benches/harness.inc

Vfrz  frz_s  0 pwl(0 {vddd} 35u {vddd} 35.005u 0)
Vfrc  frc_s  0 pwl(0 {vddd} 35u {vddd} 35.005u 0)
Vcin7 cin7_s 0 pwl(0 0 27u 0 27.005u {vddd})
Vcin6 cin6_s 0 pwl(0 {vddd} 35u {vddd} 35.005u 0)

* input at VCM through a 1 kOhm source (a bridge's output)
Rs    vcm inp 1k
Cl   out vcm 5p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(x1.sense) v(cmp) v(sig1) v(rst1) v(rst2)
+ v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
tran 20n 287u 0 200n uic
wrdata modelcal_waves.txt v(out) v(vcm) v(x1.sense) v(cmp) v(sig1) v(rst1) v(rst2)
+ v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
.endc
.end
