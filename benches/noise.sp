* noise: input voltage noise density of the op-amp in its signal role, an estimate from .noise
* The extracted op-amp core with its rdac as a unity follower of the input, which sits at VCM
* through 100 Ohm; 5 pF at OUT. ngspice has no periodic noise analysis, so the clocked null
* network and the ladder's switching are not in this figure: it is the amplifier's own noise
* with the trim ladder's static noise on VC. Away from mid-code the noise of VRP and VRN no
* longer enters VC and VCB alike, so the noise from 0.1 to 10 Hz (uVrms) is read at codes 0,
* 64, 128, 192 and 255 and the worst is en_lf_uvrms. The density at mid-code (nV/sqrt(Hz) at
* 10 Hz, 1 kHz and 100 kHz) is printed and written for the datasheet's plot.
Vdd vdd 0 {vdd}
Vin cm0 0 {vdd/2} ac 1
Rin cm0 inp 100
* bias currents: 10 uA sunk out of each IB pin, with 100 MOhm of source resistance and 1 k in series
Iop ibo_s 0 10u
Rop_p ibo_s 0 100meg
Rop_s ibo ibo_s 1k
Ird ibr_s 0 10u
Rrd_p ibr_s 0 100meg
Rrd_s ibr ibr_s 1k
* rdac code bits (D8 at 0), each through 1 k
.param code = 128
Vd0 d0s 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vd1 d1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vd2 d2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vd3 d3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vd4 d4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vd5 d5s 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vd6 d6s 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vd7 d7s 0 {vdd*(floor(code/128) - 2*floor(code/256))}
Rd0 d0 d0s 1k
Rd1 d1 d1s 1k
Rd2 d2 d2s 1k
Rd3 d3 d3s 1k
Rd4 d4 d4s 1k
Rd5 d5 d5s 1k
Rd6 d6 d6s 1k
Rd7 d7 d7s 1k
Rd8 d8 0 1k
Xr d0 d1 d2 d3 d4 d5 d6 d7 d8 vc vcb ibr vdd 0 vrp vrn vrp vrn rdac
Xa inp out out vc vcb ibo vdd 0 opamp
Cl out 0 5p
* a lone 10 kOhm rppd on its own node: its density must read 4kTR (12.9 nV/sqrt(Hz) at 27 C),
* which shows that the kit's poly resistors make noise in .noise
Vr rsrc 0 0 ac 1
XRn rsrc rn 0 rppd w=1u l=38.5u
Rnl rn 0 1e12
.include benches/rdac_ladder.inc

.control
set wr_vecnames
set wr_singlescale
noise v(out) vin dec 20 1 10meg
setplot noise1
let en = inoise_spectrum * 1e9
* 20 points a decade from 1 Hz: 10 Hz, 1 kHz and 100 kHz are points 20, 60 and 100
let en_10hz_nv = en[20]
let en_1khz_nv = en[60]
let en_100khz_nv = en[100]
let f_check = frequency[20] + frequency[60] + frequency[100]
print f_check
print en_10hz_nv en_1khz_nv en_100khz_nv
wrdata noise_density.txt en
* the lone resistor
setplot const
noise v(rn) vr dec 1 1k 1k
setplot noise3
let rn_density_nv = onoise_spectrum * 1e9
print rn_density_nv
* input noise from 0.1 to 10 Hz at each code, integrated over that band
set worst = 0
foreach level 0 64 128 192 255
  alterparam code = $level
  reset
  noise v(out) vin dec 50 0.1 10
  let en = inoise_total * 1e6
  echo "en_lf_uvrms_code$level = $&en"
  if en > $worst
    set worst = "$&en"
  end
end
echo "en_lf_uvrms = $worst"
.endc
.end
