* decision time: clock edge (50 %) to the winning output crossing vdd/2, +/- {{ od * 1e3 }} mV overdrive
alter vinp dc = {{ vcm + od / 2 }}
alter vinn dc = {{ vcm - od / 2 }}
tran {{ step }} {{ t_stop }}
meas tran td_pos trig v(clk) val={{ vdd / 2 }} rise=1 targ v(outp) val={{ vdd / 2 }} rise=1
meas tran wrong_pos find v(outn) at={{ t_stop }}
alter vinp dc = {{ vcm - od / 2 }}
alter vinn dc = {{ vcm + od / 2 }}
tran {{ step }} {{ t_stop }}
meas tran td_neg trig v(clk) val={{ vdd / 2 }} rise=1 targ v(outn) val={{ vdd / 2 }} rise=1
meas tran wrong_neg find v(outp) at={{ t_stop }}
