* lsup: delays, idle current and rest levels of the level shifters and the VDDD-absent detector
* Every node starts at 0 V and the supplies rise in 1 us, so the rest levels come from the
* transient. The shifter under test has its own supply sources, and so has the detector that
* serves it, so that each idle current is read alone.
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vddd  vddd  0 pwl(0 0 1u {vddd})
Vdutd vdd_dut 0 pwl(0 0 1u {vdd})
Vdutl vddd_dut 0 pwl(0 0 1u {vddd})
Vdetd vdd_det 0 pwl(0 0 1u {vdd})
Vdead vddd0 0 0

* A rises at 2 us, falls at 6 us, rises at 10 us (1 ns edges through 1 kOhm)
Vs as 0 pwl(0 0 2u 0 2.001u {vddd} 6u {vddd} 6.001u 0 10u 0 10.001u {vddd})
Rs as ain 1k

* shifter under test, driven by a kit buffer on VDDD
Xdet vddd absent vdd_det 0 vdddet
Xdrv a ain vddd 0 sg13g2_buf_1
Xdut a y vdd_dut vddd_dut 0 absent lsup
Cw_det absent 0 50f   ; estimated wire load: detector line along 24 shifters

* consumer: an HV inverter and its wire
XLn yl y 0 0 sg13_hv_nmos w=1u l=0.5u
XLp yl y vdd vdd sg13_hv_pmos w=3u l=0.5u
Cw_y y 0 10f

* VDDD absent: both cells with their own detector, A from a buffer on the dead supply
Xdet0 vddd0 absent0 vdd 0 vdddet
Xdrv0 a0 0 vddd0 0 sg13g2_buf_1
Xr0 a0 y0 vdd vddd0 0 absent0 lsup
Xr1 a0 y1 vdd vddd0 0 absent0 lsup1
Cw_det0 absent0 0 50f
XL0n y0l y0 0 0 sg13_hv_nmos w=1u l=0.5u
XL0p y0l y0 vdd vdd sg13_hv_pmos w=3u l=0.5u
XL1n y1l y1 0 0 sg13_hv_nmos w=1u l=0.5u
XL1p y1l y1 vdd vdd sg13_hv_pmos w=3u l=0.5u

.control
save v(vdd) v(vddd) v(a) v(y) v(y0) v(y1) v(absent0) v(absent) i(vdutd) i(vdutl) i(vdetd)
tran 0.2n 14u 0 5n uic
let last = length(v(vdd)) - 1
let vdd_end = v(vdd)[last]
let vta = v(vddd)[last]/2
let vty = vdd_end/2
meas tran ta_r when v(a)=vta rise=1 from=1.9u to=3u
meas tran ty_r when v(y)=vty rise=1 from=1.9u to=3u
meas tran ta_f when v(a)=vta fall=1 from=5.9u to=7u
meas tran ty_f when v(y)=vty fall=1 from=5.9u to=7u
let delay_rise_ns = (ty_r - ta_r)*1e9
let delay_fall_ns = (ty_f - ta_f)*1e9
let skew_ns = delay_rise_ns - delay_fall_ns

* idle current of the shifter (A high, then A low) and of the detector with VDDD up
let idut = -(i(vdutd) + i(vdutl))
let idet = -i(vdetd)
meas tran iq1 avg idut from=4.5u to=5.5u
meas tran iq0 avg idut from=8.5u to=9.5u
meas tran iqd avg idet from=8.5u to=9.5u
let iq1_na = iq1*1e9
let iq0_na = iq0*1e9
let iq_na = iq1_na
if iq0_na > iq1_na
  let iq_na = iq0_na
end
let det_iq_na = iqd*1e9

* rest levels with VDDD absent
meas tran rest0_v avg v(y0) from=12u to=14u
meas tran rest1_v avg v(y1) from=12u to=14u
meas tran absent_v avg v(absent0) from=12u to=14u
let rest_error_mv = 1e3*rest0_v
if (vdd_end - rest1_v)*1e3 > rest_error_mv
  let rest_error_mv = (vdd_end - rest1_v)*1e3
end
print delay_rise_ns delay_fall_ns skew_ns
print iq1_na iq0_na iq_na det_iq_na
print rest0_v rest1_v absent_v rest_error_mv
.endc
.end
