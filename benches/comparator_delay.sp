* comparator_delay: the comparator alone, decision delay at 10 mV overdrive
* INP and INN are fed as in benches/comparator.sp (300 Ohm each, INN at VCM). INP steps with
* 1 ns edges from VCM - 100 mV to VCM + 10 mV, and mirrored from VCM + 100 mV to VCM - 10 mV.
* The delay runs from the middle of the edge to OUT crossing VDDD/2; delay_us is the larger.
.param vcm={vdd/2}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcms 0 {vcm}
Rcm vcms inn 300

* INP: settle low, step up, settle high, step down
Vin inps 0 PWL(0 {vcm-0.1} 5u {vcm-0.1} 5.001u {vcm+0.01} 10u {vcm+0.01} 10.001u {vcm+0.1}
+ 15u {vcm+0.1} 15.001u {vcm-0.01} 20u {vcm-0.01})
Rin inps inp 300

* bias sink and the controller's input as the load
Ib ib 0 10u
Xdut inp inn ib out vdd vddd 0 comparator
Xload q out vddd 0 sg13g2_buf_1
Cw_out out 0 5f ; estimated wire to the controller's input, outside the block

.control
save v(out) v(vddd)
tran 1n 20u 0 10n
let vt = v(vddd)[0]/2
meas tran t_rise when v(out)=vt rise=1 from=5.0005u to=10u
meas tran t_fall when v(out)=vt fall=1 from=15.0005u to=20u
let delay_rise_us = (t_rise - 5.0005u)*1e6
let delay_fall_us = (t_fall - 15.0005u)*1e6
let delay_us = delay_rise_us
if delay_fall_us > delay_rise_us
  let delay_us = delay_fall_us
end
print delay_rise_us delay_fall_us
print delay_us
.endc
.end
