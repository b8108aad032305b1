* harness.inc: the alacrity macro with its controller co-simulated (alacrity_ctrl in Icarus
* through d_cosim), for the whole-circuit decks: the supplies from power-up, VCM, the bias
* current, clock and reset, and the gain-10 network from OUT to INN. The deck defines the
* freeze and force sources (frz_s, frc_s), code_in's two top bits (cin7_s, cin6_s), the input
* at inp, the load at out, and the run (a transient with uic, from power-up).
*
* Bench-side signals enter the logic through a real source impedance; the logic's outputs
* leave through dac bridges with explicit edges and a driver's output resistance into the
* macro's level shifters. The comparator output is loaded by a kit stdcell input, as the
* controller's input pin would load it.

* The whole-circuit decks take reltol 2e-4 over the sign-off's 1e-4: a fifth fewer Newton
* iterations, and the cal bench's offsets and codes at typical agreed with 1e-4 within 1 nV and
* to the code in both draws (doc/failures.md, 50).
.options reltol=2e-4

* the macro; signoff supplies its leaf cells
.include ip/alacrity.spice

* the controller, compiled from rtl/ by the Makefile
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/alacrity_cosim.vvp"]

* The run starts at power-up: every node at 0 V (uic), VDD, VDDD and VCM rise together in
* 1 us. rst_n rises at 2 us and the controller's reset synchroniser releases it at the edge
* of 7.5 us, so the reset state holds to the first active edge at 12.5 us. (A DC operating point of the whole macro failed at
* slow_cold with one mismatch draw: doc/failures.md, 11.)
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vddd  vddd 0 pwl(0 0 1u {vddd})
* VCM: a buffered mid-supply reference with 10 Ohm of output impedance
Vcm   vcm_s 0 pwl(0 0 1u {vdd/2})
Rcm   vcm_s vcm 10
* bias current from the bench: 10 uA with 20 MOhm of source impedance
Ibias vdd ibias 10u
Rib   vdd ibias 20meg
* clock 200 kHz, 5 ns edges; rst_n rises at 2 us
Vclk  clk_s  0 pulse(0 {vddd} 2.5u 5n 5n 2.495u 5u)
Vrst  rstn_s 0 pwl(0 0 2u 0 2.005u {vddd})

* gain 10: Rf = 9 units, Rg = 1 unit of the same rppd (10 kOhm each), Rg returned to VCM
XRf1 out f1 0 rppd w=1u l=38.5u
XRf2 f1  f2 0 rppd w=1u l=38.5u
XRf3 f2  f3 0 rppd w=1u l=38.5u
XRf4 f3  f4 0 rppd w=1u l=38.5u
XRf5 f4  f5 0 rppd w=1u l=38.5u
XRf6 f5  f6 0 rppd w=1u l=38.5u
XRf7 f6  f7 0 rppd w=1u l=38.5u
XRf8 f7  f8 0 rppd w=1u l=38.5u
XRf9 f8  inn 0 rppd w=1u l=38.5u
XRg  inn vcm 0 rppd w=1u l=38.5u

* --- bench-side controls into the logic, through a source impedance ------------------------
R_clk clk_s clk_p 50
C_clk clk_p 0 20f
R_rstn rstn_s rstn_p 50
C_rstn rstn_p 0 20f
R_frz frz_s frz_p 50
C_frz frz_p 0 20f
R_frc frc_s frc_p 50
C_frc frc_p 0 20f
* code_in: bits 7 and 6 from the deck (codes 0, 64, 128 and 192 under force), the others
* tied low, all through the same impedance
R_cin7 cin7_s cin7_p 50
C_cin7 cin7_p 0 20f
R_cin6 cin6_s cin6_p 50
C_cin6 cin6_p 0 20f
R_cin cin_s 0 50

* --- comparator output: loaded by a stdcell input as the logic's pin --------------------
X_cmpbuf cmp_d CMP vddd 0 sg13g2_buf_1

* --- the logic -------------------------------------------------------------------------
* one threshold at half VDDD: an adc_bridge input between in_low and in_high reads as unknown,
* and Icarus takes 0 -> x -> 1 as two rising edges
.model adc_vddd adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n
.model dac_vddd dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
* din = {cmp, code_in[7:0], force, freeze, rst_n, clk}: the first node is the highest bit
A_in [cmp_d cin7_p cin6_p cin_s cin_s cin_s cin_s cin_s cin_s frc_p frz_p rstn_p clk_p]
+ [dcmp dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dfrc dfrz drstn dclk] adc_vddd
* dout = {track2, track1, code2[8:0], code1[8:0], rst2, sig2, rst1, sig1}
A_ctrl [dcmp dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dfrc dfrz drstn dclk]
+ [dtrk2 dtrk1 dc2_8 dc2_7 dc2_6 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0 dc1_8 dc1_7
+ dc1_6 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0 drst2 dsig2 drst1 dsig1] ctrl_cosim
A_out [dsig1 drst1 dsig2 drst2 dtrk1 dtrk2 dc1_0 dc1_1 dc1_2 dc1_3 dc1_4 dc1_5 dc1_6
+ dc1_7 dc1_8 dc2_0 dc2_1 dc2_2 dc2_3 dc2_4 dc2_5 dc2_6 dc2_7 dc2_8]
+ [b_sig1 b_rst1 b_sig2 b_rst2 b_trk1 b_trk2 b_c1_0 b_c1_1 b_c1_2 b_c1_3 b_c1_4 b_c1_5 b_c1_6
+ b_c1_7 b_c1_8 b_c2_0 b_c2_1 b_c2_2 b_c2_3 b_c2_4 b_c2_5 b_c2_6 b_c2_7 b_c2_8] dac_vddd
* the controller's output drivers: 500 Ohm behind the bridges' 1 ns edges (a kit buffer's
* output resistance); the kit's buffer cells themselves cost 15 % of each run (doc/failures.md, 16)
R_drv_sig1 b_sig1 sig1 500
R_drv_rst1 b_rst1 rst1 500
R_drv_sig2 b_sig2 sig2 500
R_drv_rst2 b_rst2 rst2 500
R_drv_trk1 b_trk1 trk1 500
R_drv_trk2 b_trk2 trk2 500
R_drv_c1_0 b_c1_0 c1_0 500
R_drv_c1_1 b_c1_1 c1_1 500
R_drv_c1_2 b_c1_2 c1_2 500
R_drv_c1_3 b_c1_3 c1_3 500
R_drv_c1_4 b_c1_4 c1_4 500
R_drv_c1_5 b_c1_5 c1_5 500
R_drv_c1_6 b_c1_6 c1_6 500
R_drv_c1_7 b_c1_7 c1_7 500
R_drv_c1_8 b_c1_8 c1_8 500
R_drv_c2_0 b_c2_0 c2_0 500
R_drv_c2_1 b_c2_1 c2_1 500
R_drv_c2_2 b_c2_2 c2_2 500
R_drv_c2_3 b_c2_3 c2_3 500
R_drv_c2_4 b_c2_4 c2_4 500
R_drv_c2_5 b_c2_5 c2_5 500
R_drv_c2_6 b_c2_6 c2_6 500
R_drv_c2_7 b_c2_7 c2_7 500
R_drv_c2_8 b_c2_8 c2_8 500

* --- the macro -------------------------------------------------------------------------
X1 vdd 0 vddd inp inn out vcm ibias sig1 rst1 sig2 rst2 trk1 trk2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 CMP alacrity
