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
* code bits: Vcode steps through 0..511 in Gray order, so each point of the DC sweep flips one
* bit of the nine and starts from the last point's solution. Each B source takes its Gray bit
* (bit 8 is D8) and scales it to VDDD; 50 Ohm of source resistance as a stdcell driver.
* A binary sweep flips up to eight shifters at once, and at ss, -40 C, 3.6 V the 127/128 carry
* then found no operating point.
Vcode code 0 0
Bb0 a0s 0 V = v(vddd)*(floor((v(code)+1.5)/2) - 2*floor((v(code)+1.5)/4))
Bb1 a1s 0 V = v(vddd)*(floor((v(code)+2.5)/4) - 2*floor((v(code)+2.5)/8))
Bb2 a2s 0 V = v(vddd)*(floor((v(code)+4.5)/8) - 2*floor((v(code)+4.5)/16))
Bb3 a3s 0 V = v(vddd)*(floor((v(code)+8.5)/16) - 2*floor((v(code)+8.5)/32))
Bb4 a4s 0 V = v(vddd)*(floor((v(code)+16.5)/32) - 2*floor((v(code)+16.5)/64))
Bb5 a5s 0 V = v(vddd)*(floor((v(code)+32.5)/64) - 2*floor((v(code)+32.5)/128))
Bb6 a6s 0 V = v(vddd)*(floor((v(code)+64.5)/128) - 2*floor((v(code)+64.5)/256))
Bb7 a7s 0 V = v(vddd)*(floor((v(code)+128.5)/256) - 2*floor((v(code)+128.5)/512))
Bb8 a8s 0 V = v(vddd)*(floor((v(code)+256.5)/512) - 2*floor((v(code)+256.5)/1024))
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
Xr d0 d1 d2 d3 d4 d5 d6 d7 d8 vc vcb ibr vdd 0 vrp vrn vrp vrn rdac
Cw_vc  vc  0 20f   ; estimated wire load, as in the macro
Cw_vcb vcb 0 20f   ; estimated wire load, as in the macro
Xa inp out out vc vcb ibo vdd 0 opamp
Cl out 0 5p

* The first point (code 0) starts from the state that the bits set: each leg switch's local
* inverter high, each shifter's QB high and its input inverter high, the references and the
* ladder near their values (benches/rdac_ladder.inc). From the all-zero guess every leg switch is off and the ladder
* floats (a singular matrix at ss, 3.0 V, -40 C). KLU refuses a .nodeset on the ladder's
* nodes, so this deck keeps the default solver (doc/failures.md, 27).
.nodeset v(xr.xw0.db)={vdd} v(xr.xw1.db)={vdd} v(xr.xw2.db)={vdd}
+ v(xr.xw3.db)={vdd} v(xr.xw4.db)={vdd} v(xr.xw5.db)={vdd}
+ v(xr.xw6.db)={vdd} v(xr.xw7.db)={vdd} v(xr.xw8.db)={vdd}
+ v(xr.xwt.db)={vdd} v(vrp)=1.55 v(vrn)=1.37
+ v(xl0.xc.qb)={vdd} v(xl1.xc.qb)={vdd} v(xl2.xc.qb)={vdd} v(xl3.xc.qb)={vdd}
+ v(xl4.xc.qb)={vdd} v(xl5.xc.qb)={vdd} v(xl6.xc.qb)={vdd} v(xl7.xc.qb)={vdd} v(xl8.xc.qb)={vdd}
+ v(xl0.xc.ab)={vddd} v(xl1.xc.ab)={vddd} v(xl2.xc.ab)={vddd} v(xl3.xc.ab)={vddd}
+ v(xl4.xc.ab)={vddd} v(xl5.xc.ab)={vddd} v(xl6.xc.ab)={vddd} v(xl7.xc.ab)={vddd} v(xl8.xc.ab)={vddd}
.include benches/rdac_ladder.inc

.control
save v(out) v(inp) v(vc) v(vcb) v(vddd) v(a0s) v(a1s) v(a2s) v(a3s) v(a4s) v(a5s) v(a6s) v(a7s) v(a8s)
echo "code,d8,vos_uv,vc_uv" > trim_table.csv
dc vcode 0 511 1
let vos = (v(out) - v(inp))*1e6
let vcx = (v(vc) - v(vcb))*1e6
let gray = (v(a0s) + 2*v(a1s) + 4*v(a2s) + 8*v(a3s) + 16*v(a4s) + 32*v(a5s) + 64*v(a6s) + 128*v(a7s))/v(vddd)
let bit8 = v(a8s)/v(vddd)
let k = 0
while k < 512
  let c = floor(gray[k] + 0.5)
  let d = floor(bit8[k] + 0.5)
  let a = vos[k]
  let b = vcx[k]
  echo "$&c,$&d,$&a,$&b" >> trim_table.csv
  let k = k + 1
end
.endc
.end
