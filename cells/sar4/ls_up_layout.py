"""ls_up: 1.2 V -> 3.3 V level shifter layout (klayout.db), matching ls_up.spice.

Usage: python ls_up_layout.py OUT.gds

One strip (slab.layout.mosrow): NMOS row lv inverter | input pair MN1 MN2 (shared VSS strip) |
output nmos; PMOS row lv pmos (its own NWell on VDDL) | cross-coupled pair | output pmos (NWell
on VDDH). `segments()` gives the devices with the nets renamed, for the quantizer block, which
draws the shifters in its own strip.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from slab.layout.mosrow import Seg, cell_layout  # noqa: E402

CELL = "ls_up"
PINS = ("IN", "OUT", "OUTB", "VDDL", "VDDH", "VSS")


def segments(net=lambda n: n, flip=False):
    """(NMOS segments, PMOS segments); net maps a cell net to the caller's name."""
    n = [Seg("mln", 0.3, 0.13, [net("INB"), net("VSS")], [net("IN")], hv=False),              # XMLN
         Seg("mn", 2.0, 0.45, [net("NA"), net("VSS"), net("NB")], [net("IN"), net("INB")]),   # XMN1 XMN2
         Seg("bn", 0.5, 0.45, [net("OUT"), net("VSS"), net("OUTB")], [net("NA"), net("NB")])]  # XBN1 XBN2
    p = [Seg("mlp", 0.6, 0.13, [net("INB"), net("VDDL")], [net("IN")], pmos=True, hv=False, bulk=net("VDDL")),
         Seg("mp", 0.3, 1.0, [net("NA"), net("VDDH"), net("NB")], [net("NB"), net("NA")], pmos=True,
             bulk=net("VDDH")),                                                               # XMP1 XMP2
         Seg("bp", 1.0, 0.4, [net("OUT"), net("VDDH"), net("OUTB")], [net("NA"), net("NB")], pmos=True,
             bulk=net("VDDH"))]                                                               # XBP1 XBP2
    if flip:
        n.reverse()
        p.reverse()
    return n, p


def build():
    return cell_layout(CELL, [segments()], PINS)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python ls_up_layout.py OUT.gds")
    build().write(sys.argv[1])
