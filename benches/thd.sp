* thd: gain 10 with kit resistors, 2 Vpp at 10 kHz into 10 kOhm, roles frozen
* The macro on transistors with the controller co-simulated; freeze is high from the start, so
* amp 1 stays in the signal role at code 128 (D8 = 0) and amp 2 is parked in its follower reset.
* Input: 0.2 Vpp at 10 kHz on VCM through 1 kOhm (2 Vpp at OUT). 100 us to settle, then 3 whole
* periods.
* The FFT (measure/thd_post.py) prints thd_dbc and the numerical floor of the same path.
.include benches/harness.inc

* freeze high, force and code_in low
Vfrz  frz_s  0 {vddd}
Vfrc  frc_s  0 0
Vcin7 cin7_s 0 0
Vcin6 cin6_s 0 0

* input: 100 mV peak at 10 kHz about VCM, through a 1 kOhm source
Vin   inp_s vcm sin(0 100m 10k)
Rs    inp_s inp 1k
Rl   out vcm 10k
Cl   out vcm 5p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm)
tran 20n 400u 0 50n uic
wrdata thd_waves.txt v(out) v(vcm)
.endc
.end
