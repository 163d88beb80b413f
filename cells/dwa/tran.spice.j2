* DWA pointer, gate netlist at transistor level (sg13g2_stdcell with sg13_lv_* models), corner {{ corner }}
* Clock {{ "%.3f"|format(f_clk/1e6) }} MHz; code k is applied on a falling edge, sampled on the next rising
* edge, and every selection line is measured {{ "%.1f"|format(margin*1e9) }} ns before the rising edge after that.
{{ corner_section(corner, kind="lv", cap=False) }}
.include sg13g2_stdcell.spice
.include dwa.spice

VDD vdd 0 {{ vdd }}
VSS vss 0 0
VCLK clk 0 PULSE(0 {{ vdd }} {{ t_half }} {{ t_edge }} {{ t_edge }} {{ t_half - t_edge }} {{ t_clk }})
VRST rst_n 0 PWL(0 0 {{ t_rel }} 0 {{ t_rel + t_edge }} {{ vdd }})
{% for b in range(4) %}VC{{ b }} code_{{ b }} 0 PWL({{ code_pwl[b] }})
{% endfor %}
XDUT clk rst_n code_0 code_1 code_2 code_3 {% for i in range(15) %}sel_{{ i }} {% endfor %}vdd vss dwa
* load: the level shifter and switch driver of each DAC unit
{% for i in range(15) %}CL{{ i }} sel_{{ i }} 0 {{ c_load }}
{% endfor %}
{% for name, node, t in probes %}.meas tran {{ name }} find v({{ node }}) at={{ t }}
{% endfor %}.meas tran ivdd_avg avg i(VDD) from={{ t_rel }} to={{ t_stop }}

.option klu
.control
tran {{ t_step }} {{ t_stop }} 0 {{ t_max }}
rusage totiter traniter tranpoints trantime
quit
.endc
.end
