# 16x16 array datasheet

Produced by `make array-signoff` from the pattern runs (`build/array16x16/patterns_schematic.csv`, `build/array16x16/patterns_schematic+assist.csv`, `build/array16x16/patterns_extracted.csv`) and the transient-write rows of `build/signoff/results.csv`.

## Area

- area : array16x16 bbox: (-6.700, -6.000) .. (56.350, 18.700)
- area : array16x16 area: 63.050 um x 24.700 um = 1557.3 um2 (256 bits, 6.08 um2/bit incl. periphery)

## Write-and-read patterns

Cycle 1 ns: precharge/equalise 0-0.3 T, word line 0.35-0.65 T, column write enables 0.33-0.70 T; a read is judged from v(BL) - v(BLB) at 0.66 T against the sense threshold 100 mV. Read time: word line (50 %) to |dV| = 100 mV on column 0, worst read. half_select writes 1s into the even columns of row 5 only (WE of the odd columns low) after all-0, then reads every row: the half-selected cells on the same word line and on the same columns keep their data.

| view | pattern | corner | temp | vdd | result | n_reads | n_bad_bits | min_dV | read_time | sim |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic | all0 | tt | 27.0 | 1.2 | PASS | 16 | 0 | 1336.4 mV | 15 ps | 126 s |
| schematic | all0 | ss | 27.0 | 1.2 | PASS | 16 | 0 | 1216.6 mV | 25 ps | 122 s |
| schematic | all0 | ff | 27.0 | 1.2 | PASS | 16 | 0 | 1366.7 mV | 9 ps | 126 s |
| schematic | all0 | sf | 27.0 | 1.2 | PASS | 16 | 0 | 1312.9 mV | 20 ps | 104 s |
| schematic | all0 | fs | 27.0 | 1.2 | PASS | 16 | 0 | 1346.3 mV | 12 ps | 102 s |
| schematic | all1 | tt | 27.0 | 1.2 | PASS | 16 | 0 | 1361.4 mV | 20 ps | 103 s |
| schematic | all1 | ss | 27.0 | 1.2 | PASS | 16 | 0 | 1317.5 mV | 29 ps | 104 s |
| schematic | all1 | ff | 27.0 | 1.2 | PASS | 16 | 0 | 1366.2 mV | 13 ps | 106 s |
| schematic | all1 | sf | 27.0 | 1.2 | PASS | 16 | 0 | 1355.9 mV | 22 ps | 106 s |
| schematic | all1 | fs | 27.0 | 1.2 | PASS | 16 | 0 | 1363.5 mV | 16 ps | 120 s |
| schematic | checkerboard | tt | 27.0 | 1.2 | PASS | 16 | 0 | 1335.2 mV | 19 ps | 134 s |
| schematic | checkerboard | ss | 27.0 | 1.2 | PASS | 16 | 0 | 1207.0 mV | 28 ps | 141 s |
| schematic | checkerboard | ff | 27.0 | 1.2 | PASS | 16 | 0 | 1366.3 mV | 13 ps | 143 s |
| schematic | checkerboard | sf | 27.0 | 1.2 | PASS | 16 | 0 | 1309.6 mV | 22 ps | 128 s |
| schematic | checkerboard | fs | 27.0 | 1.2 | PASS | 16 | 0 | 1344.3 mV | 16 ps | 131 s |
| schematic | checkerboard_inv | tt | 27.0 | 1.2 | PASS | 16 | 0 | 1335.2 mV | 19 ps | 127 s |
| schematic | checkerboard_inv | ss | 27.0 | 1.2 | PASS | 16 | 0 | 1207.0 mV | 28 ps | 130 s |
| schematic | checkerboard_inv | ff | 27.0 | 1.2 | PASS | 16 | 0 | 1366.3 mV | 13 ps | 130 s |
| schematic | checkerboard_inv | sf | 27.0 | 1.2 | PASS | 16 | 0 | 1309.6 mV | 22 ps | 166 s |
| schematic | checkerboard_inv | fs | 27.0 | 1.2 | PASS | 16 | 0 | 1344.3 mV | 16 ps | 162 s |
| schematic | march_c- | tt | 27.0 | 1.2 | PASS | 40 | 0 | 1335.3 mV | 19 ps | 484 s |
| schematic | march_c- | ss | 27.0 | 1.2 | PASS | 40 | 0 | 1216.5 mV | 29 ps | 461 s |
| schematic | march_c- | ff | 27.0 | 1.2 | PASS | 40 | 0 | 1366.2 mV | 13 ps | 470 s |
| schematic | march_c- | sf | 27.0 | 1.2 | PASS | 40 | 0 | 1311.8 mV | 22 ps | 362 s |
| schematic | march_c- | fs | 27.0 | 1.2 | PASS | 40 | 0 | 1344.2 mV | 16 ps | 312 s |
| schematic | half_select | tt | 27.0 | 1.2 | PASS | 16 | 0 | 1335.4 mV | 19 ps | 164 s |
| schematic | half_select | ss | 27.0 | 1.2 | PASS | 16 | 0 | 1209.8 mV | 28 ps | 106 s |
| schematic | half_select | ff | 27.0 | 1.2 | PASS | 16 | 0 | 1366.4 mV | 13 ps | 110 s |
| schematic | half_select | sf | 27.0 | 1.2 | PASS | 16 | 0 | 1311.4 mV | 22 ps | 109 s |
| schematic | half_select | fs | 27.0 | 1.2 | PASS | 16 | 0 | 1344.3 mV | 16 ps | 107 s |
| schematic+assist | half_select | tt | 27.0 | 1.2 | PASS | 16 | 0 | 1324.5 mV | 20 ps | 109 s |
| schematic+assist | half_select | ss | 27.0 | 1.2 | PASS | 16 | 0 | 1189.8 mV | 29 ps | 117 s |
| schematic+assist | half_select | ff | 27.0 | 1.2 | PASS | 16 | 0 | 1361.0 mV | 13 ps | 122 s |
| schematic+assist | half_select | sf | 27.0 | 1.2 | PASS | 16 | 0 | 1296.5 mV | 23 ps | 158 s |
| schematic+assist | half_select | fs | 27.0 | 1.2 | PASS | 16 | 0 | 1335.6 mV | 17 ps | 141 s |
| schematic+assist | march_c- | tt | 27.0 | 1.2 | PASS | 40 | 0 | 1324.5 mV | 20 ps | 338 s |
| schematic+assist | march_c- | ss | 27.0 | 1.2 | PASS | 40 | 0 | 1197.1 mV | 29 ps | 384 s |
| schematic+assist | march_c- | ff | 27.0 | 1.2 | PASS | 40 | 0 | 1360.6 mV | 13 ps | 375 s |
| schematic+assist | march_c- | sf | 27.0 | 1.2 | PASS | 40 | 0 | 1297.7 mV | 23 ps | 376 s |
| schematic+assist | march_c- | fs | 27.0 | 1.2 | PASS | 40 | 0 | 1335.6 mV | 16 ps | 327 s |
| extracted | reduced | tt | 27.0 | 1.2 | PASS | 3 | 0 | 699.7 mV | 46 ps | 731 s |
| extracted | reduced | ss | 27.0 | 1.2 | PASS | 3 | 0 | 407.6 mV | 67 ps | 726 s |
| extracted | reduced | ff | 27.0 | 1.2 | PASS | 3 | 0 | 916.6 mV | 31 ps | 712 s |
| extracted | reduced | sf | 27.0 | 1.2 | PASS | 3 | 0 | 654.9 mV | 50 ps | 596 s |
| extracted | reduced | fs | 27.0 | 1.2 | PASS | 3 | 0 | 721.4 mV | 40 ps | 577 s |

