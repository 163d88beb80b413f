"""Simulation layer: corner sections, deck rendering, batch ngspice, Monte Carlo.

Stable API (other labs build on it):

    from slab.spice import Deck, run_decks, run_one, corner_section, get_corner, ci_corners, run_mc

    Deck(name, text, group="spice", files={}, timeout=None)
        One run; written to build/<group>/<name>/<name>.spice with the kit .spiceinit beside
        (spiceinit.j2: the kit file plus `set num_threads=1`). `files` are extra files written beside.
    run_decks(decks, jobs=None, timeout=300, check=True) -> list[dict]
        Runs `ngspice -b` in a pool (jobs: SLAB_JOBS or min(2, cores)), env from
        slab.paths.kit_env(). Each dict maps every `name = value` line of the log (`meas` results,
        `echo "x = $&x"`) to a float; a failed meas gives nan; keys _deck, _log, _seconds.
        Any ngspice error (non-zero exit, "Error", timestep too small, unknown subckt, ...) or a
        timeout raises SlabError naming the deck and the log tail (check=False: {"_error": msg}).
    corner_section(corner, kind="hv", mismatch=None, cap=True) -> str
        `.lib cornerMOShv.lib mos_ss` (+ lv, + cornerCAP.lib), `.temp`, `.param vdd= vdd_logic=`
        for a corner named in spec/corners.yaml; "mc_tt_27_3v3" selects the _mismatch sections.
    get_corner(name) -> Corner(name, mos, cap, temp, vdd, vdd_logic, mismatch)
    ci_corners() / long_corners(): tt + two extremes / 5 processes x 3 temperatures.
    render_file(path, **ctx) -> str: a Jinja2 deck template with corner_section() available.
    run_mc(name, circuit, body, n, seed=1, batch=15) -> list[dict]
        Monte Carlo, one ngspice process per batch of 15 samples (setseed, dowhile, reset);
        `body` is the per-sample control text; reproducible bit for bit for given (n, seed, batch).
    parse_output(log_text) -> dict
"""
from slab.spice.corners import (Corner, ci_corners, corner_section, get_corner,  # noqa: F401
                                long_corners)
from slab.spice.mc import mc_decks, run_mc  # noqa: F401
from slab.spice.runner import (Deck, parse_output, render_file, run_decks,  # noqa: F401
                               run_one, default_jobs)
