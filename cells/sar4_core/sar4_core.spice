* sar4_core: DAC array and comparator side by side (cells/sar4_core/sar4_core.py).
* The array's VSS ring and the comparator's vss are one net (Metal1 strap), pin VSS; the
* comparator's input inp is the array's top plate TOP (TopMetal2 route, see sar4_core.py).
* The LVS step (slab.signoff.cell) puts the two cells' netlists in front of this one.
* XCT: the trim cap that brings the top plate to 16 units (slab.hand.top_plate_budget); the same
* line as in cells/sar4/sar4_analog.spice (tests/test_top_plate.py), drawn from this one.
.subckt sar4_core TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 inn clk outp outn vdd VSS
XDAC TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 VSS dac_array
XCMP TOP inn clk outp outn vdd VSS comparator
XCT TOP VSS cap_cmim w=7.26u l=7.26u
.ends sar4_core
