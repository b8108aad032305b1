* bias: NMOS current mirror of the 10 uA bench current into five sinks, IB1..IB5.
* The bench pushes 10 uA into IBIAS. Each output sinks 10 uA out of one consumer's PMOS
* diode (two op-amps, the comparator, two rdacs), pin voltage 1.2 to 2.2 V.
* Each leg is a self-cascoded (composite) NMOS: a long bottom device MB and a wide cascode
* MC on top, both gates at IBIAS. The input leg is the same stack, so the bottom devices of
* all legs see the same drain voltage whatever the bottom device's region, and the copy is
* exact while the output cascode is saturated; the cascode lifts the output resistance to
* about 25 MOhm (0.3 % over 1.2 to 2.2 V at tt), with an output floor near 0.5 V. No
* self-biased loop: nothing here conducts without the bench current. Own current: the
* 10 uA input leg only (it is the bench current).
.subckt bias IBIAS IB1 IB2 IB3 IB4 IB5 VDD VSS
* input leg (diode-connected composite), gate node about 1.3 V at 10 uA
XMC0 IBIAS IBIAS X0 VSS sg13_hv_nmos w=16u l=1u ng=4 ; wide cascode: low Vgs so MB sits near its saturation edge
XMB0 X0 IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1     ; WL = 32 um2: 1.2 mV sigma dVt, about 0.5 % sigma current
* output legs, each a copy of the input stack
XMC1 IB1 IBIAS X1 VSS sg13_hv_nmos w=16u l=1u ng=4    ; cascode, same as XMC0
XMB1 X1 IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1     ; matched to XMB0
XMC2 IB2 IBIAS X2 VSS sg13_hv_nmos w=16u l=1u ng=4    ; cascode, same as XMC0
XMB2 X2 IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1     ; matched to XMB0
XMC3 IB3 IBIAS X3 VSS sg13_hv_nmos w=16u l=1u ng=4    ; cascode, same as XMC0
XMB3 X3 IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1     ; matched to XMB0
XMC4 IB4 IBIAS X4 VSS sg13_hv_nmos w=16u l=1u ng=4    ; cascode, same as XMC0
XMB4 X4 IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1     ; matched to XMB0
XMC5 IB5 IBIAS X5 VSS sg13_hv_nmos w=16u l=1u ng=4    ; cascode, same as XMC0
XMB5 X5 IBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1     ; matched to XMB0
.ends bias
