# sram6t — hand analysis

Cell: 6T, IHP SG13G2 lv devices, L = 0.13 um for all: pull-down PD n W = 0.30 um,
access PG n W = 0.15 um, pull-up PU p W = 0.15 um. 1.2 V, 27 C unless stated.
Device numbers come from `device_iv.md` (written by `make hand-analysis`,
`python tools/device_iv.py`); every predicted number below is computed by `tools/hand_model.py`
(same target; summary `hand_predicted.md`); the section numbers below are what `spec.yaml`
cites as the reason of each limit.

## 1. Device data and the narrow-width effect

From `device_iv.md` (tt): the narrowest devices are *stronger per micron* than
the wide ones (inverse narrow-width effect of STI devices, in the model as
lower Vt and a different alpha at W = 0.15 um):

| quantity (tt) | naive W ratio | measured | comment |
|---|---|---|---|
| CR sat = Idsat(PD 0.30)/Idsat(PG 0.15) | 2.00 | 1.42 | NMOS 0.15 um: 548 uA/um, 0.30 um: 390 uA/um |
| CR lin = Ilin(PD 0.30)/Ilin(PG 0.15) at 50 mV | 2.00 | 1.20 | Vt_lin 0.458 vs 0.421 V |
| PR = Idsat(PU 0.15)/Idsat(PG 0.15) | 1.00 | 0.58 | hole/electron mobility; PU also narrow |
| beta ratio (square law, own Vt) r = bPD/bPG, q = bPU/bPG | 2, 1 | 1.57, 0.61 | used in Section 2 |

The read situation is PD in the linear region (Vds = V_read0 ~ 0.16 V, Vgs = 1.2 V)
against PG in saturation (Vgs = Vds = 1.2 V - V_read0): the ratio that matters lies
between CR lin (1.20) and CR sat (1.42), i.e. the cell behaves like a cell
ratio of ~1.3-1.5, not 2. CR and PR barely move with corner (CR 1.42-1.44);
PR moves 0.45 (fs) to 0.72 (sf), which is what separates the write corners.

Constant-current Vt (100 nA * W/L): NMOS 0.15/0.30 um 0.421/0.458 V (lin), 0.376/0.394 V (sat);
PMOS 0.15 um 0.441 V (lin), 0.391 V (sat). DIBL 0.04-0.056 V/V. Subthreshold swing 81-83 mV/dec
(n = SS/(kT/q ln10) = 1.36-1.40). Alpha-power fit (0.6-1.2 V): alpha = 1.39 (n 0.15), 1.85 (n 0.30), 1.79 (p 0.15).

## 2. Read stability (read SNM)

**Read-0 divider.** PD 0.30 (Vgs = 1.2 V) against PG 0.15 from BL = WL = 1.2 V,
solved on the real device curves (`device_iv.md`): V_read0 = 0.163 V (tt),
0.140 (ss), 0.187 (ff), 0.150 (sf), 0.173 (fs). The switching threshold of the
opposite inverter, loaded by its own PG from BL = 1.2 V, is VM_read = 0.585-0.621 V.
V_read0 stays 0.4 V below VM_read at every corner: the read is not destructive,
and ff (strongest PG, highest V_read0) is the weakest corner.

**Seevinck's analytic SNM** (Seevinck, List, Lohstroh, JSSC 1987, square law, one Vt):

    SNM = Vt - 1/(k+1) * { [VDD - (2r+1)/(r+1) Vt] / [1 + r/(k(r+1))]
                          - (VDD - 2Vt) / [1 + k r/q + sqrt(r/q (1 + 2k + k^2 r/q))] }
    k = r/(r+1) * ( sqrt((r+1)/(r+1 - Vs^2/Vr^2)) - 1 ),  Vs = VDD - Vt,  Vr = Vs - r/(r+1) Vt

