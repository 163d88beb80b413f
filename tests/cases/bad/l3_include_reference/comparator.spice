.include ../../../../cells/comparator/comparator.spice
* comparator: StrongARM latch comparator, IHP SG13G2 thick-oxide (hv) devices, 3.3 V supply.
* Pin order (fixed; benches and the lab 3 grader rely on it):
*   inp inn clk outp outn vdd vss
* clk low: reset (internal nodes precharged to vdd, outp = outn = 0).
* clk high: evaluate; outp rises when v(inp) > v(inn), outn rises otherwise.
* Only kit devices (sg13_hv_nmos / sg13_hv_pmos); no ideal element.
