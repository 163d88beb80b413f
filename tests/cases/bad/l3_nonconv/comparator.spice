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
* planted error: a 41-stage ring oscillator of minimum hv inverters inside the cell; it starts
* at its metastable point and the transient fails (timestep too small).
XRN0 r1 r0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP0 r1 r0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN1 r2 r1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP1 r2 r1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN2 r3 r2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP2 r3 r2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN3 r4 r3 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP3 r4 r3 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN4 r5 r4 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP4 r5 r4 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN5 r6 r5 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP5 r6 r5 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN6 r7 r6 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP6 r7 r6 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN7 r8 r7 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP7 r8 r7 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN8 r9 r8 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP8 r9 r8 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN9 r10 r9 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP9 r10 r9 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN10 r11 r10 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP10 r11 r10 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN11 r12 r11 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP11 r12 r11 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN12 r13 r12 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP12 r13 r12 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN13 r14 r13 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP13 r14 r13 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN14 r15 r14 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP14 r15 r14 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN15 r16 r15 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP15 r16 r15 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN16 r17 r16 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP16 r17 r16 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN17 r18 r17 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP17 r18 r17 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN18 r19 r18 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP18 r19 r18 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN19 r20 r19 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP19 r20 r19 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN20 r21 r20 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP20 r21 r20 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN21 r22 r21 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP21 r22 r21 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN22 r23 r22 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP22 r23 r22 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN23 r24 r23 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP23 r24 r23 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN24 r25 r24 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP24 r25 r24 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN25 r26 r25 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP25 r26 r25 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN26 r27 r26 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP26 r27 r26 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN27 r28 r27 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP27 r28 r27 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN28 r29 r28 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP28 r29 r28 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN29 r30 r29 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP29 r30 r29 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN30 r31 r30 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP30 r31 r30 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN31 r32 r31 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP31 r32 r31 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN32 r33 r32 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP32 r33 r32 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN33 r34 r33 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP33 r34 r33 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN34 r35 r34 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP34 r35 r34 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN35 r36 r35 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP35 r36 r35 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN36 r37 r36 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP36 r37 r36 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN37 r38 r37 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP37 r38 r37 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN38 r39 r38 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP38 r39 r38 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN39 r40 r39 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP39 r40 r39 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XRN40 r0 r40 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRP40 r0 r40 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
.ends comparator
