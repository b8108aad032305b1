* rdac: 8-bit R-2R trim ladder in rppd with a half-LSB bit, and its own buffered references

* REFERENCE BUFFER
* NMOS-input OTA and a PMOS common-source output stage, Miller compensated. The NMOS pair
* keeps its tail saturated at 3.0 V and -40 C, where a PMOS pair under a 1.4 to 1.6 V
* reference has no room for its tail. FB is tied to OUT at the level above rdac; only the
* loop-gain bench opens it.
.subckt rdac_buf REF FB OUT BN VDD VSS
XNT  t    BN   VSS  VSS  sg13_hv_nmos w=10u l=2u      ; tail 5 uA, half of the bias diode
XN1  g    REF  t    VSS  sg13_hv_nmos w=10u l=8u      ; pair 80 um2 each: 0.8 mV sigma, near weak inversion
XN2  a    FB   t    VSS  sg13_hv_nmos w=10u l=8u
XP3  a    a    VDD  VDD  sg13_hv_pmos w=4u  l=10u     ; long load: low gm against the pair's, so its
XP4  g    a    VDD  VDD  sg13_hv_pmos w=4u  l=10u     ; mismatch adds about 0.25 mV
XRz  g    z    VSS  rppd w=1u l=100u                  ; 26 k nulling resistor, above 1/gm of XPO (9 k)
XCc  z    OUT  cap_cmim w=38u l=38u                   ; 2.1 pF: loop UGB 1.2 to 1.5 MHz on the 2 um ladder, PM 66 deg or more
XPO  OUT  g    VDD  VDD  sg13_hv_pmos w=20u l=2u ng=2 ; output 20 uA, gm 0.11 mS: closed-loop output
                                                     ; resistance 10 to 21 Ohm
XNO  OUT  BN   VSS  VSS  sg13_hv_nmos w=40u l=2u      ; 20 uA sink, covers the ladder current returned into VRN
.ends rdac_buf

* LEG SWITCH
* S to VRP when D = 1, to VRN when D = 0, through a local inverter on D
.subckt rdac_sw D S VRP VRN VDD VSS
XNI  db   D    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XPI  db   D    VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u
XSP  S    db   VRP  VRP  sg13_hv_pmos w=80u l=0.45u ng=8 ; about 130 Ohm at tt
XSN  S    db   VRN  VSS  sg13_hv_nmos w=20u l=0.45u ng=4 ; close to XSP
.ends rdac_sw

* LADDER, REFERENCES AND BIAS
* The buffers' feedback inputs are pins of their own (FBP, FBN), tied to VRP and VRN at the
* level above, so that a bench can open either loop on the drawn cell.
.subckt rdac D0 D1 D2 D3 D4 D5 D6 D7 D8 VC VCB IB VDD VSS VRP VRN FBP FBN

* bias: PMOS diode at IB and three 10 uA copies, each source on a rppd of its own
* Long devices at low gm/Id: a copy's current error moves its replica by dI/gm, so 80 um2
* and gm/Id 2.2 keep each reference within about 0.5 mV. The copies' flicker current reaches
* VRP and VRN through the replicas' 1/gm (45 k) and was the largest noise of the reference
* path away from mid-code. 25.6 k under each source (gm R 0.4 to 0.6) cuts that current
* noise by a third, at 0.26 V less on IB (0.93 V left at ss, 3.0 V, -40 C).
XPB  IB   IB   sb   VDD  sg13_hv_pmos w=8u l=10u
XPRP rp   IB   sp   VDD  sg13_hv_pmos w=8u l=10u
XPRN rn   IB   sn   VDD  sg13_hv_pmos w=8u l=10u
XPNB bn   IB   snb  VDD  sg13_hv_pmos w=8u l=10u
XDB  VDD  sb   VSS  rppd w=0.5u l=50u
XDP  VDD  sp   VSS  rppd w=0.5u l=50u
XDN  VDD  sn   VSS  rppd w=0.5u l=50u
XDNB VDD  snb  VSS  rppd w=0.5u l=50u
XNB  bn   bn   VSS  VSS  sg13_hv_nmos w=20u l=2u      ; NMOS bias diode for the buffers' tails and sinks