![BL differential](bl_differential.png)

Bit-line differential of column 0 during the pattern at tt.

## Transient write (handbook seed)

Drawn write driver + 16-cell bit line + cell under test (benches/tran_write.sch); write window = word-line pulse; margin = Vtrip (read-side trip of the same sample) - V(BL) when the word line falls. The weak access device is the slow-NMOS corners (ss, sf) and the worst Monte Carlo sample.

| view | set | corner | rows | failed | all_written | window | worst_margin | at | worst_time_to_flip |
|---|---|---|---|---|---|---|---|---|---|
| extracted | corners | ff | 9 | 0 | True | 333 ps | 558.2 mV | 125 C 1.08 V sample 0 | 56 ps |
| extracted | corners | fs | 9 | 0 | True | 342 ps | 529.6 mV | -40 C 1.08 V sample 0 | 60 ps |
| extracted | corners | sf | 9 | 0 | True | 331 ps | 567.1 mV | 125 C 1.08 V sample 0 | 85 ps |
| extracted | corners | ss | 9 | 0 | True | 341 ps | 528.4 mV | -40 C 1.08 V sample 0 | 90 ps |
| extracted | corners | tt | 9 | 0 | True | 338 ps | 543.5 mV | 27 C 1.08 V sample 0 | 69 ps |
| extracted | lowvdd | tt | 5 | 0 | False | 309 ps | -171.1 mV | 27 C 0.6 V sample 0 | 303 ps |
| schematic | corners | ff | 369 | 0 | True | 333 ps | 529.9 mV | 125 C 1.08 V sample 33 | 52 ps |
| schematic | corners | fs | 369 | 0 | True | 342 ps | 498.3 mV | 27 C 1.08 V sample 33 | 54 ps |
| schematic | corners | sf | 369 | 0 | True | 331 ps | 545.3 mV | 125 C 1.08 V sample 31 | 86 ps |
| schematic | corners | ss | 369 | 0 | True | 341 ps | 507.8 mV | -40 C 1.08 V sample 3 | 86 ps |
| schematic | corners | tt | 369 | 0 | True | 338 ps | 518.0 mV | 125 C 1.08 V sample 33 | 64 ps |
| schematic | lowvdd | tt | 205 | 0 | False | 328 ps | -104.8 mV | 27 C 0.6 V sample 32 | 286 ps |

