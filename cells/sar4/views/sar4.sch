v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from ../sar4.spice
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VCM}
C {iopin.sym} -400 40 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 60 0 0 {name=p4 lab=RST_N}
C {iopin.sym} -400 80 0 0 {name=p5 lab=D0}
C {iopin.sym} -400 100 0 0 {name=p6 lab=D1}
C {iopin.sym} -400 120 0 0 {name=p7 lab=D2}
C {iopin.sym} -400 140 0 0 {name=p8 lab=D3}
C {iopin.sym} -400 160 0 0 {name=p9 lab=VALID}
C {iopin.sym} -400 180 0 0 {name=p10 lab=VDDH}
C {iopin.sym} -400 200 0 0 {name=p11 lab=VDDL}
C {iopin.sym} -400 220 0 0 {name=p12 lab=VREF}
C {iopin.sym} -400 240 0 0 {name=p13 lab=VSS}
C {sar4_logic.sym} 200 0 0 0 {name=XLOG}
C {lab_pin.sym} 100.0 0.0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 100.0 20.0 0 0 {name=l2 lab=RST_N}
C {lab_pin.sym} 100.0 40.0 0 0 {name=l3 lab=CMP}
C {lab_pin.sym} 100.0 60.0 0 0 {name=l4 lab=SAMP}
C {lab_pin.sym} 100.0 80.0 0 0 {name=l5 lab=CMPCLK}
C {lab_pin.sym} 100.0 100.0 0 0 {name=l6 lab=SEL0}
C {lab_pin.sym} 100.0 120.0 0 0 {name=l7 lab=SEL1}
C {lab_pin.sym} 100.0 140.0 0 0 {name=l8 lab=SEL2}
C {lab_pin.sym} 100.0 160.0 0 0 {name=l9 lab=SEL3}
C {lab_pin.sym} 100.0 180.0 0 0 {name=l10 lab=SEL4}
C {lab_pin.sym} 100.0 200.0 0 0 {name=l11 lab=SEL5}
C {lab_pin.sym} 100.0 220.0 0 0 {name=l12 lab=SEL6}
C {lab_pin.sym} 100.0 240.0 0 0 {name=l13 lab=SEL7}
C {lab_pin.sym} 100.0 260.0 0 0 {name=l14 lab=SEL8}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l15 lab=SEL9}
C {lab_pin.sym} 300.0 20.0 0 0 {name=l16 lab=SEL10}
C {lab_pin.sym} 300.0 40.0 0 0 {name=l17 lab=SEL11}
C {lab_pin.sym} 300.0 60.0 0 0 {name=l18 lab=SEL12}
C {lab_pin.sym} 300.0 80.0 0 0 {name=l19 lab=SEL13}
C {lab_pin.sym} 300.0 100.0 0 0 {name=l20 lab=SEL14}
C {lab_pin.sym} 300.0 120.0 0 0 {name=l21 lab=D0}
C {lab_pin.sym} 300.0 140.0 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 300.0 160.0 0 0 {name=l23 lab=D2}
C {lab_pin.sym} 300.0 180.0 0 0 {name=l24 lab=D3}
C {lab_pin.sym} 300.0 200.0 0 0 {name=l25 lab=VALID}
C {lab_pin.sym} 300.0 220.0 0 0 {name=l26 lab=VDDL}
C {lab_pin.sym} 300.0 240.0 0 0 {name=l27 lab=VSS}
C {sar4_analog.sym} 600 0 0 0 {name=XANA}
C {lab_pin.sym} 500.0 0.0 0 0 {name=l28 lab=VIN}
C {lab_pin.sym} 500.0 20.0 0 0 {name=l29 lab=VCM}
C {lab_pin.sym} 500.0 40.0 0 0 {name=l30 lab=CMP}
C {lab_pin.sym} 500.0 60.0 0 0 {name=l31 lab=SAMP}
C {lab_pin.sym} 500.0 80.0 0 0 {name=l32 lab=CMPCLK}
C {lab_pin.sym} 500.0 100.0 0 0 {name=l33 lab=SEL0}
C {lab_pin.sym} 500.0 120.0 0 0 {name=l34 lab=SEL1}
C {lab_pin.sym} 500.0 140.0 0 0 {name=l35 lab=SEL2}
C {lab_pin.sym} 500.0 160.0 0 0 {name=l36 lab=SEL3}
C {lab_pin.sym} 500.0 180.0 0 0 {name=l37 lab=SEL4}
C {lab_pin.sym} 500.0 200.0 0 0 {name=l38 lab=SEL5}
C {lab_pin.sym} 500.0 220.0 0 0 {name=l39 lab=SEL6}
C {lab_pin.sym} 700.0 0.0 0 0 {name=l40 lab=SEL7}
C {lab_pin.sym} 700.0 20.0 0 0 {name=l41 lab=SEL8}
C {lab_pin.sym} 700.0 40.0 0 0 {name=l42 lab=SEL9}
C {lab_pin.sym} 700.0 60.0 0 0 {name=l43 lab=SEL10}
C {lab_pin.sym} 700.0 80.0 0 0 {name=l44 lab=SEL11}
C {lab_pin.sym} 700.0 100.0 0 0 {name=l45 lab=SEL12}
C {lab_pin.sym} 700.0 120.0 0 0 {name=l46 lab=SEL13}
C {lab_pin.sym} 700.0 140.0 0 0 {name=l47 lab=SEL14}
C {lab_pin.sym} 700.0 160.0 0 0 {name=l48 lab=VDDH}
C {lab_pin.sym} 700.0 180.0 0 0 {name=l49 lab=VDDL}
C {lab_pin.sym} 700.0 200.0 0 0 {name=l50 lab=VREF}
C {lab_pin.sym} 700.0 220.0 0 0 {name=l51 lab=VSS}
