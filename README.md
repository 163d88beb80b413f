# slab: DEM DAC and 4-bit SAR quantizer labs on IHP SG13G2

```sh
make run     # creates .venv, installs everything (Debian packages too), runs `slab lab 1 --ref`
make test    # same install, then the whole pytest suite (what CI runs through .ci/run)
```

After either, `. .venv/bin/activate` puts `slab` on PATH (`slab --help`).

A graded lab course for a graduate mixed-signal class on the open IHP SG13G2 process
(`$PDK_ROOT/ihp-sg13g2`): students design, size for least area, lay out and sign off a 15-unit
MIM-capacitor DAC with dynamic element matching, then the 4-bit SAR quantizer that uses it.

## What is installed
`make` installs the Debian packages `libopenblas-dev pkg-config gfortran` when missing (pydsm builds
against BLAS; uses `sudo` when not root), then a Python 3.11 venv with the package and its
dependencies from `pyproject.toml`: numpy, scipy, matplotlib, pydsm, jinja2, optuna, pytest, click
(the CLI library), pyyaml, tqdm (progress bars) and klayout (klayout.db). Every package the course
names is served; none stands in for another. The EDA tools (ngspice 45, KLayout, Magic, Netgen,
Yosys, Icarus, OpenVAF, xschem) and the kit are expected on the machine, as on the course's image.

## Commands
| command | what |
|---|---|
| `slab spec` | spec table: brief figure, limit in force, hand estimate (milestone 1, `src/slab/hand.py`), margin, reason |
| `slab spec check RESULTS...` | holds bench JSON results against the table at each required corner |
| `slab lab N --ref` / `slab lab N DIR` / `slab lab N --init DIR` | a lab's reference, a student's folder, a starter |
| `slab size dac --goal area --trials 40` | Optuna sizing over batch ngspice (DAC unit + comparator pair); writes `build/size/dac_sizes.yaml`, `--resume` continues the SQLite study, `--accept` makes the result the one committed source `cells/dac/sizes.yaml` |
| `slab grade N DIR` | grader (pytest-backed checks, Gradescope `results.json`) |

