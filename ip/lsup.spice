* lsup: 1.2 V to VDD level shifter, non-inverting (Y = A at VDD levels), no contention,
* no static current, output at its reset state (0 for lsup, 1 for lsup1) while VDDD is absent.
*
* Q is the VDD-level state node; Y = A through two HV inverters (Q -> QB -> Y).
* Set (A rises): XN1 (gate A) draws current through the PMOS diode XPD1; its mirror XPM1
*   (4x) charges Q. Nothing holds Q low then: its only pull-down XN2 is gated by AB, now low,
*   and the holder XP2/XP2C is off because QB is still high. When Q flips the inverter
*   (QB low) the cut XNC1 (gate QB) stops the leg: no static current. XN4 (gate A) arms the
*   holder (K low).
* Reset (A falls): XN3 (gate AB) draws current through XPD3; its mirror XPM3 pulls K high,
*   which cuts the holder (XP2C off), so XN2 (gate AB) discharges Q without overpowering a
*   cross-coupled pull-up: the holder is cut by the reset current, not outfought. When Q
*   has fallen the cut XNC3 (gate Q) stops that leg. K then floats high; Q is held low
*   statically by XN2.
* Static: A = 1: Q held high by XP2/XP2C (K held low by XN4); set leg cut by XNC1. A = 0: Q held
*   low by XN2; XP2 off (QB high); reset leg cut by XNC3. Only leakage flows in either state.
* VDDD absent: a detector (XNS gate VDDD, weak keeper XPK, leak pull-up XPL) drives S high and
*   SB low. Resting at 1 (lsup1): XPR pulls Q high. Resting at 0 (lsup): XPKR pulls K high
*   (cuts the holder) and XNR pulls Q low. With VDDD present S is low and SB high: all of these
*   are off, no current.
* Two cells from one core: lsup rests at 0, lsup1 at 1. The core has all three rest devices in
*   both, with their gates as ports; the wrapper turns the unused ones off (gate to its own
*   source rail), so both cells load Q and K alike and switch with the same delay.
*   The detector's keeper meets XNS only when VDDD comes up (once, at power-up).
* HV devices at l = 0.5 um (kit minimum 0.45 um), LV at 0.13 um.
.subckt lsup_core A Y VDD VDDD VSS S SB GPR GNR GPK
* LV input inverter on VDDD: AB = not A (A comes from a kit stdcell on VDDD)
XNI AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; drives four HV gates (about 10 fF)
XPI AB A VDDD VDDD sg13_lv_pmos w=1u l=0.13u     ; 2x NMOS for a centred threshold
* set leg: pulse of current while Q is low (QB high) and A is high
XN1 N1 A VSS VSS sg13_hv_nmos w=2u l=0.5u        ; gate at VDDD: 1.08 V at ss/-40 C still gives several uA
XNC1 D1 QB N1 VSS sg13_hv_nmos w=2u l=0.5u       ; cut: off once QB falls (Q has flipped the inverter)
XPD1 D1 D1 VDD VDD sg13_hv_pmos w=1u l=0.5u      ; diode: takes whatever XN1 sinks, no fight
XPM1 Q D1 VDD VDD sg13_hv_pmos w=4u l=0.5u       ; 4x mirror: charges Q
* reset pull-down of Q (static holder of the low state)
XN2 Q AB VSS VSS sg13_hv_nmos w=2u l=0.5u        ; as XN1, for matched rise and fall
* holder of the high state, cut by K during reset
XP2 H QB VDD VDD sg13_hv_pmos w=0.5u l=0.5u      ; small: holds a node that nothing else pulls
XP2C Q K H VDD sg13_hv_pmos w=0.5u l=0.5u        ; cut: off while K is high
* reset leg: pulse of current while Q is high and AB is high; pulls K high
XN3 N3 AB VSS VSS sg13_hv_nmos w=2u l=0.5u       ; as XN1
XNC3 D3 Q N3 VSS sg13_hv_nmos w=2u l=0.5u        ; cut: off once Q has fallen
XPD3 D3 D3 VDD VDD sg13_hv_pmos w=1u l=0.5u      ; diode
XPM3 K D3 VDD VDD sg13_hv_pmos w=2u l=0.5u       ; 2x mirror: K is a small node
XN4 K A VSS VSS sg13_hv_nmos w=1u l=0.5u         ; arms the holder when A is high (K floats high otherwise)
* output: QB = not Q, Y = not QB
XNQ QB Q VSS VSS sg13_hv_nmos w=0.5u l=0.5u      ; threshold near VDD/2
XPQ QB Q VDD VDD sg13_hv_pmos w=1.5u l=0.5u      ; HV PMOS about 3x weaker per width
XNY Y QB VSS VSS sg13_hv_nmos w=1u l=0.5u        ; drives an HV inverter input and wire, 20-30 fF
XPY Y QB VDD VDD sg13_hv_pmos w=3u l=0.5u        ; 3x NMOS: matched rise and fall
* VDDD-absent detector: S high and SB low while VDDD is 0
XNS S VDDD VSS VSS sg13_hv_nmos w=2u l=0.5u      ; pulls S low when VDDD is up, outruns XPK at 1.08 V
XPK S SB VDD VDD sg13_hv_pmos w=0.3u l=5u        ; weak keeper of S high (about 1 uA), off once S is low
XPL S VDD VDD VDD sg13_hv_pmos w=2u l=0.5u       ; off device: its leakage decides S when nothing else does
XNSB SB S VSS VSS sg13_hv_nmos w=0.5u l=0.5u     ; S -> SB
XPSB SB S VDD VDD sg13_hv_pmos w=1u l=0.5u       ; S -> SB
* rest devices, gates from the wrapper (SB or S where used, VDD or VSS where not)
XPR Q GPR VDD VDD sg13_hv_pmos w=1u l=0.5u      ; resting at 1: pulls Q high while VDDD is absent
XPKR K GPK VDD VDD sg13_hv_pmos w=1u l=0.5u     ; resting at 0: cuts the holder while VDDD is absent
XNR Q GNR VSS VSS sg13_hv_nmos w=1u l=0.5u      ; resting at 0: pulls Q low while VDDD is absent
.ends lsup_core

* rests at 0 while VDDD is absent: XNR and XPKR used, XPR off
.subckt lsup A Y VDD VDDD VSS
Xc A Y VDD VDDD VSS s sb VDD s sb lsup_core
.ends lsup

* rests at 1 while VDDD is absent: XPR used, XNR and XPKR off
.subckt lsup1 A Y VDD VDDD VSS
Xc A Y VDD VDDD VSS s sb sb VSS VDD lsup_core
.ends lsup1
