v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from ../sar4_analog.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 240 {}
T {@symname} -40 245 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=inout}
T {VIN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCM dir=inout}
T {VCM} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CMP dir=inout}
T {CMP} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SAMP dir=inout}
T {SAMP} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=CMPCLK dir=inout}
T {CMPCLK} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SEL0 dir=inout}
T {SEL0} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SEL1 dir=inout}
T {SEL1} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=SEL2 dir=inout}
T {SEL2} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=SEL3 dir=inout}
T {SEL3} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=SEL4 dir=inout}
T {SEL4} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=SEL5 dir=inout}
T {SEL5} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=SEL6 dir=inout}
T {SEL6} -75 214 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=SEL7 dir=inout}
T {SEL7} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=SEL8 dir=inout}
T {SEL8} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=SEL9 dir=inout}
T {SEL9} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=SEL10 dir=inout}
T {SEL10} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=SEL11 dir=inout}
T {SEL11} 75 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=SEL12 dir=inout}
T {SEL12} 75 94 0 1 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=SEL13 dir=inout}
T {SEL13} 75 114 0 1 0.2 0.2 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=SEL14 dir=inout}
T {SEL14} 75 134 0 1 0.2 0.2 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=VDDH dir=inout}
T {VDDH} 75 154 0 1 0.2 0.2 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=VDDL dir=inout}
T {VDDL} 75 174 0 1 0.2 0.2 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=VREF dir=inout}
T {VREF} 75 194 0 1 0.2 0.2 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=VSS dir=inout}
T {VSS} 75 214 0 1 0.2 0.2 {}
