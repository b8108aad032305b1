* power: supply power with calibration running, over one phase
* The macro on transistors with the controller co-simulated, gain 10, input at VCM, no load but
* the network. Power is read over phase 1 (12.5 to 127.5 us: amp 1 in the signal role, amp 2 in
* its null search) from VDD and VDDD; VDDD feeds the stdcell drivers, the shifters' input stages
* and the comparator's output stage (the controller's own logic is co-simulated, not in it).
.include benches/harness.inc

* freeze, force and code_in low
Vfrz  frz_s  0 0
Vfrc  frc_s  0 0
Vcin7 cin7_s 0 0
Vcin6 cin6_s 0 0

Rs    vcm inp 1k
Cl   out vcm 5p

.control
save i(vdd) i(vddd) v(vdd) v(vddd)
* a 5 ns first step: with 20 ns the power-up stopped at 0.47 us, "timestep too small" at VCM
* (typical, no mismatch; doc/failures.md, 28)
tran 5n 130u 0 200n uic
let p_vdd = -i(vdd) * v(vdd)
let p_vddd = -i(vddd) * v(vddd)
meas tran pvdd avg p_vdd from=12.6u to=127.4u
meas tran pvddd avg p_vddd from=12.6u to=127.4u
let power_mw = (pvdd + pvddd) * 1e3
let vdd_power_mw = pvdd * 1e3
let vddd_power_uw = pvddd * 1e6
print vdd_power_mw vddd_power_uw power_mw
.endc
.end