![transient write](tran_write.png)

Transient write at tt 27 C 1.2 V (schematic).

## Physical

DRC (kit deck, full rule set), LVS and the RC extraction of the array: [reports/drc.txt](reports/drc.txt) · [reports/lvs.txt](reports/lvs.txt) · [reports/pex.txt](reports/pex.txt) · [layout.png](layout.png)

Full-length patterns (checkerboard, half_select at tt and ss) on the extracted array beside the schematic: [reports/extracted_patterns.md](reports/extracted_patterns.md) (make array-pex-patterns).

<!-- views:begin (written by python -m bitcellmargins.views datasheet) -->

## Hand-over views (sram16x16 macro)

The hand-over macro `sram16x16` is this array with its periphery plus one column sense block per column (`cells/colsense`: StrongARM latch sense amplifier on BL/BLB fired by SAE, a NAND2 set/reset latch holding the bit between strobes, and a DOUT driver of 1.0/2.0 um; schematic, klayout.db layout, kit DRC 0 and LVS match, `cells/colsense/reports/`). Without it the array ends at its bit lines, which no digital flow can time; the macro boundary is now WLIN0..15 (decoded word lines), WE0..15, DIN0..15, PCHB, SAE in and DOUT0..15 out, with VDD, VSS, VNW, VSUB and VGND0..15 (`cells/sram16x16`, DRC/LVS in `cells/sram16x16/reports/`).

| view | file (committed copy in `views/`) | generated by | checked by |
|---|---|---|---|
| LEF 5.8, cell | `sram6t.lef` | `python -m bitcellmargins.views.lef` on the layout script's GDS (pins = labels + pin shapes, OBS = drawn metal) | OpenROAD `read_lef` with the kit tech LEF; every pin rectangle and SIZE against the GDS (tests/test_views_lef.py) |
| LEF 5.8, macro | `sram16x16.lef` | same, OBS gaps < 1 um closed | same; a pin moved in the layout script (`--break move_pin`) fails the comparison |
| Behavioural Verilog | `sram16x16.v` | `python -m bitcellmargins.views verilog` from the tt Liberty (timing parameters) | `verilator --lint-only -Wall`; iverilog runs the pattern set and matches the ngspice macro reads word for word; a flipped transistor-level bit fails (tests/test_views_verilog.py) |
| Liberty, 8 corners | `sram16x16_<corner>.lib` | `tools/characterize_views.py` (ngspice, macro schematic) + `python -m bitcellmargins.views lib` | OpenSTA reads every file and times register -> macro -> register (`sta_report.md`); read access within 5 % of a direct ngspice measurement per corner; a wrong arc fails (tests/test_views_liberty.py) |

**Which view.** The Liberty tables come from the schematic macro (drawn periphery, array and sense devices, device capacitance only): the RC extraction of the array takes ~10 min per run, and the extracted array develops its bit-line differential 2.3-2.5x slower (`reports/extracted_patterns.md`: 46-67 ps to 100 mV vs 19-28 ps), which enters the WLIN -> SAE setup, not the SAE -> DOUT arc.

