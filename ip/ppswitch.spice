* ppswitch: one amplifier's slice of the ping-pong network (alacrity-null), sg13_hv.
*
*   SIG=1                    AINP-INP, AINN-INN,  AOUT-OUT     signal role, inside the user's loop
*   SIG=0, TRACK=1           AINP-OUT, AINN-AOUT, AOUT-SENSE   handover: follower of OUT
*   SIG=0, TRACK=0, RST=1    AINP-VCM, AINN-AOUT, AOUT-SENSE   follower reset of the nulled amp
*   SIG=0, TRACK=0, RST=0    AINP-VCM, AINN-VCM,  AOUT-SENSE   open-loop integration, inputs at VCM
*
* Every path is a transmission gate. OUT is the sense point of the user's feedback, so the
* output gate's resistance sits inside the loop; it is kept at or under 100 Ohm anyway so that
* the output stage's distortion and the loop's second pole are not moved (THD budget).
* Only the output gate carries DC current; the input and reset gates feed gates of the op-amp
* and the comparator, so they are small (their resistance only adds a pole far above the UGB
* with a few hundred fF of input capacitance).
* SIG, RST and TRACK are VDD-level logic from the level shifters; the slice makes its own
* complements so that each shifter sees one inverter input.
.subckt ppswitch AINP AINN AOUT INP INN OUT VCM SENSE SIG RST TRACK VDD VSS

