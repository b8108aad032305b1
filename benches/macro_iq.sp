* macro_iq: current from VDD of the macro alone at its reset levels, read from a transient
* The macro's logic pins sit where the controller's reset puts them (amp 1 in the signal role,
* amp 2 in its follower reset, both ladders at code 128 with D8 = 0), each behind 500 Ohm as the
* controller's drivers. Amp 1 is a unity follower of VCM into 5 pF. Every node starts at 0 V
* and the supplies rise in 1 us; the current is the mean from 15 to 20 us, with the 10 uA that
* the bias source draws from VDD.
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vddd  vddd 0 pwl(0 0 1u {vddd})
Vcm   vcm_s 0 pwl(0 0 1u {vdd/2})
Rcm   vcm_s vcm 10
Ibias vdd ibias 10u
Rib   vdd ibias 20meg

* reset levels: SIG1 and RST2 high, C1_7 and C2_7 high
Rsig1 sig1 vddd 500
Rrst1 rst1 0 500
Rsig2 sig2 0 500
Rrst2 rst2 vddd 500
Rtrk1 trk1 0 500
Rtrk2 trk2 0 500
Rc1_0 c1_0 0 500
Rc1_1 c1_1 0 500
Rc1_2 c1_2 0 500
Rc1_3 c1_3 0 500
Rc1_4 c1_4 0 500
Rc1_5 c1_5 0 500
Rc1_6 c1_6 0 500
Rc1_7 c1_7 vddd 500
Rc1_8 c1_8 0 500
Rc2_0 c2_0 0 500
Rc2_1 c2_1 0 500
Rc2_2 c2_2 0 500
Rc2_3 c2_3 0 500
Rc2_4 c2_4 0 500
Rc2_5 c2_5 0 500
Rc2_6 c2_6 0 500
Rc2_7 c2_7 vddd 500
Rc2_8 c2_8 0 500

* amp 1 a unity follower of VCM
Rs    vcm inp 1k
Rfb   out inn 100
Cl    out vcm 5p

X1 vdd 0 vddd inp inn out vcm ibias sig1 rst1 sig2 rst2 trk1 trk2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 cmp alacrity
X_cmpbuf cmp_d cmp vddd 0 sg13g2_buf_1

.control
save i(vdd) v(out) v(vcm)
tran 20n 20u 0 100n uic
meas tran idd_avg avg i(vdd) from=15u to=20u
meas tran out_avg avg v(out) from=15u to=20u
meas tran vcm_avg avg v(vcm) from=15u to=20u
* the follower's output against VCM shows that amp 1 is in its signal role and settled
let idd_ma = -idd_avg * 1e3
let out_error_mv = (out_avg - vcm_avg) * 1e3
print idd_ma out_error_mv
.endc
.end
