* exchange: output step and dip at the role exchange, gain 10, DC input VCM +- 90 mV
* The macro on transistors with the controller co-simulated, 10 kOhm and 5 pF to VCM at OUT.
* Reset + 3 phases + 7.5 us. The input sits at VCM + 90 mV (OUT at VCM + 0.9 V) to 307.5 us,
* then at VCM - 90 mV (OUT at VCM - 0.9 V), so the first two exchanges at which both amps
* hold codes from their own null phases see both levels: the second (247.5 us), where amp 1
* takes over with its code from phase 2 from amp 2 (code from phase 1), and the third
* (367.5 us), where amp 2 returns with its code from phase 3. Read by
* measure/exchange_post.py: the step (V(OUT) 5 us after the edge less its mean over the clock
* before it), the dip's peak and area against V(OUT) 5 us after the edge, and gap_ns, the time
* between the two output gates passing mid-supply (positive: a gap, negative: an overlap).
.include benches/harness.inc

* freeze, force and code_in low
Vfrz  frz_s  0 0
Vfrc  frc_s  0 0
Vcin7 cin7_s 0 0
Vcin6 cin6_s 0 0

* input VCM + 90 mV, then VCM - 90 mV from 307.5 us (1 us edge), through a 1 kOhm source
Vin   inp_s vcm pwl(0 90m 307.5u 90m 308.5u -90m)
Rs    inp_s inp 1k
Rl   out vcm 10k
Cl   out vcm 5p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(sig1) v(sig2) v(trk1) v(trk2) v(x1.xs1.og) v(x1.xs2.og)
tran 20n 375u 0 200n uic
* the steps, dips and the gap are read from this record by measure/exchange_post.py; the output
* gates get names of their own, since an extraction names the nets x1.xs1_og
let og1 = v(x1.xs1.og)
let og2 = v(x1.xs2.og)
wrdata exchange_waves.txt v(out) v(vcm) v(sig1) v(sig2) v(trk1) v(trk2) og1 og2
.endc
.end