with r, q from Section 1 and Vt = mean of the three Vt_lin. I checked the transcription
against a numeric square-law butterfly: they agree to 2 mV where the formula's
region assumptions hold (ff: 0.230 vs 0.230 V; r = 2, q = 1, Vt = 0.4: 0.289 vs 0.287 V),
but the formula breaks down once Vt/VDD > ~0.37 (tt gives 0.317 against 0.271 numeric,
ss has no real k). So the formula is used at ff only; the other corners use the numeric
square-law butterfly and, as the main prediction, a numeric alpha-power butterfly
(Sakurai-Newton, per-device K, Va, alpha, Vdsat and DIBL from `device_iv.md`,
PG body effect neglected):

| corner | Seevinck formula | square-law numeric | alpha-power + DIBL (**predicted**) |
|---|---|---|---|
| tt | (0.317, out of range) | 0.271 | **0.240** |
| ss | (no solution) | 0.307 | **0.262** |
| ff | 0.230 | 0.230 | **0.217** |
| sf | (0.351, out of range) | 0.274 | **0.260** |
| fs | (0.298, out of range) | 0.269 | **0.221** |

Predicted read SNM 0.22-0.26 V, worst at ff/fs (strong NMOS, so strong PG). Lead's kit run:
0.21-0.26 V. The model has no output conductance except DIBL and no body effect; the
~10 % overestimate against the MC mean is mostly the min-of-two-lobes bias (Section 6).

## 3. Write (PG against PU)

**Write divider.** Node at '1' held by PU 0.15 (Vgs = -1.2 V), pulled by PG 0.15 to BL = 0
(WL = 1.2 V): V_write0 = 0.184 V (tt), 0.154 (ss), 0.217 (ff), 0.258 (sf), 0.140 (fs).
The write flips the cell when V_write0 is below the trip point of the other inverter,
VM_read = 0.598 (tt), 0.585, 0.611, 0.621, 0.586 V. Gap VM_read - V_write0 (a voltage
write margin): 0.414 (tt), 0.431 (ss), 0.394 (ff), **0.363 (sf)**, 0.446 (fs) V.
sf (slow NMOS PG, fast PMOS PU, PR = 0.72) is the worst write corner, as the mission
anticipates. The alpha-power write butterfly gives WNM 0.49-0.51 V with little corner
spread (its PMOS linear region is too crude); I take the divider gap as the corner
prediction and the butterfly as tt: **predicted WNM tt 0.41-0.50 V, sf ~0.36 V.**
Lead's kit run: 0.34-0.48 V, MC mu 0.469 V at tt.

## 4. Retention (data retention voltage)

In subthreshold each device is I = I0 exp((Vgs + eta (Vds - 1.2))/(n kT/q)) (1 - exp(-Vds q/kT)),
with I0 = Ioff, n, eta from `device_iv.md`. The inverter gain at its midpoint is about
(1/n)(exp(VDD/(2 kT/q)) - 1), so the latch is bistable (gain > 1) above
VDD_min = 2 (kT/q) ln(1+n) = 2 * 25.9 mV * ln(2.38) = **45 mV** for a balanced cell.
Corner skew unbalances the two inverters (Ioff(PU 0.15)/Ioff(PD 0.30) is 9.2 at sf and 0.028 at fs)
and the BL = VDD leak through the off PG adds to it. The numeric subthreshold butterfly
(hold, BL = WL-off) gives hold SNM > 0 from **DRV = 0.060 (tt), 0.055 (ss), 0.065 (ff),
0.095 (sf), 0.080 (fs) V** — nominal DRV <= 0.1 V.

Mismatch: sigma delvto PD 19.7 mV, PU 15.8 mV (Section 6). Shifting the four latch devices
together by k*sigma/2 each, in the direction that favours the other state, raises DRV to
0.13-0.17 V at 3 sigma and **0.18-0.23 V at 6.1 sigma**. The mission's 0.45 V holds with a
2x margin at the array sigma; against the nominal DRV (~0.1 V) it says nothing.

## 5. Leakage at hold

