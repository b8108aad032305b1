* lsup_skew: rise delay minus fall delay of the drawn level shifters alone
* lsup and lsup1 are each driven by a kit buffer on VDDD from one source and each load an HV
* inverter, as in benches/lsup.sp. ABSENT is held at 0, as the detector holds it with VDDD up.
* A rises at 1 us and falls at 3 us (1 ns edges through 1 kOhm); delays run from A at VDDD/2 to
* Y at VDD/2, and skew_ns and skew1_ns are lsup's and lsup1's.
Vdd   vdd   0 {vdd}
Vddd  vddd  0 {vddd}
Vabs  absent 0 0

Vs as 0 pwl(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0)
Rs as ain 1k

* SHIFTERS UNDER TEST
Xdrv  a  ain vddd 0 sg13g2_buf_1
Xdut  a  y  vdd vddd 0 absent lsup
Xdrv1 a1 ain vddd 0 sg13g2_buf_1
Xdut1 a1 y1 vdd vddd 0 absent lsup1

* CONSUMERS: an HV inverter and its wire each
XLn  yl  y  0 0 sg13_hv_nmos w=1u l=0.5u
XLp  yl  y  vdd vdd sg13_hv_pmos w=3u l=0.5u
Cw_y y 0 10f
XL1n y1l y1 0 0 sg13_hv_nmos w=1u l=0.5u
XL1p y1l y1 vdd vdd sg13_hv_pmos w=3u l=0.5u
Cw_y1 y1 0 10f

.control
save v(vdd) v(vddd) v(a) v(y) v(a1) v(y1)
tran 0.1n 5u 0 2n
let vta = v(vddd)[0]/2
let vty = v(vdd)[0]/2
meas tran ta_r when v(a)=vta rise=1 from=0.9u to=2u
meas tran ty_r when v(y)=vty rise=1 from=0.9u to=2u
meas tran ta_f when v(a)=vta fall=1 from=2.9u to=4u
meas tran ty_f when v(y)=vty fall=1 from=2.9u to=4u
meas tran ta1_r when v(a1)=vta rise=1 from=0.9u to=2u
meas tran ty1_r when v(y1)=vty rise=1 from=0.9u to=2u
meas tran ta1_f when v(a1)=vta fall=1 from=2.9u to=4u
meas tran ty1_f when v(y1)=vty fall=1 from=2.9u to=4u
let delay_rise_ns = (ty_r - ta_r)*1e9
let delay_fall_ns = (ty_f - ta_f)*1e9
let skew_ns = delay_rise_ns - delay_fall_ns
let delay1_rise_ns = (ty1_r - ta1_r)*1e9
let delay1_fall_ns = (ty1_f - ta1_f)*1e9
let skew1_ns = delay1_rise_ns - delay1_fall_ns
print delay_rise_ns delay_fall_ns skew_ns
print delay1_rise_ns delay1_fall_ns skew1_ns
.endc
.end
