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
C {ls_up.sym} 600 0 0 0 {name=XLS0}
C {lab_pin.sym} 500.0 0.0 0 0 {name=l28 lab=SEL0}
C {lab_pin.sym} 500.0 20.0 0 0 {name=l29 lab=DB0}
C {lab_pin.sym} 500.0 40.0 0 0 {name=l30 lab=DBN0}
C {lab_pin.sym} 700.0 0.0 0 0 {name=l31 lab=VDDL}
C {lab_pin.sym} 700.0 20.0 0 0 {name=l32 lab=VDDH}
C {lab_pin.sym} 700.0 40.0 0 0 {name=l33 lab=VSS}
C {ls_up.sym} 1000 0 0 0 {name=XLS1}
C {lab_pin.sym} 900.0 0.0 0 0 {name=l34 lab=SEL1}
C {lab_pin.sym} 900.0 20.0 0 0 {name=l35 lab=DB1}
C {lab_pin.sym} 900.0 40.0 0 0 {name=l36 lab=DBN1}
C {lab_pin.sym} 1100.0 0.0 0 0 {name=l37 lab=VDDL}
C {lab_pin.sym} 1100.0 20.0 0 0 {name=l38 lab=VDDH}
C {lab_pin.sym} 1100.0 40.0 0 0 {name=l39 lab=VSS}
C {ls_up.sym} 1400 0 0 0 {name=XLS2}
C {lab_pin.sym} 1300.0 0.0 0 0 {name=l40 lab=SEL2}
C {lab_pin.sym} 1300.0 20.0 0 0 {name=l41 lab=DB2}
C {lab_pin.sym} 1300.0 40.0 0 0 {name=l42 lab=DBN2}
C {lab_pin.sym} 1500.0 0.0 0 0 {name=l43 lab=VDDL}
C {lab_pin.sym} 1500.0 20.0 0 0 {name=l44 lab=VDDH}
C {lab_pin.sym} 1500.0 40.0 0 0 {name=l45 lab=VSS}
C {ls_up.sym} 200 300 0 0 {name=XLS3}
C {lab_pin.sym} 100.0 300.0 0 0 {name=l46 lab=SEL3}
C {lab_pin.sym} 100.0 320.0 0 0 {name=l47 lab=DB3}
C {lab_pin.sym} 100.0 340.0 0 0 {name=l48 lab=DBN3}
C {lab_pin.sym} 300.0 300.0 0 0 {name=l49 lab=VDDL}
C {lab_pin.sym} 300.0 320.0 0 0 {name=l50 lab=VDDH}
C {lab_pin.sym} 300.0 340.0 0 0 {name=l51 lab=VSS}
C {ls_up.sym} 600 300 0 0 {name=XLS4}
C {lab_pin.sym} 500.0 300.0 0 0 {name=l52 lab=SEL4}
C {lab_pin.sym} 500.0 320.0 0 0 {name=l53 lab=DB4}
C {lab_pin.sym} 500.0 340.0 0 0 {name=l54 lab=DBN4}
C {lab_pin.sym} 700.0 300.0 0 0 {name=l55 lab=VDDL}
C {lab_pin.sym} 700.0 320.0 0 0 {name=l56 lab=VDDH}
C {lab_pin.sym} 700.0 340.0 0 0 {name=l57 lab=VSS}
C {ls_up.sym} 1000 300 0 0 {name=XLS5}
C {lab_pin.sym} 900.0 300.0 0 0 {name=l58 lab=SEL5}
C {lab_pin.sym} 900.0 320.0 0 0 {name=l59 lab=DB5}
C {lab_pin.sym} 900.0 340.0 0 0 {name=l60 lab=DBN5}
C {lab_pin.sym} 1100.0 300.0 0 0 {name=l61 lab=VDDL}
C {lab_pin.sym} 1100.0 320.0 0 0 {name=l62 lab=VDDH}
C {lab_pin.sym} 1100.0 340.0 0 0 {name=l63 lab=VSS}
C {ls_up.sym} 1400 300 0 0 {name=XLS6}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l64 lab=SEL6}
C {lab_pin.sym} 1300.0 320.0 0 0 {name=l65 lab=DB6}
C {lab_pin.sym} 1300.0 340.0 0 0 {name=l66 lab=DBN6}
C {lab_pin.sym} 1500.0 300.0 0 0 {name=l67 lab=VDDL}
C {lab_pin.sym} 1500.0 320.0 0 0 {name=l68 lab=VDDH}
C {lab_pin.sym} 1500.0 340.0 0 0 {name=l69 lab=VSS}
C {ls_up.sym} 200 600 0 0 {name=XLS7}
C {lab_pin.sym} 100.0 600.0 0 0 {name=l70 lab=SEL7}
C {lab_pin.sym} 100.0 620.0 0 0 {name=l71 lab=DB7}
C {lab_pin.sym} 100.0 640.0 0 0 {name=l72 lab=DBN7}
C {lab_pin.sym} 300.0 600.0 0 0 {name=l73 lab=VDDL}
C {lab_pin.sym} 300.0 620.0 0 0 {name=l74 lab=VDDH}
C {lab_pin.sym} 300.0 640.0 0 0 {name=l75 lab=VSS}
C {ls_up.sym} 600 600 0 0 {name=XLS8}
C {lab_pin.sym} 500.0 600.0 0 0 {name=l76 lab=SEL8}
C {lab_pin.sym} 500.0 620.0 0 0 {name=l77 lab=DB8}
C {lab_pin.sym} 500.0 640.0 0 0 {name=l78 lab=DBN8}
C {lab_pin.sym} 700.0 600.0 0 0 {name=l79 lab=VDDL}
C {lab_pin.sym} 700.0 620.0 0 0 {name=l80 lab=VDDH}
C {lab_pin.sym} 700.0 640.0 0 0 {name=l81 lab=VSS}
C {ls_up.sym} 1000 600 0 0 {name=XLS9}
C {lab_pin.sym} 900.0 600.0 0 0 {name=l82 lab=SEL9}
C {lab_pin.sym} 900.0 620.0 0 0 {name=l83 lab=DB9}
C {lab_pin.sym} 900.0 640.0 0 0 {name=l84 lab=DBN9}
C {lab_pin.sym} 1100.0 600.0 0 0 {name=l85 lab=VDDL}
C {lab_pin.sym} 1100.0 620.0 0 0 {name=l86 lab=VDDH}
C {lab_pin.sym} 1100.0 640.0 0 0 {name=l87 lab=VSS}
C {ls_up.sym} 1400 600 0 0 {name=XLS10}
C {lab_pin.sym} 1300.0 600.0 0 0 {name=l88 lab=SEL10}
C {lab_pin.sym} 1300.0 620.0 0 0 {name=l89 lab=DB10}
C {lab_pin.sym} 1300.0 640.0 0 0 {name=l90 lab=DBN10}
C {lab_pin.sym} 1500.0 600.0 0 0 {name=l91 lab=VDDL}
C {lab_pin.sym} 1500.0 620.0 0 0 {name=l92 lab=VDDH}
C {lab_pin.sym} 1500.0 640.0 0 0 {name=l93 lab=VSS}
C {ls_up.sym} 200 900 0 0 {name=XLS11}
C {lab_pin.sym} 100.0 900.0 0 0 {name=l94 lab=SEL11}
C {lab_pin.sym} 100.0 920.0 0 0 {name=l95 lab=DB11}
C {lab_pin.sym} 100.0 940.0 0 0 {name=l96 lab=DBN11}
C {lab_pin.sym} 300.0 900.0 0 0 {name=l97 lab=VDDL}
C {lab_pin.sym} 300.0 920.0 0 0 {name=l98 lab=VDDH}
C {lab_pin.sym} 300.0 940.0 0 0 {name=l99 lab=VSS}
C {ls_up.sym} 600 900 0 0 {name=XLS12}
C {lab_pin.sym} 500.0 900.0 0 0 {name=l100 lab=SEL12}
C {lab_pin.sym} 500.0 920.0 0 0 {name=l101 lab=DB12}
C {lab_pin.sym} 500.0 940.0 0 0 {name=l102 lab=DBN12}
C {lab_pin.sym} 700.0 900.0 0 0 {name=l103 lab=VDDL}
C {lab_pin.sym} 700.0 920.0 0 0 {name=l104 lab=VDDH}
C {lab_pin.sym} 700.0 940.0 0 0 {name=l105 lab=VSS}
C {ls_up.sym} 1000 900 0 0 {name=XLS13}
C {lab_pin.sym} 900.0 900.0 0 0 {name=l106 lab=SEL13}
C {lab_pin.sym} 900.0 920.0 0 0 {name=l107 lab=DB13}
C {lab_pin.sym} 900.0 940.0 0 0 {name=l108 lab=DBN13}
C {lab_pin.sym} 1100.0 900.0 0 0 {name=l109 lab=VDDL}
C {lab_pin.sym} 1100.0 920.0 0 0 {name=l110 lab=VDDH}
C {lab_pin.sym} 1100.0 940.0 0 0 {name=l111 lab=VSS}
C {ls_up.sym} 1400 900 0 0 {name=XLS14}
C {lab_pin.sym} 1300.0 900.0 0 0 {name=l112 lab=SEL14}
C {lab_pin.sym} 1300.0 920.0 0 0 {name=l113 lab=DB14}
C {lab_pin.sym} 1300.0 940.0 0 0 {name=l114 lab=DBN14}
C {lab_pin.sym} 1500.0 900.0 0 0 {name=l115 lab=VDDL}
C {lab_pin.sym} 1500.0 920.0 0 0 {name=l116 lab=VDDH}
C {lab_pin.sym} 1500.0 940.0 0 0 {name=l117 lab=VSS}
C {ls_up.sym} 200 1200 0 0 {name=XLSC}
C {lab_pin.sym} 100.0 1200.0 0 0 {name=l118 lab=CMPCLK}
C {lab_pin.sym} 100.0 1220.0 0 0 {name=l119 lab=CLKH}
C {lab_pin.sym} 100.0 1240.0 0 0 {name=l120 lab=CLKHB}
C {lab_pin.sym} 300.0 1200.0 0 0 {name=l121 lab=VDDL}
C {lab_pin.sym} 300.0 1220.0 0 0 {name=l122 lab=VDDH}
C {lab_pin.sym} 300.0 1240.0 0 0 {name=l123 lab=VSS}
C {ls_up.sym} 600 1200 0 0 {name=XLSS}
C {lab_pin.sym} 500.0 1200.0 0 0 {name=l124 lab=SAMP}
C {lab_pin.sym} 500.0 1220.0 0 0 {name=l125 lab=SH}
C {lab_pin.sym} 500.0 1240.0 0 0 {name=l126 lab=SHB}
C {lab_pin.sym} 700.0 1200.0 0 0 {name=l127 lab=VDDL}
C {lab_pin.sym} 700.0 1220.0 0 0 {name=l128 lab=VDDH}
C {lab_pin.sym} 700.0 1240.0 0 0 {name=l129 lab=VSS}
C {samp_switch.sym} 1000 1200 0 0 {name=XSW}
C {lab_pin.sym} 900.0 1200.0 0 0 {name=l130 lab=VIN}
C {lab_pin.sym} 900.0 1220.0 0 0 {name=l131 lab=TOP}
C {lab_pin.sym} 900.0 1240.0 0 0 {name=l132 lab=SH}
C {lab_pin.sym} 1100.0 1200.0 0 0 {name=l133 lab=SHB}
C {lab_pin.sym} 1100.0 1220.0 0 0 {name=l134 lab=VDDH}
C {lab_pin.sym} 1100.0 1240.0 0 0 {name=l135 lab=VSS}
C {dac15.sym} 1400 1200 0 0 {name=XDAC}
C {lab_pin.sym} 1300.0 1200.0 0 0 {name=l136 lab=TOP}
C {lab_pin.sym} 1300.0 1220.0 0 0 {name=l137 lab=DB0}
C {lab_pin.sym} 1300.0 1240.0 0 0 {name=l138 lab=DB1}
C {lab_pin.sym} 1300.0 1260.0 0 0 {name=l139 lab=DB2}
C {lab_pin.sym} 1300.0 1280.0 0 0 {name=l140 lab=DB3}
C {lab_pin.sym} 1300.0 1300.0 0 0 {name=l141 lab=DB4}
C {lab_pin.sym} 1300.0 1320.0 0 0 {name=l142 lab=DB5}
C {lab_pin.sym} 1300.0 1340.0 0 0 {name=l143 lab=DB6}
C {lab_pin.sym} 1300.0 1360.0 0 0 {name=l144 lab=DB7}
C {lab_pin.sym} 1500.0 1200.0 0 0 {name=l145 lab=DB8}
C {lab_pin.sym} 1500.0 1220.0 0 0 {name=l146 lab=DB9}
C {lab_pin.sym} 1500.0 1240.0 0 0 {name=l147 lab=DB10}
C {lab_pin.sym} 1500.0 1260.0 0 0 {name=l148 lab=DB11}
C {lab_pin.sym} 1500.0 1280.0 0 0 {name=l149 lab=DB12}
C {lab_pin.sym} 1500.0 1300.0 0 0 {name=l150 lab=DB13}
C {lab_pin.sym} 1500.0 1320.0 0 0 {name=l151 lab=DB14}
C {lab_pin.sym} 1500.0 1340.0 0 0 {name=l152 lab=VREF}
C {lab_pin.sym} 1500.0 1360.0 0 0 {name=l153 lab=VSS}
C {dac_unit.sym} 200 1500 0 0 {name=XDUM}
C {lab_pin.sym} 100.0 1500.0 0 0 {name=l154 lab=TOP}
C {lab_pin.sym} 100.0 1520.0 0 0 {name=l155 lab=BDUM}
C {lab_pin.sym} 100.0 1540.0 0 0 {name=l156 lab=VDDH}
C {lab_pin.sym} 300.0 1500.0 0 0 {name=l157 lab=VDDH}
C {lab_pin.sym} 300.0 1520.0 0 0 {name=l158 lab=VREF}
C {lab_pin.sym} 300.0 1540.0 0 0 {name=l159 lab=VSS}
C {comparator.sym} 600 1500 0 0 {name=XCMP}
C {lab_pin.sym} 500.0 1500.0 0 0 {name=l160 lab=TOP}
C {lab_pin.sym} 500.0 1520.0 0 0 {name=l161 lab=VCM}
C {lab_pin.sym} 500.0 1540.0 0 0 {name=l162 lab=CLKH}
C {lab_pin.sym} 500.0 1560.0 0 0 {name=l163 lab=OUTP}
C {lab_pin.sym} 700.0 1500.0 0 0 {name=l164 lab=OUTN}
C {lab_pin.sym} 700.0 1520.0 0 0 {name=l165 lab=VDDH}
C {lab_pin.sym} 700.0 1540.0 0 0 {name=l166 lab=VSS}
C {ls_down.sym} 1000 1500 0 0 {name=XDP}
C {lab_pin.sym} 900.0 1500.0 0 0 {name=l167 lab=OUTP}
C {lab_pin.sym} 900.0 1520.0 0 0 {name=l168 lab=OUTPB}
C {lab_pin.sym} 1100.0 1500.0 0 0 {name=l169 lab=VDDL}
C {lab_pin.sym} 1100.0 1520.0 0 0 {name=l170 lab=VSS}
C {ls_down.sym} 1400 1500 0 0 {name=XDN}
C {lab_pin.sym} 1300.0 1500.0 0 0 {name=l171 lab=OUTN}
C {lab_pin.sym} 1300.0 1520.0 0 0 {name=l172 lab=OUTNB}
C {lab_pin.sym} 1500.0 1500.0 0 0 {name=l173 lab=VDDL}
C {lab_pin.sym} 1500.0 1520.0 0 0 {name=l174 lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 1800 0 0 {name=XNA VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260.0 1800.0 0 0 {name=l175 lab=CMP}
C {lab_pin.sym} 140.0 1780.0 0 0 {name=l176 lab=OUTPB}
C {lab_pin.sym} 140.0 1820.0 0 0 {name=l177 lab=CMPB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1800 0 0 {name=XNB VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660.0 1800.0 0 0 {name=l178 lab=CMPB}
C {lab_pin.sym} 540.0 1780.0 0 0 {name=l179 lab=OUTNB}
C {lab_pin.sym} 540.0 1820.0 0 0 {name=l180 lab=CMP}
