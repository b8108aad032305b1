* alacrity: the ping-pong null macro, included by the decks (signoff supplies its leaf cells)
* lsup1 serves the signals whose reset state is 1 (SIG1, RST2, C1_7, C2_7), so that with VDDD
* absent the network already sits in its reset state.
.subckt alacrity VDD VSS VDDD INP INN OUT VCM IBIAS SIG1 RST1 SIG2 RST2 TRACK1 TRACK2 C1_0 C1_1 C1_2 C1_3 C1_4 C1_5 C1_6 C1_7 C1_8 C2_0 C2_1 C2_2 C2_3 C2_4 C2_5 C2_6 C2_7 C2_8 CMP

* bias: one 10 uA sink per consumer (two op-amps, comparator, two rdacs)
Xbias IBIAS ib_a1 ib_a2 ib_cmp ib_d1 ib_d2 VDD VSS bias
Xdet VDDD absent VDD VSS vdddet  $ rest states of the 24 shifters while VDDD is absent

* --- amplifier 1 -------------------------------------------------------------------
XA1 ainp1 ainn1 aout1 vc1 vcb1 ib_a1 VDD VSS opamp
XD1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 vc1 vcb1 ib_d1 VDD VSS vrp1 vrn1 vrp1 vrn1 rdac
XS1 ainp1 ainn1 aout1 INP INN OUT VCM sense sig1h rst1h trk1h VDD VSS ppswitch
XL_sig1 SIG1 sig1h VDD VDDD VSS absent lsup1
XL_rst1 RST1 rst1h VDD VDDD VSS absent lsup
XL_trk1 TRACK1 trk1h VDD VDDD VSS absent lsup
XL_c1_0 C1_0 d1_0 VDD VDDD VSS absent lsup
XL_c1_1 C1_1 d1_1 VDD VDDD VSS absent lsup
XL_c1_2 C1_2 d1_2 VDD VDDD VSS absent lsup
XL_c1_3 C1_3 d1_3 VDD VDDD VSS absent lsup
XL_c1_4 C1_4 d1_4 VDD VDDD VSS absent lsup
XL_c1_5 C1_5 d1_5 VDD VDDD VSS absent lsup
XL_c1_6 C1_6 d1_6 VDD VDDD VSS absent lsup
XL_c1_7 C1_7 d1_7 VDD VDDD VSS absent lsup1
XL_c1_8 C1_8 d1_8 VDD VDDD VSS absent lsup

* --- amplifier 2 -------------------------------------------------------------------
XA2 ainp2 ainn2 aout2 vc2 vcb2 ib_a2 VDD VSS opamp
XD2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 vc2 vcb2 ib_d2 VDD VSS vrp2 vrn2 vrp2 vrn2 rdac
XS2 ainp2 ainn2 aout2 INP INN OUT VCM sense sig2h rst2h trk2h VDD VSS ppswitch
XL_sig2 SIG2 sig2h VDD VDDD VSS absent lsup
XL_rst2 RST2 rst2h VDD VDDD VSS absent lsup1
XL_trk2 TRACK2 trk2h VDD VDDD VSS absent lsup
XL_c2_0 C2_0 d2_0 VDD VDDD VSS absent lsup
XL_c2_1 C2_1 d2_1 VDD VDDD VSS absent lsup
XL_c2_2 C2_2 d2_2 VDD VDDD VSS absent lsup
XL_c2_3 C2_3 d2_3 VDD VDDD VSS absent lsup
XL_c2_4 C2_4 d2_4 VDD VDDD VSS absent lsup
XL_c2_5 C2_5 d2_5 VDD VDDD VSS absent lsup
XL_c2_6 C2_6 d2_6 VDD VDDD VSS absent lsup
XL_c2_7 C2_7 d2_7 VDD VDDD VSS absent lsup1
XL_c2_8 C2_8 d2_8 VDD VDDD VSS absent lsup

* comparator: SENSE against VCM, output at VDDD levels to the controller
XC sense VCM ib_cmp CMP VDD VDDD VSS comparator
.ends alacrity
