* comparator bench: offset, hysteresis and decision delay
* The comparator is fed as in the macro: INP (SENSE) from a source through 300 Ohm (the op-amp
* output stage and the ppswitch output gate, estimated), INN (VCM) from vdd/2 through 300 Ohm.
* Its bias current is sunk out of IB by a 10 uA source (the bias block's output, which sinks
* 10 uA out of IB). The load on OUT is the controller's input: a kit sg13g2_buf_1 on VDDD
* (it feeds the adc_bridge in the whole-circuit decks) plus 5 fF of estimated wire load.
* Figures: offset_mv (midpoint of the switching points of a slow ramp of INP up and down
* around INN), hyst_mv (up switching point minus down switching point), delay_ns (INP steps
* from INN - 100 mV to INN + 10 mV and, mirrored, from INN + 100 mV to INN - 10 mV; 1 ns
* edges; step time to OUT crossing vddd/2; the larger of the two cases).
.param vcm={vdd/2}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcms 0 {vcm}
Rcm vcms inn 300
* INP: two delay steps, then a slow ramp -15 mV .. +15 mV .. -15 mV at 0.1 mV/us
* 0 .. 10 us   : INN - 100 mV (settle)
* 10 us        : step to INN + 10 mV (rising decision)
* 15 us        : to INN + 100 mV (settle)
* 20 us        : step to INN - 10 mV (falling decision)
* 25 us        : to INN - 15 mV, then ramp up to INN + 15 mV at 325 us, down to INN - 15 mV at 625 us
Vin inps 0 PWL(0 {vcm-0.1} 10u {vcm-0.1} 10.001u {vcm+0.01} 15u {vcm+0.01} 15.001u {vcm+0.1}
+ 20u {vcm+0.1} 20.001u {vcm-0.01} 24u {vcm-0.01} 25u {vcm-0.015} 325u {vcm+0.015} 625u {vcm-0.015})
Rin inps inp 300
Ib ib 0 10u
Xdut inp inn ib out vdd vddd 0 comparator
Xload q out vddd 0 sg13g2_buf_1
Cw_out out 0 5f ; estimated wire load to the controller's input
.control
save v(inp) v(inn) v(out) v(vddd)
tran 10n 625u 0 50n
let vt = v(vddd)[0]/2
let vd = v(inp) - v(inn)
meas tran t_r when v(out)=vt rise=1 from=10.001u to=15u
meas tran t_f when v(out)=vt fall=1 from=20.001u to=25u
let delay_rise_ns = (t_r - 10.0005u)*1e9
let delay_fall_ns = (t_f - 20.0005u)*1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
meas tran v_up find vd when v(out)=vt rise=1 from=25.1u to=325u
meas tran v_dn find vd when v(out)=vt fall=1 from=325u to=625u
let offset_mv = (v_up + v_dn)/2*1e3
let hyst_mv = (v_up - v_dn)*1e3
print delay_rise_ns delay_fall_ns
print delay_ns offset_mv hyst_mv
.endc
.end
