# The course's specification table (3.3 V analog, 1.2 V logic). Every row of the brief stays.
# brief: the figure as the brief states it; limit: the limit in force (revised at most once, at milestone 1,
# with `reason`); hand: key into slab.hand.estimates(), already in the row's unit.
# corners: where a measured figure is required before the row counts as checked.
milestone: 1
rows:
  conversion_rate:
    title: Conversion rate
    unit: MS/s
    kind: min
    brief: 2.0
    limit: 2.0
    revised: false
    reason: brief figure kept; sets the SAR clock (6 phases -> 12 MHz) every other row is derived from
    hand: conv_rate_msps
    corners: [tt_27_3v3, ss_125_3v0, ff_m40_3v6]
  unit_cap_sigma:
    title: Unit-cap sigma (Monte Carlo)
    unit: "%"
    kind: max
    brief: 0.3
    limit: 0.3
    revised: false
    reason: brief figure kept; the hand analysis sizes the unit to meet it exactly (A >= 11.1 um2), so no slack to tighten
    hand: unit_cap_sigma_pct
    corners: [mc_tt_27_3v3]
  dac_settling:
    title: DAC settling error at half a clock
    unit: LSB
    kind: max
    brief: 0.1
    limit: 0.1
    revised: false
    reason: brief figure kept; settling is not area-limiting (Ron up to 477 kohm allowed), the limit costs nothing
    hand: dac_settling_lsb_10k
    corners: [tt_27_3v3, ss_125_3v0, ff_m40_3v6]
  offset_sigma:
    title: Comparator offset sigma
    unit: mV
    kind: max
    brief: 10.0
    limit: 10.0
    revised: false
    reason: brief figure kept; a 4-bit LSB is 206 mV, so 10 mV sigma keeps 6-sigma offset under 0.3 LSB
    hand: offset_sigma_mv
    corners: [mc_tt_27_3v3]
  decision_time:
    title: Decision time at 10 mV overdrive
    unit: ns
    kind: max
    brief: 20.0
    limit: 20.0
    revised: false
    reason: brief figure kept; it fits inside half of the 83 ns SAR clock with room for DAC settling
    hand: decision_time_ns
    corners: [tt_27_3v3, ss_125_3v0, ff_m40_3v6]
  supply_current:
    title: Supply current
    unit: uA
    kind: max
    brief: 100.0
    limit: 100.0
    revised: false
    reason: brief figure kept; hand estimate is dynamic C*V*f only, static bias would be the risk
    hand: supply_current_ua
    corners: [tt_27_3v3, ss_125_3v0, ff_m40_3v6]
  area:
    title: DAC plus comparator area
    unit: mm2
    kind: max
    brief: 0.015
    limit: 0.015
    revised: false
    reason: brief figure kept; measured from the drawn layout (corner "layout")
    hand: area_mm2
    corners: [layout]
