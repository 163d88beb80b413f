"""Milestone 1: hand analysis written as code. SI units inside; each figure states its unit in its name.

Every number the spec table calls a "hand estimate" comes from `estimates()`. Kit facts are quoted
from ../shared/KIT_NOTES.md (measured on this kit): cmim matching 1 %/sqrt(um2), cmim density
1.5 fF/um2 + 0.04 fF/um perimeter, hv nmos Pelgrom 7 mV*um.
"""
from __future__ import annotations

import math

K_B = 1.380649e-23          # J/K
T_ROOM_K = 300.0

# Course brief
F_CONV_HZ = 2e6             # conversion rate
N_BITS = 4
N_UNITS = 15                # 16 levels from 15 unit elements
VREF_V = 3.3                # analog supply used as DAC reference
VDD_LOGIC_V = 1.2
SIGMA_UNIT_MAX = 0.003      # 0.3 % unit-cap sigma
SETTLE_LSB = 0.1            # settle to 0.1 LSB in half a clock
OFFSET_SIGMA_MAX_V = 10e-3
OVERDRIVE_V = 10e-3

# Kit facts (KIT_NOTES.md)
CMIM_MATCH_PCT_UM = 1.0     # sigma(dC/C) = 1 %/sqrt(A/um2)
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 0.04e-15
AVT_HV_NMOS_V_UM = 7e-3
AVT_HV_PMOS_V_UM = 4.5e-3

# Design choices
SAR_PHASES = 6              # 1 sample + 4 bit decisions + 1 for reset/DEM pointer update
OFFSET_SHARE_INPUT_PAIR = 0.7   # the input pair takes 70 % of the offset budget (latch the rest)
CMIM_PITCH_EXTRA_UM = 2.0   # cap-to-cap space plus routing per unit side (layout estimate)
DUMMY_RING = 1              # one ring of dummy units around the array
COMPARATOR_AREA_UM2 = 400.0 # StrongARM at 3.3 V with a ~2 um2 pair, plus clock buffers
SWITCH_AREA_UM2 = 15 * 12.0 # one bottom-plate switch pair per unit


def sar_clock():
    f_clk = F_CONV_HZ * SAR_PHASES
    t_clk = 1.0 / f_clk
    return f_clk, t_clk, t_clk / 2


def lsb_v():
    return VREF_V / 2 ** N_BITS


def unit_cap_min_um2():
    """Smallest unit area meeting the unit sigma: 1 %/sqrt(A) <= 0.3 %."""
    return (CMIM_MATCH_PCT_UM / (SIGMA_UNIT_MAX * 100)) ** 2


def cmim_cap_f(side_um: float) -> float:
    return CMIM_F_PER_UM2 * side_um ** 2 + CMIM_F_PER_UM * 4 * side_um


def settling_tau_count():
    """Time constants to settle a full-scale step (2^N LSB) to SETTLE_LSB."""
    return math.log(2 ** N_BITS / SETTLE_LSB)


