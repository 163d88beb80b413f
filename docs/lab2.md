# Lab 2: higher-order, segmented and ISI-aware DEM (behavioural)

    slab lab 2 --ref [--part highorder|segmented|segdwa|isi ...] [--json FILE] [--plot FILE.png]
    slab grade 2 work/ana [--out results.json] [--samples 32768]
    make lab2 / make lab2-test

Same selector interface, metrics (`slab.dem.metrics`), JSON shape (`osr`, `seed`, `selectors`
with `slope_db_dec`, `sndr_db`, `sfdr_db`, `inband_err_dbfs`, plus `parts` with the checks and
extra figures) and plot (one panel of error spectra with fitted slopes per part) as lab 1.
Options `--osr --seed --mismatch --samples --no-sweep --quiet`. Exit 0 / 1 (a check failed) / 2.

## Parts and sources (file and section cited in the code)
| part | what | source |
|---|---|---|
| highorder | VQ ESL order 3 (R = sz + 16 sy + 64 sx) and 4 (R = sw + 16 sz + 64 sy + 512 sx); amplitude sweep of weighted vs plain R | ref 000 s2.2, Fig. 2.6-2.9, 3.1-3.2 (`slab.dem.selectors.esl`) |
| segmented | 64-level DAC, J = 4, 3 segments (units 8, 8, 6 of weights 1, 4, 16), SL with modular quantizer, orders 1-3; J = 3 (weights 1, 3, 9, 27) | ref 000 s2.3, Fig. 2.12-2.14, 3.7 (`slab.dem.segmented`) |
| segdwa | 8-bit coarse/fine DWA (4 + 4 bits), plain and with first-order requantization (ReQ) | ref 003 s III-V, Eq. 1-7 |
| bandpass | fs/4 VQ, H(z) = (-a z^-1 + z^-2)/(1 + z^-2), a = 0.05, no element on two cycles running, 16 elements for codes 0..8 | ref 002 s3-4.2 (`slab.dem.bandpass`) |
| isi | ISI-aware rule (transitions T independent of the signal, order 1 and 2) and the switching-error model | ref 001 s II-IV, ref 002 s2-3 (`slab.dem.isi`) |

Choices of ours (documented in the code): ESL states kept times M as integers; segment inputs get a
constant offset (35 LSB for J = 4, 3 segments) so both MQ choices are always feasible, and each
segment has 2J units (one spare keeps the third-order ESL off full scale); the second-order SL
uses R = y + 2x (R = y + x, our reading of "a = 1", ran away: -76 dBFS in-band error against -108);
an element of weight W has sigma 1 %/sqrt(W) (W unit caps); ISI model: up-transition error 2 %,
down 1 %, both with 1 % relative mismatch; T0 = 4; gain/offset errors removed at the test tone.

## Reference results (seed 1, 65536 samples, OSR 32, 1 % unit mismatch)
Higher order, 15 units, -6 dBFS: slopes vq2 41.1, vq3 58.7, vq4 78.4 dB/dec; in-band error
-114.6 / -117.3 / -118.5 dBFS; peak states (largest, in elements) 2.5 / 13.5 / 199, no growth.
Sweep (-30 ... -1.5 dBFS, 16384 samples): weighted R bounded up to -1.5 dBFS (orders 2, 3) and
-4.5 dBFS (order 4); the plain R (last state only) ran away at every amplitude tested, -30 dBFS included.
At -6 dBFS over 16384 samples (tests/test_lab2.py): plain third order reached |sz| = 4.5e10
elements, still growing (quarter peaks 7.7e8, 5.5e9, 2.2e10, 4.5e10); plain fourth order passed
2^50 x M at sample 11264, where the loop stops; the weighted forms peaked at 13 and 125.

Segmented, 64 levels, -6 dBFS (in-band error dBFS / slope dB/dec):

| DAC | units | slope | SNDR | err |
|---|---|---|---|---|
| segments, no SL (plain modulo split) | 22 | 12.3 | 69.6 | -75.6 |
| SL order 1 / non-segmented vq1 | 22 / 63 | 20.8 / 20.9 | 89.5 / 97.5 | -95.7 / -104.6 |
| SL order 2 / non-segmented vq2 | 22 / 63 | 40.2 / 41.6 | 99.6 / 102.5 | -106.8 / -113.8 |
| SL order 3 / non-segmented vq3 | 22 / 63 | 59.0 / 59.8 | 101.3 / 104.1 | -110.1 / -121.7 |
| SL order 2, J = 3 (weights 1,3,9,27) | 22 | 40.7 | 97.6 | -104.5 |

Coarse/fine DWA (8-bit, 2nd-order modulator, -3 dBFS, coarse bank gain off by 1 %): SNR 99.1 dB
(255-unit DWA), 87.0 dB plain split (loss 12.2 dB; ref 003: 20 dB), 97.6 dB with ReQ (loss 1.5 dB;
ref 003: about 2 dB). Reference figures are printed for comparison only (spec/published.yaml).

ISI (15 units, -3 dBFS): SNDR / SFDR without -> with ISI:
thermometer 54.9/58.9 -> 54.6/58.5; random 62.3/83.7 -> 45.2/47.2; DWA 92.8/102.7 -> 37.8/39.8;
vq2 94.1/102.4 -> 44.1/45.9; isi1 84.0/102.1 -> 81.9/102.0; isi2 87.1/100.6 -> 85.2/101.7.
ISI-induced harmonic rise: DWA +55 dB, isi1 +1.5 dB, isi2 -0.8 dB. Transition count share of
variance explained by the code (eta^2): DWA 0.96, isi1/isi2 0.000.

Run time of the whole `slab lab 2 --ref`: 46 s of which highorder 22 s (incl. the sweep) and
segmented 19 s (ESL loops over 63 units), on a shared machine (load about 5).

## Grader
`slab grade 2 work/ana` imports work/ana/dem.py: `vq3`, `vq4`, `isi1`, `isi2` with the lab-1
signature `(codes, units, rng=None) -> sel`, and `sl_split(r, J, order, next_max) -> (v_k, r_next)`.
Checks: slopes, boundedness (ESL states rebuilt from the selections), sum(sel) = code, the split
identity v_k + J r_next = r, transition-count independence (eta^2 < 0.02), no ISI harmonics (rise
< 6 dB). Planted errors: `tests/cases/lab2_vq3_swapped` (R = 64 sz + 16 sy + sx: slope -3 dB/dec,
states to 3.6e11) and `tests/cases/lab2_isi_follows_signal` (minimal switching: eta^2 0.99) fail;
`tests/cases/lab2_ref` passes 17/17.

Bandpass (fs/4, 4th-order bandpass modulator with 9 levels, 16 elements, the paper's error sizes:
static 0.1 %, dynamic 0.1 % with 0.01 % mismatch): with the restriction 0 consecutive uses, error
slope 21.3 dB/dec against the offset from fs/4, in-band error -97.3 dBFS, -97.9 with dynamic
errors (penalty -0.6 dB); without it 26630 consecutive uses, -101.3 -> -79.7 dBFS (+21.5 dB).
SNDR 70 dB is the 9-level modulator's limit. Not done: the fourth-order bandpass VQ with the
restriction ran away in our form (kept in the code, not used), the two-path and tree forms of 002.
