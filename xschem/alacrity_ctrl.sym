v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x2"
}
V {}
S {}
E {}
L 4 -120 -260 120 -260 {}
L 4 120 -260 120 260 {}
L 4 120 260 -120 260 {}
L 4 -120 260 -120 -260 {}
L 7 0 -280 0 -260 {}
L 7 0 260 0 280 {}
L 7 -140 -240 -120 -240 {}
L 7 -140 -220 -120 -220 {}
L 7 -140 -200 -120 -200 {}
L 7 -140 -180 -120 -180 {}
L 7 -140 -140 -120 -140 {}
L 7 -140 -120 -120 -120 {}
L 7 -140 -100 -120 -100 {}
L 7 -140 -80 -120 -80 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 0 -120 0 {}
L 7 -140 40 -120 40 {}
L 7 120 -240 140 -240 {}
L 7 120 -220 140 -220 {}
L 7 120 -200 140 -200 {}
L 7 120 -180 140 -180 {}
L 7 120 -160 140 -160 {}
L 7 120 -140 140 -140 {}
L 7 120 -120 140 -120 {}
L 7 120 -100 140 -100 {}
L 7 120 -80 140 -80 {}
L 7 120 -60 140 -60 {}
L 7 120 -40 140 -40 {}
L 7 120 -20 140 -20 {}
L 7 120 20 140 20 {}
L 7 120 40 140 40 {}
L 7 120 60 140 60 {}
L 7 120 80 140 80 {}
L 7 120 100 140 100 {}
L 7 120 120 140 120 {}
L 7 120 140 140 140 {}
L 7 120 160 140 160 {}
L 7 120 180 140 180 {}
L 7 120 200 140 200 {}
L 7 120 220 140 220 {}
L 7 120 240 140 240 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=VDDD dir=inout sim_pinnumber=1}
B 5 -2.5 277.5 2.5 282.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -142.5 -242.5 -137.5 -237.5 {name=clk dir=in sim_pinnumber=3}
B 5 -142.5 -222.5 -137.5 -217.5 {name=rst_n dir=in sim_pinnumber=4}
B 5 -142.5 -202.5 -137.5 -197.5 {name=freeze dir=in sim_pinnumber=5}
B 5 -142.5 -182.5 -137.5 -177.5 {name=force dir=in sim_pinnumber=6}
B 5 -142.5 -142.5 -137.5 -137.5 {name=code_in7 dir=in sim_pinnumber=7}
B 5 -142.5 -122.5 -137.5 -117.5 {name=code_in6 dir=in sim_pinnumber=8}
B 5 -142.5 -102.5 -137.5 -97.5 {name=code_in5 dir=in sim_pinnumber=9}
B 5 -142.5 -82.5 -137.5 -77.5 {name=code_in4 dir=in sim_pinnumber=10}
B 5 -142.5 -62.5 -137.5 -57.5 {name=code_in3 dir=in sim_pinnumber=11}
B 5 -142.5 -42.5 -137.5 -37.5 {name=code_in2 dir=in sim_pinnumber=12}
B 5 -142.5 -22.5 -137.5 -17.5 {name=code_in1 dir=in sim_pinnumber=13}
B 5 -142.5 -2.5 -137.5 2.5 {name=code_in0 dir=in sim_pinnumber=14}
B 5 -142.5 37.5 -137.5 42.5 {name=CMP dir=in sim_pinnumber=15}
B 5 137.5 -242.5 142.5 -237.5 {name=SIG1 dir=out sim_pinnumber=16}
B 5 137.5 -222.5 142.5 -217.5 {name=RST1 dir=out sim_pinnumber=17}
B 5 137.5 17.5 142.5 22.5 {name=SIG2 dir=out sim_pinnumber=18}
B 5 137.5 37.5 142.5 42.5 {name=RST2 dir=out sim_pinnumber=19}
B 5 137.5 -202.5 142.5 -197.5 {name=TRACK1 dir=out sim_pinnumber=20}
B 5 137.5 57.5 142.5 62.5 {name=TRACK2 dir=out sim_pinnumber=21}
B 5 137.5 -182.5 142.5 -177.5 {name=C1_0 dir=out sim_pinnumber=22}
B 5 137.5 -162.5 142.5 -157.5 {name=C1_1 dir=out sim_pinnumber=23}
B 5 137.5 -142.5 142.5 -137.5 {name=C1_2 dir=out sim_pinnumber=24}
B 5 137.5 -122.5 142.5 -117.5 {name=C1_3 dir=out sim_pinnumber=25}
B 5 137.5 -102.5 142.5 -97.5 {name=C1_4 dir=out sim_pinnumber=26}
B 5 137.5 -82.5 142.5 -77.5 {name=C1_5 dir=out sim_pinnumber=27}
B 5 137.5 -62.5 142.5 -57.5 {name=C1_6 dir=out sim_pinnumber=28}
B 5 137.5 -42.5 142.5 -37.5 {name=C1_7 dir=out sim_pinnumber=29}
B 5 137.5 -22.5 142.5 -17.5 {name=C1_8 dir=out sim_pinnumber=30}
B 5 137.5 77.5 142.5 82.5 {name=C2_0 dir=out sim_pinnumber=31}
B 5 137.5 97.5 142.5 102.5 {name=C2_1 dir=out sim_pinnumber=32}
B 5 137.5 117.5 142.5 122.5 {name=C2_2 dir=out sim_pinnumber=33}
B 5 137.5 137.5 142.5 142.5 {name=C2_3 dir=out sim_pinnumber=34}
B 5 137.5 157.5 142.5 162.5 {name=C2_4 dir=out sim_pinnumber=35}
B 5 137.5 177.5 142.5 182.5 {name=C2_5 dir=out sim_pinnumber=36}
B 5 137.5 197.5 142.5 202.5 {name=C2_6 dir=out sim_pinnumber=37}
B 5 137.5 217.5 142.5 222.5 {name=C2_7 dir=out sim_pinnumber=38}
B 5 137.5 237.5 142.5 242.5 {name=C2_8 dir=out sim_pinnumber=39}
T {VDDD} 0 -255 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 240 0 0 0.2 0.2 {hcenter=true}
T {clk} -115 -246 0 0 0.2 0.2 {}
T {rst_n} -115 -226 0 0 0.2 0.2 {}
T {freeze} -115 -206 0 0 0.2 0.2 {}
T {force} -115 -186 0 0 0.2 0.2 {}
T {code_in7} -115 -146 0 0 0.2 0.2 {}
T {code_in6} -115 -126 0 0 0.2 0.2 {}
T {code_in5} -115 -106 0 0 0.2 0.2 {}
T {code_in4} -115 -86 0 0 0.2 0.2 {}
T {code_in3} -115 -66 0 0 0.2 0.2 {}
T {code_in2} -115 -46 0 0 0.2 0.2 {}
T {code_in1} -115 -26 0 0 0.2 0.2 {}
T {code_in0} -115 -6 0 0 0.2 0.2 {}
T {CMP} -115 34 0 0 0.2 0.2 {}
T {SIG1} 115 -246 0 1 0.2 0.2 {}
T {RST1} 115 -226 0 1 0.2 0.2 {}
T {TRACK1} 115 -206 0 1 0.2 0.2 {}
T {C1_0} 115 -186 0 1 0.2 0.2 {}
T {C1_1} 115 -166 0 1 0.2 0.2 {}
T {C1_2} 115 -146 0 1 0.2 0.2 {}
T {C1_3} 115 -126 0 1 0.2 0.2 {}
T {C1_4} 115 -106 0 1 0.2 0.2 {}
T {C1_5} 115 -86 0 1 0.2 0.2 {}
T {C1_6} 115 -66 0 1 0.2 0.2 {}
T {C1_7} 115 -46 0 1 0.2 0.2 {}
T {C1_8} 115 -26 0 1 0.2 0.2 {}
T {SIG2} 115 14 0 1 0.2 0.2 {}
T {RST2} 115 34 0 1 0.2 0.2 {}
T {TRACK2} 115 54 0 1 0.2 0.2 {}
T {C2_0} 115 74 0 1 0.2 0.2 {}
T {C2_1} 115 94 0 1 0.2 0.2 {}
T {C2_2} 115 114 0 1 0.2 0.2 {}
T {C2_3} 115 134 0 1 0.2 0.2 {}
T {C2_4} 115 154 0 1 0.2 0.2 {}
T {C2_5} 115 174 0 1 0.2 0.2 {}
T {C2_6} 115 194 0 1 0.2 0.2 {}
T {C2_7} 115 214 0 1 0.2 0.2 {}
T {C2_8} 115 234 0 1 0.2 0.2 {}
T {alacrity_ctrl} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {d_cosim, Icarus} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 125 -285 0 0 0.25 0.25 {}