def estimates() -> dict:
    f_clk, t_clk, t_half = sar_clock()
    a_unit = unit_cap_min_um2()
    side = math.sqrt(a_unit)
    c_unit = cmim_cap_f(side)
    c_total = N_UNITS * c_unit
    ktc = math.sqrt(K_B * T_ROOM_K / c_total)
    n_tau = settling_tau_count()
    ron_max = t_half / (n_tau * c_unit)
    settle_err_lsb = 2 ** N_BITS * math.exp(-t_half / (10e3 * c_unit))  # with a 10 kohm switch
    # offset: pair difference sigma = sqrt(2) * Avt / sqrt(WL) <= share * limit
    wl_pair = (math.sqrt(2) * AVT_HV_NMOS_V_UM / (OFFSET_SHARE_INPUT_PAIR * OFFSET_SIGMA_MAX_V)) ** 2
    offset_sigma = math.sqrt(2) * AVT_HV_NMOS_V_UM / math.sqrt(wl_pair) / OFFSET_SHARE_INPUT_PAIR
    # dynamic currents: C*V*f
    c_comp_nodes = 4 * 20e-15       # four StrongARM nodes precharged per decision
    i_comp = c_comp_nodes * VREF_V * f_clk
    i_dac = c_total * VREF_V * F_CONV_HZ  # worst case: whole array recharged once per conversion
    i_logic = 60e-15 * 40 * VDD_LOGIC_V * f_clk * 0.25  # ~40 gates, 60 fF, activity 0.25
    # decision time: regeneration from 10 mV to VDD/2 with tau = C/gm (gm ~ 50 uS, C ~ 20 fF)
    tau_regen = 20e-15 / 50e-6
    t_decision = tau_regen * math.log((VREF_V / 2) / OVERDRIVE_V) + 1e-9  # + ~1 ns integration
    pitch = side + CMIM_PITCH_EXTRA_UM
    cells_side = math.ceil(math.sqrt(N_UNITS + 1)) + 2 * DUMMY_RING
    array_um2 = (cells_side * pitch + 2 * 3.0) ** 2   # + guard ring 3 um each side
    area_mm2 = (array_um2 + SWITCH_AREA_UM2 + COMPARATOR_AREA_UM2) * 1e-6
    return {
        "conv_rate_msps": F_CONV_HZ / 1e6,
        "sar_clock_hz": f_clk,
        "sar_clock_period_s": t_clk,
        "half_clock_s": t_half,
        "lsb_v": lsb_v(),
        "ktc_noise_v": ktc,
        "ktc_over_lsb": ktc / lsb_v(),
        "unit_cap_min_um2": a_unit,
        "unit_cap_side_um": side,
        "unit_cap_f": c_unit,
        "dac_total_cap_f": c_total,
        "unit_cap_sigma_pct": CMIM_MATCH_PCT_UM / math.sqrt(a_unit),
        "settling_tau_count": n_tau,
        "switch_ron_max_ohm": ron_max,
        "dac_settling_lsb_10k": settle_err_lsb,
        "input_pair_wl_min_um2": wl_pair,
        "offset_sigma_mv": offset_sigma * 1e3,
        "decision_time_ns": t_decision * 1e9,
        "comparator_current_a": i_comp,
        "dac_current_a": i_dac,
        "logic_current_a": i_logic,
        "supply_current_ua": (i_comp + i_dac + i_logic) * 1e6,
        "array_area_um2": array_um2,
        "area_mm2": area_mm2,
    }


def main():  # pragma: no cover - convenience print
    for k, v in estimates().items():
        print(f"{k:26s} {v:.4g}")


if __name__ == "__main__":
    main()


# ==============================================================================================
# SAR timing budget (lab 6, owned by the sar4 quantizer; see cells/sar4/README.md)
# ==============================================================================================

SAR_T_CLK_S = 83.2e-9          # 12.02 MHz: 6 cycles = 499.2 ns, 2.003 MS/s (rtl/sar4.v)
SAR_SAMPLE_CYCLES = 2          # sample phase (the DWA pointer update happens at its start)
SAR_LS_DELAY_S = 1.6e-9        # 1.2 V -> 3.3 V level shifter, worst (ss, 125 C) of the ls_up bench
SAR_LOGIC_DELAY_S = 1.0e-9     # clock to sel through the DWA rotation, slow corner estimate
SAR_LATCH_DELAY_S = 0.5e-9     # comparator output -> ls_down -> NAND latch
SAR_SETUP_S = 0.2e-9           # stdcell flip-flop setup


