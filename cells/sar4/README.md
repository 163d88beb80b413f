# sar4: the 4-bit SAR quantizer (lab 6 reference)

Files (one cell per file):

| file | cell | what |
|---|---|---|
| `sar4.spice` | `sar4` | whole quantizer: SAR logic (`sar4_logic`, stdcells at 1.2 V) + `sar4_analog` |
| `sar4_analog.spice` | `sar4_analog` | level shifters, sampling switches, 15-unit DAC, replica reference, comparator, decision latch |
| `ls_up.spice` | `ls_up` | 1.2 V -> 3.3 V level shifter (hv cross-coupled pair, both output polarities) |
| `ls_down.spice` | `ls_down` | 3.3 V -> 1.2 V (hv inverter on the 1.2 V supply, inverting) |
| `samp_switch.spice` | `samp_switch` | hv transmission gate, rail to rail |
| `../../rtl/sar4.v` | `sar4` | SAR logic RTL (Yosys onto sg13g2_stdcell; `sar4_logic` is generated into build/) |
| `../../rtl/sar4_tb.v` | | Icarus bench (RTL and gate level) |
| `../../rtl/sar4_cosim.v` | | scalar-port wrapper for ngspice `d_cosim` (FFT bench) |

Uses `cells/dac/dac15.spice` (+ `dac_unit.spice`) and `cells/comparator/comparator.spice` as they are.

## Architecture

Top-plate sampling onto the 15-unit DAC, single ended, LSB = VREF/16, input range 0 .. VREF.

* **Sample** (2 clocks): the sampling switch puts VIN on the common top plate TOP while the DAC
  holds the *sample state*: 8 units on VSS, 7 on VREF (the MSB trial). A second switch samples VCM
  (= VREF/2) onto REFN, a replica of the top plate (see below).
* **Bit cycles** (4 clocks, MSB first): trial code `b` puts `b` units on VSS and `15-b` on VREF.
  Charge conservation on TOP gives `V(TOP) = VIN + (8 - b) * VREF * Cu / Ctot`, so with
  `Ctot = 16 Cu` (the top-plate budget below) the comparator (`TOP > REFN`) answers `VIN > b * LSB`: keep the bit if yes.
  The MSB trial needs no DAC move at all (trial 8 = sample state): the first decision compares the
  held input with VCM directly.
* **Transfer**: code k for `k*LSB <= VIN < (k+1)*LSB`; transitions at `t * VREF/16`, t = 1..15;
  code centres at `(k + 0.5) * VREF/16`.

### Unit groups through the DWA selection

Each trial code `b`, and the sample state, drives the *rotated thermometer* of `b` from the DWA
pointer `p`: units `p, p+1, ..., p+b-1 (mod 15)` go to VSS. So:

* sample state and MSB trial: units `p .. p+7`;
* bit 2: trial 12 adds units `p+8 .. p+11` (bit 3 kept) or trial 4 keeps only `p .. p+3`
  (bit 3 dropped, units `p+4 .. p+7` return to VREF);
* bits 1 and 0 likewise add or release 2 and then 1 unit at the end of the run from `p`;
* after bit 0 exactly units `p .. p+D-1` are on VSS: the DAC holds the DWA selection of the
  output code D, and the pointer advances `p <- (p + D) mod 15` (at the start of the next sample).

Every unit therefore serves each SAR step in turn as the pointer walks, and the final selection is
the data-weighted-averaging selection of the lab 4 DWA (`rtl/dwa.v`, same rotation rule; the SAR
version is combinational from the trial register because it changes four times per conversion).
`rtl/sar4_tb.v` checks the rotation on every trial, the sample state, and every code.

### Top-plate budget: 16 units on TOP, schematic and layout

