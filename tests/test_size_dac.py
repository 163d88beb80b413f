"""`slab size dac`: area model, short optimiser runs (parallel, resumable), user errors, the accepted
sizes re-simulated, and a one-dimensional sweep of the unit cap around the chosen size."""
import math
import os
import sqlite3
import subprocess
import sys
import time

import pytest
import yaml

from slab.layout import rules as R
from slab.paths import ROOT
from slab.size import area as A
from slab.size import dac
from slab.size.dac import SIZE_KEYS, SIZES_FILE

TT = "tt_27_3v3"


def _slab(args, tmp_path, timeout=600):
    env = dict(os.environ, SLAB_BUILD=str(tmp_path / "build"))
    return subprocess.run([sys.executable, "-m", "slab.cli", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=timeout)


# ---------------------------------------------------------------- area model

def test_area_model_matches_drawn_array(tmp_path):
    """The model's site grid is the drawn array's: MIM extent + one gap = modelled width/height."""
    import klayout.db as db
    from slab.labs import lab5
    s = dac.load_sizes()
    gds = tmp_path / "a.gds"
    lab5.build_gds(lab5.REF_DIR, gds)
    ly = db.Layout()
    ly.read(str(gds))
    bb = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*R.MIM))).bbox()
    w, h = bb.width() * ly.dbu, bb.height() * ly.dbu
    p = A.array_pitch(s.cw, s.cl)
    assert w - p["half_w"] + p["px"] == pytest.approx(A.SITE_COLS * p["px"] + 2 * p["extra_x"], abs=0.011)
    assert h - p["half_l"] + p["py"] == pytest.approx(A.SITE_ROWS * p["py"] + 2 * p["extra_y"], abs=0.011)
    assert A.array_area_um2(s.cw, s.cl) == pytest.approx(
        (w - p["half_w"] + p["px"]) * (h - p["half_l"] + p["py"]), rel=1e-3)


def test_device_footprints_follow_rules():
    assert A.HV_WMIN_UM == pytest.approx(R.CNT_A + 2 * R.CNT_C)
    n = A.mos_footprint_um2(1.0, 0.45, 1, "n")
    assert n > 1.0 * 0.45                                  # more than the gate
    assert A.mos_footprint_um2(1.0, 0.45, 1, "p") > n     # NWell enclosure is the larger growth
    assert A.mos_footprint_um2(2.0, 0.45) > n and A.mos_footprint_um2(1.0, 0.9) > n
    # a bigger unit cap never gives a smaller array
    sides = [2.3 + 0.05 * k for k in range(60)]
    areas = [A.array_area_um2(x, x) for x in sides]
    assert all(b >= a for a, b in zip(areas, areas[1:]))


# ---------------------------------------------------------------- user errors

@pytest.mark.parametrize("args, msg", [
    (["--trials", "0"], "--trials must be at least 1 (got 0)"),
    (["--goal", "speed"], "Invalid value for '--goal'"),
    (["--bound", "cap_side_um=13:14"], "must lie inside"),
    (["--bound", "widthx=1:2"], "unknown variable 'widthx'"),
    (["--resume"], "--resume: no study at"),
])
def test_bad_input_is_one_line_error(tmp_path, args, msg):
    p = _slab(["size", "dac", *args], tmp_path, timeout=60)
    assert p.returncode == 2, p.stderr
    assert msg in p.stderr and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1


def test_bad_corner_is_one_line_error(tmp_path):
    p = _slab(["size", "dac", "--bench", "--corners", "nowhere_1"], tmp_path, timeout=60)
    assert p.returncode == 2
    assert "unknown corner 'nowhere_1'" in p.stderr and "Traceback" not in p.stderr