def sar_timing_budget(t_clk: float = SAR_T_CLK_S, c_unit: float | None = None,
                      ron_unit_ohm: float = 5e3, ron_sample_ohm: float = 5e3,
                      c_parasitic: float | None = None) -> dict:
    """Where each nanosecond of a conversion goes, and the margins left.

    Sample: 2 clocks, top plate (15 units + parasitics) through the sampling switch.
    Bit cycle: first half for the DAC to settle (after the logic and the level shifter), second
    half for the comparator to decide (the NAND latch holds the decision across the capture edge,
    so no hold race with the comparator's reset).
    """
    if c_unit is None:   # the accepted unit (cells/dac/sizes.yaml)
        from slab.size.dac import load_sizes
        c_unit = unit_cap_f(load_sizes().cw)
    if c_parasitic is None:   # trim cap + parasitics: the top plate holds 16 units (budget below)
        c_parasitic = c_unit
    half = t_clk / 2
    n_tau = settling_tau_count()
    c_top = N_UNITS * c_unit + c_parasitic
    t_sample = SAR_SAMPLE_CYCLES * t_clk - SAR_LS_DELAY_S
    tau_sample = ron_sample_ohm * c_top
    t_settle_avail = half - SAR_LOGIC_DELAY_S - SAR_LS_DELAY_S
    tau_dac = ron_unit_ohm * c_unit          # one bottom plate through its switch
    t_decide_avail = half - SAR_LS_DELAY_S - SAR_LATCH_DELAY_S - SAR_SETUP_S
    return {
        "t_clk_s": t_clk,
        "conversion_s": (SAR_SAMPLE_CYCLES + N_BITS) * t_clk,
        "conv_rate_msps": 1e-6 / ((SAR_SAMPLE_CYCLES + N_BITS) * t_clk),
        "sample_window_s": t_sample,
        "sample_tau_s": tau_sample,
        "sample_tau_count": t_sample / tau_sample,
        "settle_window_s": t_settle_avail,
        "dac_tau_s": tau_dac,
        "dac_tau_count": t_settle_avail / tau_dac,
        "settle_tau_needed": n_tau,
        "dac_ron_max_ohm": t_settle_avail / (n_tau * c_unit),
        "decide_window_s": t_decide_avail,
        "decision_margin_s": t_decide_avail - 20e-9,   # spec decision_time max 20 ns
        "lsb_v": lsb_v(),
        "top_plate_cap_f": c_top,
        "gain_error_pct": 100 * (2 ** N_BITS * c_unit / c_top - 1),   # LSB step vs VREF/16
    }


# ==============================================================================================
# Top-plate capacitance budget (lab 6; found at the first whole-block extraction, Dec 2026)
# ==============================================================================================
# Top-plate sampling: the input is held on TOP unattenuated, while one unit moves TOP by
# VREF * Cu / Ctot. The trial levels are VREF/16 apart only if Ctot = 16 Cu, so every fF on TOP
# that is not a unit capacitor is a gain error, and the wiring part of it is absent from the
# schematic. With 3.55 um units the extracted block had Ctot = 17.9 Cu (step 0.184 V, -10.7 %):
# 7 of 16 code centres wrong. The cure is in two parts:
#  * units large enough that the wiring (present after layout only) is a small part of 16 Cu:
#    the schematic and the layout then differ in gain by (Pw - d) / (16 Cu);
#  * a drawn trim capacitor XCT (cmim, bottom plate on VSS) that fills TOP up to the point
#    where the schematic's and the layout's gains lie symmetrically about 1.
# Budget: the MSB trial sits 7 LSB from the outer transitions, the bench places transitions
# at +-0.25 LSB; the DAC gain takes 0.1 LSB of that at the outer transition, the offset
# (sampled, kickback) the rest.
TOP_GAIN_LSB_BUDGET = 0.1
TOP_GAIN_FAR_LSB = 7                 # outer transitions from the MSB trial
# Magic extraction of the whole block (build/sar4_block/pex, trim cap in place) at unit sides
# 4, 6, 8, 10, 12 um: TOP to other nets than the units' bottom plates 47.0, 51.1, 55.3, 59.7,
# 63.0 fF; TOP to each unit's own bottom plate (fringe, adds to that unit) 1.15, 1.59, 2.02,
# 2.44, 2.86 fF. Straight-line fits:
TOP_WIRE_F0, TOP_WIRE_F_PER_UM = 39.0e-15, 2.01e-15
TOP_FRINGE_F0, TOP_FRINGE_F_PER_UM = 0.29e-15, 0.214e-15
# Measured gains (16-code bench at tt, transition slope of c00/c15 probes) with 8 um units and a
# 5.27 um trim cap: schematic 1.0179, extracted block 0.980. The schematic one puts the
# schematic's own parasitic (sampling switch, comparator input, kick) at 27.7 fF; the extracted
# one is 0.48 % (7.5 fF of 16 units) below what the static extracted capacitance predicts (the
# coupling to the comparator outputs, which swing, is the largest term left out): carried as
# wiring.
TOP_SCHEMATIC_PAR_F = 27.7e-15
TOP_WIRE_DYNAMIC_F = 7.5e-15