The input is held on TOP unattenuated while a unit moves TOP by `VREF * Cu / Ctot`, so the trial
levels are VREF/16 apart only if TOP carries 16 units in all; every fF on TOP that is not a unit is
a gain error, centred on the MSB trial and 7 times as large at the outer transitions. The layout
adds wiring (TOP to VSS, to the comparator, to REFN) that the schematic does not have. The first
whole-block extraction, with 3.55 um units, carried 37 fF of it against 20 fF units: step 0.184 V
(-10.7 %), end transitions 0.83 LSB inside, 7 of 16 code centres wrong. The design now:

* **Budget** (`slab.hand`, "Top-plate capacitance budget"): the DAC gain may cost 0.1 LSB at the
  outer transitions (of the bench's 0.25 LSB tolerance), so the schematic and the layout may differ
  in gain by at most 2 x 0.1 / 7 = 2.86 %. That difference is (wiring - fringe) / 16 Cu, with the
  wiring fitted from Magic extractions of this block at 4-12 um units (39.0 fF + 2.01 fF/um, plus
  7.5 fF measured beyond the static extraction) and checked against the gains measured on both.
* **Units** large enough for it: `slab size dac` holds it as the constraint `top_plate_gain_spread`
  (analytic), which binds: 9.55 um units (139 fF), where matching alone needed 3.55 um.
* **Trim cap** `XCT` (7.26 um cmim, TOP to VSS; drawn by `cells/sar4_core/sar4_core.py` beside the
  TOP route) brings TOP to the point where the schematic's gain and the layout's lie symmetrically
  about 1 (`top_plate_budget()`: +1.4 % and -1.4 %), so neither view depends on the other being
  exact.
* **Replica** `XCR` (37.24 um plate, 15 units of capacitance) and its switch `XMR` (15 x the unit
  nmos, 15.75u) follow `cells/dac/sizes.yaml` through `slab.hand.replica_side_um`;
  `tests/test_top_plate.py` holds the netlist to these formulas.

Measured at tt (16 code centres, transition slope): schematic gain +1.4 % (transitions within
0.103 LSB), extracted block -1.2 % (within 0.093 LSB).

### Reference side (kickback)

The StrongARM's input pair (10u/2u) draws its channel charge from the inputs when it fires (found
with the 0.33 pF top plate of the first sizing: 0.1-0.2 V within the first 0.3 ns). Two findings:

1. With VCM on the comparator directly (ideal source), only TOP moved: a 20 mV decision (code 3
   centre) came out wrong. REFN is therefore a replica of TOP: one cmim plate of 15 unit areas
   whose bottom is held at VSS through an nmos 15x the unit switch, sampled to VCM by a second
   `samp_switch`. Kick and sampling charge injection are then common mode.
2. The kick also flows through the caps into the bottom plates: those on VREF (dac15's default
   pmos then) bounced 0.1 V, those on VSS 0.04 V, the replica's 0.02 V, so TOP still fell faster and
   a 30 mV decision at code 1 came out wrong. The quantizer instantiates dac15 with `pw=3.2u`, which
   gave the pmos about the nmos's on-resistance at the time. With the 9.55 um units the sizer's
   switches (nmos 1.05u, pmos 0.70u) are wider and the override is kept as it is.

### Logic interface

`sar4_logic` outputs `sel[14:0]` (1 = unit to VSS), `samp`, `cmp_clk` (= `~clk` during bit
cycles); each goes through an `ls_up` to 3.3 V (`DBk` drives both gates of unit k, dac15's
`DB` pins). The comparator outputs (rest low) go through `ls_down` into a NAND SR latch
(two `sg13g2_nand2_1`), which holds the decision from the strobe to the capture edge.

## Timing budget (12.02 MHz clock, 6 cycles, 2.003 MS/s)

From `slab.hand.sar_timing_budget()` (section "SAR timing budget" of `src/slab/hand.py`):

