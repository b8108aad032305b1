v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -480 -160 0 0 {name=p_clk lab=clk}
C {ipin.sym} -480 -130 0 0 {name=p_rst_n lab=rst_n}
C {ipin.sym} -480 -100 0 0 {name=p_freeze lab=freeze}
C {ipin.sym} -480 -70 0 0 {name=p_force lab=force}
C {ipin.sym} -480 -40 0 0 {name=p_code_in7 lab=code_in7}
C {ipin.sym} -480 -10 0 0 {name=p_code_in6 lab=code_in6}
C {ipin.sym} -480 20 0 0 {name=p_code_in5 lab=code_in5}
C {ipin.sym} -480 50 0 0 {name=p_code_in4 lab=code_in4}
C {ipin.sym} -480 80 0 0 {name=p_code_in3 lab=code_in3}
C {ipin.sym} -480 110 0 0 {name=p_code_in2 lab=code_in2}
C {ipin.sym} -480 140 0 0 {name=p_code_in1 lab=code_in1}
C {ipin.sym} -480 170 0 0 {name=p_code_in0 lab=code_in0}
C {ipin.sym} -480 200 0 0 {name=p_CMP lab=CMP}
C {iopin.sym} -480 260 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -480 290 0 0 {name=p_VSS lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -250 380 0 0 {name=X_cmpbuf VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -290 380 0 0 {name=l1 sig_type=std_logic lab=CMP}
C {lab_pin.sym} -210 380 0 1 {name=l2 sig_type=std_logic lab=cmp_d}
C {res.sym} 0 -100 0 0 {name=R_drv_sig1 value=500 m=1}
C {lab_pin.sym} 0 -130 1 0 {name=l3 sig_type=std_logic lab=b_sig1}
C {opin.sym} 0 -70 1 0 {name=p_SIG1 lab=SIG1}
C {res.sym} 100 -100 0 0 {name=R_drv_rst1 value=500 m=1}
C {lab_pin.sym} 100 -130 1 0 {name=l4 sig_type=std_logic lab=b_rst1}
C {opin.sym} 100 -70 1 0 {name=p_RST1 lab=RST1}
C {res.sym} 200 -100 0 0 {name=R_drv_trk1 value=500 m=1}
C {lab_pin.sym} 200 -130 1 0 {name=l5 sig_type=std_logic lab=b_trk1}
C {opin.sym} 200 -70 1 0 {name=p_TRACK1 lab=TRACK1}
C {res.sym} 300 -100 0 0 {name=R_drv_c1_0 value=500 m=1}
C {lab_pin.sym} 300 -130 1 0 {name=l6 sig_type=std_logic lab=b_c1_0}
C {opin.sym} 300 -70 1 0 {name=p_C1_0 lab=C1_0}
C {res.sym} 400 -100 0 0 {name=R_drv_c1_1 value=500 m=1}
C {lab_pin.sym} 400 -130 1 0 {name=l7 sig_type=std_logic lab=b_c1_1}
C {opin.sym} 400 -70 1 0 {name=p_C1_1 lab=C1_1}
C {res.sym} 500 -100 0 0 {name=R_drv_c1_2 value=500 m=1}
C {lab_pin.sym} 500 -130 1 0 {name=l8 sig_type=std_logic lab=b_c1_2}
C {opin.sym} 500 -70 1 0 {name=p_C1_2 lab=C1_2}
C {res.sym} 600 -100 0 0 {name=R_drv_c1_3 value=500 m=1}
C {lab_pin.sym} 600 -130 1 0 {name=l9 sig_type=std_logic lab=b_c1_3}
C {opin.sym} 600 -70 1 0 {name=p_C1_3 lab=C1_3}
C {res.sym} 700 -100 0 0 {name=R_drv_c1_4 value=500 m=1}
C {lab_pin.sym} 700 -130 1 0 {name=l10 sig_type=std_logic lab=b_c1_4}
C {opin.sym} 700 -70 1 0 {name=p_C1_4 lab=C1_4}
C {res.sym} 800 -100 0 0 {name=R_drv_c1_5 value=500 m=1}
C {lab_pin.sym} 800 -130 1 0 {name=l11 sig_type=std_logic lab=b_c1_5}
C {opin.sym} 800 -70 1 0 {name=p_C1_5 lab=C1_5}
C {res.sym} 900 -100 0 0 {name=R_drv_c1_6 value=500 m=1}
C {lab_pin.sym} 900 -130 1 0 {name=l12 sig_type=std_logic lab=b_c1_6}
C {opin.sym} 900 -70 1 0 {name=p_C1_6 lab=C1_6}
C {res.sym} 1000 -100 0 0 {name=R_drv_c1_7 value=500 m=1}
C {lab_pin.sym} 1000 -130 1 0 {name=l13 sig_type=std_logic lab=b_c1_7}
C {opin.sym} 1000 -70 1 0 {name=p_C1_7 lab=C1_7}
C {res.sym} 1100 -100 0 0 {name=R_drv_c1_8 value=500 m=1}
C {lab_pin.sym} 1100 -130 1 0 {name=l14 sig_type=std_logic lab=b_c1_8}
C {opin.sym} 1100 -70 1 0 {name=p_C1_8 lab=C1_8}
C {res.sym} 0 160 0 0 {name=R_drv_sig2 value=500 m=1}
C {lab_pin.sym} 0 130 1 0 {name=l15 sig_type=std_logic lab=b_sig2}
C {opin.sym} 0 190 1 0 {name=p_SIG2 lab=SIG2}
C {res.sym} 100 160 0 0 {name=R_drv_rst2 value=500 m=1}
C {lab_pin.sym} 100 130 1 0 {name=l16 sig_type=std_logic lab=b_rst2}
C {opin.sym} 100 190 1 0 {name=p_RST2 lab=RST2}
C {res.sym} 200 160 0 0 {name=R_drv_trk2 value=500 m=1}
C {lab_pin.sym} 200 130 1 0 {name=l17 sig_type=std_logic lab=b_trk2}
C {opin.sym} 200 190 1 0 {name=p_TRACK2 lab=TRACK2}
C {res.sym} 300 160 0 0 {name=R_drv_c2_0 value=500 m=1}
C {lab_pin.sym} 300 130 1 0 {name=l18 sig_type=std_logic lab=b_c2_0}
C {opin.sym} 300 190 1 0 {name=p_C2_0 lab=C2_0}
C {res.sym} 400 160 0 0 {name=R_drv_c2_1 value=500 m=1}
C {lab_pin.sym} 400 130 1 0 {name=l19 sig_type=std_logic lab=b_c2_1}
C {opin.sym} 400 190 1 0 {name=p_C2_1 lab=C2_1}
C {res.sym} 500 160 0 0 {name=R_drv_c2_2 value=500 m=1}
C {lab_pin.sym} 500 130 1 0 {name=l20 sig_type=std_logic lab=b_c2_2}
C {opin.sym} 500 190 1 0 {name=p_C2_2 lab=C2_2}
C {res.sym} 600 160 0 0 {name=R_drv_c2_3 value=500 m=1}
C {lab_pin.sym} 600 130 1 0 {name=l21 sig_type=std_logic lab=b_c2_3}
C {opin.sym} 600 190 1 0 {name=p_C2_3 lab=C2_3}
C {res.sym} 700 160 0 0 {name=R_drv_c2_4 value=500 m=1}
C {lab_pin.sym} 700 130 1 0 {name=l22 sig_type=std_logic lab=b_c2_4}
C {opin.sym} 700 190 1 0 {name=p_C2_4 lab=C2_4}
C {res.sym} 800 160 0 0 {name=R_drv_c2_5 value=500 m=1}
C {lab_pin.sym} 800 130 1 0 {name=l23 sig_type=std_logic lab=b_c2_5}
C {opin.sym} 800 190 1 0 {name=p_C2_5 lab=C2_5}
C {res.sym} 900 160 0 0 {name=R_drv_c2_6 value=500 m=1}
C {lab_pin.sym} 900 130 1 0 {name=l24 sig_type=std_logic lab=b_c2_6}
C {opin.sym} 900 190 1 0 {name=p_C2_6 lab=C2_6}
C {res.sym} 1000 160 0 0 {name=R_drv_c2_7 value=500 m=1}
C {lab_pin.sym} 1000 130 1 0 {name=l25 sig_type=std_logic lab=b_c2_7}
C {opin.sym} 1000 190 1 0 {name=p_C2_7 lab=C2_7}
C {res.sym} 1100 160 0 0 {name=R_drv_c2_8 value=500 m=1}
C {lab_pin.sym} 1100 130 1 0 {name=l26 sig_type=std_logic lab=b_c2_8}
C {opin.sym} 1100 190 1 0 {name=p_C2_8 lab=C2_8}
C {code_shown.sym} -520 -560 0 0 {name=bridges only_toplevel=false value="
* one threshold at half VDDD: an adc_bridge input between in_low and in_high reads as unknown,
* and Icarus takes 0 -> x -> 1 as two rising edges
.model adc_vddd adc_bridge in_low=\{0.5*vddd\} in_high=\{0.5*vddd\} rise_delay=1n fall_delay=1n
.model dac_vddd dac_bridge out_low=0 out_high=\{vddd\} t_rise=1n t_fall=1n
* din = \{cmp, code_in[7:0], force, freeze, rst_n, clk\}: the first node is the highest bit
A_in [cmp_d code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 force freeze rst_n clk]
+ [dcmp dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dfrc dfrz drstn dclk] adc_vddd
* dout = \{track2, track1, code2[8:0], code1[8:0], rst2, sig2, rst1, sig1\}
A_ctrl [dcmp dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dfrc dfrz drstn dclk]
+ [dtrk2 dtrk1 dc2_8 dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0 dc1_8 dc1_7
+ dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0 drst2 dsig2 drst1 dsig1] ctrl_cosim
A_out [dsig1 drst1 dsig2 drst2 dtrk1 dtrk2 dc1_0 dc1_1 dc1_2 dc1_3 dc1_4 dc1_5 dc1_6
+ dc1_7 dc1_8 dc2_0 dc2_1 dc2_2 dc2_3 dc2_4 dc2_5 dc2_6 dc2_7 dc2_8]
+ [b_sig1 b_rst1 b_sig2 b_rst2 b_trk1 b_trk2 b_c1_0 b_c1_1 b_c1_2 b_c1_3 b_c1_4 b_c1_5 b_c1_6
+ b_c1_7 b_c1_8 b_c2_0 b_c2_1 b_c2_2 b_c2_3 b_c2_4 b_c2_5 b_c2_6 b_c2_7 b_c2_8] dac_vddd
"}
C {code_shown.sym} -520 -700 0 0 {name=COSIM only_toplevel=false format="tcleval( @value )" value="
* the controller, compiled from rtl/ by the Makefile (make rtl)
.model ctrl_cosim d_cosim simulation=\\"ivlng\\" sim_args=\\\\[\\"$::ALACRITY_ROOT/build/alacrity_cosim.vvp\\"\\\\]
"}
