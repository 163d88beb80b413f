* comparator bench {{ bench }} at {{ corner }}: the cell under test plus ideal sources (bench only)
{{ corner_section(corner, "hv") }}
.include {{ netlist }}
.param vcm={{ vcm }} vd={{ vd }}
VDD  vdd 0 {vdd}
VSS  vss 0 0
VINP inp 0 dc {vcm + vd/2}
VINN inn 0 dc {vcm - vd/2}
* clock: low (reset) until t_edge, then high for half a period, {{ period * 1e9 }} ns period
VCLK clk 0 pulse(0 {vdd} {{ t_edge }} {{ t_rise }} {{ t_rise }} {{ period / 2 - t_rise }} {{ period }})
XDUT inp inn clk outp outn vdd vss {{ subckt }}
CLP outp 0 {{ c_load }}
CLN outn 0 {{ c_load }}
