* vdddet: VDDD-absent detector, one for the macro. ABSENT is high while VDDD is down and low
* once it is up, at full VDD levels.
*
* S has a defined pull-up, so it reaches VDD at 3.0 V and 3.6 V with nothing to decide, and
* VDDD overpowers that pull by more than 50x at ss, -40 C, VDDD 1.08 V. The trip point lies
* near 0.4 V of VDDD. The pull-up draws 0.2 to 0.45 uA from VDD while VDDD is up, and this
* is the only static current of the detector.
.subckt vdddet VDDD ABSENT VDD VSS
* DETECTOR
XPU  S  VSS  VDD VDD sg13_hv_pmos w=0.3u l=100u  ; about 0.3 uA; one device, as two 50u in series
                                                 ; left a mid node that stalled transient start-ups
XND  S  VDDD VSS VSS sg13_hv_nmos w=1u l=0.5u    ; 28 uA at VDDD 1.08 V; leaks under 0.1 nA at 125 C

* OUTPUT BUFFER
XNB  SB S  VSS VSS sg13_hv_nmos w=1u l=0.5u
XPB  SB S  VDD VDD sg13_hv_pmos w=2u l=0.5u
XNA  ABSENT SB VSS VSS sg13_hv_nmos w=2u l=0.5u  ; drives 22 rest gates and their line
XPA  ABSENT SB VDD VDD sg13_hv_pmos w=4u l=0.5u
.ends vdddet