| phase | window | needs |
|---|---|---|
| sample | 2 T - LS delay = 164.8 ns | top plate 2.2 pF (16 units of 139 fF) through ~5 kohm: tau 11 ns, 15 tau (5.1 needed) |
| DAC settle (first half of a bit cycle) | T/2 - logic - LS = 39 ns | 5.1 tau to 0.1 LSB; unit tau ~0.7 ns |
| decide (second half) | T/2 - LS - latch - setup = 39.3 ns | spec decision time 20 ns: 19 ns margin |
| pointer update, code out | edge ending bit 0 | inside the next sample phase |

Clock period 83.2 ns rather than 83.33 ns: ngspice hit "timestep too small" on the 83.33 ns
pulse's breakpoints, and 6 x 83.2 ns still gives 2.003 MS/s.

## Benches (`slab lab 6`, src/slab/labs/lab6.py)

* `logic`: Yosys + Icarus (RTL and gates): 194 cells, 2613 um2, 1660 transistors.
* `cells`: `ls_up` / `ls_down` delays and static current, sampling-switch Ron, at the CI corners.
* `codes`: the whole quantizer at transistor level (stdcell logic included), one conversion per
  deck from reset (the DC operating point has TOP = VIN), 16 code centres and both sides of the 15
  transitions at +-0.25 LSB: 46 decks, about 30-70 s each. The same decks probe the top plate and
  the replica 3 ns before each strobe: the bit cycle that tries code t places transition t at
  `VIN - (V(TOP) - V(REFN))`, so every conversion measures the transitions its SAR tried (the 16
  centres alone place all 15); reported as transition error in LSB (VREF/16), and as INL after
  an end-point fit (gain and offset out).
* `supply`: five conversions back to back (DWA pointer walking), VDDH + VDDL + VREF averaged over
  the last four whole conversions: the supply current at 2 MS/s; each code is checked.
* `block`: `sar4_analog` alone with ideal 1.2 V controls: decision time at 10 mV overdrive
  (CMPCLK to CMP, through the up-shifter, comparator, down-shifter and latch: an upper bound for
  the comparator's own), systematic offset in place (VIN ramped +-12 mV over 48 strobes, 0.5 mV
  steps), DAC settling (full-scale step of all 15 units on the top plate, residual at T/2 from the
  1.2 V control edge, in LSB = settled step / 16).
* `fft`: coherent record (64 conversions, 7 cycles, -0.5 dBFS) with the analog part at transistor
  level and the SAR RTL co-simulated (Verilator via ngspice `d_cosim`).

`slab lab 6 --ref --long` runs all of these at tt_27_3v3, ss_125_3v0 and ff_m40_3v6 (about 1.5 h
on 2 cores), corner by corner; each bench's JSON (`build/sar4/results/sar4_<bench>_<corner>.json`,
for `slab spec check`) and the summary (`lab6_summary.json`, `.txt`) are written as each bench
finishes, a failing bench is recorded and the run goes on (exit 1 at the end).

Post-layout: `--post-layout full` swaps `sar4_analog` for the Magic extraction of the whole block
(`slab.signoff.block.extract()`, build/sar4_block/pex/sar4_analog_pex.spice, same pins, internal
nets TOP/REFN named); `--post-layout partial` for the schematic with only the comparator extracted
(slab.signoff.comparator_pex); `--analog-netlist PATH` for any netlist with `.subckt sar4_analog`.
The run reads a snapshot of the netlist (build/sar4/<view>/) and writes `sar4_<bench>_pex_<corner>`
files under build/sar4_pex/results. `slab grade 6 --post-layout full` adds the same checks on the
reference's extraction. `slab lab 6 --readme` regenerates the tables below from the JSON files.

CI (tests/test_sar4.py, tests/test_lab6.py, short forms): the 16 centres at tt (transition errors
from their probes), four transition sides at ss and ff (t08 both sides, t01hi, t15lo), the
post-layout short form at tt (c01, c14, t08 both sides, block benches, held against the spec),
the grader's planted stuck bit. Long forms (`--long`): all 46 points at each corner, post-layout
all points at each corner, supply, block and FFT at all three corners.

## Measured (December 2026, this machine, shared with other runs)

