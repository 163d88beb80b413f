v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from no source (primitive)
}
G {}
K {type=primitive
format="@name @pinlist sar4_logic"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 280 {}
T {@symname} -40 285 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=inout}
T {clk} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rst_n dir=inout}
T {rst_n} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cmp dir=inout}
T {cmp} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=samp dir=inout}
T {samp} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=cmp_clk dir=inout}
T {cmp_clk} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=sel_0 dir=inout}
T {sel_0} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=sel_1 dir=inout}
T {sel_1} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=sel_2 dir=inout}
T {sel_2} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=sel_3 dir=inout}
T {sel_3} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=sel_4 dir=inout}
T {sel_4} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=sel_5 dir=inout}
T {sel_5} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=sel_6 dir=inout}
T {sel_6} -75 214 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=sel_7 dir=inout}
T {sel_7} -75 234 0 0 0.2 0.2 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=sel_8 dir=inout}
T {sel_8} -75 254 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=sel_9 dir=inout}
T {sel_9} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=sel_10 dir=inout}
T {sel_10} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=sel_11 dir=inout}
T {sel_11} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=sel_12 dir=inout}
T {sel_12} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=sel_13 dir=inout}
T {sel_13} 75 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=sel_14 dir=inout}
T {sel_14} 75 94 0 1 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=dout_0 dir=inout}
T {dout_0} 75 114 0 1 0.2 0.2 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=dout_1 dir=inout}
T {dout_1} 75 134 0 1 0.2 0.2 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=dout_2 dir=inout}
T {dout_2} 75 154 0 1 0.2 0.2 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=dout_3 dir=inout}
T {dout_3} 75 174 0 1 0.2 0.2 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=valid dir=inout}
T {valid} 75 194 0 1 0.2 0.2 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=VDD dir=inout}
T {VDD} 75 214 0 1 0.2 0.2 {}
L 4 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=VSS dir=inout}
T {VSS} 75 234 0 1 0.2 0.2 {}
