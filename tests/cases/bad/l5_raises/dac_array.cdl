* dac_array: 15 unit cap_cmim, each as two halves (common centroid); dummies tie to VSS and
* drop out of extraction (both plates on one net). HALF_W/HALF_L are rewritten from
* cells/dac/sizes.yaml by the LVS step (slab.signoff.lvs), halves as slab.layout.draw.half_unit.
.PARAM HALF_W=1.8u HALF_L=3.6u
.SUBCKT dac_array TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 VSS
C0A TOP B0 cap_cmim w={HALF_W} l={HALF_L} m=1
C0B TOP B0 cap_cmim w={HALF_W} l={HALF_L} m=1
C1A TOP B1 cap_cmim w={HALF_W} l={HALF_L} m=1
C1B TOP B1 cap_cmim w={HALF_W} l={HALF_L} m=1
C2A TOP B2 cap_cmim w={HALF_W} l={HALF_L} m=1
C2B TOP B2 cap_cmim w={HALF_W} l={HALF_L} m=1
C3A TOP B3 cap_cmim w={HALF_W} l={HALF_L} m=1
C3B TOP B3 cap_cmim w={HALF_W} l={HALF_L} m=1
C4A TOP B4 cap_cmim w={HALF_W} l={HALF_L} m=1
C4B TOP B4 cap_cmim w={HALF_W} l={HALF_L} m=1
C5A TOP B5 cap_cmim w={HALF_W} l={HALF_L} m=1
C5B TOP B5 cap_cmim w={HALF_W} l={HALF_L} m=1
C6A TOP B6 cap_cmim w={HALF_W} l={HALF_L} m=1
C6B TOP B6 cap_cmim w={HALF_W} l={HALF_L} m=1
C7A TOP B7 cap_cmim w={HALF_W} l={HALF_L} m=1
C7B TOP B7 cap_cmim w={HALF_W} l={HALF_L} m=1
C8A TOP B8 cap_cmim w={HALF_W} l={HALF_L} m=1
C8B TOP B8 cap_cmim w={HALF_W} l={HALF_L} m=1
C9A TOP B9 cap_cmim w={HALF_W} l={HALF_L} m=1
C9B TOP B9 cap_cmim w={HALF_W} l={HALF_L} m=1
C10A TOP B10 cap_cmim w={HALF_W} l={HALF_L} m=1
C10B TOP B10 cap_cmim w={HALF_W} l={HALF_L} m=1
C11A TOP B11 cap_cmim w={HALF_W} l={HALF_L} m=1
C11B TOP B11 cap_cmim w={HALF_W} l={HALF_L} m=1
C12A TOP B12 cap_cmim w={HALF_W} l={HALF_L} m=1
C12B TOP B12 cap_cmim w={HALF_W} l={HALF_L} m=1
C13A TOP B13 cap_cmim w={HALF_W} l={HALF_L} m=1
C13B TOP B13 cap_cmim w={HALF_W} l={HALF_L} m=1
C14A TOP B14 cap_cmim w={HALF_W} l={HALF_L} m=1
C14B TOP B14 cap_cmim w={HALF_W} l={HALF_L} m=1
.ENDS dac_array
