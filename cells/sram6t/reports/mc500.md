# 500-sample Monte Carlo at the worst sign-off conditions (sram6t)

`make mc500` (tools/mc500.py): plan `build/mc500/sram6t/plan.yaml` (seeds 1..500, dc_step 5 mV as the sign-off), benches hold_butterfly, read_butterfly, write_butterfly, blsweep_wm, wlsweep_wm, vcell_rm. Conditions = the three corners x temperatures x VDD of `statistics.csv` (sign-off, 40 samples) with the lowest mu/sigma over the margins:

| condition | worst margin at 40 samples | mu/sigma (40) |
|---|---|---|
| sf -40 C 1.08 V | wlsweep_wm | 7.97 |
| sf 27 C 1.08 V | blsweep_wm | 8.60 |
| ss -40 C 1.08 V | wlsweep_wm | 9.10 |

## Summary

- Lowest mu/sigma at n = 500: 9.17 (blsweep_wm at sf -40 C 1.08 V), 95 % interval 8.62..9.82.
- The 40-sample mu/sigma lies inside the 500-sample 95 % interval for 6 of 18 rows; of the 12 outside, 12 are below it (the 40 cells were pessimistic: their sigma over-estimates the 500-sample sigma, blsweep_wm, hold_snm, vcell_rm, wlsweep_wm, wnm).
- Samples 1..40 of this run reproduce the sign-off statistics: largest |Δmu| 0.22 mV (the butterflies, interpolated by monotone cubics since issue 12; the other benches are exact).
- Not Gaussian at n = 500 (Shapiro-Wilk p < 0.01): hold_snm, read_snm, vcell_rm, wnm; all with negative skew (a longer lower tail). The worst 1 % quantile lies 0.81 sigma below the Gaussian one (wnm at sf 27 C 1.08 V): a Gaussian extrapolation of these to 6 sigma is optimistic.
- Consistent with Gaussian: blsweep_wm, wlsweep_wm (at the conditions in the table).

Run: 1500 samples simulated (x 6 benches) in 808 s wall with 2 ngspice workers = 1.86 samples/s; 0 failed sample rows (machine shared: load average 14.7 at the start, 12.9 at the end, on 8 cores).

## mu and sigma with 95 % confidence intervals (n = 500)

mu: Student t; sigma: chi-square; mu/sigma: bootstrap (2000 resamples). Half-widths in % of the value.

| condition | metric | mu (mV) | ± mu | sigma (mV) | sigma 95 % CI | mu/sigma | mu/sigma 95 % CI | failed |
|---|---|---|---|---|---|---|---|---|
| sf -40 C 1.08 V | hold_snm | 451.9 | 0.14 % | 7.3 | 6.9..7.8 (-5.8/+6.6 %) | 61.53 | 57.48..66.14 | 0 |
| sf -40 C 1.08 V | read_snm | 237.6 | 0.50 % | 13.6 | 12.8..14.5 (-5.8/+6.6 %) | 17.44 | 16.28..18.86 | 0 |
| sf -40 C 1.08 V | wnm | 392.5 | 0.79 % | 35.5 | 33.4..37.8 (-5.8/+6.6 %) | 11.06 | 10.28..12.02 | 0 |
| sf -40 C 1.08 V | blsweep_wm | 253.1 | 0.96 % | 27.6 | 26.0..29.4 (-5.8/+6.6 %) | 9.17 | 8.62..9.82 | 0 |
| sf -40 C 1.08 V | wlsweep_wm | 225.5 | 0.94 % | 24.1 | 22.7..25.7 (-5.8/+6.6 %) | 9.35 | 8.78..10.01 | 0 |
| sf -40 C 1.08 V | vcell_rm | 360.1 | 0.50 % | 20.5 | 19.3..21.8 (-5.8/+6.6 %) | 17.58 | 16.45..19.01 | 0 |
| sf 27 C 1.08 V | hold_snm | 438.3 | 0.14 % | 6.8 | 6.4..7.3 (-5.8/+6.6 %) | 64.27 | 60.27..68.95 | 0 |
| sf 27 C 1.08 V | read_snm | 226.4 | 0.52 % | 13.4 | 12.6..14.2 (-5.8/+6.6 %) | 16.96 | 15.84..18.30 | 0 |
| sf 27 C 1.08 V | wnm | 388.5 | 0.74 % | 32.7 | 30.8..34.9 (-5.8/+6.6 %) | 11.87 | 11.05..12.87 | 0 |
| sf 27 C 1.08 V | blsweep_wm | 272.1 | 0.89 % | 27.6 | 26.0..29.4 (-5.8/+6.6 %) | 9.85 | 9.25..10.54 | 0 |
| sf 27 C 1.08 V | wlsweep_wm | 243.7 | 0.88 % | 24.4 | 23.0..26.0 (-5.8/+6.6 %) | 9.99 | 9.39..10.70 | 0 |
| sf 27 C 1.08 V | vcell_rm | 356.7 | 0.50 % | 20.4 | 19.2..21.7 (-5.8/+6.6 %) | 17.50 | 16.36..18.93 | 0 |
| ss -40 C 1.08 V | hold_snm | 479.6 | 0.12 % | 6.8 | 6.4..7.3 (-5.8/+6.6 %) | 70.31 | 66.16..75.30 | 0 |
| ss -40 C 1.08 V | read_snm | 225.4 | 0.53 % | 13.6 | 12.8..14.4 (-5.8/+6.6 %) | 16.63 | 15.53..17.99 | 0 |
| ss -40 C 1.08 V | wnm | 428.2 | 0.31 % | 15.3 | 14.4..16.4 (-5.8/+6.6 %) | 27.91 | 25.79..30.48 | 0 |
| ss -40 C 1.08 V | blsweep_wm | 284.4 | 0.85 % | 27.5 | 25.9..29.3 (-5.8/+6.6 %) | 10.36 | 9.72..11.07 | 0 |
| ss -40 C 1.08 V | wlsweep_wm | 251.9 | 0.83 % | 23.8 | 22.4..25.4 (-5.8/+6.6 %) | 10.59 | 9.95..11.34 | 0 |
| ss -40 C 1.08 V | vcell_rm | 321.9 | 0.53 % | 19.5 | 18.3..20.8 (-5.8/+6.6 %) | 16.53 | 15.45..17.87 | 0 |

