* kT/C noise of the sampled top plate at one corner (rendered by slab.size.dac).
* Sampling phase: the quantizer's sampling switch (cells/sar4/samp_switch.spice) closed from a
* mid-supply input, every unit's bottom plate on VSS through its nmos switch, the comparator input
* device on the top plate. `noise` integrates the top-plate noise density over the whole band:
* what the top plate holds when the sampling switch opens (kT/C of everything on the node).
* Band: up to 10 GHz, ten times past the sampling network's RC pole; above it the density no longer
* falls (the switches' own noise through the bottom-plate parasitics), at frequencies the
* comparator does not follow.
{{ corner_section(corner) }}
.include {{ cell_dir }}/dac15.spice
.include {{ samp_switch }}
vref vref 0 {vdd}
vdb db 0 {vdd}
vs s 0 {vdd}
vsb sb 0 0
vin in 0 dc {vdd/2} ac 1
XSW in top s sb vref 0 samp_switch
XD top {{ ' '.join(['db'] * 15) }} vref 0 dac15 cw={{ s.cw }}u cl={{ s.cl }}u nw={{ s.nw }}u nl={{ s.nl }}u pw={{ s.pw }}u pl={{ s.pl }}u
XL ld top tl 0 sg13_hv_nmos w={{ load_w }}u l={{ load_l }}u ng={{ load_ng }} m=1
vld ld 0 {vdd/2}
vtl tl 0 0.3
.control
op
noise v(top) vin dec 10 1 1e10
setplot noise2
let ktc_v = onoise_total
echo "ktc_v = $&ktc_v"
.endc
.end
