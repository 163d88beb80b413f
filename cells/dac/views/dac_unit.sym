v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from ../dac_unit.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname cw=@cw cl=@cl nw=@nw nl=@nl pw=@pw pl=@pl"
template="name=x1 cw=9.55u cl=9.55u nw=1.05u nl=0.45u pw=0.7u pl=0.4u"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
T {@symname} -40 65 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TOP dir=inout}
T {TOP} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BOT dir=inout}
T {BOT} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=DN dir=inout}
T {DN} -75 34 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=DP dir=inout}
T {DP} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VREF dir=inout}
T {VREF} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {VSS} 75 34 0 1 0.2 0.2 {}
