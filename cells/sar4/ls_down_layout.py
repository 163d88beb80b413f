"""ls_down: 3.3 V -> 1.2 V inverting level shifter layout (klayout.db), matching ls_down.spice.

Usage: python ls_down_layout.py OUT.gds

One strip (slab.layout.mosrow): an hv inverter whose pmos sits in an NWell on VDDL.
`segments()` gives the devices with the nets renamed, for the quantizer block's strip.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from slab.layout.mosrow import Seg, cell_layout  # noqa: E402

CELL = "ls_down"
PINS = ("IN", "OUTB", "VDDL", "VSS")


def segments(net=lambda n: n, flip=False):
    """(NMOS segments, PMOS segments); net maps a cell net to the caller's name."""
    n = [Seg("mn", 0.5, 0.45, [net("OUTB"), net("VSS")], [net("IN")])]                       # XMN
    p = [Seg("mp", 1.0, 0.4, [net("OUTB"), net("VDDL")], [net("IN")], pmos=True, bulk=net("VDDL"))]  # XMP
    return n, p


def build():
    return cell_layout(CELL, [segments()], PINS)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python ls_down_layout.py OUT.gds")
    build().write(sys.argv[1])
