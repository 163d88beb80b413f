"""PNG of a layout in KLayout's view with the kit's layer properties (klayout -zz)."""
from __future__ import annotations

from pathlib import Path

from slab.errors import SlabError
from slab.signoff.tools import KLAYOUT_TECH, run

_SCRIPT = """
import pya
view = pya.LayoutView()
view.load_layout($gds, True)
view.load_layer_props($lyp)
view.max_hier()
view.zoom_fit()
view.save_image($png, int($w), int($h))
"""


def picture(gds: Path, png: Path, width: int = 1200, height: int = 1400, timeout: float = 120) -> Path:
    gds, png = Path(gds).resolve(), Path(png).resolve()
    if not gds.is_file():
        raise SlabError(f"no layout {gds}")
    png.parent.mkdir(parents=True, exist_ok=True)
    script = png.with_suffix(".view.py")
    script.write_text(_SCRIPT.replace("$gds", repr(str(gds))).replace("$png", repr(str(png)))
                      .replace("$lyp", repr(str(KLAYOUT_TECH / "sg13g2.lyp")))
                      .replace("$w", str(width)).replace("$h", str(height)))
    if png.exists():
        png.unlink()
    code, _ = run(["klayout", "-zz", "-r", str(script)], png.parent, png.with_suffix(".log"), timeout)
    if code != 0 or not png.is_file():
        raise SlabError(f"KLayout wrote no picture (log {png.with_suffix('.log')})")
    return png
