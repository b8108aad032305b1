* core: the op-amp alone into 5 pF, VC and VCB through the ladder's output resistance; open-loop gain, UGB, phase margin
* Loop break as in openloop: OUT feeds INN back through a 1 MH inductor, which closes the unity loop
* at DC only; a 1 F capacitor couples the AC test signal into INN, so A(f) = -V(OUT)/V(INN) above 1 Hz.
Vdd vdd 0 {vdd}

* common mode, through a real source impedance
Vcm cm0 0 {vdd/2}
Rcm cm0 inp 100

* bias current: 10 uA sunk out of IB, with 100 MOhm of source resistance and 1 k in series
Iop ibo_s 0 10u
Rop_p ibo_s 0 100meg
Rop_s ibo ibo_s 1k

* trim gates at the ladder's mid-code level, each through one rppd unit of the ladder (about 49 k)
Vvc vcs 0 1.52
Vvcb vcbs 0 1.52
Xrvc vcs vc 0 rppd w=1u l=192u
Xrvcb vcbs vcb 0 rppd w=1u l=192u

* device under test
Xa inp inn out vc vcb ibo vdd 0 opamp
Cl out 0 5p

* loop break (ideal L and C only set the DC operating point)
Lb out inn 1e6
Cb inn ac 1
Vac ac 0 dc 0 ac 1

.control
save v(out) v(inn)
op
ac dec 20 1 1g
let a = -v(out)/v(inn)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac m_gain find adb at=10
meas ac m_ugb when adb=0
meas ac m_phu find aph when adb=0
let gain_db = m_gain
let ugb_mhz = m_ugb/1e6
let pm_deg = 180 + m_phu
print gain_db
print ugb_mhz
print pm_deg
.endc
.end
