* sar4: 4-bit charge-redistribution SAR quantizer, 2 MS/s (lab 6 reference). Architecture: README.md.
* Pins:
*   VIN        analog input, 0 .. VREF (code k for k*LSB <= VIN < (k+1)*LSB, LSB = VREF/16)
*   VCM        comparator reference, VREF/2 (the sample state leaves the top plate at VIN)
*   CLK        12 MHz logic clock (6 cycles per conversion), RST_N active-low reset (1.2 V logic)
*   D0..D3     output code (1.2 V logic, valid from the VALID pulse to the next one)
*   VALID      one-cycle pulse after each conversion
*   VDDH       3.3 V analog supply, VDDL 1.2 V logic supply, VREF DAC reference, VSS ground
* Needs: .include of sar4_analog.spice (and what it needs) and the gate netlist sar4_logic (built from
* rtl/sar4.v by `slab lab 6`, subckt pins: clk rst_n cmp samp cmp_clk sel_0..14 dout_0..3 valid VDD VSS),
* plus sg13g2_stdcell.spice and the hv, lv and cap corner libraries.
.subckt sar4 VIN VCM CLK RST_N D0 D1 D2 D3 VALID VDDH VDDL VREF VSS
* SAR logic (sg13g2_stdcell, 1.2 V)
XLOG CLK RST_N CMP SAMP CMPCLK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 D0 D1 D2 D3 VALID VDDL VSS sar4_logic
* analog part
XANA VIN VCM CMP SAMP CMPCLK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 VDDH VDDL VREF VSS sar4_analog
.ends sar4
