* thd: gain 10 with kit resistors, 2 Vpp at 10 kHz into 10 kOhm, roles frozen
* The macro on transistors with the controller co-simulated; freeze is high from the start, so
* amp 1 stays in the signal role at code 128 (D8 = 0) and amp 2 is parked in its follower reset.
* Input: 0.2 Vpp at 10 kHz on VCM through 1 kOhm (2 Vpp at OUT). 100 us to settle, then 3 whole
* periods.
* The FFT (measure/thd_post.py) prints thd_dbc and the numerical floor of the same path.
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/alacrity_cosim.vvp"]
.include benches/harness.inc

* The run starts at power-up: every node at 0 V (uic), VDD, VDDD and VCM rise together in
* 1 us, and the reset holds for 10 us. (A DC operating point of the whole macro failed at
* slow_cold with one mismatch draw: docs/failures.md, 11.)
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vddd  vddd 0 pwl(0 0 1u {vddd})
* VCM: a buffered mid-supply reference with 10 Ohm of output impedance
Vcm   vcm_s 0 pwl(0 0 1u {vdd/2})
Rcm   vcm_s vcm 10
* bias current from the bench: 10 uA with 20 MOhm of source impedance
Ibias vdd ibias 10u
Rib   vdd ibias 20meg
* clock 200 kHz, 5 ns edges; reset released at 10 us; freeze high, force low
Vclk  clk_s  0 pulse(0 {vddd} 2.5u 5n 5n 2.495u 5u)
Vrst  rstn_s 0 pwl(0 0 10u 0 10.005u {vddd})
Vfrz  frz_s  0 {vddd}
Vfrc  frc_s  0 0

* input: 100 mV peak at 10 kHz about VCM, through a 1 kOhm source
Vin   inp_s vcm sin(0 100m 10k)
Rs    inp_s inp 1k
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
