"""Named SG13G2 layout rule values and layer numbers: the only place drawing code gets numbers from.

Values are the kit's documented rules (libs.tech/klayout/tech/drc/docs/main_rules.md and
extra_rules.md; the same figures are in rule_decks/sg13g2_tech_default.json, which
`kit_mismatches()` compares against). Units: um and um2.
"""
from __future__ import annotations

import json

from slab.paths import KIT

GRID = 0.005            # manufacturing grid (OffGrid rules)

# Layers (layer, datatype), from rule_decks/layers_def.drc
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3, METAL3_PIN, METAL3_TEXT = (30, 0), (30, 2), (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT = (126, 0), (126, 2), (126, 25)

# Front end: substrate tie (guard ring)
ACT_A = 0.15            # Act.a  min Activ width
PSD_A = 0.31            # pSD.a  min pSD width
PSD_C1 = 0.03           # pSD.c1 min pSD enclosure of P+Activ in PWell
CNT_A = 0.16            # Cnt.a  Cont width (min and max)
CNT_B = 0.18            # Cnt.b  min Cont space
CNT_C = 0.07            # Cnt.c  min Activ enclosure of Cont
M1_A = 0.16             # M1.a   min Metal1 width
M1_C1 = 0.05            # M1.c1  min Metal1 endcap enclosure of Cont

# Metal2..Metal5 and Via1..Via4 (same values on every level: Mn_*, Vn_*)
MN_A = 0.20             # Mn.a   min width
MN_B = 0.21             # Mn.b   min space
MN_D = 0.144            # Mn.d   min metal area (um2)
MN_E = 0.24             # Mn.e   min space if one line is wider than MN_E_W
MN_E_W = 0.39
VN_A = 0.19             # Vn.a   via width (min and max)
VN_B = 0.22             # Vn.b   min via space
VN_C1 = 0.05            # Vn.c1  min metal endcap enclosure of via
V1_C1 = 0.05            # V1.c1  min Metal1 endcap enclosure of Via1

# Top metal and MIM
TV1_A = 0.42            # TV1.a  TopVia1 width (also used for Vmim, as the kit's cmim PCell does)
TV1_B = 0.42            # TV1.b  min TopVia1 space
TV1_C = 0.10            # TV1.c  min Metal5 enclosure of TopVia1
TV1_D = 0.42            # TV1.d  min TopMetal1 enclosure of TopVia1
TM1_A = 1.64            # TM1.a  min TopMetal1 width
TM1_B = 1.64            # TM1.b  min TopMetal1 space
MIM_A = 1.14            # MIM.a  min MIM width
MIM_B = 0.60            # MIM.b  min MIM space
MIM_C = 0.60            # MIM.c  min Metal5 enclosure of MIM
MIM_D = 0.36            # MIM.d  min MIM enclosure of TopVia1/Vmim
MIM_E = 0.60            # MIM.e  min TopMetal1 space to MIM
MIM_F = 1.30            # MIM.f  min MIM area per device (um2)
VMIM_SPACE = 0.84       # Vmim spacing used by the kit's cmim PCell (cmim_code.py cont_dist)

# Transistors (comparator layout): thick-oxide (3.3 V) devices, wells, poly contacts
GATPOLY = (5, 0)
THICKGATEOX = (44, 0)
NWELL = (31, 0)
ACT_B = 0.21            # Act.b  min Activ space
GAT_B = 0.18            # Gat.b  min GatPoly space
GAT_B1 = 0.25           # Gat.b1 min space between unrelated 3.3 V gates over Activ
GAT_C = 0.18            # Gat.c  min GatPoly end cap over Activ
GAT_D = 0.07            # Gat.d  min GatPoly space to Activ
CNT_D = 0.07            # Cnt.d  min GatPoly enclosure of Cont
CNT_E = 0.14            # Cnt.e  min Cont on GatPoly space to Activ
CNT_F = 0.11            # Cnt.f  min Cont on Activ space to GatPoly
M1_B = 0.18             # M1.b   min Metal1 space
M1_D = 0.09             # M1.d   min Metal1 area (um2)
V1_C = 0.01             # V1.c   min Metal1 enclosure of Via1
TGO_A = 0.27            # TGO.a  min ThickGateOx extension over Activ
TGO_B = 0.27            # TGO.b  min ThickGateOx space to Activ outside it
TGO_C = 0.34            # TGO.c  min ThickGateOx extension over GatPoly over Activ
PSD_C = 0.18            # pSD.c  min pSD enclosure of P+Activ in NWell
PSD_D1 = 0.03           # pSD.d1 min pSD space to N+Activ in NWell
PSD_I1 = 0.40           # pSD.i1 min pSD enclosure of a PFET gate inside ThickGateOx
NW_A = 0.62             # NW.a   min NWell width
NW_C1 = 0.62            # NW.c1  min NWell enclosure of P+Activ inside ThickGateOx
NW_D1 = 0.62            # NW.d1  min NWell space to N+Activ inside ThickGateOx
NW_E = 0.24             # NW.e   min NWell enclosure of an NWell tie (N+Activ)
NW_F = 0.24             # NW.f   min NWell space to a substrate tie outside ThickGateOx

# Top metal 2 (sar4_core: the DAC top plate over its dummy ring to the comparator)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TV2_A = 0.90            # TV2.a  TopVia2 width (min and max)
TV2_C = 0.50            # TV2.c  min TopMetal1 enclosure of TopVia2
TV2_D = 0.50            # TV2.d  min TopMetal2 enclosure of TopVia2
TM2_A = 2.00            # TM2.a  min TopMetal2 width

# cap_cmim model constants (sg13g2_tech.json: cmim_caspec 1.5m F/m2, cmim_cpspec 40p F/m)
CMIM_CA_FF_UM2 = 1.5    # fF/um2
CMIM_CP_FF_UM = 0.04    # fF/um

_KIT_KEYS = {
    "ACT_A": "Act_a", "PSD_A": "pSD_a", "PSD_C1": "pSD_c1", "CNT_A": "Cnt_a", "CNT_B": "Cnt_b",
    "CNT_C": "Cnt_c", "M1_A": "M1_a", "M1_C1": "M1_c1", "MN_A": "Mn_a", "MN_B": "Mn_b",
    "MN_E": "Mn_e", "MN_D": "Mn_d", "MN_E_W": "Mn_e_w", "VN_A": "Vn_a", "VN_B": "Vn_b", "VN_C1": "Vn_c1",
    "V1_C1": "V1_c1", "TV1_A": "TV1_a", "TV1_B": "TV1_b", "TV1_C": "TV1_c", "TV1_D": "TV1_d",
    "TM1_A": "TM1_a", "TM1_B": "TM1_b", "MIM_A": "Mim_a", "MIM_B": "Mim_b", "MIM_C": "Mim_c",
    "MIM_D": "Mim_d", "MIM_E": "Mim_e", "MIM_F": "Mim_f", "GRID": "grid",
    "ACT_B": "Act_b", "GAT_B": "Gat_b", "GAT_B1": "Gat_b1", "GAT_C": "Gat_c", "GAT_D": "Gat_d",
    "CNT_D": "Cnt_d", "CNT_E": "Cnt_e", "CNT_F": "Cnt_f", "M1_B": "M1_b", "M1_D": "M1_d", "V1_C": "V1_c",
    "TGO_A": "TGO_a", "TGO_B": "TGO_b", "TGO_C": "TGO_c", "PSD_C": "pSD_c", "PSD_D1": "pSD_d1",
    "PSD_I1": "pSD_i1", "TV2_A": "TV2_a", "TV2_C": "TV2_c", "TV2_D": "TV2_d", "TM2_A": "TM2_a", "NW_A": "NW_a", "NW_C1": "NW_c1", "NW_D1": "NW_d1", "NW_E": "NW_e", "NW_F": "NW_f",
}


def kit_mismatches() -> dict:
    """Rules whose value here differs from the kit's sg13g2_tech_default.json: {name: (ours, kit)}."""
    path = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    kit = json.loads(path.read_text())["drc_rules"]
    g = globals()
    return {k: (g[k], float(kit[v])) for k, v in _KIT_KEYS.items() if abs(g[k] - float(kit[v])) > 1e-9}


def snap(x: float) -> float:
    """Round up to the manufacturing grid."""
    import math
    return round(math.ceil(round(x / GRID, 6)) * GRID, 6)


def snap_even(x: float) -> float:
    """Round up to twice the grid, so that half of it is still on grid (pitches)."""
    import math
    return round(math.ceil(round(x / (2 * GRID), 6)) * 2 * GRID, 6)
