* trimfast: the trim characteristic with the code bits driven at VDD levels, for mismatch draws
* As the trim bench, without the level shifters: each bit reaches the rdac through 1 k from a
* source at VDD levels. Writes trim_table.csv in the trim bench's format, and
* measure/trim_post.py prints the same figures.
Vdd  vdd  0 {vdd}
Vcm  cm0 0 {vdd/2}
Rcm  cm0 inp 100
* 10 uA sunk out of each IB pin, 100 MOhm of source resistance and 1 k in series
Iop  ibo_s 0 10u
Rop_p ibo_s 0 100meg
Rop_s ibo ibo_s 1k
Ird  ibr_s 0 10u
Rrd_p ibr_s 0 100meg
Rrd_s ibr ibr_s 1k
* code bits: Vcode carries the code as a voltage (0..255), each B source takes its bit at VDD
* levels, and Vs8 selects D8
Vcode code 0 0
Vs8 s8 0 0
Bb0 d0s 0 V = v(vdd)*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bb1 d1s 0 V = v(vdd)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bb2 d2s 0 V = v(vdd)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bb3 d3s 0 V = v(vdd)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bb4 d4s 0 V = v(vdd)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bb5 d5s 0 V = v(vdd)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bb6 d6s 0 V = v(vdd)*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
Bb7 d7s 0 V = v(vdd)*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
Bb8 d8s 0 V = v(s8)*v(vdd)
Rd0 d0s d0 1k
Rd1 d1s d1 1k
Rd2 d2s d2 1k
Rd3 d3s d3 1k
Rd4 d4s d4 1k
Rd5 d5s d5 1k
Rd6 d6s d6 1k
Rd7 d7s d7 1k
Rd8 d8s d8 1k
Xr d0 d1 d2 d3 d4 d5 d6 d7 d8 vc vcb ibr vdd 0 vrp vrn vrp vrn rdac
Cw_vc  vc  0 20f   ; estimated wire load, as in the macro
Cw_vcb vcb 0 20f   ; estimated wire load, as in the macro
Xa inp out out vc vcb ibo vdd 0 opamp
Cl out 0 5p

* the first point from the state that the bits set: each leg switch's local inverter high and
* the references near their values; from the all-zero guess the ladder floats
.nodeset v(xr.xw0.db)={vdd} v(xr.xw1.db)={vdd} v(xr.xw2.db)={vdd}
+ v(xr.xw3.db)={vdd} v(xr.xw4.db)={vdd} v(xr.xw5.db)={vdd}
+ v(xr.xw6.db)={vdd} v(xr.xw7.db)={vdd} v(xr.xw8.db)={vdd}
+ v(xr.xwt.db)={vdd} v(vrp)=1.55 v(vrn)=1.37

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
