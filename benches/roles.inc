* roles.inc: the macro with its logic pins held at VDDD levels from the deck, for the decks whose
* roles stand still (loop, thd). The level shifters and the detector stay in the circuit; the
* controller would only set these levels. Both ladders sit at code 128 (C1_7 and C2_7 high),
* each pin behind 500 Ohm as the controller's drivers. The deck drives sig1, rst1, trk1, sig2,
* rst2 and trk2 at VDDD levels and connects inp, inn and out.
.include ip/alacrity.spice

Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vddd}
Vcm   vcm_s 0 {vdd/2}
Rcm   vcm_s vcm 10
Ib1   vdd ibias 10u
Rib1  vdd ibias 20meg

* code 128 on both ladders, D8 = 0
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

* VDDD is up, so the detector holds ABSENT low. Newton's first guess put the shifters' rest
* devices against their inputs, and at typical every way to the operating point failed
* (4.5 min of gmin, source and transient stepping) until ABSENT was given its level.
.nodeset v(x1.absent)=0
X1 vdd 0 vddd inp inn out vcm ibias sig1 rst1 sig2 rst2 trk1 trk2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 cmp alacrity
X_cmpbuf cmp_d cmp vddd 0 sg13g2_buf_1
