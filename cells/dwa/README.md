# dwa: data-weighted-averaging pointer for the 15-unit DEM DAC

Source: `rtl/dwa.v` (module `dwa`), testbench `rtl/tb_dwa.v`, Yosys script `synth.ys`,
transistor-level bench template `tran.spice.j2`. Flow code: `src/slab/logic/`.

## Behaviour

| port | dir | width | meaning |
| --- | --- | --- | --- |
| `clk` | in | 1 | rising-edge clock, one edge per conversion |
| `rst_n` | in | 1 | asynchronous reset, active low: pointer 0, every `sel` line 0 |
| `code` | in | 4 | number of units to switch on, 0..15 |
| `sel` | out | 15 | unit selection lines, `sel[i]` = 1 switches unit i on |

On each rising edge, with pointer p in 0..14: `sel[i] <= 1` for units p .. p+code-1 (mod 15), 0
elsewhere, and `p <= (p + code) mod 15`. Outputs are **registered** (glitch-free drive for the DAC
switches); **latency one clock**: the code present before edge k is on `sel` right after edge k.
Code 15 selects all units and leaves the pointer where it is; code 0 selects none.

## Synthesis (Yosys 0.69, sg13g2_stdcell typ 1.20 V 25 C liberty)

**134 cells, 2242 um2** (41.5 % in flops): 19 `sg13g2_dfrbpq_1` (4 pointer + 15 selection), 28
`mux2_1` (the rotate), 16 `o21ai_1`, 14 `a21oi_1`, 12 `nand2_1`, 9 `nor2_1`, 5 `inv_1`, and 31 other
gates. No latches, no logic loops. Synthesis takes about 1 s.

The gate netlist goes to SPICE with `slab.logic.netlist.to_spice`, pin order read from the kit's
`sg13g2_stdcell.spice` (Yosys `write_spice` does not match it): `.subckt dwa clk rst_n code_0..3
sel_0..14 VDD VSS`.

## Checks (Icarus 12, RTL and gate netlist with the kit's cell models)

4096 random codes (every code 0..15) plus 2^16 codes of the lab-1 modulator (4th order, OSR 32,
-3 dBFS tone): every clock the selection count equals the code; every pointer step that does not
cross the end of the array advances by the code, every step that does lands at (p + code) mod 15
(34 458 and 34 701 steps, none wrong); unit use counts over the random run stay within 1 of each
other (2072..2073); the selection sequence with 1 % random unit mismatch, through lab 1's
`selection_metrics`, gives a mismatch-error slope of **+20.6 dB/decade** (first-order shaping;
behavioural DWA on the same codes: 20.6; a stuck pointer: 4.2). RTL run 1.6 s, gate level 6.2 s.

## Transistor level (ngspice, sg13_lv devices, stdcell subcircuits)

23 clocks at the SAR clock (12 MHz = 2 MS/s x 6 phases: the pointer update gets one SAR phase, so
clocking it at that rate every cycle is the worst case), codes 7 8 15 0 14 1 9 13 2 11 5 12 3 6 10 4
15 9 7 14 1 0 8 (11 wraps), 5 fF on each line; every one of the 15 lines is read 1 ns before the
clock edge that ends each cycle, plus once in reset: 360 readings, each within 10 % of its rail.

| corner | logic supply | wrong lines | I(VDD) avg | ngspice run time |
| --- | --- | --- | --- | --- |
| tt_27_3v3 | 1.20 V | 0 of 360 | 17.7 uA | 171 s alone, 214 s beside another run |
| ss_125_3v0 | 1.08 V | 0 of 360 | 15.6 uA | 211 s (two runs side by side) |
| ff_m40_3v6 | 1.32 V | 0 of 360 | 21.2 uA | 94 s (two runs side by side) |

CI runs tt only (through the grader test on the reference, about 2.5 min); `--corners ci` and
`pytest --long` run all three (about 5 min with two ngspice processes).

## How to run

    slab lab 4 --ref                 # tt transistor level (about 3 min); --corners ci adds ss/ff
    slab lab 4 --init work/ana       # starter dwa.v with the ports above
    slab grade 4 work/ana            # grader: results.json in work/ana
    make lab4 | lab4-long | lab4-test
