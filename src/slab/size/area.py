"""Area model of the sizing goal: DAC array + unit switches + comparator input pair, in um2.

Every rule value comes from slab.layout.rules (the kit's named rules); this module only states
how they combine. The model follows the drawn cells:

- DAC array (cells/dac_array/dac_array.py): each unit cap is split in two halves (slab.layout.draw
  .half_unit); 30 core halves in a 6 x 5 grid plus a ring of dummy halves, 8 x 7 sites. The site
  pitch is a half cap plus the MIM-to-MIM gap, where the gap is the largest of TopMetal1 space
  between plates that reach TV1.d - MIM.d past each MIM, MIM.b, twice MIM.c plus a Metal5 space
  (MN_E, wide lines), and MIM.e; in x the pitch is at least one Metal4 lane per core row. The dummy
  ring sits one more TM1.b-derived step out. Guard ring and pins are left out (a constant).
- MOS devices (unit switches, comparator input pair): the thick-oxide device's Activ box
  (fingers of gate length L, contacted source/drain strips between them, CNT_F + CNT_A + CNT_C at
  the ends; finger width W/ng, at least a contact's width of Activ), plus the poly end caps GAT_C,
  grown by the ThickGateOx extension TGO_A (nmos) or the NWell enclosure NW_C1 (pmos, which is the
  larger). Gate contacts and wiring are shared, not counted.

`array_area_um2` is checked against the bounding box of the drawn array in tests/test_size_dac.py.
"""
from __future__ import annotations

from slab.layout import rules as R

N_UNITS = 15
CORE_COLS, CORE_ROWS = 6, 5          # the 30 halves of cells/dac_array (PLAN)
SITE_COLS, SITE_ROWS = CORE_COLS + 2, CORE_ROWS + 2   # with the dummy ring
PAIR_FINGERS = 2                     # comparator input devices drawn with two fingers

# smallest contacted Activ width (one contact plus its Activ enclosure): the switch width floor
HV_WMIN_UM = R.snap(R.CNT_A + 2 * R.CNT_C)


def array_pitch(cap_w: float, cap_l: float) -> dict:
    """Site pitch of the drawn array for a unit cap of cap_w x cap_l um."""
    from slab.layout.draw import half_unit
    hw, hl = half_unit(cap_w, cap_l)
    tm_ext = max(R.TV1_D - R.MIM_D, 0.0)
    gap = R.snap(max(R.TM1_B + 2 * tm_ext, R.MIM_B, 2 * R.MIM_C + R.MN_E, R.MIM_E + tm_ext))
    lane_pitch = R.snap(R.VN_A + 2 * R.VN_C1) + R.MN_B
    px = R.snap_even(max(hw + gap, CORE_ROWS * lane_pitch))
    py = R.snap_even(hl + gap)
    extra_x = R.snap_even(max(R.TM1_B + tm_ext - (px - hw) / 2, 0.0))
    extra_y = R.snap_even(max(R.TM1_B + tm_ext - (py - hl) / 2, 0.0))
    return {"half_w": hw, "half_l": hl, "gap": gap, "px": px, "py": py,
            "extra_x": extra_x, "extra_y": extra_y}


def array_area_um2(cap_w: float, cap_l: float) -> float:
    """Sites of the array (core and dummy ring), without the guard ring."""
    p = array_pitch(cap_w, cap_l)
    return (SITE_COLS * p["px"] + 2 * p["extra_x"]) * (SITE_ROWS * p["py"] + 2 * p["extra_y"])


def mos_footprint_um2(w: float, l: float, ng: int = 1, kind: str = "n") -> float:
    """Drawn area of one thick-oxide device (see the module text)."""
    sd_inner = 2 * R.CNT_F + R.CNT_A             # shared source/drain strip between two gates
    sd_end = R.CNT_F + R.CNT_A + R.CNT_C         # contacted strip at either end
    x = ng * l + (ng - 1) * sd_inner + 2 * sd_end
    y = max(w / ng, HV_WMIN_UM) + 2 * R.GAT_C
    grow = R.TGO_A if kind == "n" else max(R.NW_C1, R.TGO_A)
    return (x + 2 * grow) * (y + 2 * grow)


def switch_area_um2(nw: float, nl: float, pw: float, pl: float) -> float:
    """Bottom-plate switches of all 15 units."""
    return N_UNITS * (mos_footprint_um2(nw, nl, 1, "n") + mos_footprint_um2(pw, pl, 1, "p"))


def pair_area_um2(w: float, l: float) -> float:
    """The comparator's two input devices."""
    return 2 * mos_footprint_um2(w, l, PAIR_FINGERS, "n")


def total_area(cap_w, cap_l, nw, nl, pw, pl, pair_w, pair_l) -> dict:
    a = {"array_um2": array_area_um2(cap_w, cap_l),
         "switches_um2": switch_area_um2(nw, nl, pw, pl),
         "pair_um2": pair_area_um2(pair_w, pair_l)}
    a["total_um2"] = sum(a.values())
    return a
