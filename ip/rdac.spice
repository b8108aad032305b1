* rdac: 8-bit voltage-mode R-2R trim ladder with a half-LSB bit, its own replica-referenced
* and buffered references. All sg13_hv, resistors rppd. One rdac per op-amp (nothing one
* ladder draws reaches the other amp: design-review F4).
*
* Ports: D0..D7 code (D7 MSB), D8 half-LSB bit, all at VDD levels (from lsup); VC ladder
* output to the op-amp's MR2 gate; VCB reference to its MR1 gate; IB 10 uA sunk out of this
* pin by the bias block; VDD, VSS.
*
* Reference (F5): VRN and VRP are the gate voltages of two diode-connected NMOS of the trim
* device's type, each fed 10 uA from IB: V = Vt + Vov(L). Their lengths set Vov_p/Vov_n, so
* the span VRP - VRN follows the trim device's overdrive, not VDD. VCB is the mid-point of a
* matched rppd divider between the buffered VRP and VRN, so code 128 with D8 = 0 gives
* VC = VCB exactly whatever the replicas' mismatch.
* Buffers (F4): VRN and VRP are each driven by a PMOS source follower inside a feedback loop
* (PMOS-pair OTA): closed-loop output resistance 57 to 71 Ohm at tt (rdacloop bench), under
* R/500 = 100 Ohm.
* Ladder: VC = VRN + (VRP - VRN) * (code + D8/2) / 256. Output resistance R at every code.
* The 2R termination is two 4R legs (F2): one through an always-on switch to VRN, one switched
* by D8 - exactly half an LSB, with the node impedance unchanged.
* Supply (tt): IB 10 + replicas 2 x 10 + OTA tails 2 x 10 + follower sources 2 x 10 = 70 uA,
* plus at most about 4 uA through the ladder and 1 uA through the divider (budget 100 uA).

