v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from ../ls_down.spice
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 20 0 0 {name=p2 lab=OUTB}
C {iopin.sym} -400 40 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220.0 30.0 0 0 {name=l1 lab=OUTB}
C {lab_pin.sym} 180.0 0.0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220.0 -30.0 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 220.0 0.0 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620.0 -30.0 0 0 {name=l5 lab=OUTB}
C {lab_pin.sym} 580.0 0.0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 620.0 30.0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620.0 0.0 0 0 {name=l8 lab=VSS}
