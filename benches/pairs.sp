* pairs: two macros on one controller (NPAIRS = 2), each at gain 10 with its input at VCM
* The macros XA and XB (the controller's pairs 0 and 1) share the supplies, VCM, the clock and
* the controller; each has its own bias current, gain network, comparator load and ladder
* drivers. Released from reset at the edge of 7.5 us, the controller nulls amp 2 of XA and
* exchanges its roles at 127.5 us, then nulls amp 2 of XB and exchanges at 247.5 us, while XA
* waits with amp 1 in reset. Each amp 2's residual offset in the signal role is read at its
* OUT over the gain by measure/pairs_post.py: XA's from 200 to 245 us, XB's from 255 to 267.5 us.

* as the whole-circuit decks (benches/harness.inc), but with the KLU solver: in both draws at
* typical it printed the default solver's codes and residuals to the last digit and took
* 5.4 min a run against 7.1
.options reltol=2e-4 klu

* the macro twice; signoff supplies its leaf cells
.include ip/alacrity.spice

* the controller for two pairs, compiled from rtl/ by the Makefile
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/alacrity_cosim_pairs2.vvp"]

* supplies, VCM and clock as in benches/harness.inc
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vddd  vddd 0 pwl(0 0 1u {vddd})
Vcm   vcm_s 0 pwl(0 0 1u {vdd/2})
Rcm   vcm_s vcm 10
Vclk  clk_s  0 pulse(0 {vddd} 2.5u 5n 5n 2.495u 5u)
Vrst  rstn_s 0 pwl(0 0 2u 0 2.005u {vddd})

* bias current of each macro: 10 uA with 20 MOhm of source impedance
Ibias_a vdd a_ibias 10u
Rib_a   vdd a_ibias 20meg
Ibias_b vdd b_ibias 10u
Rib_b   vdd b_ibias 20meg

* gain 10 around each macro: Rf = 9 units, Rg = 1 unit of the same rppd, Rg returned to VCM
XRaf1 a_out a_f1 0 rppd w=1u l=38.5u
XRaf2 a_f1 a_f2 0 rppd w=1u l=38.5u
XRaf3 a_f2 a_f3 0 rppd w=1u l=38.5u
XRaf4 a_f3 a_f4 0 rppd w=1u l=38.5u
XRaf5 a_f4 a_f5 0 rppd w=1u l=38.5u
XRaf6 a_f5 a_f6 0 rppd w=1u l=38.5u
XRaf7 a_f6 a_f7 0 rppd w=1u l=38.5u
XRaf8 a_f7 a_f8 0 rppd w=1u l=38.5u
XRaf9 a_f8 a_inn 0 rppd w=1u l=38.5u
XRag a_inn vcm 0 rppd w=1u l=38.5u
XRbf1 b_out b_f1 0 rppd w=1u l=38.5u
XRbf2 b_f1 b_f2 0 rppd w=1u l=38.5u
XRbf3 b_f2 b_f3 0 rppd w=1u l=38.5u
XRbf4 b_f3 b_f4 0 rppd w=1u l=38.5u
XRbf5 b_f4 b_f5 0 rppd w=1u l=38.5u
XRbf6 b_f5 b_f6 0 rppd w=1u l=38.5u
XRbf7 b_f6 b_f7 0 rppd w=1u l=38.5u
XRbf8 b_f7 b_f8 0 rppd w=1u l=38.5u
XRbf9 b_f8 b_inn 0 rppd w=1u l=38.5u
XRbg b_inn vcm 0 rppd w=1u l=38.5u

* inputs at VCM through 1 kOhm, 5 pF at each OUT
Rs_a vcm a_inp 1k
Rs_b vcm b_inp 1k
Cl_a a_out vcm 5p
Cl_b b_out vcm 5p

* --- bench-side controls into the logic: freeze, force and code_in low -------------------
R_clk clk_s clk_p 50
C_clk clk_p 0 20f
R_rstn rstn_s rstn_p 50
C_rstn rstn_p 0 20f
R_low low_s 0 50

* --- comparator outputs, each loaded by a stdcell input as the logic's pin ---------------
X_cmpbuf_a a_cmp_d a_cmp vddd 0 sg13g2_buf_1
X_cmpbuf_b b_cmp_d b_cmp vddd 0 sg13g2_buf_1

* --- the logic -------------------------------------------------------------------------
.model adc_vddd adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n
.model dac_vddd dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
* din = {cmp[1:0], code_in[7:0], force[1:0], freeze[1:0], rst_n, clk}: the first node is the highest bit
A_in [b_cmp_d a_cmp_d low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s rstn_p clk_p]
+ [dcmp1 dcmp0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dfrc1 dfrc0 dfrz1 dfrz0 drstn dclk] adc_vddd
* dout = pair 1's 24 bits, then pair 0's, each {track2, track1, code2[8:0], code1[8:0], rst2, sig2, rst1, sig1}
A_ctrl [dcmp1 dcmp0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dfrc1 dfrc0 dfrz1 dfrz0 drstn dclk]
+ [b_dtrk2 b_dtrk1 b_dc2_8 b_dc2_7 b_dc2_6 b_dc2_5 b_dc2_4 b_dc2_3 b_dc2_2 b_dc2_1 b_dc2_0
+ b_dc1_8 b_dc1_7 b_dc1_6 b_dc1_5 b_dc1_4 b_dc1_3 b_dc1_2 b_dc1_1 b_dc1_0 b_drst2 b_dsig2
+ b_drst1 b_dsig1 a_dtrk2 a_dtrk1 a_dc2_8 a_dc2_7 a_dc2_6 a_dc2_5 a_dc2_4 a_dc2_3 a_dc2_2
+ a_dc2_1 a_dc2_0 a_dc1_8 a_dc1_7 a_dc1_6 a_dc1_5 a_dc1_4 a_dc1_3 a_dc1_2 a_dc1_1 a_dc1_0
+ a_drst2 a_dsig2 a_drst1 a_dsig1] ctrl_cosim
A_out_a [a_dsig1 a_drst1 a_dsig2 a_drst2 a_dtrk1 a_dtrk2 a_dc1_0 a_dc1_1 a_dc1_2 a_dc1_3 a_dc1_4
+ a_dc1_5 a_dc1_6 a_dc1_7 a_dc1_8 a_dc2_0 a_dc2_1 a_dc2_2 a_dc2_3 a_dc2_4 a_dc2_5 a_dc2_6
+ a_dc2_7 a_dc2_8]
+ [a_b_sig1 a_b_rst1 a_b_sig2 a_b_rst2 a_b_trk1 a_b_trk2 a_b_c1_0 a_b_c1_1 a_b_c1_2 a_b_c1_3
+ a_b_c1_4 a_b_c1_5 a_b_c1_6 a_b_c1_7 a_b_c1_8 a_b_c2_0 a_b_c2_1 a_b_c2_2 a_b_c2_3 a_b_c2_4
+ a_b_c2_5 a_b_c2_6 a_b_c2_7 a_b_c2_8] dac_vddd
A_out_b [b_dsig1 b_drst1 b_dsig2 b_drst2 b_dtrk1 b_dtrk2 b_dc1_0 b_dc1_1 b_dc1_2 b_dc1_3 b_dc1_4
+ b_dc1_5 b_dc1_6 b_dc1_7 b_dc1_8 b_dc2_0 b_dc2_1 b_dc2_2 b_dc2_3 b_dc2_4 b_dc2_5 b_dc2_6
+ b_dc2_7 b_dc2_8]
+ [b_b_sig1 b_b_rst1 b_b_sig2 b_b_rst2 b_b_trk1 b_b_trk2 b_b_c1_0 b_b_c1_1 b_b_c1_2 b_b_c1_3
+ b_b_c1_4 b_b_c1_5 b_b_c1_6 b_b_c1_7 b_b_c1_8 b_b_c2_0 b_b_c2_1 b_b_c2_2 b_b_c2_3 b_b_c2_4
+ b_b_c2_5 b_b_c2_6 b_b_c2_7 b_b_c2_8] dac_vddd
* the controller's output drivers: 500 Ohm behind the bridges' 1 ns edges
R_drv_a_sig1 a_b_sig1 a_sig1 500
R_drv_a_rst1 a_b_rst1 a_rst1 500
R_drv_a_sig2 a_b_sig2 a_sig2 500
R_drv_a_rst2 a_b_rst2 a_rst2 500
R_drv_a_trk1 a_b_trk1 a_trk1 500
R_drv_a_trk2 a_b_trk2 a_trk2 500
R_drv_a_c1_0 a_b_c1_0 a_c1_0 500
R_drv_a_c1_1 a_b_c1_1 a_c1_1 500
R_drv_a_c1_2 a_b_c1_2 a_c1_2 500
R_drv_a_c1_3 a_b_c1_3 a_c1_3 500
R_drv_a_c1_4 a_b_c1_4 a_c1_4 500
R_drv_a_c1_5 a_b_c1_5 a_c1_5 500
R_drv_a_c1_6 a_b_c1_6 a_c1_6 500
R_drv_a_c1_7 a_b_c1_7 a_c1_7 500
R_drv_a_c1_8 a_b_c1_8 a_c1_8 500
R_drv_a_c2_0 a_b_c2_0 a_c2_0 500
R_drv_a_c2_1 a_b_c2_1 a_c2_1 500
R_drv_a_c2_2 a_b_c2_2 a_c2_2 500
R_drv_a_c2_3 a_b_c2_3 a_c2_3 500
R_drv_a_c2_4 a_b_c2_4 a_c2_4 500
R_drv_a_c2_5 a_b_c2_5 a_c2_5 500
R_drv_a_c2_6 a_b_c2_6 a_c2_6 500
R_drv_a_c2_7 a_b_c2_7 a_c2_7 500
R_drv_a_c2_8 a_b_c2_8 a_c2_8 500
R_drv_b_sig1 b_b_sig1 b_sig1 500
R_drv_b_rst1 b_b_rst1 b_rst1 500
R_drv_b_sig2 b_b_sig2 b_sig2 500
R_drv_b_rst2 b_b_rst2 b_rst2 500
R_drv_b_trk1 b_b_trk1 b_trk1 500
R_drv_b_trk2 b_b_trk2 b_trk2 500
R_drv_b_c1_0 b_b_c1_0 b_c1_0 500
R_drv_b_c1_1 b_b_c1_1 b_c1_1 500
R_drv_b_c1_2 b_b_c1_2 b_c1_2 500
R_drv_b_c1_3 b_b_c1_3 b_c1_3 500
R_drv_b_c1_4 b_b_c1_4 b_c1_4 500
R_drv_b_c1_5 b_b_c1_5 b_c1_5 500
R_drv_b_c1_6 b_b_c1_6 b_c1_6 500
R_drv_b_c1_7 b_b_c1_7 b_c1_7 500
R_drv_b_c1_8 b_b_c1_8 b_c1_8 500
R_drv_b_c2_0 b_b_c2_0 b_c2_0 500
R_drv_b_c2_1 b_b_c2_1 b_c2_1 500
R_drv_b_c2_2 b_b_c2_2 b_c2_2 500
R_drv_b_c2_3 b_b_c2_3 b_c2_3 500
R_drv_b_c2_4 b_b_c2_4 b_c2_4 500
R_drv_b_c2_5 b_b_c2_5 b_c2_5 500
R_drv_b_c2_6 b_b_c2_6 b_c2_6 500
R_drv_b_c2_7 b_b_c2_7 b_c2_7 500
R_drv_b_c2_8 b_b_c2_8 b_c2_8 500

* --- the macros --------------------------------------------------------------------------
Xa vdd 0 vddd a_inp a_inn a_out vcm a_ibias a_sig1 a_rst1 a_sig2 a_rst2 a_trk1 a_trk2 a_c1_0
+ a_c1_1 a_c1_2 a_c1_3 a_c1_4 a_c1_5 a_c1_6 a_c1_7 a_c1_8 a_c2_0 a_c2_1 a_c2_2 a_c2_3 a_c2_4
+ a_c2_5 a_c2_6 a_c2_7 a_c2_8 a_cmp alacrity
Xb vdd 0 vddd b_inp b_inn b_out vcm b_ibias b_sig1 b_rst1 b_sig2 b_rst2 b_trk1 b_trk2 b_c1_0
+ b_c1_1 b_c1_2 b_c1_3 b_c1_4 b_c1_5 b_c1_6 b_c1_7 b_c1_8 b_c2_0 b_c2_1 b_c2_2 b_c2_3 b_c2_4
+ b_c2_5 b_c2_6 b_c2_7 b_c2_8 b_cmp alacrity

.control
set wr_vecnames
set wr_singlescale
save v(a_out) v(b_out) v(vcm) v(a_sig1) v(b_sig1) v(a_c2_0) v(a_c2_1) v(a_c2_2) v(a_c2_3)
+ v(a_c2_4) v(a_c2_5) v(a_c2_6) v(a_c2_7) v(a_c2_8) v(b_c2_0) v(b_c2_1) v(b_c2_2) v(b_c2_3)
+ v(b_c2_4) v(b_c2_5) v(b_c2_6) v(b_c2_7) v(b_c2_8)
tran 20n 267.55u 0 200n uic
* offsets and codes are read from this record by measure/pairs_post.py
wrdata pairs_waves.txt v(a_out) v(b_out) v(vcm) v(a_sig1) v(b_sig1) v(a_c2_0) v(a_c2_1)
+ v(a_c2_2) v(a_c2_3) v(a_c2_4) v(a_c2_5) v(a_c2_6) v(a_c2_7) v(a_c2_8) v(b_c2_0) v(b_c2_1)
+ v(b_c2_2) v(b_c2_3) v(b_c2_4) v(b_c2_5) v(b_c2_6) v(b_c2_7) v(b_c2_8)
.endc
.end
