* ppswitch: one amplifier's slice of the ping-pong network (alacrity-null), sg13_hv.
*
*   SIG=1                    AINP-INP, AINN-INN,  AOUT-OUT     signal role, inside the user's loop
*   SIG=0, TRACK=1           AINP-cpb, AINN-cnb,  AOUT-cnt     handover: follower of OUT through the
*                                                              level-shift capacitors
*   SIG=0, TRACK=0, RST=1    AINP-VCM, AINN-AOUT               follower reset of the nulled amp
*   SIG=0, TRACK=0, RST=0    AINP-VCM, AINN-VCM                open-loop integration, inputs at VCM
*   SIG=0                    AOUT-SENSE
*
* Every path is a transmission gate. OUT is the sense point of the user's feedback, so the
* output gate's resistance sits inside the loop; it is kept at or under 100 Ohm anyway so that
* the output stage's distortion and the loop's second pole are not moved (THD budget).
* Only the output gate carries DC current; the other gates feed gates of the op-amp, the
* comparator and the level-shift capacitors, so they are small (their resistance only adds a
* pole far above the UGB with a few hundred fF).
*
* Handover. Outside it, CP and CN hold V(OUT) - V(VCM): CP from OUT to cpb, CN from cnt to cnb,
* with cpb, cnb at VCM and cnt at OUT. In the handover cpb drives AINP, cnb drives AINN and cnt
* is moved to AOUT, so the amp follows OUT (AINP - AINN = V(OUT) - V(AOUT) by charge
* conservation) with its pair's common mode near VCM, not at OUT. A plain follower of OUT
* starves the tail at VCM + 0.9 V and dips OUT by about 200 mV at the exchange.
* SIG, RST and TRACK are VDD-level logic from the level shifters; the slice makes its own
* complements so that each shifter sees one gate pair.
.subckt ppswitch AINP AINN AOUT INP INN OUT VCM SENSE SIG RST TRACK VDD VSS

