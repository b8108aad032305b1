* exchange: output step at the role exchange, gain 10, DC input VCM + 50 mV
* The macro on transistors with the controller co-simulated, 10 kOhm and 5 pF to VCM at OUT.
* Reset + 4 phases + 5 us; the step is read at the two exchanges after calibration (the third,
* where amp 2 takes over with its code from phase 3, and the fourth, where amp 1 returns with
* its code from phase 4): V(OUT) 5 us after the edge less its mean over the clock before it.
* gap_ns: the time between the two output gates passing mid-supply at each exchange
* (positive: a gap with neither amp on OUT; negative: an overlap); the larger magnitude.
.include benches/harness.inc

* freeze, force and code_in low
Vfrz  frz_s  0 0
Vfrc  frc_s  0 0
Vcin7 cin7_s 0 0
Vcin6 cin6_s 0 0

* input VCM + 50 mV through a 1 kOhm source
Vin   inp_s vcm 50m
Rs    inp_s inp 1k
Rl   out vcm 10k
Cl   out vcm 5p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(sig1) v(sig2) v(x1.xs1.og) v(x1.xs2.og)
tran 20n 495u 0 200n uic
* the steps and the gap are read from this record by measure/exchange_post.py
wrdata exchange_waves.txt v(out) v(vcm) v(sig1) v(sig2) v(x1.xs1.og) v(x1.xs2.og)
.endc
.end
