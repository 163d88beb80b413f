* DAC settling, step size and switching charge at one corner (rendered by slab.size.dac).
* Bench only: ideal sources for VREF and the unit controls, an ideal reset switch on the top plate.
* Sequence (T = SAR clock): top plate reset to 0.05*vdd until 4 ns, then floating;
*   t0        all 15 controls fall: bottom plates VSS -> VREF (full-scale up step, floating top)
*   t0+2T     controls rise: bottom plates back to VSS (down step, floating top)
*   t0+3T     reset closes (sampling phase); t0+3T+5n controls fall again with the top plate held:
*             the full array charge is drawn from VREF, as once per conversion in a real SAR.
{{ corner_section(corner) }}
.include {{ cell_dir }}/dac15.spice
.param tclk={{ tclk }} t0={{ t0 }} tedge={{ tedge }}
vref vref 0 {vdd}
vdb db 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0 {t0+2*tclk} 0 {t0+2*tclk+tedge} {vdd}
+ {t0+3*tclk+5n} {vdd} {t0+3*tclk+5n+tedge} 0)
XD top {{ ' '.join(['db'] * 15) }} vref 0 dac15 cw={{ s.cw }}u cl={{ s.cl }}u nw={{ s.nw }}u nl={{ s.nl }}u pw={{ s.pw }}u pl={{ s.pl }}u
* comparator load on the top plate: one input device of the sized pair ({{ load_w }}u/{{ load_l }}u, {{ load_ng }} fingers)
XL ld top tl 0 sg13_hv_nmos w={{ load_w }}u l={{ load_l }}u ng={{ load_ng }} m=1
vld ld 0 {vdd/2}
vtl tl 0 0.3
* reset level near ground so the full-scale step keeps the top plate inside the rails
vcm cm 0 {0.05*vdd}
vrst rst 0 pwl(0 1 4n 1 4.1n 0 {t0+3*tclk} 0 {t0+3*tclk+0.1n} 1)
srst top cm rst 0 swrst
.model swrst sw vt=0.5 vh=0.1 ron=100 roff=1e15
.control
tran {{ tstep }} {{ tstop }}
meas tran vinit find v(top) at={{ t0 - 0.5e-9 }}
meas tran vup_half find v(top) at={{ t0 + tclk/2 }}
meas tran vup_fin find v(top) at={{ t0 + 2*tclk - 1e-9 }}
meas tran vdn_half find v(top) at={{ t0 + 2*tclk + tclk/2 }}
meas tran vdn_fin find v(top) at={{ t0 + 3*tclk - 1e-9 }}
meas tran qref integ i(vref) from={{ t0 - 1e-9 }} to={{ tstop }}
meas tran qgate integ i(vdb) from={{ t0 + 2*tclk - 1e-9 }} to={{ t0 + 2*tclk + tclk/2 }}
wrdata top.txt v(top)
.endc
.end
