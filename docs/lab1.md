# Lab 1: behavioural DEM for a 15-unit DAC

    slab lab 1 --ref [--json FILE] [--plot FILE.png]      # staff reference
    slab lab 1 --init work/ana                            # write a starter work/ana/dem.py
    slab lab 1 work/ana                                   # run your selectors, same table and checks
    make lab1 / make lab1-test

Options: `--osr` (32, >= 2), `--seed` (1), `--mismatch` (1.0, unit sigma in percent, >= 0),
`--units` (15, >= 2; the modulator gets units+1 levels), `--samples` (65536, power of two),
`--selector NAME` (repeatable: thermometer, random, dwa, vq1, vq2), `--quiet`.
Exit status 0 if every check passes, 1 if one fails, 2 on bad input (one-line error).

## Set-up of the reference run
- Modulator (`slab.dem.modulator.codes`): pydsm `synthesizeNTF(order 4, OSR 32, opt=1, H_inf=1.5)`
  and `simulateDSM` with 16 levels, coherent sine at bin 139 of 65536 (an odd prime near 1/7 of the
  band, so harmonics 2..7 fall in band), -3 dBFS. Codes 0..15 = units on. Codes are cached under
  `build/dem/codes/` because importing pydsm costs ~2 s of CPU (it pulls scipy.signal, matplotlib).
- Unit weights `1 + 0.01 * N(0,1)` from `numpy.random.default_rng(seed)`; the random selector uses
  `default_rng([seed, 1])`.
- Selectors (`slab.dem.selectors`): thermometer; random subset; DWA (vectorised: pointer = running
  code sum mod units); vector-quantizer ESL of order 1 (R = sx) and 2 (R = sy + 4 sx) after
  reference 000 section 2.2 and Fig. 3.1/3.2: `sx += v/M - sv`, `sy += sx(new)` (the average of each
  state vector stays constant), states kept multiplied by M as exact integers, the VQ turns on the v
  largest R (numpy `argpartition`, ties to the lower index), so `sum(sv) = v` by construction.
  With this tie rule the first-order ESL makes exactly the DWA sequence (same figures).

## Metrics (`slab.dem.metrics.selection_metrics`)
`selection_metrics(sel, weights, osr, *, fin_bin=None, low_band=None) -> dict` with `sel` the
(N, units) 0/1 selections and `weights` relative unit weights (normalised to mean 1 inside, so
extracted capacitances in farads work as they are). Error e = sel@w - code. Hann window, one-sided
spectra scaled so bins sum to power; 0 dBFS = full-scale sine of the 0..units range.
- `sndr_db`, `snr_db` (harmonics 2..10 left out), `sfdr_db` (tone over the largest other in-band
  bin): of the DAC output in band 3..N/(2 OSR) bins, tone = fin_bin +/- 2 bins.
- `inband_err_dbfs`: in-band power of e.
- `slope_db_dec`: fit of e's spectrum over the low band, default bins 8..N/(2 OSR)
  (f/fs = 1.2e-4..1.6e-2 for the reference), 8 log-spaced sub-bands per decade, each taken as its
  median bin (so harmonic tones do not set the slope).

## Reference results (seed 1, 65536 samples)

| selector | slope dB/dec | SNDR dB | SNR dB | SFDR dB | in-band error dBFS | published SFDR/SNDR (ref 001) |
|---|---|---|---|---|---|---|
| thermometer | 1.7 | 62.6 | 89.3 | 66.9 | -63.8 | 58.9 / 57.0 |
| random | 2.4 | 66.1 | 66.2 | 88.1 | -69.0 | 47.7 / - |
| dwa | 20.4 | 94.1 | 95.8 | 103.4 | -103.6 | 41.5 / - |
| vq1 | 20.4 | 94.1 | 95.8 | 103.4 | -103.6 | - |
| vq2 | 38.0 | 94.7 | 96.8 | 102.8 | -109.7 | 46.8 / - |

SNDR of DWA/VQ is limited by the modulator's own quantisation noise (about -98 dBFS in band), not by
mismatch. The published column (spec/published.yaml, reference 001 Section V / Table I) is for
comparison only: 32 elements, 5th-order modulator, OSR 64 and ISI errors, so its DWA/VQ SFDR is
ISI-limited and not comparable.

Checks: DWA slope 20 +/- 4 dB/dec, vq1 20 +/- 4, vq2 40 +/- 6, thermometer: its largest in-band
harmonic (2..10) stands >= 20 dB over the median of its own +/-32-bin neighbourhood (measured
56.7 dB; noise alone reads 5-8 dB), every selector valid. The limits are set for the default run
(65536 samples, OSR 32); much shorter runs (e.g. 4096 samples at OSR 8) leave too few in-band bins
for the harmonic check. With `--mismatch 0` only validity is checked (there is no error to shape). Over seeds 2..6
the slopes were DWA 18.3..20.6, vq2 38.1..39.7.

Planted error: `tests/cases/lab1_stuck_dwa` (DWA pointer never advances) fails the DWA slope check.

Run time of `slab lab 1 --ref --json --plot` pinned to 2 cores (`taskset -c 0,1`) on the shared
4-core machine (load average about 4.5): wall 4.2-4.9 s with the modulator codes cached, 5.5 s with
an empty cache (pydsm import and simulation), CPU (user) about 3 s. The selectors run two at a time
in forked workers (`SLAB_JOBS`, default 2); each VQ takes about 0.5-1 s (a Python loop over time
with a numpy partial sort per sample), the plot about 1.5 s (matplotlib import included).
