v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from ../dac_unit.spice
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 20 0 0 {name=p2 lab=BOT}
C {iopin.sym} -400 40 0 0 {name=p3 lab=DN}
C {iopin.sym} -400 60 0 0 {name=p4 lab=DP}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 w=\{cw\} l=\{cl\} model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 200.0 -30.0 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 200.0 30.0 0 0 {name=l2 lab=BOT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN w=\{nw\} l=\{nl\} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620.0 -30.0 0 0 {name=l3 lab=BOT}
C {lab_pin.sym} 580.0 0.0 0 0 {name=l4 lab=DN}
C {lab_pin.sym} 620.0 30.0 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 620.0 0.0 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP w=\{pw\} l=\{pl\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020.0 30.0 0 0 {name=l7 lab=BOT}
C {lab_pin.sym} 980.0 0.0 0 0 {name=l8 lab=DP}
C {lab_pin.sym} 1020.0 -30.0 0 0 {name=l9 lab=VREF}
C {lab_pin.sym} 1020.0 0.0 0 0 {name=l10 lab=VREF}
