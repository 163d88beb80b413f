# Every simulation corner is named here and only here (slab.spice.corners reads it).
# name: mos section (hv and lv libraries share section names), cap section, temperature C, analog supply V, logic supply V
corners:
  tt_27_3v3:  {mos: mos_tt, cap: cap_typ, temp: 27,  vdd: 3.3, vdd_logic: 1.2}
  ss_125_3v0: {mos: mos_ss, cap: cap_wcs, temp: 125, vdd: 3.0, vdd_logic: 1.08}
  ff_m40_3v6: {mos: mos_ff, cap: cap_bcs, temp: -40, vdd: 3.6, vdd_logic: 1.32}
  sf_27_3v3:  {mos: mos_sf, cap: cap_typ, temp: 27,  vdd: 3.3, vdd_logic: 1.2}
  fs_27_3v3:  {mos: mos_fs, cap: cap_typ, temp: 27,  vdd: 3.3, vdd_logic: 1.2}
# CI runs tt plus the two extremes: slow-hot-low-supply and fast-cold-high-supply.
ci: [tt_27_3v3, ss_125_3v0, ff_m40_3v6]
# Long form: all five process corners at three temperatures, nominal supply (built by slab.spice.corners).
long_temps: [-40, 27, 125]
# Monte Carlo results are reported under the corner name "mc_tt_27_3v3" (mismatch sections at tt).