def test_bad_sizes_file_is_one_line_error(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text("unit_cap_w_um: 0.5\n")
    p = _slab(["size", "dac", "--bench", "--sizes", str(bad)], tmp_path, timeout=60)
    assert p.returncode == 2 and "missing keys" in p.stderr and "Traceback" not in p.stderr


def test_infeasible_space_names_the_closest_trial(tmp_path):
    """Caps of at most 2.4 um cannot meet 0.3 %: the run says so and shows the closest trial."""
    p = _slab(["size", "dac", "--trials", "2", "--jobs", "2", "--corners", TT,
               "--bound", "cap_side_um=2.3:2.4"], tmp_path)
    print(p.stderr[-1500:])
    assert p.returncode == 2
    err = p.stderr.strip().splitlines()[-1]
    assert "no feasible sizing in 2 trials: the search space is infeasible as bounded" in err
    assert "closest trial" in err and "unit_cap_sigma_upper95@mc" in err
    assert (tmp_path / "build" / "size" / "dac_sizing.png").exists()


# ---------------------------------------------------------------- short run, resume

def test_short_parallel_run_and_resume(tmp_path):
    t = time.time()
    p = _slab(["size", "dac", "--goal", "area", "--trials", "3", "--jobs", "2", "--corners", TT],
              tmp_path)
    print(p.stdout[-2500:], p.stderr[-1500:], f"{time.time() - t:.1f} s")
    assert p.returncode == 0
    out = tmp_path / "build" / "size"
    data = yaml.safe_load((out / "dac_sizes.yaml").read_text())
    for k in SIZE_KEYS:
        assert k in data
    assert data["trials"] == 3
    # every constraint of the best point met, with its margin written
    assert data["constraints"] and all(v["margin"] >= 0 for v in data["constraints"].values())
    assert {"unit_cap_sigma_upper95@mc", "offset_sigma_upper95@mc", f"decision_time@{TT}",
            f"ktc_noise_3sigma@{TT}", f"dac_settling@{TT}"} <= set(data["constraints"])
    assert data["area_um2"]["total"] == pytest.approx(dac.load_sizes(out / "dac_sizes.yaml").area()["total_um2"],
                                                      abs=0.01)
    doc = (out / "dac_sizing.md").read_text()
    assert "## Best feasible so far" in doc and "## Infeasible trials (kept)" in doc
    assert (out / "dac_sizing.png").stat().st_size > 1000
    # the study: 3 complete trials in SQLite; --resume to 4 runs exactly one more
    db = out / "dac_study.db"

    def n_complete():
        with sqlite3.connect(db) as c:
            return c.execute("select count(*) from trials where state='COMPLETE'").fetchone()[0]
    assert n_complete() == 3
    p = _slab(["size", "dac", "--trials", "4", "--jobs", "2", "--corners", TT, "--resume"], tmp_path)
    assert p.returncode == 0, p.stderr[-1500:]
    assert "resume: 3 finished trials" in p.stdout
    assert n_complete() == 4
    assert yaml.safe_load((out / "dac_sizes.yaml").read_text())["trials"] == 4


# ---------------------------------------------------------------- the accepted sizes

@pytest.fixture(scope="module")
def evaluator():
    from slab.spice import ci_corners
    return dac.Evaluator([c.name for c in ci_corners()], 30, dac.CMP_MC_RUNS, "size/test")


def test_accepted_sizes_meet_every_constraint(evaluator):
    """Re-simulated from cells/dac/sizes.yaml: every constraint met, figures as the optimiser wrote."""
    s = dac.load_sizes()
    written = yaml.safe_load(SIZES_FILE.read_text())
    r = evaluator(s, "accepted", jobs=2)
    for k, v in r["constraints"].items():
        print(f"{k:32s} {v['value']:.4g} (limit {v['limit']:.4g}, margin {v['margin'] * 100:.2f} %)")
    assert r["feasible"]
    assert set(r["constraints"]) == set(written["constraints"])
    for k, v in r["constraints"].items():
        assert v["margin"] >= 0, k
        # fixed seeds: the Monte Carlo figures repeat; the rest to the bench's precision
        assert v["value"] == pytest.approx(written["constraints"][k]["value"], rel=0.02, abs=1e-6), k
    assert r["area"]["total_um2"] == pytest.approx(written["area_um2"]["total"], abs=0.01)


def test_chosen_unit_cap_is_smallest_within_one_step(evaluator):
    """One-dimensional sweep of the unit cap, other sizes fixed: the chosen side meets every
    constraint, one and two search steps smaller do not. With the fixed seed the MC sigma scales
    exactly as 1/side (same draws), so every smaller cap fails as well."""
    from concurrent.futures import ThreadPoolExecutor
    s = dac.load_sizes()
    step = dac.SPACE["cap_side_um"][2]
    sides = [round(s.cw - k * step, 4) for k in (2, 1, 0)]
    pts = [dac.Sizes(x, x, s.nw, s.nl, s.pw, s.pl, s.qw, s.ql) for x in sides]
    with ThreadPoolExecutor(2) as pool:
        res = list(pool.map(lambda p: evaluator(p, f"sweep_{p.cw:g}", jobs=1), pts))
    for x, r in zip(sides, res):
        miss = [k for k, v in r["constraints"].items() if v["margin"] < 0]
        print(f"side {x:.2f} um: sigma95 {r['ev']['mc']['_extra']['sigma_upper95_pct']:.4f} %, misses {miss}")
    assert res[2]["feasible"]
    assert not res[1]["feasible"] and not res[0]["feasible"]
    prod = [r["ev"]["mc"]["unit_cap_sigma"] * x for x, r in zip(sides, res)]
    assert max(prod) / min(prod) < 1.005
    # the sweep's smallest feasible side is the chosen one: within one step (here: equal)
    feasible = [x for x, r in zip(sides, res) if r["feasible"]]
    assert min(feasible) - s.cw <= step + 1e-9 and s.cw - min(feasible) <= step + 1e-9


@pytest.mark.slow
def test_forty_trials_on_four_cores(tmp_path):
    """The issue's run: 40 trials with --jobs 4 in under 10 minutes, result feasible."""
    t = time.time()
    p = _slab(["size", "dac", "--goal", "area", "--trials", "40", "--jobs", "4"], tmp_path, timeout=900)
    dt = time.time() - t
    print(p.stdout[-3000:], f"{dt:.0f} s")
    assert p.returncode == 0, p.stderr[-1500:]
    assert dt < 600
    data = yaml.safe_load((tmp_path / "build" / "size" / "dac_sizes.yaml").read_text())
    assert data["trials"] == 40 and all(v["margin"] >= 0 for v in data["constraints"].values())
    assert not math.isnan(data["area_um2"]["total"])
