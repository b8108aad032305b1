* signalpath.inc: the macro's analog path as ip/alacrity.spice wires it, with its role pins at
* VDD levels from the deck (bias, both op-amps with their rdacs at code 128, both switch
* slices, the comparator on SENSE and the macro's estimated wire loads between blocks). The
* level shifters and the controller only set those levels, so decks whose roles stand still
* (loop, thd) hold them as sources. The deck drives sig1, rst1, trk1, sig2, rst2 and trk2 and
* connects inp, inn and out.
Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vddd}
Vcm   vcm_s 0 {vdd/2}
Rcm   vcm_s vcm 10
Ib1   vdd ibias 10u
Rib1  vdd ibias 20meg

* code 128 on both ladders, from hi and lo through 100 Ohm
Vhi   hi_s 0 {vdd}
Rhi   hi_s hi 100
Rlo   lo 0 100

Xbias ibias ib_a1 ib_a2 ib_cmp ib_d1 ib_d2 vdd 0 bias
XA1 ainp1 ainn1 aout1 vc1 vcb1 ib_a1 vdd 0 opamp
XD1 lo lo lo lo lo lo lo hi lo vc1 vcb1 ib_d1 vdd 0 vrp1 vrn1 vrp1 vrn1 rdac
XS1 ainp1 ainn1 aout1 inp inn out vcm sense sig1 rst1 trk1 vdd 0 ppswitch
XA2 ainp2 ainn2 aout2 vc2 vcb2 ib_a2 vdd 0 opamp
XD2 lo lo lo lo lo lo lo hi lo vc2 vcb2 ib_d2 vdd 0 vrp2 vrn2 vrp2 vrn2 rdac
XS2 ainp2 ainn2 aout2 inp inn out vcm sense sig2 rst2 trk2 vdd 0 ppswitch
XC sense vcm ib_cmp cmp vdd vddd 0 comparator
X_cmpbuf cmp_d cmp vddd 0 sg13g2_buf_1

* the macro's estimated wire loads between blocks
Cw_vc1   vc1   0 20f
Cw_vcb1  vcb1  0 20f
Cw_ip1   ainp1 0 10f
Cw_in1   ainn1 0 10f
Cw_vc2   vc2   0 20f
Cw_vcb2  vcb2  0 20f
Cw_ip2   ainp2 0 10f
Cw_in2   ainn2 0 10f
Cw_sense sense 0 30f
Cw_vcm   vcm   0 50f