Hold, Q = 0, WL = 0, BL = BLB = VDD: the off devices with 1.2 V across are one PD (0.30, on the
'1' side), one PU (0.15, on the '0' side) and one PG (0.15, BL to the '0' node); the other PG has
0 V across. Sum of Ioff (`device_iv.md`): **11.4 pA (tt)**, 0.5 (ss), **148 pA (ff)**, 13.6 (sf), 29.2 (fs).
Gate tunnelling is not negligible at this oxide: the on PD 0.30 draws 5.3 pA of gate current at
1.2 V (tt), the on PU 0.9 pA (Vds = 0, both overlaps), the off PG on the '1' side 0.4 pA (overlap tunnelling
to WL = 0). **Predicted leak_total 18 pA (tt), 0.17 nA (ff)** at 27 C (Ioff sum + these gate currents).
The 1 nA spec has a ~55x margin at tt and ~6x at ff.

## 6. Mismatch and the sigma of the margins

Mismatch model (sg13g2_moslv_mismatch.lib): delvto sigma 3.9 mV/sqrt(WL/um^2) NMOS, 2.2 PMOS;
factuo (mobility) 0.5 %/sqrt(WL) NMOS, 0.33 % PMOS; dW 4 nm, dL 2 nm.

| device | W*L um^2 | sigma delvto | sigma factuo | as Vt (x Id/gm = Vov/alpha) | total equiv. sigma Vt |
|---|---|---|---|---|---|
| PD n 0.30 | 0.039 | 19.7 mV | 2.5 % | 10.3 mV | 22.3 mV |
| PG n 0.15 | 0.0195 | 27.9 mV | 3.6 % | 18.3 mV | 33.4 mV |
| PU p 0.15 | 0.0195 | 15.8 mV | 2.4 % | 10.2 mV | 18.8 mV |

(dW contributes < 1 % current on the narrow devices, because dln(Id)/dln(W) is only 0.23 at
W = 0.15 um; dL ~1.5 % is left out.) Sensitivities of one read-SNM lobe to each Vt, from the
alpha-power butterfly (tt): own side PD +0.47, PU -0.08; opposite side PD -0.45, PG +0.39
(the two PGs and PUs that do not bound the lobe: 0). Root sum of squares:

    sigma_lobe(read) = sqrt((0.47*22.3)^2 + (0.08*18.8)^2 + (0.45*22.3)^2 + (0.39*33.4)^2) = 19.6 mV
    (delvto only: 16.9 mV)

read_snm is the smaller of two lobes; the lobes are anticorrelated (rho = -0.54, both PDs enter
with opposite signs). For a bivariate normal, E[min] = mu - sigma sqrt((1-rho)/pi) and
var[min] = sigma^2 (1 - (1-rho)/pi):

    mu(read_snm) = 0.240 - 0.70*19.6 mV = 0.226 V,   sigma(read_snm) = 0.71*19.6 mV = 14.0 mV,   mu/sigma = 16

Lead's 60-sample MC: mu 0.215 V, sigma 13.3 mV, mu/sigma 16.2. Write (one write butterfly):
sensitivities PG -0.12, PU +0.27 (written side), PD +0.41, PG -0.38, PU -0.16 (other side)
-> sigma 17.3 mV per butterfly; the two butterflies correlate (rho = +0.25), so after the min of
write-0/write-1 mu = 0.491 V, sigma = 15.1 mV, mu/sigma 33 (lead: 0.469/0.0156 = 30).
Hold lobe: PD +0.50 / -0.14, PU -0.11 / +0.25 -> sigma 12.7 mV, hold lobe/sigma ~40.

## 7. Sigma required for a 1 Mb array

N = 2^20 = 1 048 576 cells, at most one failing die in a thousand: P_die = 1 - (1-p)^N = 1e-3, so
p = -ln(1 - 1e-3)/N = 1.0005e-3 / 1 048 576 = **9.54e-10** per cell.
z solves Q(z) = p with Q(z) = erfc(z/sqrt 2)/2 (bisection with math.erfc, no scipy):

