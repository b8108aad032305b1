* trim: the op-amp's trim characteristic through its own rdac and level shifters
* opamp + rdac + nine lsup, the op-amp as a unity follower of VCM (INN = OUT, INP = VCM),
* 5 pF at OUT. A DC sweep over every code 0..255, with D8 = 0 and with D8 = 1; the
* input-referred offset is V(OUT) - V(INP). The code bits enter as VDDD logic levels into the
* level shifters, as the controller drives them.
* Writes trim_table.csv (code, d8, offset in uV, VC - VCB in uV), the table that the model
* reads; measure/trim_post.py prints range_low_mv, range_high_mv, steepest_lsb_uv, dnl_lsb and
* half_lsb_ratio from it.
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
Vcm  cm0 0 {vdd/2}
Rcm  cm0 inp 100
* 10 uA sunk out of each IB pin, 100 MOhm of source resistance and 1 k in series
Iop  ibo_s 0 10u
Rop_p ibo_s 0 100meg
Rop_s ibo ibo_s 1k
Ird  ibr_s 0 10u
Rrd_p ibr_s 0 100meg
Rrd_s ibr ibr_s 1k
* code bits: Vcode carries the code as a voltage (0..255); each B source takes its bit and
* scales it to VDDD; Vs8 selects D8. 50 Ohm of source resistance as a stdcell driver. A DC sweep
* of Vcode steps through the codes, each point starting from the last one's solution.
Vcode code 0 0
Vs8 s8 0 0
Bb0 a0s 0 V = v(vddd)*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bb1 a1s 0 V = v(vddd)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bb2 a2s 0 V = v(vddd)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bb3 a3s 0 V = v(vddd)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bb4 a4s 0 V = v(vddd)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bb5 a5s 0 V = v(vddd)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bb6 a6s 0 V = v(vddd)*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
Bb7 a7s 0 V = v(vddd)*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
Bb8 a8s 0 V = v(s8)*v(vddd)
Ra0 a0s a0 50
Ra1 a1s a1 50
Ra2 a2s a2 50
Ra3 a3s a3 50
Ra4 a4s a4 50
Ra5 a5s a5 50
Ra6 a6s a6 50
Ra7 a7s a7 50
Ra8 a8s a8 50
Xdet vddd absent vdd 0 vdddet
XL0 a0 d0 vdd vddd 0 absent lsup
XL1 a1 d1 vdd vddd 0 absent lsup
XL2 a2 d2 vdd vddd 0 absent lsup
XL3 a3 d3 vdd vddd 0 absent lsup
XL4 a4 d4 vdd vddd 0 absent lsup
XL5 a5 d5 vdd vddd 0 absent lsup
XL6 a6 d6 vdd vddd 0 absent lsup
XL7 a7 d7 vdd vddd 0 absent lsup1
XL8 a8 d8 vdd vddd 0 absent lsup
Xr d0 d1 d2 d3 d4 d5 d6 d7 d8 vc vcb ibr vdd 0 rdac
Cw_vc  vc  0 20f   ; estimated wire load, as in the macro
Cw_vcb vcb 0 20f   ; estimated wire load, as in the macro
Xa inp out out vc vcb ibo vdd 0 opamp
Cl out 0 5p

.control
save v(out) v(inp) v(vc) v(vcb) v(code)
echo "code,d8,vos_uv,vc_uv" > trim_table.csv
let d8 = 0
while d8 < 2
  alter vs8 dc = $&d8
  dc vcode 0 255 1
  let vos = (v(out) - v(inp))*1e6
  let vcx = (v(vc) - v(vcb))*1e6
  let k = 0
  while k < 256
    let c = floor(v(code)[k] + 0.5)
    let a = vos[k]
    let b = vcx[k]
    echo "$&c,$&d8,$&a,$&b" >> trim_table.csv
    let k = k + 1
  end
  destroy all
  let d8 = d8 + 1
end
.endc
.end
