* power: supply power with calibration running, over one phase
* The macro on transistors with the controller co-simulated, gain 10, input at VCM, no load but
* the network. Power is read over phase 2 (127.5 to 247.5 us: amp 2 in the signal role, amp 1 in
* its null search) from VDD and VDDD; VDDD feeds the stdcell drivers, the shifters' input stages
* and the comparator's output stage (the controller's own logic is co-simulated, not in it).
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
save i(vdd) i(vddd) v(vdd) v(vddd)
tran 20n 250u 0 200n uic
let p_vdd = -i(vdd) * v(vdd)
let p_vddd = -i(vddd) * v(vddd)
meas tran pvdd avg p_vdd from=127.6u to=247.4u
meas tran pvddd avg p_vddd from=127.6u to=247.4u
let power_mw = (pvdd + pvddd) * 1e3
let vdd_power_mw = pvdd * 1e3
let vddd_power_uw = pvddd * 1e6
print vdd_power_mw vddd_power_uw power_mw
.endc
.end