* one-sided (the margin can only fail low, e.g. min-of-lobes SNM): Q(z) = 9.54e-10 -> **z = 6.01**
* two-sided (both tails / both lobes counted separately, p/2 each): Q(z) = 4.77e-10 -> **z = 6.12**

(For N = 10^6: 6.00 and 6.11.) The handbook's 6.1 is the two-sided number.

The spec asks mu/sigma >= 6 from **40** MC runs. The sample sigma from 40 runs is itself uncertain:
the 95 % upper bound is sigma_hat * sqrt(39/chi2_0.05(39)), with the Wilson-Hilferty quantile
chi2_0.05(39) = 39 (1 - 2/351 - 1.645 sqrt(2/351))^3 = 25.7, i.e. sigma_true <= 1.23 sigma_hat.
To claim 6.1 sigma at 95 % confidence the sample ratio must be >= 6.1 * 1.23 = **7.5**
(mean uncertainty, sigma/sqrt(40), is second order). A limit of 6 would pass a cell at
~4.9 true sigma, i.e. 1e-6 per-cell failure: the array fails. Gaussian extrapolation to 6 sigma
of a min-of-lobes quantity is itself optimistic; predicted read mu/sigma 16 leaves room for that.

## 8. Limits: confirmed, tightened, with reasons

