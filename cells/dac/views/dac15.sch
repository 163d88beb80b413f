v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from ../dac15.spice
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 20 0 0 {name=p2 lab=DB0}
C {iopin.sym} -400 40 0 0 {name=p3 lab=DB1}
C {iopin.sym} -400 60 0 0 {name=p4 lab=DB2}
C {iopin.sym} -400 80 0 0 {name=p5 lab=DB3}
C {iopin.sym} -400 100 0 0 {name=p6 lab=DB4}
C {iopin.sym} -400 120 0 0 {name=p7 lab=DB5}
C {iopin.sym} -400 140 0 0 {name=p8 lab=DB6}
C {iopin.sym} -400 160 0 0 {name=p9 lab=DB7}
C {iopin.sym} -400 180 0 0 {name=p10 lab=DB8}
C {iopin.sym} -400 200 0 0 {name=p11 lab=DB9}
C {iopin.sym} -400 220 0 0 {name=p12 lab=DB10}
C {iopin.sym} -400 240 0 0 {name=p13 lab=DB11}
C {iopin.sym} -400 260 0 0 {name=p14 lab=DB12}
C {iopin.sym} -400 280 0 0 {name=p15 lab=DB13}
C {iopin.sym} -400 300 0 0 {name=p16 lab=DB14}
C {iopin.sym} -400 320 0 0 {name=p17 lab=VREF}
C {iopin.sym} -400 340 0 0 {name=p18 lab=VSS}
C {dac_unit.sym} 200 0 0 0 {name=XU0 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 100.0 0.0 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 100.0 20.0 0 0 {name=l2 lab=B0}
C {lab_pin.sym} 100.0 40.0 0 0 {name=l3 lab=DB0}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l4 lab=DB0}
C {lab_pin.sym} 300.0 20.0 0 0 {name=l5 lab=VREF}
C {lab_pin.sym} 300.0 40.0 0 0 {name=l6 lab=VSS}
C {dac_unit.sym} 600 0 0 0 {name=XU1 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 500.0 0.0 0 0 {name=l7 lab=TOP}
C {lab_pin.sym} 500.0 20.0 0 0 {name=l8 lab=B1}
C {lab_pin.sym} 500.0 40.0 0 0 {name=l9 lab=DB1}
C {lab_pin.sym} 700.0 0.0 0 0 {name=l10 lab=DB1}
C {lab_pin.sym} 700.0 20.0 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 700.0 40.0 0 0 {name=l12 lab=VSS}
C {dac_unit.sym} 1000 0 0 0 {name=XU2 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 900.0 0.0 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 900.0 20.0 0 0 {name=l14 lab=B2}
C {lab_pin.sym} 900.0 40.0 0 0 {name=l15 lab=DB2}
C {lab_pin.sym} 1100.0 0.0 0 0 {name=l16 lab=DB2}
C {lab_pin.sym} 1100.0 20.0 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 1100.0 40.0 0 0 {name=l18 lab=VSS}
C {dac_unit.sym} 1400 0 0 0 {name=XU3 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 1300.0 0.0 0 0 {name=l19 lab=TOP}
C {lab_pin.sym} 1300.0 20.0 0 0 {name=l20 lab=B3}
C {lab_pin.sym} 1300.0 40.0 0 0 {name=l21 lab=DB3}
C {lab_pin.sym} 1500.0 0.0 0 0 {name=l22 lab=DB3}
C {lab_pin.sym} 1500.0 20.0 0 0 {name=l23 lab=VREF}
C {lab_pin.sym} 1500.0 40.0 0 0 {name=l24 lab=VSS}
C {dac_unit.sym} 200 300 0 0 {name=XU4 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 100.0 300.0 0 0 {name=l25 lab=TOP}
C {lab_pin.sym} 100.0 320.0 0 0 {name=l26 lab=B4}
C {lab_pin.sym} 100.0 340.0 0 0 {name=l27 lab=DB4}
C {lab_pin.sym} 300.0 300.0 0 0 {name=l28 lab=DB4}
C {lab_pin.sym} 300.0 320.0 0 0 {name=l29 lab=VREF}
C {lab_pin.sym} 300.0 340.0 0 0 {name=l30 lab=VSS}
C {dac_unit.sym} 600 300 0 0 {name=XU5 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 500.0 300.0 0 0 {name=l31 lab=TOP}
C {lab_pin.sym} 500.0 320.0 0 0 {name=l32 lab=B5}
C {lab_pin.sym} 500.0 340.0 0 0 {name=l33 lab=DB5}
C {lab_pin.sym} 700.0 300.0 0 0 {name=l34 lab=DB5}
C {lab_pin.sym} 700.0 320.0 0 0 {name=l35 lab=VREF}
C {lab_pin.sym} 700.0 340.0 0 0 {name=l36 lab=VSS}
C {dac_unit.sym} 1000 300 0 0 {name=XU6 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 900.0 300.0 0 0 {name=l37 lab=TOP}
C {lab_pin.sym} 900.0 320.0 0 0 {name=l38 lab=B6}
C {lab_pin.sym} 900.0 340.0 0 0 {name=l39 lab=DB6}
C {lab_pin.sym} 1100.0 300.0 0 0 {name=l40 lab=DB6}
C {lab_pin.sym} 1100.0 320.0 0 0 {name=l41 lab=VREF}
C {lab_pin.sym} 1100.0 340.0 0 0 {name=l42 lab=VSS}
C {dac_unit.sym} 1400 300 0 0 {name=XU7 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l43 lab=TOP}
C {lab_pin.sym} 1300.0 320.0 0 0 {name=l44 lab=B7}
C {lab_pin.sym} 1300.0 340.0 0 0 {name=l45 lab=DB7}
C {lab_pin.sym} 1500.0 300.0 0 0 {name=l46 lab=DB7}
C {lab_pin.sym} 1500.0 320.0 0 0 {name=l47 lab=VREF}
C {lab_pin.sym} 1500.0 340.0 0 0 {name=l48 lab=VSS}
C {dac_unit.sym} 200 600 0 0 {name=XU8 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 100.0 600.0 0 0 {name=l49 lab=TOP}
C {lab_pin.sym} 100.0 620.0 0 0 {name=l50 lab=B8}
C {lab_pin.sym} 100.0 640.0 0 0 {name=l51 lab=DB8}
C {lab_pin.sym} 300.0 600.0 0 0 {name=l52 lab=DB8}
C {lab_pin.sym} 300.0 620.0 0 0 {name=l53 lab=VREF}
C {lab_pin.sym} 300.0 640.0 0 0 {name=l54 lab=VSS}
C {dac_unit.sym} 600 600 0 0 {name=XU9 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 500.0 600.0 0 0 {name=l55 lab=TOP}
C {lab_pin.sym} 500.0 620.0 0 0 {name=l56 lab=B9}
C {lab_pin.sym} 500.0 640.0 0 0 {name=l57 lab=DB9}
C {lab_pin.sym} 700.0 600.0 0 0 {name=l58 lab=DB9}
C {lab_pin.sym} 700.0 620.0 0 0 {name=l59 lab=VREF}
C {lab_pin.sym} 700.0 640.0 0 0 {name=l60 lab=VSS}
C {dac_unit.sym} 1000 600 0 0 {name=XU10 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 900.0 600.0 0 0 {name=l61 lab=TOP}
C {lab_pin.sym} 900.0 620.0 0 0 {name=l62 lab=B10}
C {lab_pin.sym} 900.0 640.0 0 0 {name=l63 lab=DB10}
C {lab_pin.sym} 1100.0 600.0 0 0 {name=l64 lab=DB10}
C {lab_pin.sym} 1100.0 620.0 0 0 {name=l65 lab=VREF}
C {lab_pin.sym} 1100.0 640.0 0 0 {name=l66 lab=VSS}
C {dac_unit.sym} 1400 600 0 0 {name=XU11 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 1300.0 600.0 0 0 {name=l67 lab=TOP}
C {lab_pin.sym} 1300.0 620.0 0 0 {name=l68 lab=B11}
C {lab_pin.sym} 1300.0 640.0 0 0 {name=l69 lab=DB11}
C {lab_pin.sym} 1500.0 600.0 0 0 {name=l70 lab=DB11}
C {lab_pin.sym} 1500.0 620.0 0 0 {name=l71 lab=VREF}
C {lab_pin.sym} 1500.0 640.0 0 0 {name=l72 lab=VSS}
C {dac_unit.sym} 200 900 0 0 {name=XU12 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 100.0 900.0 0 0 {name=l73 lab=TOP}
C {lab_pin.sym} 100.0 920.0 0 0 {name=l74 lab=B12}
C {lab_pin.sym} 100.0 940.0 0 0 {name=l75 lab=DB12}
C {lab_pin.sym} 300.0 900.0 0 0 {name=l76 lab=DB12}
C {lab_pin.sym} 300.0 920.0 0 0 {name=l77 lab=VREF}
C {lab_pin.sym} 300.0 940.0 0 0 {name=l78 lab=VSS}
C {dac_unit.sym} 600 900 0 0 {name=XU13 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 500.0 900.0 0 0 {name=l79 lab=TOP}
C {lab_pin.sym} 500.0 920.0 0 0 {name=l80 lab=B13}
C {lab_pin.sym} 500.0 940.0 0 0 {name=l81 lab=DB13}
C {lab_pin.sym} 700.0 900.0 0 0 {name=l82 lab=DB13}
C {lab_pin.sym} 700.0 920.0 0 0 {name=l83 lab=VREF}
C {lab_pin.sym} 700.0 940.0 0 0 {name=l84 lab=VSS}
C {dac_unit.sym} 1000 900 0 0 {name=XU14 cw=\{cw\} cl=\{cl\} nw=\{nw\} nl=\{nl\} pw=\{pw\} pl=\{pl\}}
C {lab_pin.sym} 900.0 900.0 0 0 {name=l85 lab=TOP}
C {lab_pin.sym} 900.0 920.0 0 0 {name=l86 lab=B14}
C {lab_pin.sym} 900.0 940.0 0 0 {name=l87 lab=DB14}
C {lab_pin.sym} 1100.0 900.0 0 0 {name=l88 lab=DB14}
C {lab_pin.sym} 1100.0 920.0 0 0 {name=l89 lab=VREF}
C {lab_pin.sym} 1100.0 940.0 0 0 {name=l90 lab=VSS}
