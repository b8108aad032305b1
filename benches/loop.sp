* loop: stability of each amplifier in its signal role, through the ping-pong switches
* The macro (benches/roles.inc) with its role pins at VDDD levels from sources, both rdacs at
* code 128. Two operating points and AC runs: first amp 1 in the signal role, then amp 2 (the
* role parameters are altered between the runs). The other amp sits in its open-loop integration (SIG = 0, RST = 0), so
* its output and the comparator rest saturated: in its follower reset SENSE would sit within
* the offset of VCM and the comparator's two open-loop stages at their trip point. Unity
* feedback from OUT to INN, 5 pF at OUT to VCM, no resistive load.
* The test signal is a voltage in series with the feedback at INN (Middlebrook): INN is a
* switch into an op-amp gate, far above OUT's impedance at the crossover, so the loop gain is
* -V(OUT)/V(INN). pm_deg is printed once for each amplifier.
.include benches/roles.inc

* 100 MOhm from every node to ground: on the extracted macro the operating point of one role or
* the other failed without it (every stepping method, 2.5 min), and with 1 GOhm at one corner.
* It lowers the loop gain at 10 Hz by about 1.4 dB and moves a margin by 0.05 deg
* (doc/failures.md, 53).
.options rshunt=1e8

* ROLES
* each SIG pin from its own source (0 or 1, scaled to VDDD by B sources); RST and TRACK low
.param role1=1 role2=0
Vsel1 sel1 0 {role1}
Vsel2 sel2 0 {role2}
* the shifted role levels as first guesses: without them Newton found no operating point with
* amp 2 in the signal role (doc/failures.md, 53)
.nodeset v(x1.sig1h)={vdd*role1} v(x1.sig2h)={vdd*role2}
Bsig1 sig1_s 0 V = v(sel1)*v(vddd)
Bsig2 sig2_s 0 V = v(sel2)*v(vddd)
Rsig1 sig1_s sig1 100
Rsig2 sig2_s sig2 100
Rrst1 rst1 0 100
Rtrk1 trk1 0 100
Rrst2 rst2 0 100
Rtrk2 trk2 0 100

* BENCH
Rs1   vcm inp 1k
Vinj  inn out dc 0 ac 1
Cl    out vcm 5p

.control
* Transient fallback for the operating point in 10 ns steps for 20 us, after Newton and both
* steppings. With its default of 100 ns for 10 us it finds no point at typical, 3.0 V and 125 C
* (doc/failures.md, 71).
optran 1 1 1 10n 20u 0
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
* The second operating point starts afresh, with the role shifters' outputs given their levels
alterparam role1 = 0
alterparam role2 = 1
reset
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
