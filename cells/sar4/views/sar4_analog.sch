v {xschem version=3.4.7 file_version=1.2
* written by slab.views.xschem from ../sar4_analog.spice
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VCM}
C {iopin.sym} -400 40 0 0 {name=p3 lab=CMP}
C {iopin.sym} -400 60 0 0 {name=p4 lab=SAMP}
C {iopin.sym} -400 80 0 0 {name=p5 lab=CMPCLK}
C {iopin.sym} -400 100 0 0 {name=p6 lab=SEL0}
C {iopin.sym} -400 120 0 0 {name=p7 lab=SEL1}
C {iopin.sym} -400 140 0 0 {name=p8 lab=SEL2}
C {iopin.sym} -400 160 0 0 {name=p9 lab=SEL3}
C {iopin.sym} -400 180 0 0 {name=p10 lab=SEL4}
C {iopin.sym} -400 200 0 0 {name=p11 lab=SEL5}
C {iopin.sym} -400 220 0 0 {name=p12 lab=SEL6}
C {iopin.sym} -400 240 0 0 {name=p13 lab=SEL7}
C {iopin.sym} -400 260 0 0 {name=p14 lab=SEL8}
C {iopin.sym} -400 280 0 0 {name=p15 lab=SEL9}
C {iopin.sym} -400 300 0 0 {name=p16 lab=SEL10}
C {iopin.sym} -400 320 0 0 {name=p17 lab=SEL11}
C {iopin.sym} -400 340 0 0 {name=p18 lab=SEL12}
C {iopin.sym} -400 360 0 0 {name=p19 lab=SEL13}
C {iopin.sym} -400 380 0 0 {name=p20 lab=SEL14}
C {iopin.sym} -400 400 0 0 {name=p21 lab=VDDH}
C {iopin.sym} -400 420 0 0 {name=p22 lab=VDDL}
C {iopin.sym} -400 440 0 0 {name=p23 lab=VREF}
C {iopin.sym} -400 460 0 0 {name=p24 lab=VSS}
C {ls_up.sym} 200 0 0 0 {name=XLS0}
C {lab_pin.sym} 100.0 0.0 0 0 {name=l1 lab=SEL0}
C {lab_pin.sym} 100.0 20.0 0 0 {name=l2 lab=DB0}
C {lab_pin.sym} 100.0 40.0 0 0 {name=l3 lab=DBN0}
C {lab_pin.sym} 300.0 0.0 0 0 {name=l4 lab=VDDL}
C {lab_pin.sym} 300.0 20.0 0 0 {name=l5 lab=VDDH}
C {lab_pin.sym} 300.0 40.0 0 0 {name=l6 lab=VSS}
C {ls_up.sym} 600 0 0 0 {name=XLS1}
C {lab_pin.sym} 500.0 0.0 0 0 {name=l7 lab=SEL1}
C {lab_pin.sym} 500.0 20.0 0 0 {name=l8 lab=DB1}
C {lab_pin.sym} 500.0 40.0 0 0 {name=l9 lab=DBN1}
C {lab_pin.sym} 700.0 0.0 0 0 {name=l10 lab=VDDL}
C {lab_pin.sym} 700.0 20.0 0 0 {name=l11 lab=VDDH}
C {lab_pin.sym} 700.0 40.0 0 0 {name=l12 lab=VSS}
C {ls_up.sym} 1000 0 0 0 {name=XLS2}
C {lab_pin.sym} 900.0 0.0 0 0 {name=l13 lab=SEL2}
C {lab_pin.sym} 900.0 20.0 0 0 {name=l14 lab=DB2}
C {lab_pin.sym} 900.0 40.0 0 0 {name=l15 lab=DBN2}
C {lab_pin.sym} 1100.0 0.0 0 0 {name=l16 lab=VDDL}
C {lab_pin.sym} 1100.0 20.0 0 0 {name=l17 lab=VDDH}
C {lab_pin.sym} 1100.0 40.0 0 0 {name=l18 lab=VSS}
C {ls_up.sym} 1400 0 0 0 {name=XLS3}
C {lab_pin.sym} 1300.0 0.0 0 0 {name=l19 lab=SEL3}
C {lab_pin.sym} 1300.0 20.0 0 0 {name=l20 lab=DB3}
C {lab_pin.sym} 1300.0 40.0 0 0 {name=l21 lab=DBN3}
C {lab_pin.sym} 1500.0 0.0 0 0 {name=l22 lab=VDDL}
C {lab_pin.sym} 1500.0 20.0 0 0 {name=l23 lab=VDDH}
C {lab_pin.sym} 1500.0 40.0 0 0 {name=l24 lab=VSS}
C {ls_up.sym} 200 300 0 0 {name=XLS4}
C {lab_pin.sym} 100.0 300.0 0 0 {name=l25 lab=SEL4}
C {lab_pin.sym} 100.0 320.0 0 0 {name=l26 lab=DB4}
C {lab_pin.sym} 100.0 340.0 0 0 {name=l27 lab=DBN4}
C {lab_pin.sym} 300.0 300.0 0 0 {name=l28 lab=VDDL}
C {lab_pin.sym} 300.0 320.0 0 0 {name=l29 lab=VDDH}
C {lab_pin.sym} 300.0 340.0 0 0 {name=l30 lab=VSS}
C {ls_up.sym} 600 300 0 0 {name=XLS5}
C {lab_pin.sym} 500.0 300.0 0 0 {name=l31 lab=SEL5}
C {lab_pin.sym} 500.0 320.0 0 0 {name=l32 lab=DB5}
C {lab_pin.sym} 500.0 340.0 0 0 {name=l33 lab=DBN5}
C {lab_pin.sym} 700.0 300.0 0 0 {name=l34 lab=VDDL}
C {lab_pin.sym} 700.0 320.0 0 0 {name=l35 lab=VDDH}
C {lab_pin.sym} 700.0 340.0 0 0 {name=l36 lab=VSS}
C {ls_up.sym} 1000 300 0 0 {name=XLS6}
C {lab_pin.sym} 900.0 300.0 0 0 {name=l37 lab=SEL6}
C {lab_pin.sym} 900.0 320.0 0 0 {name=l38 lab=DB6}
C {lab_pin.sym} 900.0 340.0 0 0 {name=l39 lab=DBN6}
C {lab_pin.sym} 1100.0 300.0 0 0 {name=l40 lab=VDDL}
C {lab_pin.sym} 1100.0 320.0 0 0 {name=l41 lab=VDDH}
C {lab_pin.sym} 1100.0 340.0 0 0 {name=l42 lab=VSS}
C {ls_up.sym} 1400 300 0 0 {name=XLS7}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l43 lab=SEL7}
C {lab_pin.sym} 1300.0 320.0 0 0 {name=l44 lab=DB7}
C {lab_pin.sym} 1300.0 340.0 0 0 {name=l45 lab=DBN7}
C {lab_pin.sym} 1500.0 300.0 0 0 {name=l46 lab=VDDL}
C {lab_pin.sym} 1500.0 320.0 0 0 {name=l47 lab=VDDH}
C {lab_pin.sym} 1500.0 340.0 0 0 {name=l48 lab=VSS}
C {ls_up.sym} 200 600 0 0 {name=XLS8}
C {lab_pin.sym} 100.0 600.0 0 0 {name=l49 lab=SEL8}
C {lab_pin.sym} 100.0 620.0 0 0 {name=l50 lab=DB8}
C {lab_pin.sym} 100.0 640.0 0 0 {name=l51 lab=DBN8}
C {lab_pin.sym} 300.0 600.0 0 0 {name=l52 lab=VDDL}
C {lab_pin.sym} 300.0 620.0 0 0 {name=l53 lab=VDDH}
C {lab_pin.sym} 300.0 640.0 0 0 {name=l54 lab=VSS}
C {ls_up.sym} 600 600 0 0 {name=XLS9}
C {lab_pin.sym} 500.0 600.0 0 0 {name=l55 lab=SEL9}
C {lab_pin.sym} 500.0 620.0 0 0 {name=l56 lab=DB9}
C {lab_pin.sym} 500.0 640.0 0 0 {name=l57 lab=DBN9}
C {lab_pin.sym} 700.0 600.0 0 0 {name=l58 lab=VDDL}
C {lab_pin.sym} 700.0 620.0 0 0 {name=l59 lab=VDDH}
C {lab_pin.sym} 700.0 640.0 0 0 {name=l60 lab=VSS}
C {ls_up.sym} 1000 600 0 0 {name=XLS10}
C {lab_pin.sym} 900.0 600.0 0 0 {name=l61 lab=SEL10}
C {lab_pin.sym} 900.0 620.0 0 0 {name=l62 lab=DB10}
C {lab_pin.sym} 900.0 640.0 0 0 {name=l63 lab=DBN10}
C {lab_pin.sym} 1100.0 600.0 0 0 {name=l64 lab=VDDL}
C {lab_pin.sym} 1100.0 620.0 0 0 {name=l65 lab=VDDH}
C {lab_pin.sym} 1100.0 640.0 0 0 {name=l66 lab=VSS}
C {ls_up.sym} 1400 600 0 0 {name=XLS11}
C {lab_pin.sym} 1300.0 600.0 0 0 {name=l67 lab=SEL11}
C {lab_pin.sym} 1300.0 620.0 0 0 {name=l68 lab=DB11}
C {lab_pin.sym} 1300.0 640.0 0 0 {name=l69 lab=DBN11}
C {lab_pin.sym} 1500.0 600.0 0 0 {name=l70 lab=VDDL}
C {lab_pin.sym} 1500.0 620.0 0 0 {name=l71 lab=VDDH}
C {lab_pin.sym} 1500.0 640.0 0 0 {name=l72 lab=VSS}
C {ls_up.sym} 200 900 0 0 {name=XLS12}
C {lab_pin.sym} 100.0 900.0 0 0 {name=l73 lab=SEL12}
C {lab_pin.sym} 100.0 920.0 0 0 {name=l74 lab=DB12}
C {lab_pin.sym} 100.0 940.0 0 0 {name=l75 lab=DBN12}
C {lab_pin.sym} 300.0 900.0 0 0 {name=l76 lab=VDDL}
C {lab_pin.sym} 300.0 920.0 0 0 {name=l77 lab=VDDH}
C {lab_pin.sym} 300.0 940.0 0 0 {name=l78 lab=VSS}
C {ls_up.sym} 600 900 0 0 {name=XLS13}
C {lab_pin.sym} 500.0 900.0 0 0 {name=l79 lab=SEL13}
C {lab_pin.sym} 500.0 920.0 0 0 {name=l80 lab=DB13}
C {lab_pin.sym} 500.0 940.0 0 0 {name=l81 lab=DBN13}
C {lab_pin.sym} 700.0 900.0 0 0 {name=l82 lab=VDDL}
C {lab_pin.sym} 700.0 920.0 0 0 {name=l83 lab=VDDH}
C {lab_pin.sym} 700.0 940.0 0 0 {name=l84 lab=VSS}
C {ls_up.sym} 1000 900 0 0 {name=XLS14}
C {lab_pin.sym} 900.0 900.0 0 0 {name=l85 lab=SEL14}
C {lab_pin.sym} 900.0 920.0 0 0 {name=l86 lab=DB14}
C {lab_pin.sym} 900.0 940.0 0 0 {name=l87 lab=DBN14}
C {lab_pin.sym} 1100.0 900.0 0 0 {name=l88 lab=VDDL}
C {lab_pin.sym} 1100.0 920.0 0 0 {name=l89 lab=VDDH}
C {lab_pin.sym} 1100.0 940.0 0 0 {name=l90 lab=VSS}
C {ls_up.sym} 1400 900 0 0 {name=XLSC}
C {lab_pin.sym} 1300.0 900.0 0 0 {name=l91 lab=CMPCLK}
C {lab_pin.sym} 1300.0 920.0 0 0 {name=l92 lab=CLKH}
C {lab_pin.sym} 1300.0 940.0 0 0 {name=l93 lab=CLKHB}
C {lab_pin.sym} 1500.0 900.0 0 0 {name=l94 lab=VDDL}
C {lab_pin.sym} 1500.0 920.0 0 0 {name=l95 lab=VDDH}
C {lab_pin.sym} 1500.0 940.0 0 0 {name=l96 lab=VSS}
C {ls_up.sym} 200 1200 0 0 {name=XLSS}
C {lab_pin.sym} 100.0 1200.0 0 0 {name=l97 lab=SAMP}
C {lab_pin.sym} 100.0 1220.0 0 0 {name=l98 lab=SH}
C {lab_pin.sym} 100.0 1240.0 0 0 {name=l99 lab=SHB}
C {lab_pin.sym} 300.0 1200.0 0 0 {name=l100 lab=VDDL}
C {lab_pin.sym} 300.0 1220.0 0 0 {name=l101 lab=VDDH}
C {lab_pin.sym} 300.0 1240.0 0 0 {name=l102 lab=VSS}
C {samp_switch.sym} 600 1200 0 0 {name=XSW}
C {lab_pin.sym} 500.0 1200.0 0 0 {name=l103 lab=VIN}
C {lab_pin.sym} 500.0 1220.0 0 0 {name=l104 lab=TOP}
C {lab_pin.sym} 500.0 1240.0 0 0 {name=l105 lab=SH}
C {lab_pin.sym} 700.0 1200.0 0 0 {name=l106 lab=SHB}
C {lab_pin.sym} 700.0 1220.0 0 0 {name=l107 lab=VDDH}
C {lab_pin.sym} 700.0 1240.0 0 0 {name=l108 lab=VSS}
C {dac15.sym} 1000 1200 0 0 {name=XDAC pw=3.2u}
C {lab_pin.sym} 900.0 1200.0 0 0 {name=l109 lab=TOP}
C {lab_pin.sym} 900.0 1220.0 0 0 {name=l110 lab=DB0}
C {lab_pin.sym} 900.0 1240.0 0 0 {name=l111 lab=DB1}
C {lab_pin.sym} 900.0 1260.0 0 0 {name=l112 lab=DB2}
C {lab_pin.sym} 900.0 1280.0 0 0 {name=l113 lab=DB3}
C {lab_pin.sym} 900.0 1300.0 0 0 {name=l114 lab=DB4}
C {lab_pin.sym} 900.0 1320.0 0 0 {name=l115 lab=DB5}
C {lab_pin.sym} 900.0 1340.0 0 0 {name=l116 lab=DB6}
C {lab_pin.sym} 900.0 1360.0 0 0 {name=l117 lab=DB7}
C {lab_pin.sym} 1100.0 1200.0 0 0 {name=l118 lab=DB8}
C {lab_pin.sym} 1100.0 1220.0 0 0 {name=l119 lab=DB9}
C {lab_pin.sym} 1100.0 1240.0 0 0 {name=l120 lab=DB10}
C {lab_pin.sym} 1100.0 1260.0 0 0 {name=l121 lab=DB11}
C {lab_pin.sym} 1100.0 1280.0 0 0 {name=l122 lab=DB12}
C {lab_pin.sym} 1100.0 1300.0 0 0 {name=l123 lab=DB13}
C {lab_pin.sym} 1100.0 1320.0 0 0 {name=l124 lab=DB14}
C {lab_pin.sym} 1100.0 1340.0 0 0 {name=l125 lab=VREF}
C {lab_pin.sym} 1100.0 1360.0 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CT w=7.26u l=7.26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1400.0 1170.0 0 0 {name=l127 lab=TOP}
C {lab_pin.sym} 1400.0 1230.0 0 0 {name=l128 lab=VSS}
C {samp_switch.sym} 200 1500 0 0 {name=XSWR}
C {lab_pin.sym} 100.0 1500.0 0 0 {name=l129 lab=VCM}
C {lab_pin.sym} 100.0 1520.0 0 0 {name=l130 lab=REFN}
C {lab_pin.sym} 100.0 1540.0 0 0 {name=l131 lab=SH}
C {lab_pin.sym} 300.0 1500.0 0 0 {name=l132 lab=SHB}
C {lab_pin.sym} 300.0 1520.0 0 0 {name=l133 lab=VDDH}
C {lab_pin.sym} 300.0 1540.0 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=CR w=37.24u l=37.24u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600.0 1470.0 0 0 {name=l135 lab=REFN}
C {lab_pin.sym} 600.0 1530.0 0 0 {name=l136 lab=BR}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1500 0 0 {name=MR w=15.75u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020.0 1470.0 0 0 {name=l137 lab=BR}
C {lab_pin.sym} 980.0 1500.0 0 0 {name=l138 lab=VDDH}
C {lab_pin.sym} 1020.0 1530.0 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1020.0 1500.0 0 0 {name=l140 lab=VSS}
C {comparator.sym} 1400 1500 0 0 {name=XCMP}
C {lab_pin.sym} 1300.0 1500.0 0 0 {name=l141 lab=TOP}
C {lab_pin.sym} 1300.0 1520.0 0 0 {name=l142 lab=REFN}
C {lab_pin.sym} 1300.0 1540.0 0 0 {name=l143 lab=CLKH}
C {lab_pin.sym} 1300.0 1560.0 0 0 {name=l144 lab=OUTP}
C {lab_pin.sym} 1500.0 1500.0 0 0 {name=l145 lab=OUTN}
C {lab_pin.sym} 1500.0 1520.0 0 0 {name=l146 lab=VDDH}
C {lab_pin.sym} 1500.0 1540.0 0 0 {name=l147 lab=VSS}
C {ls_down.sym} 200 1800 0 0 {name=XDP}
C {lab_pin.sym} 100.0 1800.0 0 0 {name=l148 lab=OUTP}
C {lab_pin.sym} 100.0 1820.0 0 0 {name=l149 lab=OUTPB}
C {lab_pin.sym} 300.0 1800.0 0 0 {name=l150 lab=VDDL}
C {lab_pin.sym} 300.0 1820.0 0 0 {name=l151 lab=VSS}
C {ls_down.sym} 600 1800 0 0 {name=XDN}
C {lab_pin.sym} 500.0 1800.0 0 0 {name=l152 lab=OUTN}
C {lab_pin.sym} 500.0 1820.0 0 0 {name=l153 lab=OUTNB}
C {lab_pin.sym} 700.0 1800.0 0 0 {name=l154 lab=VDDL}
C {lab_pin.sym} 700.0 1820.0 0 0 {name=l155 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 1800 0 0 {name=XNA VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1060.0 1800.0 0 0 {name=l156 lab=CMP}
C {lab_pin.sym} 940.0 1780.0 0 0 {name=l157 lab=OUTPB}
C {lab_pin.sym} 940.0 1820.0 0 0 {name=l158 lab=CMPB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 1800 0 0 {name=XNB VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1460.0 1800.0 0 0 {name=l159 lab=CMPB}
C {lab_pin.sym} 1340.0 1780.0 0 0 {name=l160 lab=OUTNB}
C {lab_pin.sym} 1340.0 1820.0 0 0 {name=l161 lab=CMP}