* replicas of the trim device, source at VSS as MR1 and MR2
* The span is VRP - VRN = (Vgs(XMRP) - Vgs(XMRN)) + 10 uA x XRS. The trim gain per volt of VC
* hardly moves over the corners, because the input pair's Id/gm and the trim device's
* overdrive move together. A span that follows the overdrive alone spread the range by 27 %
* from ss -40 C to ff 125 C, and the fixed IR part holds it within 3 %.
XRS  rp   rm   VSS  rppd w=1u l=49u                   ; 12.6 k, 126 mV of the 175 mV span at tt
XMRP rm   rm   VSS  VSS  sg13_hv_nmos w=5u l=17u      ; 85 um2: 0.8 mV sigma
XMRN rn   rn   VSS  VSS  sg13_hv_nmos w=5u l=15u      ; VRN 1.373 V at tt

* buffers
XBP  rp   FBP  VRP  bn   VDD  VSS  rdac_buf
XBN  rn   FBN  VRN  bn   VDD  VSS  rdac_buf

* VCB: mid-point of two 2R strings between VRP and VRN, so code 128 with D8 = 0 gives VC = VCB
XRC1 VRP  c1   VSS  rppd w=2u l=384u
XRC2 c1   VCB  VSS  rppd w=2u l=384u
XRC3 VCB  c2   VSS  rppd w=2u l=384u
XRC4 c2   VRN  VSS  rppd w=2u l=384u

* ladder links, nodes n0 (LSB end) to n7 = VC
* One unit rppd w=2u l=384u (49.4 k) for every R: large against the buffers' output
* resistance, small enough for VC to settle on its gate load in nanoseconds. 2 um wide for
* matching: 1 um units gave up to 0.34 LSB of DNL at the 127/128 carry over 20 draws. Each
* link is 0.52 um longer (67 Ohm at tt, half a leg switch) so that a leg with its switch stays
* twice a link. Without it the 130 Ohm switches alone cost 0.11 LSB at the 127/128 carry.
XL0  n0 n1 VSS rppd w=2u l=384.52u
XL1  n1 n2 VSS rppd w=2u l=384.52u
XL2  n2 n3 VSS rppd w=2u l=384.52u
XL3  n3 n4 VSS rppd w=2u l=384.52u
XL4  n4 n5 VSS rppd w=2u l=384.52u
XL5  n5 n6 VSS rppd w=2u l=384.52u
XL6  n6 VC VSS rppd w=2u l=384.52u

* legs, 2R as two units in series
XG0a n0 g0 VSS rppd w=2u l=384u
XG0b g0 s0 VSS rppd w=2u l=384u
XG1a n1 g1 VSS rppd w=2u l=384u
XG1b g1 s1 VSS rppd w=2u l=384u
XG2a n2 g2 VSS rppd w=2u l=384u
XG2b g2 s2 VSS rppd w=2u l=384u
XG3a n3 g3 VSS rppd w=2u l=384u
XG3b g3 s3 VSS rppd w=2u l=384u
XG4a n4 g4 VSS rppd w=2u l=384u
XG4b g4 s4 VSS rppd w=2u l=384u
XG5a n5 g5 VSS rppd w=2u l=384u
XG5b g5 s5 VSS rppd w=2u l=384u
XG6a n6 g6 VSS rppd w=2u l=384u
XG6b g6 s6 VSS rppd w=2u l=384u
XG7a VC g7 VSS rppd w=2u l=384u
XG7b g7 s7 VSS rppd w=2u l=384u

* split termination: two 4R legs from n0, one held at VRN, one switched by D8 (half an LSB)
XTa  n0 ta1 VSS rppd w=2u l=384u
XTb  ta1 ta2 VSS rppd w=2u l=384u
XTc  ta2 ta3 VSS rppd w=2u l=384u
XTd  ta3 t0 VSS rppd w=2u l=384u
XUa  n0 ua1 VSS rppd w=2u l=384u
XUb  ua1 ua2 VSS rppd w=2u l=384u
XUc  ua2 ua3 VSS rppd w=2u l=384u
XUd  ua3 s8 VSS rppd w=2u l=384u

* leg switches
XW0 D0 s0 VRP VRN VDD VSS rdac_sw
XW1 D1 s1 VRP VRN VDD VSS rdac_sw
XW2 D2 s2 VRP VRN VDD VSS rdac_sw
XW3 D3 s3 VRP VRN VDD VSS rdac_sw
XW4 D4 s4 VRP VRN VDD VSS rdac_sw
XW5 D5 s5 VRP VRN VDD VSS rdac_sw
XW6 D6 s6 VRP VRN VDD VSS rdac_sw
XW7 D7 s7 VRP VRN VDD VSS rdac_sw
XW8 D8 s8 VRP VRN VDD VSS rdac_sw

* fixed termination leg: the same switch held low, so both 4R legs carry equal series resistance
XWT VSS t0 VRP VRN VDD VSS rdac_sw

.ends rdac