<!-- lab6 measured tables: generated by `slab lab 6 --readme` from the result JSON -->

| view | corner | codes right | max abs transition error (LSB) | INL, end-point fit (LSB) | DAC step (V) | supply at 2 MS/s (uA) | bit-cycle supply (uA) | decision (ns) | offset closed / sampled (mV) | DAC settling (LSB) | SNDR / SFDR (dB) | ENOB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt_27_3v3 | 16/16 (16 centres, 0 transition sides) | 0.103 | 0.006 | 0.2096 | 23.2 | 30.5 | 0.94 | +0.75 / +2.5 | 1.0e-04 | 26.07 / 32.68 | 4.04 |
| schematic | ss_125_3v0 | 16/16 (16 centres, 0 transition sides) | 0.111 | 0.007 | 0.1906 | - | 27.5 | 1.62 | +1.25 / +2.5 | 1.6e-04 | 26.07 / 32.68 | 4.04 |
| schematic | ff_m40_3v6 | 16/16 (16 centres, 0 transition sides) | 0.095 | 0.005 | 0.2284 | - | 34.4 | 0.60 | +0.25 / -2.5 | 2.2e-04 | 26.07 / 32.68 | 4.04 |
| post-layout (whole block extracted) | tt_27_3v3 | 16/16 (16 centres, 0 transition sides) | 0.093 | 0.004 | 0.2042 | - | 54.0 | 3.38 | +1.75 / -2.5 | 3.9e-04 | - | - |
| post-layout (whole block extracted) | ss_125_3v0 | 16/16 (16 centres, 0 transition sides) | 0.071 | 0.005 | 0.1862 | - | 41.2 | 5.91 | +4.75 / -2.5 | 4.8e-04 | - | - |
| post-layout (whole block extracted) | ff_m40_3v6 | 16/16 (16 centres, 0 transition sides) | 0.121 | 0.005 | 0.2220 | - | 63.4 | 2.15 | -0.75 / -2.5 | 3.4e-04 | - | - |

Transition errors (LSB = VREF/16; estimated from the top plate and replica 3 ns before each strobe, every conversion that tried that code):

| view | corner | t1 | t2 | t3 | t4 | t5 | t6 | t7 | t8 | t9 | t10 | t11 | t12 | t13 | t14 | t15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt_27_3v3 | -0.095 | -0.083 | -0.071 | -0.056 | -0.042 | -0.027 | -0.016 | -0.001 | +0.016 | +0.029 | +0.041 | +0.058 | +0.074 | +0.089 | +0.103 |
| schematic | ss_125_3v0 | -0.102 | -0.089 | -0.075 | -0.061 | -0.046 | -0.030 | -0.014 | +0.000 | +0.014 | +0.028 | +0.047 | +0.059 | +0.078 | +0.094 | +0.111 |
| schematic | ff_m40_3v6 | -0.088 | -0.075 | -0.063 | -0.051 | -0.039 | -0.025 | -0.013 | +0.002 | +0.013 | +0.025 | +0.039 | +0.052 | +0.065 | +0.081 | +0.095 |
| post-layout (whole block extracted) | tt_27_3v3 | +0.093 | +0.080 | +0.065 | +0.053 | +0.039 | +0.027 | +0.015 | +0.003 | -0.010 | -0.023 | -0.034 | -0.046 | -0.058 | -0.070 | -0.081 |
| post-layout (whole block extracted) | ss_125_3v0 | +0.071 | +0.061 | +0.050 | +0.040 | +0.030 | +0.021 | +0.012 | +0.002 | -0.007 | -0.016 | -0.025 | -0.034 | -0.042 | -0.050 | -0.058 |
| post-layout (whole block extracted) | ff_m40_3v6 | +0.121 | +0.104 | +0.085 | +0.068 | +0.051 | +0.037 | +0.019 | +0.003 | -0.014 | -0.030 | -0.046 | -0.061 | -0.078 | -0.095 | -0.106 |

