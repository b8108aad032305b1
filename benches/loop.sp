* loop: stability of each amplifier in its signal role, through the ping-pong switches
* The signal path of the macro as ip/alacrity.spice wires it (bias, both op-amps with their
* rdacs at code 128, both switch slices, the comparator on SENSE, the macro's estimated wire
* loads), with the role pins of the slices driven at VDD levels from sources: the level
* shifters and the controller only set those levels and carry no signal. Two operating points
* and AC runs: first amp 1 in the signal role, then amp 2 (the role sources are altered
* between the runs). The other amp sits in its open-loop integration (SIG = 0, RST = 0), so
* its output and the comparator rest saturated: in its follower reset SENSE would sit within
* the offset of VCM and the comparator's two open-loop stages at their trip point. Unity
* feedback from OUT to INN, 5 pF at OUT to VCM, no resistive load.
* The test signal is a voltage in series with the feedback at INN (Middlebrook): INN is a
* switch into an op-amp gate, far above OUT's impedance at the crossover, so the loop gain is
* -V(OUT)/V(INN). pm_deg is printed once for each amplifier.
Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vddd}
Vcm   vcm_s 0 {vdd/2}
Rcm   vcm_s vcm 10
Ib1   vdd ibias 10u
Rib1  vdd ibias 20meg

* ROLE AND CODE LEVELS
* code 128 from hi and lo through 100 Ohm; each SIG pin from its own source (0 or 1, scaled
* to VDD by B sources); RST and TRACK low
Vhi   hi_s 0 {vdd}
Rhi   hi_s hi 100
Rlo   lo 0 100
Vsel1 sel1 0 1
Vsel2 sel2 0 0
Bsig1 sig1_s 0 V = v(sel1)*v(vdd)
Bsig2 sig2_s 0 V = v(sel2)*v(vdd)
Rsig1 sig1_s sig1 100
Rsig2 sig2_s sig2 100

* SIGNAL PATH
Xbias ibias ib_a1 ib_a2 ib_cmp ib_d1 ib_d2 vdd 0 bias
XA1 ainp1 ainn1 aout1 vc1 vcb1 ib_a1 vdd 0 opamp
XD1 lo lo lo lo lo lo lo hi lo vc1 vcb1 ib_d1 vdd 0 vrp1 vrn1 vrp1 vrn1 rdac
XS1 ainp1 ainn1 aout1 inp inn out vcm sense sig1 lo lo vdd 0 ppswitch
XA2 ainp2 ainn2 aout2 vc2 vcb2 ib_a2 vdd 0 opamp
XD2 lo lo lo lo lo lo lo hi lo vc2 vcb2 ib_d2 vdd 0 vrp2 vrn2 vrp2 vrn2 rdac
XS2 ainp2 ainn2 aout2 inp inn out vcm sense sig2 lo lo vdd 0 ppswitch
XC sense vcm ib_cmp cmp vdd vddd 0 comparator
X_cmpbuf cmp_d cmp vddd 0 sg13g2_buf_1

* the macro's estimated wire loads between blocks (ip/alacrity.spice)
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

* BENCH
Rs1   vcm inp 1k
Vinj  inn out dc 0 ac 1
Cl    out vcm 5p

.control
* amp 1 in the signal role
ac dec 40 10 1g
let lg = -v(out)/v(inn)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugb1 when lgdb=0 fall=1
meas ac ph1 find lgph at=ugb1
meas ac dc1 find lgdb at=10
let pm_amp1_deg = 180 + ph1
let ugb_amp1_mhz = ugb1 / 1e6
print dc1 ugb_amp1_mhz pm_amp1_deg
* the loop gain for the datasheet's Bode plot
wrdata loop_amp1.txt lgdb lgph
let pm_deg = pm_amp1_deg
print pm_deg
* amp 2 in the signal role; a failed measure must not leave the first run's value
destroy all
alter vsel1 dc = 0
alter vsel2 dc = 1
ac dec 40 10 1g
let lg = -v(out)/v(inn)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugb2 when lgdb=0 fall=1
meas ac ph2 find lgph at=ugb2
meas ac dc2 find lgdb at=10
let pm_amp2_deg = 180 + ph2
let ugb_amp2_mhz = ugb2 / 1e6
print dc2 ugb_amp2_mhz pm_amp2_deg
wrdata loop_amp2.txt lgdb lgph
let pm_deg = pm_amp2_deg
print pm_deg
.endc
.end