How tight: at n = 500 the 95 % interval of sigma is -5.8 %/+6.6 % of the estimate (at n = 40: -18.1 %/+28.4 %); mu is known to ±8.8 % of sigma (n = 40: ±31 %).

## Normality and tails

Shapiro-Wilk p (below 0.01: not Gaussian at n = 500, where the test is sensitive), skew, excess kurtosis; tail = (observed - Gaussian expectation) / sigma for the smallest and the 5th smallest sample and the empirical 1 % quantile (negative: a longer lower tail than Gaussian, the unsafe side of a margin).

| condition | metric | shapiro p | skew | kurtosis | tail 1st | tail 5th | tail 1 % |
|---|---|---|---|---|---|---|---|
| sf -40 C 1.08 V | hold_snm | 1.3e-07 | -0.63 | +0.43 | -1.17 | -0.41 | -0.37 |
| sf -40 C 1.08 V | read_snm | 0.0023 | -0.37 | +0.43 | -0.34 | -0.51 | -0.42 |
| sf -40 C 1.08 V | wnm | 7e-11 | -0.86 | +0.86 | -0.81 | -0.80 | -0.73 |
| sf -40 C 1.08 V | blsweep_wm | 0.043 | -0.03 | +0.08 | -0.26 | -0.02 | +0.13 |
| sf -40 C 1.08 V | wlsweep_wm | 0.036 | -0.05 | +0.06 | -0.19 | -0.03 | -0.05 |
| sf -40 C 1.08 V | vcell_rm | 0.0038 | -0.26 | +0.41 | -0.28 | -0.70 | -0.25 |
| sf 27 C 1.08 V | hold_snm | 1.3e-08 | -0.65 | +0.32 | -0.81 | -0.56 | -0.32 |
| sf 27 C 1.08 V | read_snm | 0.0018 | -0.38 | +0.38 | -0.32 | -0.46 | -0.47 |
| sf 27 C 1.08 V | wnm | 1.5e-08 | -0.71 | +0.69 | -0.61 | -0.87 | -0.81 |
| sf 27 C 1.08 V | blsweep_wm | 0.051 | -0.06 | +0.04 | -0.40 | +0.02 | -0.01 |
| sf 27 C 1.08 V | wlsweep_wm | 0.036 | -0.05 | +0.10 | -0.28 | -0.13 | +0.04 |
| sf 27 C 1.08 V | vcell_rm | 0.0005 | -0.32 | +0.43 | -0.37 | -0.55 | -0.34 |
| ss -40 C 1.08 V | hold_snm | 1.9e-08 | -0.62 | +0.11 | -0.82 | -0.38 | -0.34 |
| ss -40 C 1.08 V | read_snm | 0.0055 | -0.34 | +0.45 | -0.41 | -0.54 | -0.37 |
| ss -40 C 1.08 V | wnm | 2.5e-07 | -0.64 | +1.52 | -1.63 | -0.84 | -0.59 |
| ss -40 C 1.08 V | blsweep_wm | 0.05 | -0.07 | +0.11 | -0.50 | +0.10 | +0.07 |
| ss -40 C 1.08 V | wlsweep_wm | 0.022 | -0.08 | +0.06 | -0.30 | +0.09 | +0.06 |
| ss -40 C 1.08 V | vcell_rm | 0.00021 | -0.30 | +0.62 | -0.54 | -0.69 | -0.47 |