* --- control decode (HV CMOS logic on VDD) ---------------------------------------------------
* one gate pair per input: the shifter's load is about 10 fF
XIs_n  sn  SIG VSS VSS sg13_hv_nmos w=1u l=0.45u
XIs_p  sn  SIG VDD VDD sg13_hv_pmos w=2u l=0.45u
XIt_n  tn  TRACK VSS VSS sg13_hv_nmos w=1u l=0.45u
XIt_p  tn  TRACK VDD VDD sg13_hv_pmos w=2u l=0.45u
XBt_n  tt  tn  VSS VSS sg13_hv_nmos w=1u l=0.45u
XBt_p  tt  tn  VDD VDD sg13_hv_pmos w=2u l=0.45u
* rn = NOR(RST, TRACK): the follower closes on either (reset to VCM, handover to OUT); rf = !rn
XNf_p1 nf1 RST   VDD VDD sg13_hv_pmos w=4u l=0.45u
XNf_p2 rn  tt  nf1 VDD sg13_hv_pmos w=4u l=0.45u
XNf_n1 rn  RST   VSS VSS sg13_hv_nmos w=1u l=0.45u
XNf_n2 rn  tt  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIf_n  rf  rn  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIf_p  rf  rn  VDD VDD sg13_hv_pmos w=2u l=0.45u
* re-buffered true SIG (drives the signal gates' NMOS) and complement (their PMOS)
XBs_n  st  sn  VSS VSS sg13_hv_nmos w=2u l=0.45u
XBs_p  st  sn  VDD VDD sg13_hv_pmos w=4u l=0.45u
XBn_n  sb  st  VSS VSS sg13_hv_nmos w=2u l=0.45u
XBn_p  sb  st  VDD VDD sg13_hv_pmos w=4u l=0.45u
* rs = !SIG & (RST | TRACK) = NOR(SIG, rn): series PMOS, parallel NMOS; rsb its complement
XNr_p1 nr1 st  VDD VDD sg13_hv_pmos w=4u l=0.45u
XNr_p2 rs  rn  nr1 VDD sg13_hv_pmos w=4u l=0.45u
XNr_n1 rs  st  VSS VSS sg13_hv_nmos w=1u l=0.45u
XNr_n2 rs  rn  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIrs_n rsb rs  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIrs_p rsb rs  VDD VDD sg13_hv_pmos w=2u l=0.45u
* itg = !SIG & !(RST | TRACK) = NOR(SIG, rf); itn its complement
XNi_p1 ni1 st  VDD VDD sg13_hv_pmos w=4u l=0.45u
XNi_p2 itg rf  ni1 VDD sg13_hv_pmos w=4u l=0.45u
XNi_n1 itg st  VSS VSS sg13_hv_nmos w=1u l=0.45u
XNi_n2 itg rf  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIit_n itn itg VSS VSS sg13_hv_nmos w=1u l=0.45u
XIit_p itn itg VDD VDD sg13_hv_pmos w=2u l=0.45u
* vpg = !SIG & !TRACK = NOR(SIG, TRACK): AINP at VCM; vpb its complement
XNv_p1 nv1 st  VDD VDD sg13_hv_pmos w=4u l=0.45u
XNv_p2 vpg tt  nv1 VDD sg13_hv_pmos w=4u l=0.45u
XNv_n1 vpg st  VSS VSS sg13_hv_nmos w=1u l=0.45u
XNv_n2 vpg tt  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIvp_n vpb vpg VSS VSS sg13_hv_nmos w=1u l=0.45u
XIvp_p vpb vpg VDD VDD sg13_hv_pmos w=2u l=0.45u
* opg = !SIG & TRACK = NOR(SIG, !TRACK): AINP at OUT; opb its complement
XNo_p1 no1 st  VDD VDD sg13_hv_pmos w=4u l=0.45u
XNo_p2 opg tn  no1 VDD sg13_hv_pmos w=4u l=0.45u
XNo_n1 opg st  VSS VSS sg13_hv_nmos w=1u l=0.45u
XNo_n2 opg tn  VSS VSS sg13_hv_nmos w=1u l=0.45u
XIop_n opb opg VSS VSS sg13_hv_nmos w=1u l=0.45u
XIop_p opb opg VDD VDD sg13_hv_pmos w=2u l=0.45u
* strong complement pair for the output gate (about 0.2 pF of gate): edges of a few ns
XDo_n  og  sb  VSS VSS sg13_hv_nmos w=6u l=0.45u
XDo_p  og  sb  VDD VDD sg13_hv_pmos w=12u l=0.45u
XDob_n ogb og  VSS VSS sg13_hv_nmos w=6u l=0.45u
XDob_p ogb og  VDD VDD sg13_hv_pmos w=12u l=0.45u

* --- signal role (on while SIG=1): gate st / sb ---------------------------------------------
* input gates: no DC current; 2 kOhm at most with the op-amp's gate capacitance is a pole
* far above 100 MHz
XTip_n AINP st INP VSS sg13_hv_nmos w=2u l=0.45u
XTip_p AINP sb INP VDD sg13_hv_pmos w=4u l=0.45u
XTin_n AINN st INN VSS sg13_hv_nmos w=2u l=0.45u
XTin_p AINN sb INN VDD sg13_hv_pmos w=4u l=0.45u
* output gate: 100 Ohm at most over VCM +- 1 V with 2 Vpp into 10 kOhm (about 0.2 mA peak);
* NMOS and PMOS share the conduction across the swing. Fingers keep each strip short.
XTo_n  AOUT og  OUT VSS sg13_hv_nmos w=60u l=0.45u ng=12
XTo_p  AOUT ogb OUT VDD sg13_hv_pmos w=160u l=0.45u ng=32

* --- null role (on while SIG=0) ------------------------------------------------------------
XTvp_n AINP vpg VCM VSS sg13_hv_nmos w=2u l=0.45u
XTvp_p AINP vpb VCM VDD sg13_hv_pmos w=4u l=0.45u
* handover AINP-OUT (TRACK=1): one more gate load on OUT, no DC current
XTop_n AINP opg OUT VSS sg13_hv_nmos w=2u l=0.45u
XTop_p AINP opb OUT VDD sg13_hv_pmos w=4u l=0.45u
* SENSE carries only the comparator's gate load
XTs_n  AOUT sb SENSE VSS sg13_hv_nmos w=2u l=0.45u
XTs_p  AOUT st SENSE VDD sg13_hv_pmos w=4u l=0.45u
* follower AINN-AOUT (RST=1 or TRACK=1): closes the amp's own loop, no DC current
XTr_n  AINN rs  AOUT VSS sg13_hv_nmos w=2u l=0.45u
XTr_p  AINN rsb AOUT VDD sg13_hv_pmos w=4u l=0.45u
* integration AINN-VCM (RST=0, TRACK=0): both inputs at the same VCM node
XTv_n  AINN itg VCM VSS sg13_hv_nmos w=2u l=0.45u
XTv_p  AINN itn VCM VDD sg13_hv_pmos w=4u l=0.45u

* --- estimated wire loads --------------------------------------------------------------------
Cw_out  OUT   VSS 30f   $ estimated wire load: output bus to the pad side
Cw_aout AOUT  VSS 20f   $ estimated wire load: op-amp output to the gates
Cw_sen  SENSE VSS 15f   $ estimated wire load: run to the comparator
Cw_og   og    VSS 10f   $ estimated wire load
Cw_ogb  ogb   VSS 10f   $ estimated wire load
.ends ppswitch
