* thd: gain 10 with kit resistors, 2 Vpp at 10 kHz into 10 kOhm, roles frozen
* Roles frozen: with freeze high from the start the controller holds amp 1 in the signal role at
* code 128 (D8 = 0) and parks amp 2 in its follower reset, and nothing switches. The deck holds
* those levels as sources on the macro's logic pins (benches/roles.inc).
* Input: 0.2 Vpp at 10 kHz on VCM through 1 kOhm (2 Vpp at OUT). The run starts from the
* operating point, so 20 us settle it; then 3 whole periods.
* The FFT (measure/thd_post.py) prints thd_dbc and the numerical floor of the same path.
.include benches/roles.inc

* 1 GOhm from every node to ground: the extracted macro's operating point failed without it
* at typical (doc/failures.md, 53); 100 MOhm cost 1.4 dB of THD through the first stage's gain.
.options rshunt=1e9

* ROLES: amp 1 in the signal role, amp 2 in its follower reset, as freeze holds them
Rsig1 sig1 vddd 100
Rrst1 rst1 0 100
Rtrk1 trk1 0 100
Rsig2 sig2 0 100
Rrst2 rst2 vddd 100
Rtrk2 trk2 0 100

* gain 10: Rf = 9 units, Rg = 1 unit of the same rppd (10 kOhm each), Rg returned to VCM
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

* input: 100 mV peak at 10 kHz about VCM, through a 1 kOhm source
Vin   inp_s vcm sin(0 100m 10k)
Rs    inp_s inp 1k
Rl   out vcm 10k
Cl   out vcm 5p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm)
tran 20n 320u 0 50n
wrdata thd_waves.txt v(out) v(vcm)
.endc
.end
