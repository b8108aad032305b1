* comparator: continuous-time comparator, two open-loop gain stages and a VDDD output stage.
* INP = SENSE (the nulled op-amp's output), INN = VCM = vdd/2. OUT high when INP > INN, at
* VDDD logic levels, read by the controller at a clock edge. No latch, no clock, no positive
* feedback (no hysteresis by design).
* IB: the bias block sinks 10 uA out of IB through this cell's own PMOS diode XPB.
* Currents (tt): diode 10 uA, first stage 20 uA, second stage 20 uA, output pull-up 3 uA
* from VDDD while OUT is low: about 53 uA in all (budget 80 uA).
* Offset: input pair 4.5 mV*um/sqrt(40 um2) = 0.71 mV sigma each; NMOS load
* 7 mV*um/sqrt(32 um2) = 1.24 mV each, referred to the input by gm_n/gm_p (about 0.3);
* second stage divided by the first stage's gain: about 1.1 mV sigma, 3.3 mV at 3 sigma.
* Systematic offset: XM5 runs at the current density of XM3/XM4 (twice W/L, twice the
* current), so the first stage balances at equal drain voltages.
.subckt comparator INP INN IB OUT VDD VDDD VSS
* bias: PMOS diode for the 10 uA sink, Vsg about 1.0 V (tt), modest overdrive so the
* tail keeps its saturation at VDD 3.0 V with the input common mode at 1.5 V
XPB IB IB VDD VDD sg13_hv_pmos w=8u l=2u ng=1
* first stage: PMOS pair, 10 uA each, near weak inversion (high gm/I, low Vsg about 0.9 V)
XPT T IB VDD VDD sg13_hv_pmos w=16u l=2u ng=2          ; tail, 2 x XPB: 20 uA
XP1 D1 INP T VDD sg13_hv_pmos w=40u l=4u ng=8          ; WL = 160 um2 for offset; INP on the diode side
XP2 S1 INN T VDD sg13_hv_pmos w=40u l=4u ng=8          ; matched to XP1
XM3 D1 D1 VSS VSS sg13_hv_nmos w=4u l=16u ng=1         ; mirror load, long: low gm_n/gm_p for offset
XM4 S1 D1 VSS VSS sg13_hv_nmos w=4u l=16u ng=1         ; matched to XM3; S1 rises when INP > INN
* second stage: NMOS common source with a PMOS current load, 20 uA
XM5 X2 S1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1          ; W/L twice XM3 at twice the current: same Vgs at balance; small gate cap for speed
XP6 X2 IB VDD VDD sg13_hv_pmos w=16u l=2u ng=2         ; 2 x XPB: 20 uA load; X2 swings 0 to VDD
* output stage to VDDD: HV NMOS pull-down (gate swings 0 to VDD), weak LV PMOS pull-up on
* VDDD (about 3 uA, only while X2 is high), then two LV inverters on VDDD
XM7 Z X2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1         ; pulls Z low when INP < INN; HV gate takes VDD
XP8 Z VSS VDDD VDDD sg13_lv_pmos w=0.15u l=2u ng=1     ; weak pull-up, 2 to 3 uA: M7 wins by far
XN9 ZB Z VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; inverter 1: restores Z to full VDDD levels
XP9 ZB Z VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1      ; PMOS about 2x NMOS for a centred threshold
XN10 OUT ZB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; inverter 2: drives the controller's input
XP10 OUT ZB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1   ; PMOS about 2x NMOS
.ends comparator
