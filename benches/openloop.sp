* openloop: opamp with its rdac at mid-code, 5 pF, no resistive load; open-loop gain, UGB, phase margin
* Loop break: OUT feeds INN back through a 1 MH inductor, which closes the unity loop at DC only and
* so sets the operating point; a 1 F capacitor couples the AC test signal into INN. Above 1 Hz the
* loop is open: A(f) = -V(OUT)/V(INN). INP sits at VCM = vdd/2.
Vdd vdd 0 {vdd}
* common mode, through a real source impedance
Vcm cm0 0 {vdd/2}
Rcm cm0 inp 100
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
* device under test
Xa inp inn out vc vcb ibo vdd 0 opamp
Cl out 0 5p
* loop break (ideal L and C only set the DC operating point)
Lb out inn 1e6
Cb inn ac 1
Vac ac 0 dc 0 ac 1
* the ladder's first guesses
.include benches/rdac_ladder.inc

.control
save v(out) v(inn) v(vc) v(vcb)
op
let m_vc = v(vc)
let m_vcb = v(vcb)
echo "op: vc $&m_vc vcb $&m_vcb"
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
