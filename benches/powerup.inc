* powerup.inc: one amplifier's code shifters, the switch-control shifters and one rdac, with
* the bias block and the VDDD-absent detector, from cold. The deck defines the supplies (vdd,
* vddd) and the bias current into ibias. Every node starts at 0 V (uic).
*
* The controller's outputs are kit buffers on VDDD whose inputs sit at the reset state: code
* 128 with D8 = 0, SIG1 = 1, RST1 = 0, SIG2 = 0, RST2 = 1, TRACK1 = TRACK2 = 0. These are also the rest states
* that the shifters hold while VDDD is absent, so no output should move when VDDD arrives.

* BIAS AND DETECTOR
Rib   vdd ibias 20meg
Xbias ibias ib_d vdd vdd vdd vdd vdd 0 bias
Xdet  vddd absent vdd 0 vdddet
Cw_abs absent 0 50f  ; estimated wire load: detector line along 24 shifters

* CONTROLLER DRIVERS AT THE RESET STATE
Xb0 a0 0 vddd 0 sg13g2_buf_1
Xb1 a1 0 vddd 0 sg13g2_buf_1
Xb2 a2 0 vddd 0 sg13g2_buf_1
Xb3 a3 0 vddd 0 sg13g2_buf_1
Xb4 a4 0 vddd 0 sg13g2_buf_1
Xb5 a5 0 vddd 0 sg13g2_buf_1
Xb6 a6 0 vddd 0 sg13g2_buf_1
Xb7 a7 vddd vddd 0 sg13g2_buf_1
Xb8 a8 0 vddd 0 sg13g2_buf_1
Xbs1 as1 vddd vddd 0 sg13g2_buf_1
Xbr1 ar1 0 vddd 0 sg13g2_buf_1
Xbs2 as2 0 vddd 0 sg13g2_buf_1
Xbr2 ar2 vddd vddd 0 sg13g2_buf_1
Xbt1 at1 0 vddd 0 sg13g2_buf_1
Xbt2 at2 0 vddd 0 sg13g2_buf_1

* SHIFTERS
XL0 a0 d0 vdd vddd 0 absent lsup
XL1 a1 d1 vdd vddd 0 absent lsup
XL2 a2 d2 vdd vddd 0 absent lsup
XL3 a3 d3 vdd vddd 0 absent lsup
XL4 a4 d4 vdd vddd 0 absent lsup
XL5 a5 d5 vdd vddd 0 absent lsup
XL6 a6 d6 vdd vddd 0 absent lsup
XL7 a7 d7 vdd vddd 0 absent lsup1
XL8 a8 d8 vdd vddd 0 absent lsup
XLs1 as1 s1 vdd vddd 0 absent lsup1
XLr1 ar1 r1 vdd vddd 0 absent lsup
XLs2 as2 s2 vdd vddd 0 absent lsup
XLr2 ar2 r2 vdd vddd 0 absent lsup1
XLt1 at1 t1 vdd vddd 0 absent lsup
XLt2 at2 t2 vdd vddd 0 absent lsup

* switch-control loads: the slice's input inverter and its wire
XLs1n s1l s1 0 0 sg13_hv_nmos w=1u l=0.45u
XLs1p s1l s1 vdd vdd sg13_hv_pmos w=2u l=0.45u
XLr1n r1l r1 0 0 sg13_hv_nmos w=1u l=0.45u
XLr1p r1l r1 vdd vdd sg13_hv_pmos w=2u l=0.45u
XLs2n s2l s2 0 0 sg13_hv_nmos w=1u l=0.45u
XLs2p s2l s2 vdd vdd sg13_hv_pmos w=2u l=0.45u
XLr2n r2l r2 0 0 sg13_hv_nmos w=1u l=0.45u
XLr2p r2l r2 vdd vdd sg13_hv_pmos w=2u l=0.45u
XLt1n t1l t1 0 0 sg13_hv_nmos w=1u l=0.45u
XLt1p t1l t1 vdd vdd sg13_hv_pmos w=2u l=0.45u
XLt2n t2l t2 0 0 sg13_hv_nmos w=1u l=0.45u
XLt2p t2l t2 vdd vdd sg13_hv_pmos w=2u l=0.45u
Cw_s1 s1 0 20f
Cw_r1 r1 0 20f
Cw_s2 s2 0 20f
Cw_r2 r2 0 20f
Cw_t1 t1 0 20f
Cw_t2 t2 0 20f

