* lsup and lsup1: 1.2 V to VDD level shifters, Y = A at VDD levels. Both come from one core,
* so they load QB alike and switch with the same delay. While VDDD is absent the detector's
* ABSENT line holds lsup at 0 and lsup1 at 1.
*
* A ratioed cross-coupled pair. Each side is pulled down by its own input and pulled up by a
* small PMOS that is 4x weaker than the pull-down at ss, -40 C, VDDD 1.08 V, VDD 3.6 V (82 uA
* against 21 uA), so every input has exactly one DC solution and every node is held by a
* conducting device in either state. Pulsed-current shifters without any fight leave their
* mirror nodes held by nothing once the pulse ends, and the trim sweep then needed gmin
* stepping at nearly every bit flip at slow_cold.
.subckt lsup_core A Y VDD VDDD VSS GNQ GNQB
* INPUT INVERTER ON VDDD
XNI   AB A    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XPI   AB A    VDDD VDDD sg13_lv_pmos w=1u   l=0.13u

* CROSS-COUPLED PAIR
XNA   QB A    VSS  VSS  sg13_hv_nmos w=3u   l=0.5u   ; 82 uA at VDDD 1.08 V, ss, -40 C
XNB   Q  AB   VSS  VSS  sg13_hv_nmos w=3u   l=0.5u
XPA   QB Q    VDD  VDD  sg13_hv_pmos w=0.3u l=2u     ; 21 uA at most (ss, -40 C, 3.6 V)
XPB   Q  QB   VDD  VDD  sg13_hv_pmos w=0.3u l=2u

* OUTPUT
XNY   Y  QB   VSS  VSS  sg13_hv_nmos w=2u   l=0.5u   ; threshold near 1.1 V: Y falls early on the slow rise of QB
XPY   Y  QB   VDD  VDD  sg13_hv_pmos w=1u   l=0.5u

* REST DEVICES
* Both sides carry one, so lsup and lsup1 load the pair alike; the wrapper grounds the unused gate.
XNRQ  Q  GNQ  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u   ; Q low, Y at 0 (lsup)
XNRQB QB GNQB VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u   ; QB low, Y at 1 (lsup1)
.ends lsup_core

.subckt lsup A Y VDD VDDD VSS ABSENT
Xc A Y VDD VDDD VSS ABSENT VSS lsup_core
.ends lsup

.subckt lsup1 A Y VDD VDDD VSS ABSENT
Xc A Y VDD VDDD VSS VSS ABSENT lsup_core
.ends lsup1
