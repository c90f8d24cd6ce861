# sram6t_lv — hand analysis (VDD 0.9 V)

Cell: 6T, IHP SG13G2 lv devices, for VDD 0.9 V with an operating range of 0.81-0.99 V
(+-10 %), -40/27/125 C, five corners. Sizes chosen here: pull-down PD n W/L = 0.30/0.13 um,
access PG n 0.20/0.13 um, pull-up PU p 0.15/**0.26** um. Every predicted number is computed by
`tools/hand_model_lv.py` (`make hand-analysis-lv`; summary `hand_predicted.md`, all quantities in
`build/hand_analysis_lv/predicted.csv`). Section numbers are what `spec.yaml` cites.

## 1. Why the 1.2 V cell does not serve at 0.9 V

The 1.2 V cell (cells/sram6t: PD 0.30, PG 0.15, PU 0.15, all L = 0.13 um) is limited by its write at
the sf corner: its Vmin at sf is 0.936 V for the write (`cells/sram6t/vmin.md`, 27 C, mu/sigma >= 6.01).
At the cold end of a 0.9 V range it is worse: the kit's 40-sample MC at sf -40 C 0.81 V gives
WNM mu 184 mV, sigma 63 mV, **mu/sigma 2.9** (calibration run of `make hand-analysis-lv`, sec 0 of
`hand_predicted.md`). Slow NMOS / fast PMOS makes the pull-up's ratio to the access device the
largest (PR 0.72 at 1.2 V, sram6t hand analysis sec 1), the low supply leaves the access device
~0.4 V of overdrive, and the cold raises its Vt further: the '1' node is pulled down to just below
the trip point, so a few tens of mV of mismatch decide the write (the WNM distribution has a long
lower tail: sigma 63 mV against 13 mV at 125 C).

## 2. Model: the latch on tabulated device curves

The 1.2 V analysis fitted alpha-power devices between 0.6 and 1.2 V. At 0.81 V and -40 C the devices
run at Vgs - Vt ~ 0.3 V, outside that fit, so here every candidate device is tabulated by itself in
ngspice (Id(Vgs, Vds) on a 10 mV grid, -0.2..1.05 V; 2 mV grid below 0.3 V for retention; per corner
and temperature; tables of the devices with W + 10 nm and L + 10 nm give d ln Id / dW and dL). Each
half-cell transfer curve is the node voltage where pull-down, pull-up and access currents balance
(bisection, as hand_model.vtc_alpha), and the margins are the kit's butterfly squares. Not in the
model: body effect of the access device (its source is at V_read0 ~ 0.1 V during a read), the
read-disturb collapse of the VCELL sweep.

Check against the kit on the 1.2 V cell's sizes: WNM at sf -40 C 0.81 V 228 mV (kit 214 mV), read
SNM at fs 125 C 0.81 V 107 mV (kit 121 mV).

**Read SNM** (nominal, worst over 5 corners x -40/27/125 C, per VDD; chosen cell): 111 mV at 0.81 V,
114 mV at 0.9 V, 116 mV at 0.99 V; worst at ff/fs 125 C (strong NMOS: strong access device, the
read-0 level rises). Per corner at 27 C 0.9 V: 152 (ff, fs) to 198 mV (sf).
**Hold SNM**: 300 mV (ff 125 C 0.81 V) to 351 mV at 0.99 V, i.e. 0.37 VDD.

## 3. Write, and the choice of the pull-up

The knobs and what they do at the two limiting conditions (write: sf -40 C 0.81 V; read: fs 125 C
0.81 V; `hand_predicted.md` sec 1 has all 18 candidates):

* **longer pull-up** (W = 0.15 um is the minimum): L 0.13 -> 0.26 um halves its current, so the write
  divider pulls the '1' node far below the trip point (nominal WNM 228 -> 376 mV at sf -40 C 0.81 V),
  and doubles its area, so its sigma(Vt) drops from 15.8 to 11.1 mV. The cost: a weaker pull-up also
  holds the '1' node less firmly in a read (read SNM -10 mV) and it sets the row pitch (sec 8).
* **wider access device**: 0.15 -> 0.20 um is not stronger at 0.81 V: the narrow device has the lower
  Vt (inverse narrow-width effect, sram6t hand analysis sec 1), so the 0.20 um device is about as strong
  and matches better: read SNM +13 mV, read mu/sigma 7.7 -> 9.6, write unchanged or slightly worse.
* **wider pull-down**: read +6 mV per 50 nm but the strip widens the cell (0.11 um2 per 50 nm).

The model's MC is 200 cells of the table model (delvto, factuo, dW, dL of all six devices, the
kit's mismatch library values) at the two limiting conditions, multiplied by a calibration factor
kit / model measured on the 1.2 V cell's sizes at the same conditions (write 0.84: the model's
write tail is too short; read 1.06). Sampling, not a linear estimate, is used for the write: near
the cliff the write margin falls faster than linearly in several mismatch directions at once (the
long lower tail of sec 1); the linear + 1-D quadrature estimate of sec 2 of hand_predicted.md is
shown for reference only. Target: calibrated mu/sigma >= 7.5 x 1.2
= 9.0 for both (7.5 from sec 7; 20 % for the model). The smallest candidate meeting it:

| PD / PG / PU L (um) | area um2 | read SNM | WNM | read mu/sigma (cal) | write mu/sigma (cal) |
|---|---|---|---|---|---|
| 0.30 / 0.15 / 0.13 (the 1.2 V cell) | 3.99 | 107 mV | 228 mV | 7.7 (8.2) | 3.5 (2.9) |
| 0.30 / 0.20 / 0.20 | 4.49 | 115 mV | 337 mV | 9.1 (9.6) | 6.4 (5.3) |
| **0.30 / 0.20 / 0.26 (chosen)** | **4.91** | **111 mV** | **363 mV** | **8.7 (9.2)** | **11.2 (9.4)** |
| 0.40 / 0.15 / 0.26 | 5.18 | 108 mV | 370 mV | 8.7 (9.2) | 14.3 (12.0) |

**Predicted WNM** (chosen, nominal): 363 mV at sf -40 C 0.81 V, 409 mV worst at 0.9 V, 413-419 mV at
27 C 0.9 V: no corner needs the brief's 150 mV sf exception. **Predicted MC**: write mu/sigma 9.4 at
sf -40 C 0.81 V, read 9.2 at fs 125 C 0.81 V (calibrated).

## 4. VCELL read margin

Cell supply lowered with WL = BL = VDD until the read butterfly has no square: margin 210 mV (fs
125 C) to 290 mV (sf), worst over 0.81-0.99 V. The same model read 25 % high on the 1.2 V cell (0.43
predicted vs 0.34 V simulated, sram6t hand analysis sec 9): it has no read-disturb collapse. ~160 mV
is the expectation.

## 5. Retention and leakage

Subthreshold butterfly on the 2 mV tables (BL = supply, WL = 0): nominal DRV 45-115 mV (sf the
highest; 125 C adds 20 mV at tt/ff); with the four latch devices shifted by 6.1 sigma/2 each
towards the other state 160-220 mV. The 1.2 V cell's model read its DRV 45 mV low (0.095 vs 0.139 V):
~160 mV nominal is expected. The retention sweep starts at 0.5 V (plan), far above it.

Hold leakage at 0.9 V (Ioff of the off PD, PU, PG from the tables; gate tunnelling, a few pA at 1.2 V,
not included): 9.7 pA (tt 27 C), 100 pA (ff 27 C), 4.1 nA (ff 125 C). The long pull-up leaks less
than the 1.2 V cell's at the same supply (ff 27 C: 100 vs 121 pA).

## 6. Timing of the transient write

The transient-write bench drives the 16-cell bit line with the drawn column periphery and opens the
word line for a window tw. At 1.2 V the window is 300 ps (benches.TRAN). The periphery's delay scales
as C V / I with I ~ (VDD - Vt)^alpha (Vt ~ 0.4 V, alpha ~ 1.6, sram6t device_iv.md): at 0.9 V the
ratio is 0.75 x (0.8 / 0.5)^1.6 = 1.59, so the 0.9 V cycle's window is **450 ps** (1.5 x), which the
sign-off and gate plans set (`tran: {tw: 4.5e-10}`: the kit takes the window from the plan). The bit
line reaches ~0 V well inside it (16 cells, 1 um driver), so the margin is ~ the trip point,
predicted ~0.40 V.

## 7. Sigma required

As for the 1.2 V cell (sram6t hand analysis sec 7): 1 Mb, one failing die in a thousand ->
6.01 sigma one-sided, 6.12 two-sided; a 40-sample sigma has a 95 % upper bound of 1.23 x the sample
value, so the sample mu/sigma must be >= 6.1 x 1.23 = **7.5**. Mismatch sigmas of this cell (sg13g2
mismatch library): delvto PD 19.7 mV, PG 24.2 mV, PU 11.1 mV; factuo 2.5 %, 3.1 %, 1.7 %; dW 4 nm,
dL 2 nm absolute.

## 8. Area and layout

Same thin-cell topology and generator as the 1.2 V cell (cells/sram6t/layout.py, drawn with
`Sizes(0.30, 0.20, 0.15, 0.13, 0.26)`). The row pitch is contact-to-gate with the Activ step of a
narrow device kept Gat.d from the gate: c/2 + Cnt.c + Gat.d + L/2 = 0.08 + 0.07 + 0.07 + 0.13 =
**0.35 um** with the 0.26 um pull-up (0.285 um at 0.13 um), so the cell is 4 x 0.35 = 1.40 um high;
the 0.20 um access gate pushes the Q poly contact 10 nm, width 3.52 um. **Predicted 4.91 um2, drawn
4.928 um2** (reports/drc.txt) against 3.990 um2: the 0.9 V cell costs **+23.5 %** area, all of it the
long pull-up. The pull-up gate line widens to 0.26 um only across the PMOS Activ (Gat.c 0.18 um
beyond it).

Gate conditions (cells/sram6t_lv/gate.yaml, plans/sram6t_lv_gate.yaml): typical tt 27 C 0.9 V; the
two extremes are sf -40 C 0.81 V (weakest write, sec 3) and fs 125 C 0.99 V (hot, strong NMOS at the
highest supply: leakage and the VCELL margin, sec 4-5); the 40-sample MC at sf -40 C 0.81 V (write)
and fs 125 C 0.81 V (read, the worst read mu/sigma of sec 3).

## 9. Limits (spec.yaml), re-derived at 0.9 V from the brief's figures

| spec | brief (1.2 V cell) | predicted | limit | reason |
|---|---|---|---|---|
| read SNM, every corner, 0.81-0.99 V | >= 120 mV | 111 mV worst | **>= 90 mV** | 120 mV x 0.9/1.2 (SNM scales with VDD) |
| hold SNM | >= 300 mV | 300 mV worst | **>= 225 mV** | 300 mV x 0.9/1.2 |
| WNM, every corner incl. sf, no assist | >= 200 mV (150 mV at sf) | 363 mV worst | **>= 150 mV** | 200 x 0.9/1.2; the sf exception not taken |
| VCELL read margin | >= 120 mV | 210 mV (model), ~160 mV expected | **>= 120 mV** | tightened from the scaled 90 mV, 25 % left for model error |
| read mu/sigma (40 MC) | >= 6 | 9.2 | **>= 7.5** | sec 7 |
| write mu/sigma (40 MC) | >= 6 with assist | 9.4 without assist | **>= 7.5, no assist** | sec 7; the cell's purpose |
| DRV (nominal) | <= 0.45 V | 45-115 mV | **<= 0.20 V** | as the 1.2 V cell |
| leakage 27 C 0.9 V | <= 1 nA | 100 pA (ff) | **1 nA**; **0.1 nA at tt** | as the 1.2 V cell |
| transient write margin | ~10 % of VCC | ~0.40 V | **>= 90 mV** (450 ps window) | 10 % of 0.9 V |
| area | <= 5 um2 | 4.91 um2 | **<= 5 um2** | kept |

Not re-derived for this variant: the write-assist and supply-rejection rows of the 1.2 V cell (they
are measured with the assist blocks and the supply benches at 1.2 V; this cell writes without assist).
No limit is looser than the brief's figure scaled with VDD.

## 10. Predicted vs simulated

Simulated: `make signoff-sram6t_lv` (`cells/sram6t_lv/datasheet.md`, schematic and extracted), then
`python tools/hand_model_lv.py --compare build/signoff-sram6t_lv/results.csv`.

<!-- simulated:begin -->
| metric | condition / statistic | predicted | simulated (kit run, where) |
|---|---|---|---|
| read_snm | worst nominal, 0.81-0.99 V | 111 mV | 123 mV (fs 125 C 0.81 V) |
| hold_snm | worst nominal | 300 mV | 300 mV (ff 125 C 0.81 V) |
| wnm | worst nominal | 363 mV | 352 mV (ff 125 C 0.81 V) |
| wnm | sf -40 C 0.81 V | 363 mV | 354 mV (nominal) |
| vcell_rm | worst nominal | 210 mV | 213 mV (fs 125 C 0.81 V) |
| drv | worst, nominal | 115 mV | 120 mV (sf -40 C) |
| leak_total | tt 27 C 0.9 V | 9.73 pA | 11.3 pA (nominal) |
| leak_total | ff 27 C 0.9 V | 100 pA | 106 pA (nominal) |
| tw_margin | worst nominal | ~ trip 402 mV | 360 mV (ss -40 C 0.81 V) |
| read_snm mu/sigma | worst, 40 MC | 9.2 (calibrated) | 9.46 (mu 110 mV, sigma 11.7 mV, n=40, fs 125 C 0.81 V) |
| wnm mu/sigma | worst, 40 MC | 9.4 (calibrated) | 9.00 (mu 337 mV, sigma 37.4 mV, n=40, sf -40 C 0.81 V) |

Simulated: `results.csv` (schematic view, 5 corners x -40/27/125 C x 0.81/0.9/0.99 V, nominal devices and 40 MC samples per condition); predicted: `build/hand_analysis_lv/predicted.csv`. Filled by `tools/hand_model_lv.py --compare`.
<!-- simulated:end -->

Agreement: nominal margins within 12 mV (read SNM 12 mV pessimistic: no body effect on the access
device in the model), the calibrated MC within 5 % (read 9.2 vs 9.46, write 9.4 vs 9.00). Two
expectations of sections 4-5 did not hold: the VCELL margin came out as the model predicted (213
against 210 mV, not the ~160 mV the 1.2 V cell's model error suggested) and the DRV 5 mV above it
(120 mV at sf -40 C). Every limit of section 9 holds with the margins of the datasheet; none was
changed after the run. The worst transient-write margin over the MC samples is 180 mV (ss -40 C
0.81 V, sample 7; limit 90 mV). The extracted cell (kpex RC, nominal devices) moves every DC margin
by at most 7.5 mV (VCELL margin, one and a half 5 mV sweep steps) and lowers the transient write
margin by up to 53 mV (sf -40 C 0.81 V: the extracted bit-line and storage-node capacitance slow the
write; 316 mV worst, limit 90 mV).


Vmin (`make vmin-lv`, `vmin.md`: 27 C, 40 MC, mu/sigma >= 6.01 without assist): 0.707 V at sf (write
limits) against 0.936 V for the 1.2 V cell; tt 0.572 V (0.709 V), ss 0.657 V (0.749 V), ff 0.510 V
(0.663 V), fs 0.533 V (0.640 V, read). The 0.81 V end of the operating range is above every corner's
Vmin by 0.10 V or more. Cost: +23.5 % area (4.928 against 3.990 um2).
