* exchange: output step at the role exchange, gain 10, DC input VCM + 50 mV
* The macro on transistors with the controller co-simulated, 10 kOhm and 5 pF to VCM at OUT.
* Reset + 4 phases + 5 us; the step is read at the two exchanges after calibration (the third,
* where amp 2 takes over with its code from phase 3, and the fourth, where amp 1 returns with
* its code from phase 4): V(OUT) 5 us after the edge less its mean over the clock before it.
* gap_ns: the time between the two output gates passing mid-supply at each exchange
* (positive: a gap with neither amp on OUT; negative: an overlap); the larger magnitude.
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

* input VCM + 50 mV through a 1 kOhm source
Vin   inp_s vcm 50m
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
save v(out) v(vcm) v(sig1) v(sig2) v(x1.xs1.og) v(x1.xs2.og)
tran 20n 495u 0 200n uic
* the steps and the gap are read from this record by measure/exchange_post.py
wrdata exchange_waves.txt v(out) v(vcm) v(sig1) v(sig2) v(x1.xs1.og) v(x1.xs2.og)
.endc
.end
