* sar4_analog: analog part of the 4-bit SAR quantizer (lab 6 reference): level shifters,
* sampling switch, 15-unit DAC, replica reference, comparator, decision latch. sar4.spice joins it
* to the SAR logic; the FFT bench drives it from the RTL through ngspice's d_cosim instead.
* Pins:
*   VIN        analog input, 0 .. VREF
*   VCM        comparator reference, VREF/2
*   CMP        decision to the logic (1.2 V): 1 = top plate above the reference, keep the bit
*   SAMP       from the logic: 1 = sampling switches closed
*   CMPCLK     from the logic: 1 = comparator evaluates
*   SEL0..14   from the logic: 1 = unit bottom plate to VSS
*   VDDH 3.3 V, VDDL 1.2 V logic supply, VREF DAC reference, VSS ground
* Needs cells/dac/dac15.spice, cells/comparator/comparator.spice, ls_up.spice, ls_down.spice,
* samp_switch.spice, sg13g2_stdcell.spice (the latch) and the hv, lv and cap corner libraries.
.subckt sar4_analog VIN VCM CMP SAMP CMPCLK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 VDDH VDDL VREF VSS
* up-shifters: one per unit, one for the comparator clock, one for the sampling switch
XLS0 SEL0 DB0 DBN0 VDDL VDDH VSS ls_up
XLS1 SEL1 DB1 DBN1 VDDL VDDH VSS ls_up
XLS2 SEL2 DB2 DBN2 VDDL VDDH VSS ls_up
XLS3 SEL3 DB3 DBN3 VDDL VDDH VSS ls_up
XLS4 SEL4 DB4 DBN4 VDDL VDDH VSS ls_up
XLS5 SEL5 DB5 DBN5 VDDL VDDH VSS ls_up
XLS6 SEL6 DB6 DBN6 VDDL VDDH VSS ls_up
XLS7 SEL7 DB7 DBN7 VDDL VDDH VSS ls_up
XLS8 SEL8 DB8 DBN8 VDDL VDDH VSS ls_up
XLS9 SEL9 DB9 DBN9 VDDL VDDH VSS ls_up
XLS10 SEL10 DB10 DBN10 VDDL VDDH VSS ls_up
XLS11 SEL11 DB11 DBN11 VDDL VDDH VSS ls_up
XLS12 SEL12 DB12 DBN12 VDDL VDDH VSS ls_up
XLS13 SEL13 DB13 DBN13 VDDL VDDH VSS ls_up
XLS14 SEL14 DB14 DBN14 VDDL VDDH VSS ls_up
XLSC CMPCLK CLKH CLKHB VDDL VDDH VSS ls_up
XLSS SAMP SH SHB VDDL VDDH VSS ls_up
* sampling switch: VIN onto the top plate while SAMP is high
XSW VIN TOP SH SHB VDDH VSS samp_switch
* 15-unit DAC (DBk high: unit k bottom plate to VSS). One unit moves TOP by VREF * Cu / Ctot:
* the trial levels are VREF/16 apart only if TOP holds 16 units in all. The 16th is the trim cap
* XCT plus the parasitics (switch, comparator, wiring): slab.hand.top_plate_budget() sizes XCT so
* that the schematic (no wiring) and the extracted layout (wiring) err by the same amount either
* side of 1 (+-1.4 %); the units are as large as that budget needs (the sizer's
* top_plate_gain_spread constraint).
* pw=3.2u (dac15 default 1.2u): the pmos switch to VREF then has about the nmos's on-resistance,
* so the bottom plates present the same RC to the comparator's kick whatever the code (the
* replica below assumes it); with 1.2u the VREF-side plates bounced 0.1 V and a 30 mV decision
* at code 1 came out wrong.
XDAC TOP DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 VREF VSS dac15 pw=3.2u
XCT TOP VSS cap_cmim w=7.26u l=7.26u
* reference side: VCM is sampled onto REFN, a replica of the top plate (15 units of cap in one
* plate, its bottom held at VSS through a switch 15 times the unit's nmos, so the same RC as the
* DAC; both sizes follow cells/dac/sizes.yaml through slab.hand.replica_side_um, checked by
* tests/test_sar4.py). The comparator kicks both inputs by about 0.1-0.2 V when it fires; with matched node
* capacitance and bottom-plate RC the kick (and the sampling switch's charge injection) is
* common mode. With an ideal VCM on the comparator, the kick moved only the top plate and
* turned a 20 mV decision around.
XSWR VCM REFN SH SHB VDDH VSS samp_switch
XCR REFN BR cap_cmim w=37.24u l=37.24u
XMR BR VDDH VSS VSS sg13_hv_nmos w=15.75u l=0.45u ng=1 m=1
* comparator: OUTP high when TOP > REFN (keep the trial bit)
XCMP TOP REFN CLKH OUTP OUTN VDDH VSS comparator
* down-shift to 1.2 V (inverting) and hold the decision in a NAND SR latch: the comparator
* outputs return low while it resets, the latch keeps the decision until the next strobe
XDP OUTP OUTPB VDDL VSS ls_down
XDN OUTN OUTNB VDDL VSS ls_down
XNA CMP OUTPB CMPB VDDL VSS sg13g2_nand2_1
XNB CMPB OUTNB CMP VDDL VSS sg13g2_nand2_1
.ends sar4_analog