def unit_cap_f(side_um: float) -> float:
    """One unit as drawn (cells/dac_array): two halves side x side/2 (perimeter 6 side)."""
    return CMIM_F_PER_UM2 * side_um ** 2 + CMIM_F_PER_UM * 6 * side_um


def top_wire_f(side_um: float) -> float:
    return TOP_WIRE_F0 + TOP_WIRE_DYNAMIC_F + TOP_WIRE_F_PER_UM * side_um


def top_fringe_f(side_um: float) -> float:
    return TOP_FRINGE_F0 + TOP_FRINGE_F_PER_UM * side_um


def top_gain_spread(side_um: float) -> float:
    """ln(gain_schematic / gain_layout) for units of this side: what the layout adds to TOP."""
    return (top_wire_f(side_um) - top_fringe_f(side_um)) / (2 ** N_BITS * unit_cap_f(side_um))


def top_gain_spread_max() -> float:
    """Largest spread the budget allows: half of it on each side of 1 at the outer transition."""
    return 2 * TOP_GAIN_LSB_BUDGET / TOP_GAIN_FAR_LSB


def top_plate_budget(side_um: float, p_sch_f: float = TOP_SCHEMATIC_PAR_F) -> dict:
    """Trim capacitor that centres the schematic's and the layout's gains about 1.

    gain_sch = 16 Cu / (15 Cu + X),   gain_lay = 16 (Cu + d) / (15 (Cu + d) + X + Pw),
    X = Ct + P_sch; centred when gain_sch * gain_lay = 1 (bisection on X)."""
    cu, pw, d = unit_cap_f(side_um), top_wire_f(side_um), top_fringe_f(side_um)
    n = 2 ** N_BITS

    def g_sch(x):
        return n * cu / (N_UNITS * cu + x)

    def g_lay(x):
        return n * (cu + d) / (N_UNITS * (cu + d) + x + pw)
    lo, hi = 0.0, 4 * cu
    for _ in range(60):
        x = (lo + hi) / 2
        if g_sch(x) * g_lay(x) > 1:
            lo = x
        else:
            hi = x
    ct = x - p_sch_f
    return {"unit_cap_f": cu, "wire_f": pw, "fringe_f": d, "schematic_par_f": p_sch_f,
            "x_f": x, "trim_cap_f": ct, "trim_side_um": cmim_side_um(ct) if ct > 0 else 0.0,
            "gain_schematic": g_sch(x), "gain_layout": g_lay(x),
            "outer_error_lsb": TOP_GAIN_FAR_LSB * abs(g_sch(x) - 1),
            "spread": top_gain_spread(side_um), "spread_max": top_gain_spread_max()}


def cmim_side_um(c_f: float) -> float:
    """Side of a square cmim of capacitance c_f (area and perimeter terms)."""
    a, b = CMIM_F_PER_UM2, CMIM_F_PER_UM * 4
    return (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)


def replica_side_um(side_um: float) -> float:
    """The replica (REFN) plate: one square cmim of the 15 units' capacitance."""
    return cmim_side_um(N_UNITS * unit_cap_f(side_um))