* --- reference buffer: PMOS-pair OTA driving a PMOS source follower, unity feedback from FB.
* REF the target, FB the sensed output (tied to OUT in rdac; broken open only by the loop-gain
* bench), BP the PMOS bias gate from rdac_core's diode.
.subckt rdac_buf REF FB OUT BP VDD VSS
XPT  t    BP   VDD  VDD  sg13_hv_pmos w=10u l=2u ng=2   ; tail: 1x the bias diode, 10 uA. Vsd 0.42 V at tt, 3.3 V but
                                                        ; only 0.13 V at ss, 3.0 V, -40 C (the pair's Vsg is 1.25 V):
                                                        ; at the edge of saturation there
XP1  a    REF  t    t    sg13_hv_pmos w=4u  l=4u ng=1   ; pair, bulk on its own source; long and narrow: gm about 15 uS,
XP2  g    FB   t    t    sg13_hv_pmos w=4u  l=4u ng=1   ; so Cc sets a modest UGB (the pole at OUT lies about 4x above)
XN3  a    a    VSS  VSS  sg13_hv_nmos w=2u  l=4u ng=1   ; mirror load, long for gain (DC loop gain 40 to 43 dB)
XN4  g    a    VSS  VSS  sg13_hv_nmos w=2u  l=4u ng=1   ; matched to XN3
XCc  g    VSS  cap_cmim w=30u l=30u                      ; about 1.4 pF: dominant pole at g, loop UGB 1.5 to 1.8 MHz
XPF  VSS  g    OUT  OUT  sg13_hv_pmos w=20u l=0.5u ng=2  ; follower, bulk on OUT (own n-well): about 6 k open loop,
                                                        ; sinks whatever the ladder returns; gate about 0.7 V below OUT
XPS  OUT  BP   VDD  VDD  sg13_hv_pmos w=10u l=2u ng=2   ; follower's source current, 10 uA (covers the 4 uA the ladder draws)
Cw_g  g   VSS 5f    ; estimated wire load
Cw_o  OUT VSS 50f   ; estimated wire load: reference rail along the ladder's switches
.ends rdac_buf

* --- one ladder leg switch: S to VRP when D = 1, to VRN when D = 0 (local HV inverter on D)
.subckt rdac_sw D S VRP VRN VDD VSS
XNI  db   D    VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u    ; local inverter: drives two switch gates (about 0.2 pF)
XPI  db   D    VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u    ; 3x NMOS: balanced edges
XSP  S    db   VRP  VRP  sg13_hv_pmos w=80u l=0.45u ng=8 ; 128 Ohm at tt, 132 at ss, 3.0 V, -40 C: 0.13 % of 2R
XSN  S    db   VRN  VSS  sg13_hv_nmos w=20u l=0.45u ng=4 ; 135 Ohm at tt, 163 at ss, 3.0 V, -40 C (body at VSS): near XSP's
.ends rdac_sw

* --- the whole block with the buffers' feedback inputs as ports (FBP, FBN). rdac ties them to
* VRP and VRN; the loop-gain bench opens one at a time.
.subckt rdac_core D0 D1 D2 D3 D4 D5 D6 D7 D8 VC VCB IB VDD VSS VRP VRN FBP FBN
* bias: PMOS diode at IB and its 1:1 copies (10 uA each)
XPB  IB   IB   VDD  VDD  sg13_hv_pmos w=10u l=2u ng=2   ; 10 uA diode, Vsg about 0.9 V
XPRP rp   IB   VDD  VDD  sg13_hv_pmos w=10u l=2u ng=2   ; 10 uA into the VRP replica
XPRN rn   IB   VDD  VDD  sg13_hv_pmos w=10u l=2u ng=2   ; 10 uA into the VRN replica
* replicas: diode-connected NMOS of the trim device's type, source at VSS like MR1/MR2.
* Vgs = Vt + Vov; Vov goes as sqrt(L): the two lengths set VRP - VRN to about 23 % of the
* overdrive at VCB (0.232 V at tt, 0.213 V at ss, -40 C), so the trim gain, which goes as 1/Vov, and the span,
* which goes as Vov, cancel to first order across process and temperature.
XMRP rp   rp   VSS  VSS  sg13_hv_nmos w=1u l=5.05u ng=1 ; VRP 1.629 V at 10 uA (tt)
XMRN rn   rn   VSS  VSS  sg13_hv_nmos w=1u l=3.08u ng=1 ; VRN 1.397 V at 10 uA (tt)
Cw_rp rp VSS 5f     ; estimated wire load
Cw_rn rn VSS 5f     ; estimated wire load
* buffers
XBP  rp   FBP  VRP  IB   VDD  VSS  rdac_buf
XBN  rn   FBN  VRN  IB   VDD  VSS  rdac_buf
* VCB: mid-point of two 2R strings between VRP and VRN (1 uA; node resistance R, gate load only)
XRC1 VRP  c1   VSS  rppd w=1u l=192u                     ; R = 49.4 k (one unit, as the ladder)
XRC2 c1   VCB  VSS  rppd w=1u l=192u
XRC3 VCB  c2   VSS  rppd w=1u l=192u
XRC4 c2   VRN  VSS  rppd w=1u l=192u
* ladder: nodes n0 (LSB end) .. n7 = VC; links R, legs 2R, all from one unit rppd w=1u l=192u
* (49.4 k): large against the 130-160 Ohm switches and the buffers' 57-71 Ohm, and small enough that
* VC settles on its gate load within nanoseconds.
XL0  n0 n1 VSS rppd w=1u l=192u
XL1  n1 n2 VSS rppd w=1u l=192u
XL2  n2 n3 VSS rppd w=1u l=192u
XL3  n3 n4 VSS rppd w=1u l=192u
XL4  n4 n5 VSS rppd w=1u l=192u
XL5  n5 n6 VSS rppd w=1u l=192u
XL6  n6 VC VSS rppd w=1u l=192u
* legs (2R = two units in series)
XG0a n0 g0 VSS rppd w=1u l=192u
XG0b g0 s0 VSS rppd w=1u l=192u
XG1a n1 g1 VSS rppd w=1u l=192u
XG1b g1 s1 VSS rppd w=1u l=192u
XG2a n2 g2 VSS rppd w=1u l=192u
XG2b g2 s2 VSS rppd w=1u l=192u
XG3a n3 g3 VSS rppd w=1u l=192u
XG3b g3 s3 VSS rppd w=1u l=192u
XG4a n4 g4 VSS rppd w=1u l=192u
XG4b g4 s4 VSS rppd w=1u l=192u
XG5a n5 g5 VSS rppd w=1u l=192u
XG5b g5 s5 VSS rppd w=1u l=192u
XG6a n6 g6 VSS rppd w=1u l=192u
XG6b g6 s6 VSS rppd w=1u l=192u
XG7a VC g7 VSS rppd w=1u l=192u
XG7b g7 s7 VSS rppd w=1u l=192u
* split termination (F2): two 4R legs from n0, one fixed at VRN, one switched by D8
XTa  n0 ta1 VSS rppd w=1u l=192u
XTb  ta1 ta2 VSS rppd w=1u l=192u
XTc  ta2 ta3 VSS rppd w=1u l=192u
XTd  ta3 t0 VSS rppd w=1u l=192u
XUa  n0 ua1 VSS rppd w=1u l=192u
XUb  ua1 ua2 VSS rppd w=1u l=192u
XUc  ua2 ua3 VSS rppd w=1u l=192u
XUd  ua3 s8 VSS rppd w=1u l=192u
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
* fixed termination leg: the same switch with its input held low (always at VRN), so both 4R
* legs carry equal series resistance and D8 weighs exactly half an LSB
XWT VSS t0 VRP VRN VDD VSS rdac_sw
Cw_vrp VRP VSS 100f  ; estimated wire load: VRP rail along nine switches
Cw_vrn VRN VSS 100f  ; estimated wire load: VRN rail along ten switches
Cw_n7  VC  VSS 10f   ; estimated wire load
.ends rdac_core

.subckt rdac D0 D1 D2 D3 D4 D5 D6 D7 D8 VC VCB IB VDD VSS
Xcore D0 D1 D2 D3 D4 D5 D6 D7 D8 VC VCB IB VDD VSS vrp vrn vrp vrn rdac_core
.ends rdac
