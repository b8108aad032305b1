* cal: whole-circuit calibration at gain 10, input at VCM, reset + 4 phases
* The macro on transistors with the controller co-simulated. Residual offset is read in the
* signal role at OUT (gain 10, kit rppd 90 k / 10 k, Rg returned to VCM), input at VCM:
* amp 1 over the last clocks of phase 3 (code from phase 2), amp 2 over the last clocks of
* phase 4 (code from phase 3, the third null phase). Initial offsets are read during reset,
* both at code 128, D8 = 0: amp 1 in the signal role at OUT, amp 2 in its follower reset at SENSE.
* Timeline: rst_n rises at 10 us, the first clock edge after it is at 12.5 us; exchanges at
* 127.5, 247.5, 367.5 and 487.5 us.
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
* clock 200 kHz, 5 ns edges; reset released at 10 us; freeze and force low
Vclk  clk_s  0 pulse(0 {vddd} 2.5u 5n 5n 2.495u 5u)
Vrst  rstn_s 0 pwl(0 0 10u 0 10.005u {vddd})
Vfrz  frz_s  0 0
Vfrc  frc_s  0 0

* input at VCM through a 1 kOhm source (a bridge's output)
Rs    vcm inp 1k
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
Cl   out vcm 5p

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(x1.sense) v(x1.aout1) v(x1.aout2) v(cmp) v(sig1) v(sig2) v(rst1) v(rst2)
+ v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
tran 20n 490u 0 200n uic
* offsets and codes are read from this record by measure/cal_post.py
wrdata cal_waves.txt v(out) v(vcm) v(x1.sense) v(x1.aout1) v(x1.aout2) v(cmp) v(sig1) v(sig2) v(rst1) v(rst2)
+ v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
.endc
.end
