v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from ../ls_up.spice
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 20 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 40 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MLP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220.0 30.0 0 0 {name=l1 lab=INB}
C {lab_pin.sym} 180.0 0.0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220.0 -30.0 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 220.0 0.0 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MLN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620.0 -30.0 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 580.0 0.0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 620.0 30.0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620.0 0.0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020.0 -30.0 0 0 {name=l9 lab=NA}
C {lab_pin.sym} 980.0 0.0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 1020.0 30.0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1020.0 0.0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420.0 -30.0 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 1380.0 0.0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1420.0 30.0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1420.0 0.0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MP1 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l17 lab=NA}
C {lab_pin.sym} 180.0 300.0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l19 lab=VDDH}
C {lab_pin.sym} 220.0 300.0 0 0 {name=l20 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MP2 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620.0 330.0 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 580.0 300.0 0 0 {name=l22 lab=NA}
C {lab_pin.sym} 620.0 270.0 0 0 {name=l23 lab=VDDH}
C {lab_pin.sym} 620.0 300.0 0 0 {name=l24 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=BP1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020.0 330.0 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 980.0 300.0 0 0 {name=l26 lab=NA}
C {lab_pin.sym} 1020.0 270.0 0 0 {name=l27 lab=VDDH}
C {lab_pin.sym} 1020.0 300.0 0 0 {name=l28 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=BN1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420.0 270.0 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1380.0 300.0 0 0 {name=l30 lab=NA}
C {lab_pin.sym} 1420.0 330.0 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1420.0 300.0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=BP2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220.0 630.0 0 0 {name=l33 lab=OUTB}
C {lab_pin.sym} 180.0 600.0 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 220.0 570.0 0 0 {name=l35 lab=VDDH}
C {lab_pin.sym} 220.0 600.0 0 0 {name=l36 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=BN2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620.0 570.0 0 0 {name=l37 lab=OUTB}
C {lab_pin.sym} 580.0 600.0 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 620.0 630.0 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620.0 600.0 0 0 {name=l40 lab=VSS}