* LADDER
Xd d0 d1 d2 d3 d4 d5 d6 d7 d8 vc vcb ib_d vdd 0 vrp vrn vrp vrn rdac
Cw_vc  vc  0 20f   ; estimated wire load, as in the macro
Cw_vcb vcb 0 20f
XM1 0 vcb 0 0 sg13_hv_nmos w=4u l=2u ng=1   ; MR1's gate
XM2 0 vc  0 0 sg13_hv_nmos w=4u l=2u ng=1   ; MR2's gate

.control
save v(vdd) v(vddd) v(vrp) v(vrn) v(vcb) v(vc) v(absent)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(s1) v(r1) v(s2) v(r2) v(t1) v(t2)
tran 10n 60u 0 20n uic

* ARRIVAL OF THE LATER SUPPLY
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let vddd_end = v(vddd)[last]
meas tran t_vdd when v(vdd)=0.01*vdd_end rise=1
meas tran t_vddd when v(vddd)=0.01*vddd_end rise=1
let t_on = t_vdd
if t_vddd > t_on
  let t_on = t_vddd
end
let t_end = time[last]
let t_tail = t_end - 5u
let t_before = t_on - 5u
let t_arrive = t_on - 0.1u

* REST LEVELS
* Outputs are read against their rails over the last 5 us and, when VDD came first, over
* the 5 us before VDDD arrives.
let rest_error_mv = 0
foreach node d0 d1 d2 d3 d4 d5 d6 d8 r1 s2 t1 t2 d7 s1 r2
  let rail = 0
  if ('$node' eq 'd7') | ('$node' eq 's1') | ('$node' eq 'r2')
    let rail = v(vdd)
  end
  let err = abs(v($node) - rail)
  meas tran err_end max err from=$&t_tail to=$&t_end
  if err_end*1e3 > rest_error_mv
    let rest_error_mv = err_end*1e3
  end
  if t_vdd < t_vddd
    meas tran err_absent max err from=$&t_before to=$&t_arrive
    if err_absent*1e3 > rest_error_mv
      let rest_error_mv = err_absent*1e3
    end
  end
end
if t_vdd < t_vddd
  meas tran absent_v min v(absent) from=$&t_before to=$&t_arrive
  print absent_v
end

* SETTLING OF THE LADDER RAILS
* Time until the rail stays within 1 LSB (span/256) of its final value, the mean of the
* last 5 us: from the later supply's arrival (settle_us, against the first decision) and
* from VDD's.
let vrp = v(vrp)
let vrn = v(vrn)
meas tran vrp_end avg vrp from=$&t_tail to=$&t_end
meas tran vrn_end avg vrn from=$&t_tail to=$&t_end
let lsb = (vrp_end - vrn_end)/256
let lsb_uv = lsb*1e6
let settle_us = 0
let settle_vdd_us = 0
foreach rail vrp vrn vcb vc
  meas tran rail_end avg $rail from=$&t_tail to=$&t_end
  let err = abs($rail - rail_end)
  let k = last
  while k > 0
    if err[k] > lsb
      break
    end
    let k = k - 1
  end
  let t_in = t_end
  if k < last
    let t_in = time[k+1]
  end
  let from_on = (t_in - t_on)*1e6
  if from_on < 0
    let from_on = 0
  end
  let from_vdd = (t_in - t_vdd)*1e6
  echo "settle_us_$rail = $&from_on"
  echo "settle_vdd_us_$rail = $&from_vdd"
  if from_on > settle_us
    let settle_us = from_on
  end
  if from_vdd > settle_vdd_us
    let settle_vdd_us = from_vdd
  end
end
print lsb_uv settle_us settle_vdd_us rest_error_mv
.endc
