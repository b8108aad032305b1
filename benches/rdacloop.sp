* rdacloop: stability and output resistance of the rdac's reference buffers (VRP and VRN)
* Each buffer sees the real ladder, switches, divider and gate loads, at codes 0, 128 and 255
* (D8 = 0). Xp opens the VRP loop and Xn the VRN loop at the buffer's feedback gate: a huge L
* closes the loop at DC, a huge C injects the test signal, and the loop gain is -V(out)/V(fb).
* VC carries the op-amp's MR2 gate and VCB its MR1 gate. Xz, closed, takes an AC current into
* VRP and VRN for the closed-loop output resistance.
Vdd  vdd 0 {vdd}
* 10 uA sunk out of each IB, with 100 MOhm of source resistance and 1 k in series
Ip   ibp_s 0 10u
Rp_p ibp_s 0 100meg
Rp_s ibp ibp_s 1k
In   ibn_s 0 10u
Rn_p ibn_s 0 100meg
Rn_s ibn ibn_s 1k
Iz   ibz_s 0 10u
Rz_p ibz_s 0 100meg
Rz_s ibz ibz_s 1k
* code bits at VDD levels through 1 k (the level shifter's output resistance is lower);
* Vs0..Vs7 select 0 or 1, the B sources scale them to VDD
Vs0 s0 0 0
Bb0 b0s 0 V = v(s0)*v(vdd)
Vs1 s1 0 0
Bb1 b1s 0 V = v(s1)*v(vdd)
Vs2 s2 0 0
Bb2 b2s 0 V = v(s2)*v(vdd)
Vs3 s3 0 0
Bb3 b3s 0 V = v(s3)*v(vdd)
Vs4 s4 0 0
Bb4 b4s 0 V = v(s4)*v(vdd)
Vs5 s5 0 0
Bb5 b5s 0 V = v(s5)*v(vdd)
Vs6 s6 0 0
Bb6 b6s 0 V = v(s6)*v(vdd)
Vs7 s7 0 0
Bb7 b7s 0 V = v(s7)*v(vdd)
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Rb4 b4s b4 1k
Rb5 b5s b5 1k
Rb6 b6s b6 1k
Rb7 b7s b7 1k
Rb8 b8 0 1k

* --- VRP loop open
Xp b0 b1 b2 b3 b4 b5 b6 b7 b8 vcp vcbp ibp vdd 0 vrpp vrnp fbpp vrnp rdac
XMLp1 gl1 vcbp 0 0 sg13_hv_nmos w=12u l=12u ng=1    ; MR1's gate load
XMLp2 gl2 vcp  0 0 sg13_hv_nmos w=12u l=12u ng=1    ; MR2's gate load
Vgl1 gl1 0 0.08
Vgl2 gl2 0 0.08
Lbp  vrpp fbpp 1e6
Cbp  injp fbpp 1
Vacp injp 0 dc 0 ac 1

* --- VRN loop open
Xn b0 b1 b2 b3 b4 b5 b6 b7 b8 vcn vcbn ibn vdd 0 vrpn vrnn vrpn fbnn rdac
XMLn1 gn1 vcbn 0 0 sg13_hv_nmos w=12u l=12u ng=1    ; MR1's gate load
XMLn2 gn2 vcn  0 0 sg13_hv_nmos w=12u l=12u ng=1    ; MR2's gate load
Vgn1 gn1 0 0.08
Vgn2 gn2 0 0.08
Lbn  vrnn fbnn 1e6
Cbn  injn fbnn 1
Vacn injn 0 dc 0 ac 1

* --- both loops closed: output resistance
Xz b0 b1 b2 b3 b4 b5 b6 b7 b8 vcz vcbz ibz vdd 0 vrpz vrnz vrpz vrnz rdac
XMLz1 gz1 vcbz 0 0 sg13_hv_nmos w=12u l=12u ng=1    ; MR1's gate load
XMLz2 gz2 vcz  0 0 sg13_hv_nmos w=12u l=12u ng=1    ; MR2's gate load
Vgz1 gz1 0 0.08
Vgz2 gz2 0 0.08
Izp 0 vrpz dc 0 ac 1
Izn 0 vrnz dc 0 ac 1

* The three copies in one matrix fail Newton's first operating point at ss, -40 C, code 128
* (each copy alone converges), so the rails start near their values.
.nodeset v(vrpp)=1.5 v(vrnp)=1.4 v(vrpn)=1.5 v(vrnn)=1.4 v(vrpz)=1.5 v(vrnz)=1.4

.control
save v(vrpp) v(fbpp) v(vrnn) v(fbnn) v(vrpz) v(vrnz)
* codes 0, 128, 255 (D8 = 0)
foreach code 0 128 255
  set vh = 0
  if $code = 255
    set vh = 1
  end
  alter vs0 dc = $vh
  alter vs1 dc = $vh
  alter vs2 dc = $vh
  alter vs3 dc = $vh
  alter vs4 dc = $vh
  alter vs5 dc = $vh
  alter vs6 dc = $vh
  if $code = 0
    alter vs7 dc = 0
  else
    alter vs7 dc = 1
  end
  ac dec 20 10 1g
  let tp = -v(vrpp)/v(fbpp)
  let tn = -v(vrnn)/v(fbnn)
  let tpdb = db(tp)
  let tndb = db(tn)
  let tpph = 180/pi*cph(tp)
  let tnph = 180/pi*cph(tn)
  meas ac gp_dc find tpdb at=10
  meas ac gn_dc find tndb at=10
  meas ac fup when tpdb=0
  meas ac fun when tndb=0
  meas ac php find tpph when tpdb=0
  meas ac phn find tnph when tndb=0
  meas ac rzp find vm(vrpz) at=10
  meas ac rzn find vm(vrnz) at=10
  let pmp = 180 + php
  let pmn = 180 + phn
  let ugbp = fup/1e6
  let ugbn = fun/1e6
  echo "code $code VRP loop: dc_gain_db $&gp_dc ugb_mhz $&ugbp pm_deg $&pmp"
  echo "code $code VRN loop: dc_gain_db $&gn_dc ugb_mhz $&ugbn pm_deg $&pmn"
  echo "code $code closed: rout_vrp_ohm $&rzp rout_vrn_ohm $&rzn"
  let pm_deg = pmp
  print pm_deg
  let pm_deg = pmn
  print pm_deg
  let rout_ohm = rzp
  print rout_ohm
  let rout_ohm = rzn
  print rout_ohm
  * a failed measure must not leave a value for the next code
  destroy all
end
.endc
.end
