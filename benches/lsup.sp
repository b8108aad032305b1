* lsup bench: delays, idle current and the rest levels with VDDD absent
* The shifter under test is driven as in the macro: a kit sg13g2_buf_1 on VDDD drives A
* (its input a 1 ns edge through 1 kOhm). Y drives one HV inverter input (as the consumer's
* switch driver) plus 10 fF of estimated wire load. The shifter has its own supply sources
* so that its idle current is measured alone.
* Two more instances, lsup (rests at 0) and lsup1 (rests at 1), sit on a VDDD that is 0 V (absent) while VDD
* is up; their A is driven by a kit buffer on that dead supply.
* Figures: delay_rise_ns and delay_fall_ns (A at vddd/2 to Y at vdd/2), skew_ns (rise minus
* fall), iq_na (the larger of the idle VDD + VDDD currents with A = 1 and A = 0),
* rest0_v and rest1_v (Y of the lsup (rests at 0) and lsup1 (rests at 1) instances with VDDD = 0).
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vdutd vdd_dut 0 {vdd}
Vdutl vddd_dut 0 {vddd}
Vdead vddd0 0 0
* stimulus: A = 0, rises at 2 us, falls at 6 us, rises at 10 us
Vs as 0 PWL(0 0 2u 0 2.001u {vddd} 6u {vddd} 6.001u 0 10u 0 10.001u {vddd})
Rs as ain 1k
Xdrv a ain vddd 0 sg13g2_buf_1
Xdut a y vdd_dut vddd_dut 0 lsup
* consumer: one HV inverter input (the switch driver) and its wire
XLn yl y 0 0 sg13_hv_nmos w=1u l=0.5u
XLp yl y vdd vdd sg13_hv_pmos w=3u l=0.5u
Cw_y y 0 10f ; estimated wire load
* VDDD absent: lsup (rests at 0) and lsup1 (rests at 1) instances, A from a buffer on the dead supply
Xdrv0 a0 0 vddd0 0 sg13g2_buf_1
Xr0 a0 y0 vdd vddd0 0 lsup
Xr1 a0 y1 vdd vddd0 0 lsup1
XL0n y0l y0 0 0 sg13_hv_nmos w=1u l=0.5u
XL0p y0l y0 vdd vdd sg13_hv_pmos w=3u l=0.5u
XL1n y1l y1 0 0 sg13_hv_nmos w=1u l=0.5u
XL1p y1l y1 vdd vdd sg13_hv_pmos w=3u l=0.5u
.control
save v(a) v(y) v(y0) v(y1) v(vdd) v(vddd) i(vdutd) i(vdutl)
tran 0.2n 14u 0 5n
let vta = v(vddd)[0]/2
let vty = v(vdd)[0]/2
meas tran ta_r when v(a)=vta rise=1 from=1.9u to=3u
meas tran ty_r when v(y)=vty rise=1 from=1.9u to=3u
meas tran ta_f when v(a)=vta fall=1 from=5.9u to=7u
meas tran ty_f when v(y)=vty fall=1 from=5.9u to=7u
let delay_rise_ns = (ty_r - ta_r)*1e9
let delay_fall_ns = (ty_f - ta_f)*1e9
let skew_ns = delay_rise_ns - delay_fall_ns
let idut = -(i(vdutd) + i(vdutl))
meas tran iq1 avg idut from=4.5u to=5.5u
meas tran iq0 avg idut from=8.5u to=9.5u
let iq1_na = iq1*1e9
let iq0_na = iq0*1e9
let iq_na = iq1_na
if iq0_na > iq1_na
  let iq_na = iq0_na
end
meas tran rest0_v avg v(y0) from=12u to=14u
meas tran rest1_v avg v(y1) from=12u to=14u
print delay_rise_ns delay_fall_ns skew_ns
print iq1_na iq0_na iq_na
print rest0_v rest1_v
.endc
.end
