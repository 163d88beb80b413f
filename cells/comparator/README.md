# comparator: StrongARM latch comparator (reference cell for lab 3)

Netlist: `comparator.spice`, one subckt, pins in this order:

    .subckt comparator inp inn clk outp outn vdd vss

`clk` low resets (latch and input-pair drains precharged to vdd, both outputs 0); `clk` high
evaluates and `outp` rises when v(inp) > v(inn), `outn` otherwise. 3.3 V thick-oxide devices
(`sg13_hv_nmos`, `sg13_hv_pmos`) only; no ideal element. Sizes and limits in `comparator.yaml`.

## Why StrongARM and not double-tail

- One clock phase and no static current: the supply current is C*V*f only (4.7 uA at 12 MHz).
- The 3.3 V supply leaves ample headroom for four stacked devices (tail, pair, latch n, latch p)
  at vcm = vdd/2; the double-tail's advantage (low-supply operation, a separate input stage) buys
  nothing here and costs a second clock phase and more area.
- The decision time needed (20 ns) is 30-70x slower than what this topology gives, so speed is
  spent for offset: a long input pair (L = 1 um) and a short latch.
- Kickback into the capacitive DAC is the StrongARM's weak side; the pair's drains swing to vss
  at each decision. It is tolerable with a 258 fF DAC (slab.hand) and a 4-bit LSB of 206 mV.

## Sizing for offset

Offset sigma of the pair: sqrt(2) * 7 mV*um / sqrt(W*L) (KIT_NOTES: hv nmos Pelgrom). A first
cut with W*L = 8 um2 (8u/1u, hand estimate 3.5 mV) measured 5.46 mV over 200 runs (4.33 mV over
30): the pair's current-factor mismatch and the latch add more than the Vth term alone predicts,
and a longer latch (L = 1 um) did not help (5.77 mV / 200 runs), so the pair was enlarged to
10u/2u (W*L = 20 um2, hand estimate 2.2 mV): 3.79 mV over 200 runs, 2.6x margin on the 10 mV row.
The pair's gate area is 40 um2 and all devices together about 50 um2 of gate, a few hundred um2
of layout: small against the 0.015 mm2 budget for DAC plus comparator.

## Benches (cells/comparator/benches/, run by slab.labs.lab3)

All at vcm = vdd/2 of the corner, 20 fF ideal load on each output, clock 0 -> vdd with 100 ps
edges, ideal sources in the bench only.

| bench | definition | resolution |
|---|---|---|
| decision | clk rising 50 % to the winning output crossing vdd/2, +10 mV and -10 mV overdrive, the slower of the two | tran step cap 20 ps |
| offset | bisection of v(inp)-v(inn) over +/-128 mV, 12 steps, 20 ns evaluate window per step | 62.5 uV |
| current | average I(vdd) of the cell over 3 whole cycles after the first at the SAR clock, 12 MHz (slab.hand: 2 MS/s x 6 phases) | - |
| MC | the offset bisection per sample, tt with `_mismatch` sections, 30 runs, seed 1 (one ngspice per 15 samples) | 62.5 uV |

Long form (`slab lab 3 --ref --long`, `make lab3-long`): 5 process corners x (-40, 27, 125 C)
at 3.3 V plus the CI corners, 200-run MC.

## Measured (reference, `slab lab 3 --ref`)

| corner | decision time | offset (nominal) | supply current |
|---|---|---|---|
| tt_27_3v3 | 0.540 ns | 0.00 mV (within 62.5 uV) | 4.73 uA |
| ss_125_3v0 | 0.855 ns | 0.00 mV | 4.09 uA |
| ff_m40_3v6 | 0.369 ns | 0.00 mV | 5.54 uA |
| mc_tt_27_3v3, 30 runs seed 1 | | sigma 3.12 mV, mean -0.17 mV | |
| mc_tt_27_3v3, 200 runs seed 1 | | sigma 3.79 mV, mean -0.66 mV | |

Run times on this machine (2 ngspice at once): `slab lab 3 --ref` 28 s (MC 20 s);
`slab grade 3` on the reference 40-50 s.

Long form (`make lab3-long`, 241 s): decision time over 5 process corners x (-40, 27, 125 C) at
3.3 V spans 0.408 ns (ff, -40 C) to 0.757 ns (ss, 125 C); supply current 4.40-5.24 uA; nominal
offset within the 62.5 uV resolution everywhere; 200-run MC sigma 3.79 mV (bit-identical on rerun).