| spec | mission | predicted (this analysis) | decision | reason |
|---|---|---|---|---|
| read SNM, every corner | >= 120 mV | 0.217 (ff) - 0.262 V | **kept 0.120** | Sec. 2; worst corner has ~100 mV headroom (~7 sigma of the lobe): a real margin, not tightened |
| hold SNM | >= 300 mV | 0.475-0.531 V | **kept 0.300** | Sec. 2 model at hold; bounded by VDD/2, 300 mV catches a 40 % loss |
| WNM | >= 200 mV, or >= 150 mV at sf without assist | sf ~0.36 V, others 0.39-0.50 V | **tightened: >= 200 mV at every corner incl. sf, no assist** | Sec. 3: sf is the worst write corner and still has 160 mV over 200 mV; the 150 mV exception is not needed by this cell and would hide a 50 mV loss |
| VCELL read margin | >= 120 mV | flip at VCELL = 0.69-0.77 V -> 0.43-0.51 V | **tightened to >= 250 mV** | Sec. 2 alpha-power read butterfly with the cell supply lowered and WL = BL = 1.2 V; 120 mV is 4x below the prediction and says nothing; 250 mV still leaves ~40 % for model error |
| read mu/sigma (40 MC) | >= 6 | 16 | **tightened to >= 7.5** | Sec. 7: 6.1 sigma needed (two-sided), 1.23x upper-confidence factor of a 40-sample sigma |
| write mu/sigma with assist | >= 6 | 33 without assist | **tightened to >= 7.5** (status later, issue 5) | Sec. 7, same argument |
| retention voltage | <= 0.45 V | nominal 0.055-0.095 V, 6.1 sigma 0.18-0.23 V | **nominal DRV tightened to <= 0.20 V**; 0.45 V stays the mission's array (mismatch) figure, evaluated as the row drv_array_mc: mu + 7.5 sigma of the 40-sample MC DRV (Sec. 7 factor) <= 0.45 V | Sec. 4: 0.45 V is 5x the nominal DRV and says nothing about a nominal run |
| cell leakage 27 C | <= 1 nA | 18 pA (tt), 0.17 nA (ff) | **kept 1 nA at every corner; added <= 0.1 nA at tt** | Sec. 5: 1 nA is ~55x above tt; 0.1 nA at tt (~5x prediction) catches a missing or wrong-type leakage path |
| cell area | <= 5 um^2 | logic-rule estimate 3.6-4.5 um^2 (issue 3) | kept | the drawn cell is 3.99 um^2 (reports/drc.txt) |
| no upset under ripple/bounce | no upset at 100 mV VDD ripple, 50 mV VGND bounce | a 100 mV lower rail moves the read-0 level by a few mV (sec. 2 divider) and the trip by ~50 mV: far from an upset | kept (supply benches, make supply) | evaluated from the supply benches' rows (upset_any) |
| raised VGND, unaccessed cell hold SNM | >= 200 mV | hold SNM scales with the rail VDD - VGND: ~0.47 x (1.2 - 0.3) V ~ 0.42 V at 0.3 V | kept, at 0.3 V (above the drawn block's highest level, 0.28 V) | evaluated from make assist rows |
| transient write margin (added) | handbook: ~10 % of VCC | the bit line reaches ~0 V well inside 300 ps (16 cells, 1 um driver), margin ~ Vtrip ~ 0.6 V | **added: >= 0.12 V** over the operating range (1.08-1.32 V, all corners and temperatures) | the handbook's criterion; the 300 ps window belongs to the 1.2 V cycle, so the low-VDD series is reported, not specified |

No limit was loosened.

## 9. Predicted vs simulated

Predicted: this analysis, computed by `tools/hand_model.py` (`make hand-analysis`; summary in
`hand_predicted.md`, all quantities in `build/hand_analysis/predicted.csv`). Simulated: filled by
`tools/hand_compare.py` (`make hand-compare`) from the kit run's `results.csv`, between the markers.

<!-- simulated:begin -->
| metric | corner / statistic | predicted | simulated (kit run) |
|---|---|---|---|
| read_snm | tt | 0.240 V | 0.228 V |
| read_snm | ss | 0.262 V | 0.249 V |
| read_snm | ff | 0.217 V | 0.207 V |
| read_snm | sf | 0.260 V | 0.256 V |
| read_snm | fs | 0.221 V | 0.201 V |
| read_snm | worst corner | 0.217 V (ff) | 0.201 V (fs) |
| hold_snm | worst corner | 0.475 V (ff) | 0.458 V (ff) |
| wnm | tt | 0.41-0.50 V | 0.477 V |
| wnm | sf (worst) | ~0.36 V | 0.457 V |
| vcell_rm | worst corner | 0.43 V (ff) | 0.337 V (fs) |
| drv | worst corner, nominal | 0.095 V (sf) | 0.139 V (fs) |
| leak_total | tt | 18 pA | 18.0 pA |
| leak_total | ff | 0.17 nA | 171.4 pA |
| read_snm | MC tt mu / sigma | 0.226 V / 14.0 mV (16) | 0.215 V / 12.7 mV (16.9), n = 40 |
| wnm | MC tt mu / sigma | 0.491 V / 15.1 mV (33) | 0.468 V / 15.6 mV (29.9), n = 40 |

Simulated column: `build/signoff/results.csv`, plan `signoff`; view schematic, set `corners`, 27 C, VDD 1.2 V; nominal = sample 0, MC = samples > 0 (mean / sample sigma (mu/sigma), n); worst corner = lowest margin, highest drv / leak_total. Filled by `tools/hand_compare.py` (`make hand-compare`).
<!-- simulated:end -->

Where the hand model misses by more than ~10 % (VCELL RM: the model has no read-disturb collapse at the
upset, 0.43 V predicted vs 0.34 V; DRV: subthreshold model without DIBL at 10 mV resolution; WNM at sf:
the divider gap underestimates the butterfly square), the limits of section 8 were re-checked against the
sign-off simulation over the whole operating range (cells/sram6t/datasheet.md): VCELL RM worst 277.5 mV
against the 250 mV limit, DRV 150 mV against 200 mV, WNM 401 mV against 200 mV. No limit was changed.

Comparison with the lead's quick script (seed-1 mismatch sample, 60-sample MC at tt):
read SNM 0.21-0.26 V (predicted 0.22-0.26 V), WNM 0.34-0.48 V (predicted 0.36-0.50 V),
read MC mu 0.215 / sigma 13.3 mV (predicted 0.226 / 14.0), WNM MC mu 0.469 / sigma 15.6 mV
(predicted 0.491 / 15.1). Agreement within ~10 %.

## 10. Ratio curves and the planted faults (issue 9)

The planted spec faults are sized on two curves, like the seeds' ratio plots: read SNM against
the cell ratio CR = W_PD / W_PG (access device widened, PD 0.30 um kept) and WNM against the
pull-up ratio PR = W_PU / W_PG (pull-up widened, PG 0.15 um kept). Both are computed by
`make ratio-curves` (`tools/ratio_sweep.py`): **simulated** with the kit's read and write
butterflies on sized variants of `sram6t.sch` (`bitcellmargins.variants`, both halves resized)
at the spec gate's conditions (tt 27 C 1.2 V, sf -40 C 1.08 V, fs 125 C 1.08 V: `plans/gate.yaml` says why) and at 27 C 1.2 V
for fs and sf; **hand-predicted** by the Section 2/3 alpha-power butterflies (`tools/hand_model.py`,
`ratio_predictions`), with each device's parameters interpolated in W between the measured
widths of `device_iv.md` (0.15-1.0 um), so the inverse narrow-width effect of Section 1 is kept
(the device data are at 27 C, 1.2 V: the hand curves stop there). Tables: `reports/ratio_curves.md`;
plot: `ratio_curves.png`.

What the curves say (simulated, worst gate condition; hand model at 27 C 1.2 V in brackets):

* **Read SNM vs CR** is flat from CR = 2 to 1.5 (the 0.15 um access device is the strongest per
  micron, Section 1: widening it to 0.20 um adds little current) and falls almost linearly below
  CR ~ 1.2. The worst gate condition is fs 125 C 1.08 V (strong, hot NMOS at low VDD: the read-0
  level rises against a smaller swing): 155.5 mV at the drawn CR = 2, **120 mV at PG = 0.394 um
  (CR = 0.76)**. (At fs 125 C 1.32 V the drawn cell has 182 mV but the widened cells fall faster:
  the crossing there is PG 0.381 um.) At fs 27 C 1.2 V the
  limit is crossed at PG 0.585 um simulated, 0.646 um predicted (+10 %; the model reads ~20 mV
  high along the whole curve, as in Section 2).
* **WNM vs PR** falls slowly to PR ~ 1.7 and then steeply (the PU leaves saturation against the
  access device). The worst condition is sf -40 C 1.08 V (slow NMOS access, fast PMOS, low VDD):
  410 mV at PR = 1, 292 mV at PR = 2, **200 mV at PU = 0.394 um (PR = 2.63)**. At sf 27 C 1.2 V:
  0.410 um simulated, 0.415 um predicted (the alpha-power write butterfly follows the simulation
  within ~10 mV above PR = 2.3).

Fault sizes (`tests/cases/faults.yaml`, used by `tests/test_faults.py`): the smallest change that
breaks the limit is the crossing above; the planted fault is the drawn width plus **1.25x** that
change, rounded up to the 5 nm grid:

| fault | crossing (worst gate condition) | planted | caught by (measured) |
|---|---|---|---|
| access widened | PG 0.394 um (CR 0.76) | **PG 0.455 um (CR 0.66)** | read SNM row: < 120 mV at fs 125 C 1.08 V (ratio table: 107 mV at PG 0.45 um) |
| pull-up widened | PU 0.394 um (PR 2.63) | **PU 0.46 um (PR 3.07)** | WNM row: 163.4 mV < 200 mV at sf -40 C 1.08 V |
| pull-up doubled (issue's figure) | - | PU 0.30 um (PR 2.0) | **not caught**: WNM 291.5 mV at sf -40 C 1.08 V (424 tt, 403 fs) > 200 mV |

The doubled pull-up costs 119 mV of WNM at the worst condition and still leaves 92 mV above the
limit, which was fixed at the milestone (Section 8) and stays: that fault is a row of the
not-yet-met list, not a reason to raise the limit. The transient-write row does not catch it
either (573 mV; the bit line is driven to ~0 V inside the window whatever the pull-up).
The same widths are parameters of the layout script (`layout.py --pg-w/--pu-w`): the widened cells
are DRC-clean and match their variant schematics in LVS, so only the spec gate can catch them.
