* loop: stability of each amplifier in its signal role, through the ping-pong switches
* The macro on transistors with its controls as DC levels (VDDD logic into its level
* shifters): X1 has amp 1 in the signal role, X2 amp 2; both at code 128. The other amp sits
* in its open-loop integration (SIG = 0, RST = 0), so its output and the comparator rest
* saturated: in its follower reset SENSE would sit within the offset of VCM, the comparator's
* two open-loop stages would sit at their trip point, and the operating point would not
* converge. Unity feedback from OUT to INN, 5 pF at OUT to VCM, no resistive load.
* The loop is broken for AC at INN: a huge L closes it at DC, a huge C injects the test
* signal; the loop gain is -V(OUT)/V(INN). pm_deg is printed once for each amplifier.
.include ip/alacrity.spice

Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vddd}
Vcm   vcm_s 0 {vdd/2}
Rcm   vcm_s vcm 10
* logic levels through a source impedance
Vhi   hi_s 0 {vddd}
Rhi   hi_s hi 100
Rlo   lo 0 100

* --- amp 1 in the signal role
Ib1   vdd ibias1 10u
Rib1  vdd ibias1 20meg
Rs1   vcm inp1 1k
X1 vdd 0 vddd inp1 inn1 out1 vcm ibias1 hi lo lo lo
+ lo lo lo lo lo lo lo hi lo
+ lo lo lo lo lo lo lo hi lo cmp1 alacrity
Lb1   out1 inn1 1e6
Cb1   inj1 inn1 1
Vac1  inj1 0 dc 0 ac 1
Cl1   out1 vcm 5p

* --- amp 2 in the signal role
Ib2   vdd ibias2 10u
Rib2  vdd ibias2 20meg
Rs2   vcm inp2 1k
X2 vdd 0 vddd inp2 inn2 out2 vcm ibias2 lo lo hi lo
+ lo lo lo lo lo lo lo hi lo
+ lo lo lo lo lo lo lo hi lo cmp2 alacrity
Lb2   out2 inn2 1e6
Cb2   inj2 inn2 1
Vac2  inj2 0 dc 0 ac 1
Cl2   out2 vcm 5p

* 1 TOhm from every node to ground (1 pA at 1 V, far under any current here): without it the
* operating point does not converge at slow_cold (-40 C leaves the shifters' idle nodes with
* next to no leakage); the loop gain does not see it
.options rshunt=1e12

.control
op
ac dec 40 10 1g
let lg1 = -v(out1)/v(inn1)
let lg2 = -v(out2)/v(inn2)
let lg1db = db(lg1)
let lg2db = db(lg2)
let lg1ph = 180/pi*cph(lg1)
let lg2ph = 180/pi*cph(lg2)
meas ac ugb1 when lg1db=0 fall=1
meas ac ugb2 when lg2db=0 fall=1
meas ac ph1 find lg1ph at=ugb1
meas ac ph2 find lg2ph at=ugb2
meas ac dc1 find lg1db at=10
meas ac dc2 find lg2db at=10
let pm_amp1_deg = 180 + ph1
let pm_amp2_deg = 180 + ph2
let ugb_amp1_mhz = ugb1 / 1e6
let ugb_amp2_mhz = ugb2 / 1e6
print dc1 dc2 ugb_amp1_mhz ugb_amp2_mhz pm_amp1_deg pm_amp2_deg
let pm_deg = pm_amp1_deg
print pm_deg
let pm_deg = pm_amp2_deg
print pm_deg
.endc
.end
