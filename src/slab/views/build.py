"""Write the committed views of the DAC and the quantizer core (`python -m slab.views`)."""
from __future__ import annotations

from pathlib import Path

from slab.errors import SlabError
from slab.paths import BUILD, CELLS
from slab.views import veriloga, xschem

DAC_VIEWS = CELLS / "dac" / "views"
SAR_VIEWS = CELLS / "sar4" / "views"
DAC_FILES = [CELLS / "dac" / "dac15.spice", CELLS / "dac" / "dac_unit.spice"]
SAR_FILES = [CELLS / "sar4" / f for f in ("sar4.spice", "ls_up.spice", "ls_down.spice", "samp_switch.spice")] \
    + [CELLS / "comparator" / "comparator.spice"]
LOGIC_NETLIST = BUILD / "sar4" / "logic" / "sar4_logic.spice"
# the synthesised logic's pins as documented in cells/sar4/sar4.spice (used when it is not built)
LOGIC_PINS = (["clk", "rst_n", "cmp", "samp", "cmp_clk"] + [f"sel_{k}" for k in range(15)]
              + [f"dout_{k}" for k in range(4)] + ["valid", "VDD", "VSS"])


def logic_pins() -> list[str]:
    if LOGIC_NETLIST.exists():
        subs = xschem.read_subckts([LOGIC_NETLIST])
        if "sar4_logic" in subs:
            return subs["sar4_logic"].pins
    return LOGIC_PINS


def dac_views() -> list[Path]:
    out = [veriloga.write_va()]
    out += xschem.write_views("dac15", DAC_FILES, DAC_VIEWS)
    return out


def sar4_views() -> list[Path]:
    missing = [str(f) for f in SAR_FILES if not f.exists()]
    if missing:
        raise SlabError("quantizer core netlists missing: " + ", ".join(missing))
    return xschem.write_views("sar4", SAR_FILES, SAR_VIEWS, lib_dirs=[DAC_VIEWS],
                              primitive_pins={"sar4_logic": logic_pins()})
