"""samp_switch: hv transmission gate layout (klayout.db), matching samp_switch.spice.

Usage: python samp_switch_layout.py OUT.gds

One strip (slab.layout.mosrow): the nmos (gate S) below, the pmos (gate SB, NWell on VDDH) above,
A and B joined across the rows. `segments()` gives the devices with the nets renamed, for the
quantizer block's strip.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from slab.layout.mosrow import Seg, cell_layout  # noqa: E402

CELL = "samp_switch"
PINS = ("A", "B", "S", "SB", "VDDH", "VSS")


def segments(net=lambda n: n, flip=False):
    """(NMOS segments, PMOS segments); net maps a cell net to the caller's name."""
    n = [Seg("mn", 1.0, 0.45, [net("A"), net("B")], [net("S")], bulk=net("VSS"))]             # XMN
    p = [Seg("mp", 2.0, 0.4, [net("A"), net("B")], [net("SB")], pmos=True, bulk=net("VDDH"))]  # XMP
    return n, p


def build():
    return cell_layout(CELL, [segments()], PINS)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python samp_switch_layout.py OUT.gds")
    build().write(sys.argv[1])
