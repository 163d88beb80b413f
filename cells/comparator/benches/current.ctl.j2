* supply current: {{ cycles }} clock cycles at {{ 1e-6 / period }} MHz, +/- {{ od * 1e3 }} mV input
* alternating each run; average of -i(VDD) over whole cycles after the first (the comparator only).
alter vinp dc = {{ vcm + od / 2 }}
alter vinn dc = {{ vcm - od / 2 }}
tran {{ step }} {{ t_edge + (cycles + 1) * period }}
meas tran idd_pos avg i(vdd) from={{ t_edge + period }} to={{ t_edge + (cycles + 1) * period }}
alter vinp dc = {{ vcm - od / 2 }}
alter vinn dc = {{ vcm + od / 2 }}
tran {{ step }} {{ t_edge + (cycles + 1) * period }}
meas tran idd_neg avg i(vdd) from={{ t_edge + period }} to={{ t_edge + (cycles + 1) * period }}