Conversion rate 2.003 MS/s (6 clocks of 83.2 ns). Supply at 2 MS/s: VDDH + VDDL + VREF over 4 whole back-to-back conversions (logic at transistor level included); bit-cycle supply: the single-conversion decks' average (an upper bound). Decision time through the up-shifter, comparator, down-shifter and latch (CMPCLK to CMP) at 10 mV; offset: systematic, in place, with the sampling switches closed (VIN ramp, 0.5 mV steps) and as the SAR uses it, sampled and floating (5 mV steps, +-2.5 mV). FFT: 64 conversions, 7 cycles, -0.5 dBFS, analog part at transistor level, SAR RTL via Verilator d_cosim.

<!-- end of generated tables -->

Design state of these figures: the rows come from the JSON of the last run of each bench. Code,
block and FFT rows at tt/ss/ff were re-run on 16 December from 07:35 with the top-plate budget in
place (9.55 um units, trim cap 7.26 um, replica 37.24 um; commit "trim cap drawn in sar4_core");
FFTs at all three corners and the supply at 2 MS/s at tt (five back-to-back conversions, 23.2 uA)
likewise; the transition sides and the ss/ff supply runs were not re-run with these sizes
(`slab lab 6 --ref --long`).

Earlier, separate runs (before the long form existed): logic 194 cells, 2613 um2, 1660
transistors, Icarus 48 conversions 0 errors (2 s); level shifter worst edge 0.89 / 1.58 / 0.57 ns
and switch Ron 1.5-3.7 / 2.3-6.0 / 1.1-2.4 kohm at tt / ss / ff; all 46 points right at ss and ff
(ad-hoc scripts; ss t06lo needed the Gear retry); FFT at ss 26.06 dB SNDR, 33.51 dB SFDR, ENOB
4.04, and at ff 26.13 dB, 33.67 dB, ENOB 4.05 (same bench as `--bench fft`, 366 / 381 s).

### Post-layout findings (whole block extracted, December 16)

* **Gain, first layout** (3.55 um units, no trim cap): 37 fF of extracted wiring on TOP against
  20 fF units; DAC step 0.184 V (-10.7 %), end transitions 0.83 LSB inside, 9/16 centres right at
  tt. Cured by the top-plate budget above, not by chasing single fF: 16/16 centres at tt, ss and
  ff post-layout, transition errors within 0.093 / 0.071 / 0.121 LSB (schematic tt 0.103 LSB),
  the extracted gain -1.2 % at tt against the schematic's +1.4 %, as the budget centres them.
* **Convergence**: a few extracted decks (c11 at tt and ss, c15 at ff) find no DC operating point
  (gmin and source stepping fail on a PSP internal node); the runner retries them with Gear
  integration and then with 1e10 ohm from every node to ground (`rshunt`, 0.00015 LSB of droop
  on the top plate over a conversion).
* **Supply**: the bit-cycle average of the code decks (an upper bound of the supply at 2 MS/s) is
  54.0 / 41.2 / 63.8 uA post-layout at tt / ss / ff, 30.5 uA on the schematic at tt (the larger
  units switch more charge; the gap to the schematic is the wiring on the switched nets).
* **Comparator in place** post-layout: decision time 3.38 / 5.91 / 2.15 ns at 10 mV beyond the
  sampled trip point (schematic 0.94 / 1.62 / 0.60 ns; spec 20 ns); offset with the switches
  closed +1.75 / +4.75 / -0.75 mV, as sampled -2.5 mV (+-2.5) at all three.
* DAC settling post-layout: 3.9e-4 / 4.8e-4 / 3.4e-4 LSB at T/2 (spec 0.1 LSB).
* An earlier extraction (before the comparator route columns were reordered, commit ecab272)
  had 2.6 fF from CLKH to REFN and turned every code above 11 into 11; the post-layout runs now
  read a snapshot of the netlist so a re-extraction cannot mix two layouts within one run.
