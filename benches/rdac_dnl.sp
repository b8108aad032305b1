* rdac_dnl: differential nonlinearity of the rdac's VC over codes 0 to 255 (D8 = 0)
* One DC sweep of a code source: point k is code k for k < 256, and point 256 is code 0 with
* D8 = 1. The sweep runs on half-integers so that no bit sits on a floor() edge.
* measure/rdac_dnl.py places the cell ahead of this deck with every ladder unit's length scaled
* by 1 + gradient x (its x - the array's centre) / the array's span, positions from the layout
* script. The sweep runs at +1 %, -1 % and without the gradient.
.param gradient = 0
Vdd  vdd 0 {vdd}
* 10 uA sunk out of IB, with 100 MOhm of source resistance and 1 k in series
Ib   ib_s 0 10u
Rb_p ib_s 0 100meg
Rb_s ib ib_s 1k

* code bits at VDD levels
Vcode code 0 0.5
Bd0 b0 0 V = v(vdd)*(floor(v(code)/1) - 2*floor(v(code)/2))
Bd1 b1 0 V = v(vdd)*(floor(v(code)/2) - 2*floor(v(code)/4))
Bd2 b2 0 V = v(vdd)*(floor(v(code)/4) - 2*floor(v(code)/8))
Bd3 b3 0 V = v(vdd)*(floor(v(code)/8) - 2*floor(v(code)/16))
Bd4 b4 0 V = v(vdd)*(floor(v(code)/16) - 2*floor(v(code)/32))
Bd5 b5 0 V = v(vdd)*(floor(v(code)/32) - 2*floor(v(code)/64))
Bd6 b6 0 V = v(vdd)*(floor(v(code)/64) - 2*floor(v(code)/128))
Bd7 b7 0 V = v(vdd)*(floor(v(code)/128) - 2*floor(v(code)/256))
Bd8 b8 0 V = v(vdd)*(floor(v(code)/256) - 2*floor(v(code)/512))

* the buffers' feedback pins on their outputs, as at the level above
X1 b0 b1 b2 b3 b4 b5 b6 b7 b8 vc vcb ib vdd 0 vrp vrn vrp vrn rdac
XMl1 gl1 vcb 0 0 sg13_hv_nmos w=12u l=12u ng=1    ; MR1's gate load
XMl2 gl2 vc  0 0 sg13_hv_nmos w=12u l=12u ng=1    ; MR2's gate load
Vgl1 gl1 0 0.08
Vgl2 gl2 0 0.08

.nodeset v(vrp)=1.55 v(vrn)=1.37 v(vc)=1.46 v(vcb)=1.46

.control
set num_threads=1
save v(vc)

* gradient rising along the array, falling, and none
alterparam gradient = 0.01
reset
dc vcode 0.5 256.5 1
let vc = v(vc)
let lsb = (vc[255] - vc[0])/255
let steps = vc[1,255] - vc[0,254]
let dnl = vecmax(abs(steps/lsb - 1))
echo "dnl_rising_lsb = $&dnl"

alterparam gradient = -0.01
reset
dc vcode 0.5 256.5 1
let vc = v(vc)
let lsb = (vc[255] - vc[0])/255
let steps = vc[1,255] - vc[0,254]
let dnl = vecmax(abs(steps/lsb - 1))
echo "dnl_falling_lsb = $&dnl"

alterparam gradient = 0
reset
dc vcode 0.5 256.5 1
let vc = v(vc)
let lsb = (vc[255] - vc[0])/255
let steps = vc[1,255] - vc[0,254]
let dnl = vecmax(abs(steps/lsb - 1))
let lsb_uv = lsb*1e6
let d8_step = (vc[256] - vc[0])/lsb
echo "dnl_flat_lsb = $&dnl"
echo "lsb_uv = $&lsb_uv"
echo "d8_step_lsb = $&d8_step"
.endc
.end
