* Unit-cap Monte Carlo (rendered by slab.size.dac): {{ n_units }} separate units per sample, each
* with its own top-plate ammeter; C = |I| / (2 pi f) at {{ f_ac }} Hz with 1 V ac on the bottom plates
* (through each unit's on nmos switch). Mismatch sections at tt (corner mc_tt_27_3v3).
* The per-sample control text (ac, let, echo) is added by slab.spice.run_mc.
{{ corner_section('mc_tt_27_3v3') }}
.include {{ cell_dir }}/dac_unit.spice
vac vac 0 dc 0 ac 1
von on 0 {vdd}
vref vref 0 {vdd}
{% for k in range(n_units) %}XU{{ k }} t{{ k }} b{{ k }} on on vref vac dac_unit cw={{ s.cw }}u cl={{ s.cl }}u nw={{ s.nw }}u nl={{ s.nl }}u pw={{ s.pw }}u pl={{ s.pl }}u
vt{{ k }} t{{ k }} 0 0
{% endfor %}
.end
