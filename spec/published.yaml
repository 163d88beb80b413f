# Published figures printed beside lab 1/2 results FOR COMPARISON ONLY (never used as a check).
# Conditions differ from ours (32 elements, 5th-order modulator, OSR 64, ISI errors present),
# so agreement is not expected; the point is the ordering between techniques.
source:
  file: /work/shared/references/001_564b1deb50c50b44.txt
  where: "Section V (Simulation results for a multibit DAC), Fig. 18 and Table I"
  paper: "Mismatch and ISI shaping DEM for continuous-time DACs (reference 001, INDEX.md)"
conditions:
  elements: 32
  modulator: "5th order, max NTF out-of-band gain 2 (delsig toolbox)"
  osr: 64
  input_dbfs: -1.5
  tone: "harmonics up to 10th order in band"
  unit_mismatch_sigma_pct: 1.0
  isi_error_pct: 2.0
  isi_mismatch_pct: 1.0
  thermal_snr_db: 103.7
# Figures as stated in the text of Section V (Table I collects the same numbers).
# Keys matching our selector names are printed in the lab-1 table; others in lab 2.
selectors:
  thermometer: {sfdr_db: 58.9, sndr_db: 57.0}
  random: {sfdr_db: 47.7}
  dwa: {sfdr_db: 41.5}
  vq2: {sfdr_db: 46.8, note: "2nd-order DEM of the paper"}
  isi_shaping_ref15: {sfdr_db: 79.9, sndr_db: 78.0}
  mms_ref14: {sfdr_db: 102.8, sndr_db: 82.3}
  isi1: {sfdr_db: 110.0, sndr_db: 90.1, note: "proposed, 1st order; SFDR stated as above 110 dB"}
  isi2: {sndr_db: 93.3, note: "proposed, 2nd order"}
# Reference 003 (segmented DWA with requantization), conditions: 8-bit two-step, OSR 32,
# 2nd-order modulator, 1 % coarse/fine gain mismatch. Used by lab 2 for comparison only.
segmented_dwa_003:
  file: /work/shared/references/003_81ff0ec4c178e160.txt
  snr_loss_plain_db: 20
  snr_loss_req_db: 2
