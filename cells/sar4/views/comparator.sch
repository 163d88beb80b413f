v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from ../../comparator/comparator.spice
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=clk}
C {iopin.sym} -400 60 0 0 {name=p4 lab=outp}
C {iopin.sym} -400 80 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MT w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220.0 -30.0 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 180.0 0.0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220.0 30.0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220.0 0.0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MIP w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620.0 -30.0 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 580.0 0.0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 620.0 30.0 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 620.0 0.0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MIN w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020.0 -30.0 0 0 {name=l9 lab=xn}
C {lab_pin.sym} 980.0 0.0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1020.0 30.0 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1020.0 0.0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MLNP w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420.0 -30.0 0 0 {name=l13 lab=ln}
C {lab_pin.sym} 1380.0 0.0 0 0 {name=l14 lab=lp}
C {lab_pin.sym} 1420.0 30.0 0 0 {name=l15 lab=xp}
C {lab_pin.sym} 1420.0 0.0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MLNN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l17 lab=lp}
C {lab_pin.sym} 180.0 300.0 0 0 {name=l18 lab=ln}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l19 lab=xn}
C {lab_pin.sym} 220.0 300.0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MLPP w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620.0 330.0 0 0 {name=l21 lab=ln}
C {lab_pin.sym} 580.0 300.0 0 0 {name=l22 lab=lp}
C {lab_pin.sym} 620.0 270.0 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620.0 300.0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MLPN w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020.0 330.0 0 0 {name=l25 lab=lp}
C {lab_pin.sym} 980.0 300.0 0 0 {name=l26 lab=ln}
C {lab_pin.sym} 1020.0 270.0 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1020.0 300.0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MRL1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420.0 330.0 0 0 {name=l29 lab=ln}
C {lab_pin.sym} 1380.0 300.0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1420.0 270.0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1420.0 300.0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MRL2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220.0 630.0 0 0 {name=l33 lab=lp}
C {lab_pin.sym} 180.0 600.0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 220.0 570.0 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220.0 600.0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MRX1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620.0 630.0 0 0 {name=l37 lab=xp}
C {lab_pin.sym} 580.0 600.0 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 620.0 570.0 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620.0 600.0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MRX2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020.0 630.0 0 0 {name=l41 lab=xn}
C {lab_pin.sym} 980.0 600.0 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1020.0 570.0 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020.0 600.0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MOPN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420.0 570.0 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1380.0 600.0 0 0 {name=l46 lab=ln}
C {lab_pin.sym} 1420.0 630.0 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1420.0 600.0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MOPP w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220.0 930.0 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 180.0 900.0 0 0 {name=l50 lab=ln}
C {lab_pin.sym} 220.0 870.0 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220.0 900.0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MONN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620.0 870.0 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 580.0 900.0 0 0 {name=l54 lab=lp}
C {lab_pin.sym} 620.0 930.0 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620.0 900.0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=MONP w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020.0 930.0 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 980.0 900.0 0 0 {name=l58 lab=lp}
C {lab_pin.sym} 1020.0 870.0 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1020.0 900.0 0 0 {name=l60 lab=vdd}
