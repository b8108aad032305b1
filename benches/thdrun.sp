* thdrun: THD with the roles running, gain 10 with kit resistors, 2 Vpp at 10 kHz into 10 kOhm
* The thd bench with freeze low: the controller nulls and exchanges as in use. The window is 3
* whole periods from 130 us, after the first exchange, so both amps carry codes from complete
* searches, and it holds the exchanges at 247.5 and 367.5 us. The tone's phase puts the first
* of them on the output's positive peak, where the dip is largest (exchange bench).
* The FFT (measure/thd_post.py) prints thd_dbc and the numerical floor of the same path.
.include benches/harness.inc

* freeze, force and code_in low
Vfrz  frz_s  0 0
Vfrc  frc_s  0 0
Vcin7 cin7_s 0 0
Vcin6 cin6_s 0 0

* input: 100 mV peak at 10 kHz about VCM, through a 1 kOhm source; at 247.5 us it is at its peak
Vin   inp_s vcm sin(0 100m 10k 0 0 -81)
Rs    inp_s inp 1k
Rl   out vcm 10k
Cl   out vcm 5p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(sig1)
tran 20n 430u 0 50n uic
wrdata thd_waves.txt v(out) v(vcm) v(sig1)
.endc
.end