**Reported point.** SAE transition 0.1 ns, DOUT load 0.008 pF (NLDM grid: SAE transition 0.02, 0.1, 0.3 ns x DOUT load 0.002, 0.008, 0.03, 0.1 pF). Read access SAE->DOUT = the slower of rise/fall; WLIN->DOUT adds the WLIN -> SAE setup (bit-line differential 100 mV at the SAE edge). Write time = the smallest WLIN rise -> WE fall that writes both data polarities (sweep step 14 ps; 0 = written even when WE falls as the word line rises: the bit line the driver discharged stays low). DIN setup -0.140 ns = DIN may still change 140 ps after WE rose at every corner (the widest the sweep allowed; step 40 ps). Leakage: whole macro, DC operating point, idle (precharge on), every cell state set. Energies: a read that does not toggle DOUT, a write that flips 16 bits (VDD charge x VDD).

| corner | read access SAE->DOUT (ns) | read access WLIN->DOUT (ns) | write time WLIN->WE fall (ns) | DIN setup to WE rise / hold (ns) | leakage (nW) | read / write energy (pJ) |
|---|---|---|---|---|---|---|
| tt 27 C 1.2 V | 0.278 | 0.372 | 0.014 | -0.140 / 0.000 | 10.81 | 0.314 / 0.275 |
| ss 27 C 1.2 V | 0.348 | 0.469 | 0.014 | -0.140 / 0.000 | 1.50 | 0.309 / 0.273 |
| ff 27 C 1.2 V | 0.223 | 0.298 | 0.014 | -0.140 / 0.000 | 88.35 | 0.319 / 0.278 |
| sf 27 C 1.2 V | 0.283 | 0.381 | 0.029 | -0.140 / 0.000 | 13.80 | 0.312 / 0.280 |
| fs 27 C 1.2 V | 0.272 | 0.365 | 0.000 | -0.140 / 0.000 | 19.66 | 0.315 / 0.272 |
| ss -40 C 1.08 V | 0.507 | 0.663 | 0.029 | -0.140 / 0.000 | 0.41 | 0.256 / 0.218 |
| ss 125 C 1.08 V | 0.446 | 0.603 | 0.043 | -0.140 / 0.000 | 45.29 | 0.261 / 0.219 |
| ff 125 C 1.32 V | 0.189 | 0.257 | 0.000 | -0.140 / 0.000 | 3596.53 | 0.403 / 0.352 |

**Liberty vs direct ngspice** (`direct_check.txt`, one column of the macro at SAE transition 0.05 ns, DOUT load 0.015 pF, off the table grid):

```
tt_1p20V_27C: liberty rise 273.3 ps fall 266.6 ps; ngspice rise 275.7 ps fall 269.9 ps; error -0.87 % / -1.23 %
ss_1p20V_27C: liberty rise 340.7 ps fall 334.7 ps; ngspice rise 341.6 ps fall 336.6 ps; error -0.28 % / -0.55 %
ff_1p20V_27C: liberty rise 221.7 ps fall 212.0 ps; ngspice rise 225.6 ps fall 216.1 ps; error -1.72 % / -1.91 %
sf_1p20V_27C: liberty rise 276.3 ps fall 265.1 ps; ngspice rise 279.3 ps fall 268.3 ps; error -1.07 % / -1.21 %
fs_1p20V_27C: liberty rise 271.3 ps fall 267.7 ps; ngspice rise 275.8 ps fall 271.3 ps; error -1.65 % / -1.33 %
ss_1p08V_m40C: liberty rise 487.4 ps fall 476.2 ps; ngspice rise 491.8 ps fall 471.6 ps; error -0.90 % / +0.97 %
ss_1p08V_125C: liberty rise 443.8 ps fall 429.1 ps; ngspice rise 453.3 ps fall 432.5 ps; error -2.09 % / -0.79 %
ff_1p32V_125C: liberty rise 195.0 ps fall 185.0 ps; ngspice rise 199.2 ps fall 188.9 ps; error -2.11 % / -2.07 %
worst 2.11 % (limit 5 %)
```

**OpenSTA** (`sta_report.md`, clock 4 ns): 24 paths in 8 corners, all MET; worst slack 0.683 ns.

