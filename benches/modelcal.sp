* modelcal: one null phase of the whole circuit, the transistor record that the model must predict
* The cal bench's circuit at gain 10, input at VCM. Released from reset at the edge of 7.5 us,
* the controller nulls amp 2 and exchanges the roles at 127.5 us; amp 2 then carries the signal
* with its final code, and the run ends 50 ns before the next edge (132.5 us, where amp 1's
* follower reset opens). model/agreement.py reads amp 2's final code and its residual offset
* at OUT over the gain. Nothing of this record goes into the model.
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
save v(out) v(vcm) v(sig1)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
tran 20n 132.45u 0 200n uic
wrdata modelcal_waves.txt v(out) v(vcm) v(sig1)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
.endc
.end
