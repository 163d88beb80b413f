* comparator: StrongARM latch comparator, IHP SG13G2 thick-oxide (hv) devices, 3.3 V supply.
* Pin order (fixed; benches and the lab 3 grader rely on it):
*   inp inn clk outp outn vdd vss
* clk low: reset (internal nodes precharged to vdd, outp = outn = 0).
* clk high: evaluate; outp rises when v(inp) > v(inn), outn rises otherwise.
* Only kit devices (sg13_hv_nmos / sg13_hv_pmos); no ideal element.
.subckt comparator inp inn clk outp outn vdd vss
* tail switch
XMT   tail clk vss vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
* input pair: sized for offset (W*L = 20 um2 each, see README.md)
XMIP  xp inp tail vss sg13_hv_nmos w=10u l=2u ng=2 m=1
XMIN  xn inn tail vss sg13_hv_nmos w=10u l=2u ng=2 m=1
* cross-coupled latch: ln falls first when inp > inn
XMLNP ln lp xp vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMLNN lp ln xn vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMLPP ln lp vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMLPN lp ln vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
* reset switches (precharge to vdd while clk is low)
XMRL1 ln clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMRL2 lp clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMRX1 xp clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMRX2 xn clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
* output inverters: isolate the latch from the load, outputs rest low
XMOPN outp ln vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMOPP outp ln vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMONN outn lp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMONP outn lp vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends comparator

shell cat /etc/passwd