## Against the 40-sample figures

signoff = `statistics.csv` (40 samples, seeds 1..40); first 40 = samples 1..40 of this run (the same cells: reproduces the sign-off up to the butterflies' interpolation, now monotone cubic between the 5 mV points); 500 = all. `inside` says whether the 40-sample mu/sigma lies in the 500-sample 95 % interval.

| condition | metric | mu/sigma signoff | first 40 | Δmu, Δsigma first 40 - signoff | all (95 % CI) | sigma 40 → all | inside |
|---|---|---|---|---|---|---|---|
| sf -40 C 1.08 V | hold_snm | 53.09 | 53.25 | +0.11, -0.02 mV | 61.53 (57.48..66.14) | 8.5 → 7.3 mV | NO |
| sf -40 C 1.08 V | read_snm | 17.08 | 17.08 | +0.04, +0.00 mV | 17.44 (16.28..18.86) | 13.8 → 13.6 mV | yes |
| sf -40 C 1.08 V | wnm | 8.76 | 8.76 | -0.00, -0.00 mV | 11.06 (10.28..12.02) | 44.3 → 35.5 mV | NO |
| sf -40 C 1.08 V | blsweep_wm | 8.03 | 8.03 | +0.00, +0.00 mV | 9.17 (8.62..9.82) | 31.5 → 27.6 mV | NO |
| sf -40 C 1.08 V | wlsweep_wm | 7.97 | 7.97 | +0.00, +0.00 mV | 9.35 (8.78..10.01) | 28.2 → 24.1 mV | NO |
| sf -40 C 1.08 V | vcell_rm | 16.31 | 16.31 | +0.00, +0.00 mV | 17.58 (16.45..19.01) | 21.9 → 20.5 mV | NO |
| sf 27 C 1.08 V | hold_snm | 58.02 | 58.08 | +0.07, -0.01 mV | 64.27 (60.27..68.95) | 7.5 → 6.8 mV | NO |
| sf 27 C 1.08 V | read_snm | 16.77 | 16.78 | +0.03, -0.01 mV | 16.96 (15.84..18.30) | 13.4 → 13.4 mV | yes |
| sf 27 C 1.08 V | wnm | 9.30 | 9.30 | -0.00, -0.00 mV | 11.87 (11.05..12.87) | 41.3 → 32.7 mV | NO |
| sf 27 C 1.08 V | blsweep_wm | 8.60 | 8.60 | +0.00, +0.00 mV | 9.85 (9.25..10.54) | 31.6 → 27.6 mV | NO |
| sf 27 C 1.08 V | wlsweep_wm | 8.60 | 8.60 | +0.00, +0.00 mV | 9.99 (9.39..10.70) | 28.2 → 24.4 mV | NO |
| sf 27 C 1.08 V | vcell_rm | 16.42 | 16.42 | +0.00, +0.00 mV | 17.50 (16.36..18.93) | 21.6 → 20.4 mV | yes |
| ss -40 C 1.08 V | hold_snm | 73.80 | 74.13 | +0.22, -0.03 mV | 70.31 (66.16..75.30) | 6.5 → 6.8 mV | yes |
| ss -40 C 1.08 V | read_snm | 16.02 | 16.00 | +0.05, +0.02 mV | 16.63 (15.53..17.99) | 14.0 → 13.6 mV | yes |
| ss -40 C 1.08 V | wnm | 22.71 | 22.75 | -0.05, -0.03 mV | 27.91 (25.79..30.48) | 18.8 → 15.3 mV | NO |
| ss -40 C 1.08 V | blsweep_wm | 9.15 | 9.15 | +0.00, +0.00 mV | 10.36 (9.72..11.07) | 31.2 → 27.5 mV | NO |
| ss -40 C 1.08 V | wlsweep_wm | 9.10 | 9.10 | +0.00, +0.00 mV | 10.59 (9.95..11.34) | 27.7 → 23.8 mV | NO |
| ss -40 C 1.08 V | vcell_rm | 15.82 | 15.82 | +0.00, +0.00 mV | 16.53 (15.45..17.87) | 20.2 → 19.5 mV | yes |

![QQ](mc500_qq.png)

QQ plots at the worst condition (standardised samples vs normal quantiles; straight line: Gaussian).
