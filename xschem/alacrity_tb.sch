v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {alacrity.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -160 -200 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -160 -180 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -160 -160 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -160 -140 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -160 -100 0 0 {name=l5 sig_type=std_logic lab=sig1}
C {lab_pin.sym} -160 -80 0 0 {name=l6 sig_type=std_logic lab=rst1}
C {lab_pin.sym} -160 -60 0 0 {name=l7 sig_type=std_logic lab=trk1}
C {lab_pin.sym} -160 -40 0 0 {name=l8 sig_type=std_logic lab=c1_0}
C {lab_pin.sym} -160 -20 0 0 {name=l9 sig_type=std_logic lab=c1_1}
C {lab_pin.sym} -160 0 0 0 {name=l10 sig_type=std_logic lab=c1_2}
C {lab_pin.sym} -160 20 0 0 {name=l11 sig_type=std_logic lab=c1_3}
C {lab_pin.sym} -160 40 0 0 {name=l12 sig_type=std_logic lab=c1_4}
C {lab_pin.sym} -160 60 0 0 {name=l13 sig_type=std_logic lab=c1_5}
C {lab_pin.sym} -160 80 0 0 {name=l14 sig_type=std_logic lab=c1_6}
C {lab_pin.sym} -160 100 0 0 {name=l15 sig_type=std_logic lab=c1_7}
C {lab_pin.sym} -160 120 0 0 {name=l16 sig_type=std_logic lab=c1_8}
C {lab_pin.sym} 160 -200 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 160 -160 0 1 {name=l18 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 160 -100 0 1 {name=l19 sig_type=std_logic lab=sig2}
C {lab_pin.sym} 160 -80 0 1 {name=l20 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 160 -60 0 1 {name=l21 sig_type=std_logic lab=trk2}
C {lab_pin.sym} 160 -40 0 1 {name=l22 sig_type=std_logic lab=c2_0}
C {lab_pin.sym} 160 -20 0 1 {name=l23 sig_type=std_logic lab=c2_1}
C {lab_pin.sym} 160 0 0 1 {name=l24 sig_type=std_logic lab=c2_2}
C {lab_pin.sym} 160 20 0 1 {name=l25 sig_type=std_logic lab=c2_3}
C {lab_pin.sym} 160 40 0 1 {name=l26 sig_type=std_logic lab=c2_4}
C {lab_pin.sym} 160 60 0 1 {name=l27 sig_type=std_logic lab=c2_5}
C {lab_pin.sym} 160 80 0 1 {name=l28 sig_type=std_logic lab=c2_6}
C {lab_pin.sym} 160 100 0 1 {name=l29 sig_type=std_logic lab=c2_7}
C {lab_pin.sym} 160 120 0 1 {name=l30 sig_type=std_logic lab=c2_8}
C {lab_pin.sym} -40 -240 1 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -240 1 0 {name=l32 sig_type=std_logic lab=vddd}
C {gnd.sym} 0 160 0 0 {name=l33 lab=GND}
C {alacrity_ctrl.sym} -700 0 0 0 {name=x2}
C {lab_pin.sym} -840 -240 0 0 {name=l34 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} -840 -220 0 0 {name=l35 sig_type=std_logic lab=rstn_p}
C {lab_pin.sym} -840 -200 0 0 {name=l36 sig_type=std_logic lab=frz_p}
C {lab_pin.sym} -840 -180 0 0 {name=l37 sig_type=std_logic lab=frc_p}
C {lab_pin.sym} -840 -140 0 0 {name=l38 sig_type=std_logic lab=cin7_p}
C {lab_pin.sym} -840 -120 0 0 {name=l39 sig_type=std_logic lab=cin6_p}
C {lab_pin.sym} -840 -100 0 0 {name=l40 sig_type=std_logic lab=cin_s}
C {lab_pin.sym} -840 -80 0 0 {name=l41 sig_type=std_logic lab=cin_s}
C {lab_pin.sym} -840 -60 0 0 {name=l42 sig_type=std_logic lab=cin_s}
C {lab_pin.sym} -840 -40 0 0 {name=l43 sig_type=std_logic lab=cin_s}
C {lab_pin.sym} -840 -20 0 0 {name=l44 sig_type=std_logic lab=cin_s}
C {lab_pin.sym} -840 0 0 0 {name=l45 sig_type=std_logic lab=cin_s}
C {lab_pin.sym} -840 40 0 0 {name=l46 sig_type=std_logic lab=CMP}
C {lab_pin.sym} -560 -240 0 1 {name=l47 sig_type=std_logic lab=sig1}
C {lab_pin.sym} -560 -220 0 1 {name=l48 sig_type=std_logic lab=rst1}
C {lab_pin.sym} -560 -200 0 1 {name=l49 sig_type=std_logic lab=trk1}
C {lab_pin.sym} -560 -180 0 1 {name=l50 sig_type=std_logic lab=c1_0}
C {lab_pin.sym} -560 -160 0 1 {name=l51 sig_type=std_logic lab=c1_1}
C {lab_pin.sym} -560 -140 0 1 {name=l52 sig_type=std_logic lab=c1_2}
C {lab_pin.sym} -560 -120 0 1 {name=l53 sig_type=std_logic lab=c1_3}
C {lab_pin.sym} -560 -100 0 1 {name=l54 sig_type=std_logic lab=c1_4}
C {lab_pin.sym} -560 -80 0 1 {name=l55 sig_type=std_logic lab=c1_5}
C {lab_pin.sym} -560 -60 0 1 {name=l56 sig_type=std_logic lab=c1_6}
C {lab_pin.sym} -560 -40 0 1 {name=l57 sig_type=std_logic lab=c1_7}
C {lab_pin.sym} -560 -20 0 1 {name=l58 sig_type=std_logic lab=c1_8}
C {lab_pin.sym} -560 20 0 1 {name=l59 sig_type=std_logic lab=sig2}
C {lab_pin.sym} -560 40 0 1 {name=l60 sig_type=std_logic lab=rst2}
C {lab_pin.sym} -560 60 0 1 {name=l61 sig_type=std_logic lab=trk2}
C {lab_pin.sym} -560 80 0 1 {name=l62 sig_type=std_logic lab=c2_0}
C {lab_pin.sym} -560 100 0 1 {name=l63 sig_type=std_logic lab=c2_1}
C {lab_pin.sym} -560 120 0 1 {name=l64 sig_type=std_logic lab=c2_2}
C {lab_pin.sym} -560 140 0 1 {name=l65 sig_type=std_logic lab=c2_3}
C {lab_pin.sym} -560 160 0 1 {name=l66 sig_type=std_logic lab=c2_4}
C {lab_pin.sym} -560 180 0 1 {name=l67 sig_type=std_logic lab=c2_5}
C {lab_pin.sym} -560 200 0 1 {name=l68 sig_type=std_logic lab=c2_6}
C {lab_pin.sym} -560 220 0 1 {name=l69 sig_type=std_logic lab=c2_7}
C {lab_pin.sym} -560 240 0 1 {name=l70 sig_type=std_logic lab=c2_8}
C {lab_pin.sym} -700 -280 1 0 {name=l71 sig_type=std_logic lab=vddd}
C {gnd.sym} -700 280 0 0 {name=l72 lab=GND}
C {vsource.sym} -1300 460 0 0 {name=Vdd value="pwl(0 0 1u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -1300 430 1 0 {name=l73 sig_type=std_logic lab=vdd}
C {gnd.sym} -1300 490 0 0 {name=l74 lab=GND}
C {vsource.sym} -1180 460 0 0 {name=Vddd value="pwl(0 0 1u \{vddd\})" savecurrent=false}
C {lab_pin.sym} -1180 430 1 0 {name=l75 sig_type=std_logic lab=vddd}
C {gnd.sym} -1180 490 0 0 {name=l76 lab=GND}
C {vsource.sym} -1060 460 0 0 {name=Vcm value="pwl(0 0 1u \{vdd/2\})" savecurrent=false}
C {lab_pin.sym} -1060 430 1 0 {name=l77 sig_type=std_logic lab=vcm_s}
C {gnd.sym} -1060 490 0 0 {name=l78 lab=GND}
C {res.sym} -940 460 0 0 {name=Rcm value=10 m=1}
C {lab_pin.sym} -940 430 1 0 {name=l79 sig_type=std_logic lab=vcm_s}
C {lab_pin.sym} -940 490 3 0 {name=l80 sig_type=std_logic lab=vcm}
C {isource.sym} -820 460 0 0 {name=Ibias value=10u}
C {lab_pin.sym} -820 430 1 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 490 3 0 {name=l82 sig_type=std_logic lab=ibias}
C {res.sym} -700 460 0 0 {name=Rib value=20meg m=1}
C {lab_pin.sym} -700 430 1 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 490 3 0 {name=l84 sig_type=std_logic lab=ibias}
C {vsource.sym} -580 460 0 0 {name=Vclk value="pulse(0 \{vddd\} 2.5u 5n 5n 2.495u 5u)" savecurrent=false}
C {lab_pin.sym} -580 430 1 0 {name=l85 sig_type=std_logic lab=clk_s}
C {gnd.sym} -580 490 0 0 {name=l86 lab=GND}
C {res.sym} -460 460 0 0 {name=R_clk value=50 m=1}
C {lab_pin.sym} -460 430 1 0 {name=l87 sig_type=std_logic lab=clk_s}
C {lab_pin.sym} -460 490 3 0 {name=l88 sig_type=std_logic lab=clk_p}
C {capa.sym} -340 460 0 0 {name=C_clk value=20f m=1}
C {lab_pin.sym} -340 430 1 0 {name=l89 sig_type=std_logic lab=clk_p}
C {gnd.sym} -340 490 0 0 {name=l90 lab=GND}
C {vsource.sym} -220 460 0 0 {name=Vrst value="pwl(0 0 2u 0 2.005u \{vddd\})" savecurrent=false}
C {lab_pin.sym} -220 430 1 0 {name=l91 sig_type=std_logic lab=rstn_s}
C {gnd.sym} -220 490 0 0 {name=l92 lab=GND}
C {res.sym} -100 460 0 0 {name=R_rstn value=50 m=1}
C {lab_pin.sym} -100 430 1 0 {name=l93 sig_type=std_logic lab=rstn_s}
C {lab_pin.sym} -100 490 3 0 {name=l94 sig_type=std_logic lab=rstn_p}
C {capa.sym} 20 460 0 0 {name=C_rstn value=20f m=1}
C {lab_pin.sym} 20 430 1 0 {name=l95 sig_type=std_logic lab=rstn_p}
C {gnd.sym} 20 490 0 0 {name=l96 lab=GND}
C {vsource.sym} -1300 680 0 0 {name=Vfrz value=0 savecurrent=false}
C {lab_pin.sym} -1300 650 1 0 {name=l97 sig_type=std_logic lab=frz_s}
C {gnd.sym} -1300 710 0 0 {name=l98 lab=GND}
C {res.sym} -1180 680 0 0 {name=R_frz value=50 m=1}
C {lab_pin.sym} -1180 650 1 0 {name=l99 sig_type=std_logic lab=frz_s}
C {lab_pin.sym} -1180 710 3 0 {name=l100 sig_type=std_logic lab=frz_p}
C {capa.sym} -1060 680 0 0 {name=C_frz value=20f m=1}
C {lab_pin.sym} -1060 650 1 0 {name=l101 sig_type=std_logic lab=frz_p}
C {gnd.sym} -1060 710 0 0 {name=l102 lab=GND}
C {vsource.sym} -940 680 0 0 {name=Vfrc value=0 savecurrent=false}
C {lab_pin.sym} -940 650 1 0 {name=l103 sig_type=std_logic lab=frc_s}
C {gnd.sym} -940 710 0 0 {name=l104 lab=GND}
C {res.sym} -820 680 0 0 {name=R_frc value=50 m=1}
C {lab_pin.sym} -820 650 1 0 {name=l105 sig_type=std_logic lab=frc_s}
C {lab_pin.sym} -820 710 3 0 {name=l106 sig_type=std_logic lab=frc_p}
C {capa.sym} -700 680 0 0 {name=C_frc value=20f m=1}
C {lab_pin.sym} -700 650 1 0 {name=l107 sig_type=std_logic lab=frc_p}
C {gnd.sym} -700 710 0 0 {name=l108 lab=GND}
C {vsource.sym} -580 680 0 0 {name=Vcin7 value=0 savecurrent=false}
C {lab_pin.sym} -580 650 1 0 {name=l109 sig_type=std_logic lab=cin7_s}
C {gnd.sym} -580 710 0 0 {name=l110 lab=GND}
C {res.sym} -460 680 0 0 {name=R_cin7 value=50 m=1}
C {lab_pin.sym} -460 650 1 0 {name=l111 sig_type=std_logic lab=cin7_s}
C {lab_pin.sym} -460 710 3 0 {name=l112 sig_type=std_logic lab=cin7_p}
C {capa.sym} -340 680 0 0 {name=C_cin7 value=20f m=1}
C {lab_pin.sym} -340 650 1 0 {name=l113 sig_type=std_logic lab=cin7_p}
C {gnd.sym} -340 710 0 0 {name=l114 lab=GND}
C {vsource.sym} -220 680 0 0 {name=Vcin6 value=0 savecurrent=false}
C {lab_pin.sym} -220 650 1 0 {name=l115 sig_type=std_logic lab=cin6_s}
C {gnd.sym} -220 710 0 0 {name=l116 lab=GND}
C {res.sym} -100 680 0 0 {name=R_cin6 value=50 m=1}
C {lab_pin.sym} -100 650 1 0 {name=l117 sig_type=std_logic lab=cin6_s}
C {lab_pin.sym} -100 710 3 0 {name=l118 sig_type=std_logic lab=cin6_p}
C {capa.sym} 20 680 0 0 {name=C_cin6 value=20f m=1}
C {lab_pin.sym} 20 650 1 0 {name=l119 sig_type=std_logic lab=cin6_p}
C {gnd.sym} 20 710 0 0 {name=l120 lab=GND}
C {res.sym} 140 680 0 0 {name=R_cin value=50 m=1}
C {lab_pin.sym} 140 650 1 0 {name=l121 sig_type=std_logic lab=cin_s}
C {gnd.sym} 140 710 0 0 {name=l122 lab=GND}
C {sg13g2_pr/rppd.sym} 420 -260 0 0 {name=Rf1 w=1u l=38.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -290 1 0 {name=l123 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -230 3 0 {name=l124 sig_type=std_logic lab=f1}
C {sg13g2_pr/rppd.sym} 420 -140 0 0 {name=Rf2 w=1u l=38.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -170 1 0 {name=l125 sig_type=std_logic lab=f1}
C {lab_pin.sym} 420 -110 3 0 {name=l126 sig_type=std_logic lab=f2}
C {sg13g2_pr/rppd.sym} 420 -20 0 0 {name=Rf3 w=1u l=38.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -50 1 0 {name=l127 sig_type=std_logic lab=f2}
C {lab_pin.sym} 420 10 3 0 {name=l128 sig_type=std_logic lab=f3}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=Rf4 w=1u l=38.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 70 1 0 {name=l129 sig_type=std_logic lab=f3}
C {lab_pin.sym} 420 130 3 0 {name=l130 sig_type=std_logic lab=f4}
C {sg13g2_pr/rppd.sym} 420 220 0 0 {name=Rf5 w=1u l=38.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 190 1 0 {name=l131 sig_type=std_logic lab=f4}
C {lab_pin.sym} 420 250 3 0 {name=l132 sig_type=std_logic lab=f5}
C {sg13g2_pr/rppd.sym} 760 -260 0 0 {name=Rf6 w=1u l=38.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -290 1 0 {name=l133 sig_type=std_logic lab=f5}
C {lab_pin.sym} 760 -230 3 0 {name=l134 sig_type=std_logic lab=f6}
C {sg13g2_pr/rppd.sym} 760 -140 0 0 {name=Rf7 w=1u l=38.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -170 1 0 {name=l135 sig_type=std_logic lab=f6}
C {lab_pin.sym} 760 -110 3 0 {name=l136 sig_type=std_logic lab=f7}
C {sg13g2_pr/rppd.sym} 760 -20 0 0 {name=Rf8 w=1u l=38.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -50 1 0 {name=l137 sig_type=std_logic lab=f7}
C {lab_pin.sym} 760 10 3 0 {name=l138 sig_type=std_logic lab=f8}
C {sg13g2_pr/rppd.sym} 760 100 0 0 {name=Rf9 w=1u l=38.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 70 1 0 {name=l139 sig_type=std_logic lab=f8}
C {lab_pin.sym} 760 130 3 0 {name=l140 sig_type=std_logic lab=inn}
C {sg13g2_pr/rppd.sym} 760 220 0 0 {name=Rg w=1u l=38.5u model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 190 1 0 {name=l141 sig_type=std_logic lab=inn}
C {lab_pin.sym} 760 250 3 0 {name=l142 sig_type=std_logic lab=vcm}
C {vsource.sym} 1080 -260 0 0 {name=Vin value=10m savecurrent=false}
C {lab_pin.sym} 1080 -290 1 0 {name=l147 sig_type=std_logic lab=vin_s}
C {lab_pin.sym} 1080 -230 3 0 {name=l148 sig_type=std_logic lab=vcm}
C {res.sym} 1200 -260 0 0 {name=Rs value=1k m=1}
C {lab_pin.sym} 1200 -290 1 0 {name=l143 sig_type=std_logic lab=vin_s}
C {lab_pin.sym} 1200 -230 3 0 {name=l144 sig_type=std_logic lab=inp}
C {capa.sym} 1320 -260 0 0 {name=Cl value=5p m=1}
C {lab_pin.sym} 1320 -290 1 0 {name=l145 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 -230 3 0 {name=l146 sig_type=std_logic lab=vcm}
C {code_shown.sym} -1300 -620 0 0 {name=MODELS only_toplevel=true format="tcleval( @value )" value="
* typical: tt, 3.3 V, 27 C, no mismatch
.param vdd=3.3 vddd=1.2
.temp 27
.lib $::SG13G2_MODELS/cornerMOShv.lib mos_tt
.lib $::SG13G2_MODELS/cornerMOSlv.lib mos_tt
.lib $::SG13G2_MODELS/cornerRES.lib res_typ
.lib $::SG13G2_MODELS/cornerCAP.lib cap_typ
.include $::PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the macro and its blocks as schematics
.include $::ALACRITY_ROOT/ip/alacrity.spice
.include $::ALACRITY_ROOT/ip/opamp.spice
.include $::ALACRITY_ROOT/ip/rdac.spice
.include $::ALACRITY_ROOT/ip/ppswitch.spice
.include $::ALACRITY_ROOT/ip/comparator.spice
.include $::ALACRITY_ROOT/ip/lsup.spice
.include $::ALACRITY_ROOT/ip/vdddet.spice
.include $::ALACRITY_ROOT/ip/bias.spice
"}
C {code_shown.sym} -600 -620 0 0 {name=NGSPICE only_toplevel=true format="tcleval( @value )" value="
* reltol as benches/harness.inc. KLU gives the same time points and values as the default
* Sparse solver on this deck, for 40 % less CPU time.
.options reltol=2e-4 method=gear klu
.control
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $::PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
* xtrtol keeps the truncation-error factor at 7, which ngspice drops to 1 with d_cosim in a deck
set xtrtol=7
set wr_vecnames
set wr_singlescale
save v(out) v(vcm) v(inp) v(sig1) v(vddd)
+ v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
* from power-up to past the second exchange at 247.5 us: each amp's first null phase
tran 20n 270u 0 200n uic
wrdata alacrity_tb_waves.txt v(out) v(vcm) v(inp) v(sig1) v(vddd)
+ v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8)
+ v(c2_0) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(c2_6) v(c2_7) v(c2_8)
.endc
"}
