# Conventions shared by all labs

- Package code in `src/slab/`; each lab is `slab.labs.labN` and each grader `slab.grade.labN`, each
  exposing a click command named `cli` (dispatched by `slab/cli.py`; do not edit the dispatcher).
- User errors raise `slab.errors.SlabError("one line")`; the CLI prints it and exits 2.
- Build products go under `build/<lab or cell>/...` (`slab.paths.build_dir`). Never commit GDS, .raw,
  extraction output.
- Kit environment: `slab.paths.kit_env()` (PDK, KLAYOUT_PATH, OMP_WAIT_POLICY=passive).
- Corners are named only in `spec/corners.yaml` (`tt_27_3v3`, `ss_125_3v0`, `ff_m40_3v6`, ...);
  Monte Carlo results use corner `mc_tt_27_3v3`.
- Bench results: JSON files read by `slab spec check`:
  `{"bench": "comparator", "cell": "comparator", "corner": "tt_27_3v3", "figures": {"<row id>": value}}`
  with row ids and units from `spec/spec.yaml` (e.g. `decision_time` in ns, `offset_sigma` in mV).
- Graders: `slab.grade.common` (Check, run checks, write Gradescope-shaped `results.json`, table, exit
  code).
- Makefile targets per lab live in `mk/<lab>.mk` (included by the top Makefile).
- Tests: pytest under `tests/`; inputs the project writes in `tests/cases/`.
- Long forms: mark with `@pytest.mark.slow`; they are skipped unless pytest gets `--long`
  (tests/conftest.py). CI runs the short forms only. The conftest prints a per-file timing table.
