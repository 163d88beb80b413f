"""Single sign-off steps on the reference DAC array, for make: `python -m slab.signoff STEP`.

STEP: gds drc lvs rules pex weights picture. Outputs under build/dac_array/; exit 1 on a failed
check, 2 on a user error.
"""
import shutil
import sys

import click

from slab.errors import SlabError, run_main
from slab.paths import build_dir


def main(argv):
    from slab.labs import lab5
    from slab.signoff import drc, lvs, pex, rules, weights
    from slab.signoff.picture import picture
    if len(argv) != 1:
        raise SlabError("usage: python -m slab.signoff gds|drc|lvs|rules|pex|weights|picture")
    step = argv[0]
    out = build_dir("dac_array")
    gds = out / "dac_array.gds"
    sizes = out / "sizes.yaml"
    if step == "gds":
        shutil.copy(lab5.SIZES, sizes)
        secs = lab5.build_gds(lab5.REF_DIR, gds, sizes)
        w, h, a = lab5.layout_area_um2(gds)
        click.echo(f"gds: {gds} {w:.2f} x {h:.2f} um = {a:.0f} um2 ({secs:.1f} s)")
        return 0
    if not gds.is_file() or not sizes.is_file():
        raise SlabError(f"{gds} missing: run `make gds` first")
    if step == "drc":
        r = drc.run_drc(gds, out / "drc")
        click.echo(f"drc: {r.summary()} ({r.seconds:.1f} s) {r.report}")
        return 0 if r.total == 0 else 1
    if step == "lvs":
        r = lvs.run_lvs(gds, lab5.REF_DIR / lab5.NETLIST, out / "lvs", lab5.sizes_params(sizes))
        click.echo(f"lvs: {r.summary()} ({r.seconds:.1f} s) {r.lvsdb}")
        for p in r.problems:
            click.echo(f"  {p}")
        return 0 if r.clean else 1
    if step == "rules":
        r = rules.run_rules(gds, out / "rules")
        click.echo(f"rules: {r.summary()} ({r.seconds:.1f} s) {r.report} {r.log}")
        return 0 if not r.errors else 1
    if step in ("pex", "weights"):
        r = pex.run_pex(gds, out / "pex")
        w = r.weights()
        click.echo(f"pex: {len(w)} units, {min(r.unit_ff.values()):.3f}..{max(r.unit_ff.values()):.3f} fF "
                   f"({r.seconds:.1f} s) {r.netlist}")
        if step == "pex":
            return 0
        res = weights.check(w)
        click.echo(f"weights: spread {res['weight_spread_pct'][0]:+.3f}..{res['weight_spread_pct'][1]:+.3f} %, "
                   f"in-band error {res['inband_err_dbfs']:.1f} dBFS, limit {res['limit_dbfs']:.1f} dBFS")
        return 0 if res["passed"] else 1
    if step == "picture":
        click.echo(f"picture: {picture(gds, out / 'dac_array.png')}")
        return 0
    raise SlabError(f"unknown step '{step}'")


if __name__ == "__main__":
    run_main(main, sys.argv[1:])
