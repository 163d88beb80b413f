v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from ../dac15.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname cw=@cw cl=@cl nw=@nw nl=@nl pw=@pw pl=@pl"
template="name=x1 cw=9.55u cl=9.55u nw=1.05u nl=0.45u pw=0.7u pl=0.4u"
}
V {}
S {}
E {}
B 4 -80 -20 80 180 {}
T {@symname} -40 185 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TOP dir=inout}
T {TOP} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DB0 dir=inout}
T {DB0} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=DB1 dir=inout}
T {DB1} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=DB2 dir=inout}
T {DB2} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DB3 dir=inout}
T {DB3} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=DB4 dir=inout}
T {DB4} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=DB5 dir=inout}
T {DB5} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=DB6 dir=inout}
T {DB6} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=DB7 dir=inout}
T {DB7} -75 154 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=DB8 dir=inout}
T {DB8} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=DB9 dir=inout}
T {DB9} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=DB10 dir=inout}
T {DB10} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=DB11 dir=inout}
T {DB11} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=DB12 dir=inout}
T {DB12} 75 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=DB13 dir=inout}
T {DB13} 75 94 0 1 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=DB14 dir=inout}
T {DB14} 75 114 0 1 0.2 0.2 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=VREF dir=inout}
T {VREF} 75 134 0 1 0.2 0.2 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=VSS dir=inout}
T {VSS} 75 154 0 1 0.2 0.2 {}
