* noise: input voltage noise density of the op-amp in its signal role, an estimate from .noise
* The extracted op-amp core with its rdac at mid-code as a unity follower of the input, which
* sits at VCM through 100 Ohm; 5 pF at OUT. ngspice has no periodic noise analysis, so the
* clocked null network and the ladder's switching are not in this figure: it is the amplifier's
* own noise with the trim ladder's static noise on VC. Figures at 10 Hz, 1 kHz and 100 kHz in
* nV/sqrt(Hz), the noise from 0.1 to 10 Hz in uVrms, and the density is written for the
* datasheet's plot.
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
* rdac at mid-code: D7 at vdd, all other bits (D8 included) at 0, each through 1 k
Vdhi dhi 0 {vdd}
Rd0 d0 0 1k
Rd1 d1 0 1k
Rd2 d2 0 1k
Rd3 d3 0 1k
Rd4 d4 0 1k
Rd5 d5 0 1k
Rd6 d6 0 1k
Rd7 d7 dhi 1k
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
* input noise from 0.1 to 10 Hz, integrated over that band (the run leaves its integrated
* plot current)
setplot const
noise v(out) vin dec 50 0.1 10
let en_lf_uvrms = inoise_total * 1e6
print en_lf_uvrms
.endc
.end
