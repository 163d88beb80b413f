{#- Model/corner section of every deck. Context: c (Corner), kinds (hv/lv), mismatch, cap. -#}
* corner {{ c.name }}: {{ c.mos }}{{ '_mismatch' if mismatch }}, {{ c.cap }}, {{ c.temp }} C, vdd {{ c.vdd }} V, vdd_logic {{ c.vdd_logic }} V
{% if 'hv' in kinds %}.lib cornerMOShv.lib {{ c.mos }}{{ '_mismatch' if mismatch }}
{% endif %}{% if 'lv' in kinds %}.lib cornerMOSlv.lib {{ c.mos }}{{ '_mismatch' if mismatch }}
{% endif %}{% if cap %}.lib cornerCAP.lib {{ c.cap }}{{ '_mismatch' if mismatch }}
{% endif %}.temp {{ c.temp }}
.param vdd={{ c.vdd }} vdd_logic={{ c.vdd_logic }}
