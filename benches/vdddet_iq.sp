* vdddet_iq: current from VDD of the VDDD-absent detector with VDDD up, read from a transient
* Every node starts at 0 V and both supplies rise in 1 us, so the detector settles from the
* transient and not from an operating point (a failed one would silently become a transient).
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vddd  vddd 0 pwl(0 0 1u {vddd})

Xdut vddd absent vdd 0 vdddet
Cw_absent absent 0 50f   ; estimated wire load: detector line along 24 shifters

.control
save v(absent) i(Vdd)
tran 1n 10u 0 5n uic
meas tran iq avg i(Vdd) from=8u to=10u
meas tran absent_v avg v(absent) from=8u to=10u
let iq_na = -iq*1e9
print absent_v
print iq_na
.endc
.end