* --- control decode (HV CMOS logic on VDD) ---------------------------------------------------
XIs_n  sn  SIG   VSS VSS sg13_hv_nmos w=1u l=0.45u
XIs_p  sn  SIG   VDD VDD sg13_hv_pmos w=2u l=0.45u
XIr_n  rn  RST   VSS VSS sg13_hv_nmos w=1u l=0.45u
XIr_p  rn  RST   VDD VDD sg13_hv_pmos w=2u l=0.45u
XIt_n  tn  TRACK VSS VSS sg13_hv_nmos w=1u l=0.45u
XIt_p  tn  TRACK VDD VDD sg13_hv_pmos w=2u l=0.45u
XBt_n  tt  tn    VSS VSS sg13_hv_nmos w=1u l=0.45u
XBt_p  tt  tn    VDD VDD sg13_hv_pmos w=2u l=0.45u
* re-buffered true SIG (drives the signal gates' NMOS) and complement (their PMOS)
XBs_n  st  sn  VSS VSS sg13_hv_nmos w=2u l=0.45u
XBs_p  st  sn  VDD VDD sg13_hv_pmos w=4u l=0.45u
XBn_n  sb  st  VSS VSS sg13_hv_nmos w=2u l=0.45u
XBn_p  sb  st  VDD VDD sg13_hv_pmos w=4u l=0.45u
* nul = !SIG & !TRACK = NOR(SIG, TRACK): null role outside the handover; nulb its complement
XNv_p1 nv1 st  VDD VDD sg13_hv_pmos w=4u l=0.45u
XNv_p2 nul tt  nv1 VDD sg13_hv_pmos w=4u l=0.45u
XNv_n1 nul st  VSS VSS sg13_hv_nmos w=1u l=0.45u
XNv_n2 nul tt  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIv_n  nulb nul VSS VSS sg13_hv_nmos w=1u l=0.45u
XIv_p  nulb nul VDD VDD sg13_hv_pmos w=2u l=0.45u
* hnd = !SIG & TRACK = NOR(SIG, !TRACK): handover; hndb its complement (level-shift capacitors at rest)
XNh_p1 nh1 st  VDD VDD sg13_hv_pmos w=4u l=0.45u
XNh_p2 hnd tn  nh1 VDD sg13_hv_pmos w=4u l=0.45u
XNh_n1 hnd st  VSS VSS sg13_hv_nmos w=1u l=0.45u
XNh_n2 hnd tn  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIh_n  hndb hnd VSS VSS sg13_hv_nmos w=1u l=0.45u
XIh_p  hndb hnd VDD VDD sg13_hv_pmos w=2u l=0.45u
* rs = nul & RST = NOR(nulb, !RST): series PMOS, parallel NMOS; rsb its complement
XNr_p1 nr1 nulb VDD VDD sg13_hv_pmos w=4u l=0.45u
XNr_p2 rs  rn   nr1 VDD sg13_hv_pmos w=4u l=0.45u
XNr_n1 rs  nulb VSS VSS sg13_hv_nmos w=1u l=0.45u
XNr_n2 rs  rn   VSS VSS sg13_hv_nmos w=1u l=0.45u
XIrs_n rsb rs  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIrs_p rsb rs  VDD VDD sg13_hv_pmos w=2u l=0.45u
* itg = nul & !RST = NOR(nulb, RST); itn its complement
XNi_p1 ni1 nulb VDD VDD sg13_hv_pmos w=4u l=0.45u
XNi_p2 itg RST  ni1 VDD sg13_hv_pmos w=4u l=0.45u
XNi_n1 itg nulb VSS VSS sg13_hv_nmos w=1u l=0.45u
XNi_n2 itg RST  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIit_n itn itg VSS VSS sg13_hv_nmos w=1u l=0.45u
XIit_p itn itg VDD VDD sg13_hv_pmos w=2u l=0.45u
* strong complement pair for the output gate (about 0.2 pF of gate): edges of a few ns
XDo_n  og  sb  VSS VSS sg13_hv_nmos w=6u l=0.45u
XDo_p  og  sb  VDD VDD sg13_hv_pmos w=12u l=0.45u
XDob_n ogb og  VSS VSS sg13_hv_nmos w=6u l=0.45u
XDob_p ogb og  VDD VDD sg13_hv_pmos w=12u l=0.45u

* --- signal role (on while SIG=1): gate st / sb ---------------------------------------------
* input gates: no DC current; about 0.5 kOhm, so that with the op-amp's 1.2 pF of pair gate
* their pole sits near 250 MHz (2 kOhm cost the signal-role margin 6 deg at ff, 125 C)
XTip_n AINP st INP VSS sg13_hv_nmos w=8u l=0.45u
XTip_p AINP sb INP VDD sg13_hv_pmos w=16u l=0.45u
XTin_n AINN st INN VSS sg13_hv_nmos w=8u l=0.45u
XTin_p AINN sb INN VDD sg13_hv_pmos w=16u l=0.45u
* output gate: 100 Ohm at most over VCM +- 1 V with 2 Vpp into 10 kOhm (about 0.2 mA peak);
* NMOS and PMOS share the conduction across the swing. Fingers keep each strip short.
XTo_n  AOUT og  OUT VSS sg13_hv_nmos w=60u l=0.45u ng=12
XTo_p  AOUT ogb OUT VDD sg13_hv_pmos w=160u l=0.45u ng=32

* --- null role (SIG=0) -------------------------------------------------------------------------
* SENSE carries only the comparator's gate load
XTs_n  AOUT sb SENSE VSS sg13_hv_nmos w=2u l=0.45u
XTs_p  AOUT st SENSE VDD sg13_hv_pmos w=4u l=0.45u
* AINP at VCM outside the handover
XTvp_n AINP nul  VCM VSS sg13_hv_nmos w=2u l=0.45u
XTvp_p AINP nulb VCM VDD sg13_hv_pmos w=4u l=0.45u
* follower reset AINN-AOUT (RST=1): closes the amp's own loop, no DC current
XTr_n  AINN rs  AOUT VSS sg13_hv_nmos w=2u l=0.45u
XTr_p  AINN rsb AOUT VDD sg13_hv_pmos w=4u l=0.45u
* integration AINN-VCM (RST=0): both inputs at the same VCM node
XTv_n  AINN itg VCM VSS sg13_hv_nmos w=2u l=0.45u
XTv_p  AINN itn VCM VDD sg13_hv_pmos w=4u l=0.45u

* --- handover: level-shift capacitors ---------------------------------------------------------
* 0.3 pF each, against about 1.2 pF of the op-amp's pair gate and its switches on each input:
* the follower's loop keeps about a fifth of the amp's 90 dB, ample for the half clock, and CP
* and CN see the same load, so the shift cancels between the two inputs. Their MINUS plates
* (the larger parasitic) sit on the driven side, OUT and cnt.
XCp    cpb OUT cap_cmim w=14u l=14u
XCn    cnb cnt cap_cmim w=14u l=14u
* at rest (hndb): cpb and cnb at VCM, cnt at OUT
XTpr_n cpb hndb VCM VSS sg13_hv_nmos w=2u l=0.45u
XTpr_p cpb hnd  VCM VDD sg13_hv_pmos w=4u l=0.45u
XTnr_n cnb hndb VCM VSS sg13_hv_nmos w=2u l=0.45u
XTnr_p cnb hnd  VCM VDD sg13_hv_pmos w=4u l=0.45u
XTtr_n cnt hndb OUT VSS sg13_hv_nmos w=2u l=0.45u
XTtr_p cnt hnd  OUT VDD sg13_hv_pmos w=4u l=0.45u
* in the handover (hnd): cpb to AINP, cnb to AINN, cnt to AOUT
XTph_n AINP hnd  cpb VSS sg13_hv_nmos w=2u l=0.45u
XTph_p AINP hndb cpb VDD sg13_hv_pmos w=4u l=0.45u
XTnh_n AINN hnd  cnb VSS sg13_hv_nmos w=2u l=0.45u
XTnh_p AINN hndb cnb VDD sg13_hv_pmos w=4u l=0.45u
XTth_n AOUT hnd  cnt VSS sg13_hv_nmos w=2u l=0.45u
XTth_p AOUT hndb cnt VDD sg13_hv_pmos w=4u l=0.45u

.ends ppswitch