## Grading: isolation, hidden checks, a whole class
`slab grade N DIR` runs the student's code confined (`src/slab/grade/sandbox.py`, one module for
every grader): bubblewrap (Debian `bubblewrap`, installed by `make`) gives new mount, pid, network,
ipc and uts namespaces with only `/usr`, `/etc`, `/opt` (tools, kit), the Python runtime, the
student's folder (read-only) and one private work folder under `build/labN/grade/<student>/`
visible, plus a private `/tmp`; then `setpriv` drops to a throw-away uid (root is exempt from the
process limit, hence the uid) and `prlimit` caps address space, processes, file size and CPU time;
a wall-time limit kills the whole pid namespace. No reference cell, hidden case or grader file is
readable, and there is no network. Lab 1/2 `dem.py` functions run one confined process per call
(`pycall.py`: arguments in, a NumPy `.npz` out, nothing the student writes is unpickled); the
ngspice, Yosys, Icarus and layout-script launches of labs 3-6 go through the sandbox; student SPICE is
screened first (`screen.py`: no `.control`, shell, simulator cards, `.include`/`.lib` outside the
folder or the kit) and Verilog too (`slab.logic.vsafe`: no `$system`/file tasks, no `` `include``).
Without bubblewrap the graders fall back to `unshare` + uid + limits (the file system is then not
narrowed; `SLAB_SANDBOX=require` refuses instead). `tests/cases/bad/` holds 31 malformed
submissions (`tests/test_grade_bad.py`).

Hidden checks: `--hidden 'PATTERN'` (repeatable, shell pattern on check names; or `SLAB_HIDDEN`,
or `Check(hidden=True)`) keeps the score in `results.json` and withholds the output and figures;
the full record goes to `results.staff.json` beside it.

A class: `slab grade 4 --roster DIR [--jobs N] [--student-timeout S] [--results-dir D]` grades every
folder under DIR, each student in its own process, `--jobs` of them at once (default: cores /
the cores one grader keeps busy), with a tqdm bar; one `results.json` per student and
`DIR/lab4_summary.csv` (student, status graded/timeout/error, score, seconds, one column per
check). A crash or timeout is that student's failed `grader` test, never the end of the run.
Measured (8-core machine shared with other jobs): 20 copies of the lab 4 reference (`--corners none`:
RTL, synthesis, gate-level Icarus; 22/22 each) with 4 workers in 43-62 s over three runs (one student
about 9-13 s); with `SLAB_SANDBOX=off` 42-52 s, so the sandbox costs no measurable time. The slow
test `tests/test_grade_roster.py::test_roster_20_copies_lab4` (`--long`) repeats it.

When a class outgrows one machine, the same command fans out as a Slurm job array, one student
per task (each task is the one-student grader with its own sandbox), then one small job gathers
the summary:

```sh
ls -d class/*/ > students.txt                                   # one folder per line
jid=$(sbatch --parsable --array=1-$(wc -l < students.txt)%50 --cpus-per-task=2 --time=01:00:00 \
      --wrap 'slab grade 4 "$(sed -n ${SLURM_ARRAY_TASK_ID}p students.txt)" --corners tt')
sbatch --dependency=afterany:$jid --wrap 'slab grade 4 --roster class --collect'
```
`--collect` grades nothing: it reads each `class/<student>/results.json` into
`class/lab4_summary.csv` (a student whose task died shows as `missing`).

## Make targets
`make gds drc lvs pex` build and sign off every layout under `build/`; `make faults` plants the CI
faults and prints which check caught each; `make datasheet` regenerates `docs/datasheet_*.md` from the
bench results under `build/`; `make views` the hand-over views (xschem, Verilog-A, LEF). Per lab:
`make labN` (reference), `make labN-test`, `make labN-test-long` (long forms: all corners, 200-run
Monte Carlo); `make dac-size` runs the 40-trial optimiser. `make test PYTEST_ARGS=--long` runs the
long forms too. `make clean` removes `build/`.

## Labs
| lab | what | reference | docs |
|---|---|---|---|
| 1 | behavioural DEM: thermometer, random, DWA, VQ ESL | `slab lab 1 --ref` | `docs/lab1.md` |
| 2 | higher-order, segmented, ISI-aware, bandpass DEM | `slab lab 2 --ref` | `docs/lab2.md` |
| 3 | clocked comparator (StrongARM, hv devices) | `slab lab 3 --ref` | `cells/comparator/README.md` |
| 4 | DWA pointer: Verilog to stdcells to transistors | `slab lab 4 --ref` | `cells/dwa/README.md` |
| 5 | MIM DAC array layout and sign-off | `slab lab 5 --ref` | `cells/dac_array/README.md` |
| 6 | 4-bit SAR quantizer | `slab lab 6 --ref` | `cells/sar4/README.md` |

DAC sizing: `slab size dac --goal area --trials 40` (`docs/dac_sizing.md`). Faults planted by CI:
`docs/faults.md`. Shared conventions for contributors: `docs/CONVENTIONS.md`.

## Layout of the repository
- `src/slab/`: `cli.py` (dispatcher), `hand.py` (milestone 1), `spec/` (table and check), `dem/`
  (behavioural DEM), `spice/` (templates, corners, batch runner), `size/`, `logic/`, `layout/`,
  `signoff/`, `labs/labN.py`, `grade/labN.py`.
- `cells/<cell>/`: netlist, klayout.db layout script, benches. `rtl/`: Verilog.
- `spec/`: `spec.yaml` (the table), `corners.yaml` (every corner named once), `published.yaml`.
- `docs/`: conventions, datasheets, reports. `tests/`: pytest; `tests/cases/` holds inputs the
  project writes (planted student errors), `tests/fixtures/` files from elsewhere.
- Everything generated goes under `build/` (never committed: GDS, .raw, extraction output).