**Patterns** (`macro_reads.csv`): 120 reads of 6 pattern runs on the transistor-level macro (all0, all1, checkerboard, checkerboard_inv, half_select, march_c-; DOUT sampled at the end of each read cycle) are the reference of the Verilog comparison.

**Rules the views encode.** DIN must be settled when WE rises and stay until WE falls: a DIN change while WE is high leaves the bit line the write driver had pulled low floating low (both bit lines low, precharge off), and the sweeps found the outcome marginal there (the Liberty hold is max(measured, 0); the measured, negative hold is in each file's header). A write is strobed by WE (the word line may fall before or after it); a column written without a precharge (PCHB low >= the Liberty minimum) afterwards keeps driven, floating bit lines: a word line opened on it is written with the old data (measured: a word line opened 0.1-0.3 ns after WE fell, PCHB high, was written in every column, at every corner), so the Verilog model sets X there. Two word lines during a write, a write against the precharge, a read without an opened word line, of a never-written word, or with SAE shorter than its minimum pulse give X.

**Open.** Pins WLIN, WE, PCHB, VNW, VSUB are Metal1 pads and DIN Metal2 tracks inside the periphery (as drawn by the array); a router reaches them only from above through OBS-free Metal3 and stacked vias; Metal3+ pin stubs on the macro edge are not drawn yet. The Liberty is of the schematic view (see above).

<!-- views:end -->

<!-- timing:begin (written by python -m bitcellmargins.replica array-section) -->

## Read timing: replica self-timing vs a fixed delay (cells/replica)

One read of a 16-cell column, SAE from the drawn replica column (cells/replica) or from a fixed delay chain timed at tt 27 C 1.2 V, at 5 corners x -40/27/125 C x 1.08/1.2/1.32 V (nominal devices; worst of each corner shown). The sense requirement is 540 mV (the colsense offset tail, ../replica/datasheet.md). Source: `build/replica/signoff/results.csv` (make replica).

| corner | WL->SAE (replica, range) | dV at SAE, replica (worst) | fixed, equal at tt (worst) | fixed, REQ + 20 % at tt (worst) | wrong reads |
|---|---|---|---|---|---|
| ff | 94 ps - 142 ps | 858 mV (125 C 1.08 V) | 850 mV | 566 mV | 0 |
| fs | 112 ps - 176 ps | 912 mV (125 C 1.08 V) | 909 mV | 607 mV | 0 |
| sf | 115 ps - 182 ps | 842 mV (125 C 1.08 V) | 840 mV | 514 mV | 0 |
| ss | 136 ps - 228 ps | 870 mV (125 C 1.08 V) | 871 mV | 545 mV | 0 |
| tt | 113 ps - 177 ps | 871 mV (125 C 1.08 V) | 872 mV | 568 mV | 0 |

![replica vs fixed](../replica/replica_vs_fixed.png)

Self-timed pattern test on the macro with the replica column (sram16x16rt): 10 of 13 runs read every bit right (checkerboard tt 27 C 1.2 V, march_c- tt 27 C 1.2 V, reduced ff -40 C 1.08 V, reduced ff 125 C 1.32 V, reduced fs -40 C 1.08 V, reduced fs 125 C 1.32 V, reduced sf -40 C 1.08 V, reduced sf 125 C 1.32 V, reduced ss -40 C 1.08 V, reduced ss 125 C 1.32 V, reduced tt -40 C 1.08 V, reduced tt 125 C 1.32 V, reduced tt 27 C 1.2 V).

## Write Vmin: none / raised VGND / NBL assist (cells/nbl)

From the NBL datasheet (make nbl): Lowest VDD at which WNM mu/sigma >= 6.01 (1 Mb, one failing die in a thousand; as cells/sram6t/vmin.md), 27 C, 40 MC samples per point, VDD 0.6-1.2 V; each assist at the level its drawn block reaches at that corner and VDD.

| corner | write Vmin, no assist | write Vmin, raised VGND (drawn vgndassist) | write Vmin, NBL (drawn colnbl) |
|---|---|---|---|
| ff | 0.663 V | 0.637 V | <= 0.600 V |
| fs | <= 0.600 V | <= 0.600 V | <= 0.600 V |
| sf | 0.936 V | 0.866 V | 0.810 V |
| ss | 0.749 V | 0.732 V | 0.667 V |
| tt | 0.709 V | 0.689 V | 0.619 V |

![Vmin](../nbl/nbl_vmin.png)

<!-- timing:end -->
