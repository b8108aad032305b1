v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist alacrity"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -220 140 -220 {}
L 4 140 -220 140 140 {}
L 4 140 140 -140 140 {}
L 4 -140 140 -140 -220 {}
L 7 -40 -240 -40 -220 {}
L 7 0 140 0 160 {}
L 7 40 -240 40 -220 {}
L 7 -160 -200 -140 -200 {}
L 7 -160 -180 -140 -180 {}
L 7 140 -200 160 -200 {}
L 7 -160 -160 -140 -160 {}
L 7 -160 -140 -140 -140 {}
L 7 -160 -100 -140 -100 {}
L 7 -160 -80 -140 -80 {}
L 7 140 -100 160 -100 {}
L 7 140 -80 160 -80 {}
L 7 -160 -60 -140 -60 {}
L 7 140 -60 160 -60 {}
L 7 -160 -40 -140 -40 {}
L 7 -160 -20 -140 -20 {}
L 7 -160 0 -140 0 {}
L 7 -160 20 -140 20 {}
L 7 -160 40 -140 40 {}
L 7 -160 60 -140 60 {}
L 7 -160 80 -140 80 {}
L 7 -160 100 -140 100 {}
L 7 -160 120 -140 120 {}
L 7 140 -40 160 -40 {}
L 7 140 -20 160 -20 {}
L 7 140 0 160 0 {}
L 7 140 20 160 20 {}
L 7 140 40 160 40 {}
L 7 140 60 160 60 {}
L 7 140 80 160 80 {}
L 7 140 100 160 100 {}
L 7 140 120 160 120 {}
L 7 140 -160 160 -160 {}
B 5 -42.5 -242.5 -37.5 -237.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 37.5 -242.5 42.5 -237.5 {name=VDDD dir=inout sim_pinnumber=3}
B 5 -162.5 -202.5 -157.5 -197.5 {name=INP dir=in sim_pinnumber=4}
B 5 -162.5 -182.5 -157.5 -177.5 {name=INN dir=in sim_pinnumber=5}
B 5 157.5 -202.5 162.5 -197.5 {name=OUT dir=out sim_pinnumber=6}
B 5 -162.5 -162.5 -157.5 -157.5 {name=VCM dir=in sim_pinnumber=7}
B 5 -162.5 -142.5 -157.5 -137.5 {name=IBIAS dir=in sim_pinnumber=8}
B 5 -162.5 -102.5 -157.5 -97.5 {name=SIG1 dir=in sim_pinnumber=9}
B 5 -162.5 -82.5 -157.5 -77.5 {name=RST1 dir=in sim_pinnumber=10}
B 5 157.5 -102.5 162.5 -97.5 {name=SIG2 dir=in sim_pinnumber=11}
B 5 157.5 -82.5 162.5 -77.5 {name=RST2 dir=in sim_pinnumber=12}
B 5 -162.5 -62.5 -157.5 -57.5 {name=TRACK1 dir=in sim_pinnumber=13}
B 5 157.5 -62.5 162.5 -57.5 {name=TRACK2 dir=in sim_pinnumber=14}
B 5 -162.5 -42.5 -157.5 -37.5 {name=C1_0 dir=in sim_pinnumber=15}
B 5 -162.5 -22.5 -157.5 -17.5 {name=C1_1 dir=in sim_pinnumber=16}
B 5 -162.5 -2.5 -157.5 2.5 {name=C1_2 dir=in sim_pinnumber=17}
B 5 -162.5 17.5 -157.5 22.5 {name=C1_3 dir=in sim_pinnumber=18}
B 5 -162.5 37.5 -157.5 42.5 {name=C1_4 dir=in sim_pinnumber=19}
B 5 -162.5 57.5 -157.5 62.5 {name=C1_5 dir=in sim_pinnumber=20}
B 5 -162.5 77.5 -157.5 82.5 {name=C1_6 dir=in sim_pinnumber=21}
B 5 -162.5 97.5 -157.5 102.5 {name=C1_7 dir=in sim_pinnumber=22}
B 5 -162.5 117.5 -157.5 122.5 {name=C1_8 dir=in sim_pinnumber=23}
B 5 157.5 -42.5 162.5 -37.5 {name=C2_0 dir=in sim_pinnumber=24}
B 5 157.5 -22.5 162.5 -17.5 {name=C2_1 dir=in sim_pinnumber=25}
B 5 157.5 -2.5 162.5 2.5 {name=C2_2 dir=in sim_pinnumber=26}
B 5 157.5 17.5 162.5 22.5 {name=C2_3 dir=in sim_pinnumber=27}
B 5 157.5 37.5 162.5 42.5 {name=C2_4 dir=in sim_pinnumber=28}
B 5 157.5 57.5 162.5 62.5 {name=C2_5 dir=in sim_pinnumber=29}
B 5 157.5 77.5 162.5 82.5 {name=C2_6 dir=in sim_pinnumber=30}
B 5 157.5 97.5 162.5 102.5 {name=C2_7 dir=in sim_pinnumber=31}
B 5 157.5 117.5 162.5 122.5 {name=C2_8 dir=in sim_pinnumber=32}
B 5 157.5 -162.5 162.5 -157.5 {name=CMP dir=out sim_pinnumber=33}
T {VDD} -40 -215 0 0 0.2 0.2 {hcenter=true}
T {VDDD} 40 -215 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 120 0 0 0.2 0.2 {hcenter=true}
T {INP} -135 -206 0 0 0.2 0.2 {}
T {INN} -135 -186 0 0 0.2 0.2 {}
T {VCM} -135 -166 0 0 0.2 0.2 {}
T {IBIAS} -135 -146 0 0 0.2 0.2 {}
T {SIG1} -135 -106 0 0 0.2 0.2 {}
T {RST1} -135 -86 0 0 0.2 0.2 {}
T {TRACK1} -135 -66 0 0 0.2 0.2 {}
T {C1_0} -135 -46 0 0 0.2 0.2 {}
T {C1_1} -135 -26 0 0 0.2 0.2 {}
T {C1_2} -135 -6 0 0 0.2 0.2 {}
T {C1_3} -135 14 0 0 0.2 0.2 {}
T {C1_4} -135 34 0 0 0.2 0.2 {}
T {C1_5} -135 54 0 0 0.2 0.2 {}
T {C1_6} -135 74 0 0 0.2 0.2 {}
T {C1_7} -135 94 0 0 0.2 0.2 {}
T {C1_8} -135 114 0 0 0.2 0.2 {}
T {OUT} 135 -206 0 1 0.2 0.2 {}
T {CMP} 135 -166 0 1 0.2 0.2 {}
T {SIG2} 135 -106 0 1 0.2 0.2 {}
T {RST2} 135 -86 0 1 0.2 0.2 {}
T {TRACK2} 135 -66 0 1 0.2 0.2 {}
T {C2_0} 135 -46 0 1 0.2 0.2 {}
T {C2_1} 135 -26 0 1 0.2 0.2 {}
T {C2_2} 135 -6 0 1 0.2 0.2 {}
T {C2_3} 135 14 0 1 0.2 0.2 {}
T {C2_4} 135 34 0 1 0.2 0.2 {}
T {C2_5} 135 54 0 1 0.2 0.2 {}
T {C2_6} 135 74 0 1 0.2 0.2 {}
T {C2_7} 135 94 0 1 0.2 0.2 {}
T {C2_8} 135 114 0 1 0.2 0.2 {}
T {alacrity} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 145 -245 0 0 0.25 0.25 {}
