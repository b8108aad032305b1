* ppswitch_ron: output gate resistance AOUT to OUT in the signal role, OUT from VCM - 1 V to VCM + 1 V
* The slice alone with SIG at VDD, TRACK and RST at 0. OUT is held by a source at each level and
* 20 uA is forced into AOUT, then out of it: R = dV / 40 uA, which cancels any offset of the
* gate. ron_ohm is the largest R over the sweep and ron_level_v its OUT level less VCM.
Vdd   vdd 0 {vdd}
Vcm   vcm 0 {vdd/2}
Vsig  sig 0 {vdd}
Vtrk  trk 0 0
Vrst  rst 0 0

* OUT at VCM plus the swept level
Vlev  out vcm dc 0
Iout  0 aout dc 20u

* signal inputs at VCM, SENSE to VCM through the comparator's gate leakage stand-in
Vinp  inp vcm dc 0
Vinn  inn vcm dc 0
Rsen  sense vcm 10meg

X1 ainp ainn aout inp inn out vcm sense sig rst trk vdd 0 ppswitch

.control
save v(aout) v(out) v(vcm)
dc Vlev -1 1 0.05
alter Iout dc = -20u
dc Vlev -1 1 0.05
let r = (dc1.v(aout) - dc2.v(aout)) / 40u
let level = dc1.v(out) - dc1.v(vcm)
let ron_ohm = vecmax(r)
let k = 0
let ron_level_v = 0
while k < length(r)
  if r[k] >= ron_ohm
    let ron_level_v = level[k]
  end
  let k = k + 1
end
print ron_ohm
print ron_level_v
.endc
.end
