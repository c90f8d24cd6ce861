# sram6t_lv — hand model predictions

Written by `tools/hand_model_lv.py` (`make hand-analysis-lv`): tabulated single-device curves (ngspice DC per corner and temperature, with d ln Id/dW and d ln Id/dL tables), the latch solved on them. All quantities: `build/hand_analysis_lv/predicted.csv`.

## 0. Calibration of the model's Monte Carlo

Table-model MC (200 cells, delvto, factuo, dW, dL of every device) against the kit's 40-sample MC, both on the 1.2 V cell's sizes (PD 0.30 / PG 0.15 / PU 0.15 x 0.13):

| margin | condition | kit mu / sigma (mu/sigma) | model mu / sigma (mu/sigma) | factor kit/model |
|---|---|---|---|---|
| WNM | sf -40 C 0.81 V | 184 / 63.0 mV (2.92) | 191 / 54.9 mV (3.49) | 0.84 |
| read SNM | fs 125 C 0.81 V | 108 / 13.2 mV (8.17) | 96 / 12.5 mV (7.71) | 1.06 |

## 1. Candidates (PD W / PG W at L = 0.13 um, PU W = 0.15 um x L)

Nominal margins: worst of 5 corners x -40/125 C at 0.81 V. MC: mu/sigma of the model at sf -40 C 0.81 V (write) and fs 125 C 0.81 V (read), and x the calibration factor (cal). Target: cal >= 7.5 x 1.2 = 9.0 for both; the smallest such cell is chosen.

| PD W | PG W | PU L | area um2 | hold SNM mV | read SNM mV | WNM mV | read mu/sigma (cal) | write mu/sigma (cal) |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 0.15 | 0.13 | 3.99 | 307 | 107 | 228 | 7.7 (8.2) | 3.5 (2.9) |
| 0.30 | 0.15 | 0.20 | 4.48 | 304 | 102 | 359 | 7.3 (7.7) | 8.3 (7.0) |
| 0.30 | 0.15 | 0.26 | 4.90 | 300 | 97 | 376 | 6.9 (7.4) | 14.5 (12.1) |
| 0.30 | 0.20 | 0.13 | 4.00 | 307 | 120 | 166 | 9.6 (10.1) | 3.5 (3.0) |
| 0.30 | 0.20 | 0.20 | 4.49 | 304 | 115 | 337 | 9.1 (9.6) | 6.4 (5.3) |
| 0.30 | 0.20 | 0.26 **chosen** | 4.91 | 300 | 111 | 363 | 8.7 (9.2) | 11.2 (9.4) |
| 0.35 | 0.15 | 0.13 | 4.10 | 306 | 113 | 223 | 8.6 (9.1) | 3.3 (2.8) |
| 0.35 | 0.15 | 0.20 | 4.61 | 302 | 108 | 356 | 8.2 (8.7) | 8.2 (6.9) |
| 0.35 | 0.15 | 0.26 | 5.04 | 298 | 102 | 373 | 7.8 (8.3) | 14.4 (12.1) |
| 0.35 | 0.20 | 0.13 | 4.12 | 306 | 126 | 160 | 10.6 (11.2) | 3.4 (2.8) |
| 0.35 | 0.20 | 0.20 | 4.62 | 302 | 121 | 334 | 10.1 (10.7) | 6.2 (5.2) |
| 0.35 | 0.20 | 0.26 | 5.05 | 298 | 116 | 360 | 9.7 (10.2) | 11.1 (9.3) |
| 0.40 | 0.15 | 0.13 | 4.22 | 305 | 119 | 219 | 9.6 (10.1) | 3.2 (2.7) |
| 0.40 | 0.15 | 0.20 | 4.74 | 300 | 114 | 353 | 9.1 (9.7) | 8.1 (6.7) |
| 0.40 | 0.15 | 0.26 | 5.18 | 295 | 108 | 370 | 8.7 (9.2) | 14.3 (12.0) |
| 0.40 | 0.20 | 0.13 | 4.23 | 305 | 131 | 155 | 11.6 (12.3) | 3.2 (2.7) |
| 0.40 | 0.20 | 0.20 | 4.75 | 300 | 126 | 331 | 11.1 (11.7) | 6.1 (5.1) |
| 0.40 | 0.20 | 0.26 | 5.19 | 295 | 121 | 358 | 10.6 (11.2) | 10.9 (9.2) |

## 2. Chosen cell PD 0.30 / PG 0.20 / PU 0.15 x 0.26 um vs the 1.2 V cell's sizes

Nominal devices, worst over 5 corners x -40/27/125 C per VDD; MC columns (chosen cell): the linear + 1-D Gauss-Hermite estimate (optimistic for the cold sf write, section 0), worst condition:

| VDD | cell | hold SNM mV | read SNM mV | WNM mV | read mu/sigma | write mu/sigma |
|---|---|---|---|---|---|---|
| 0.81 | sram6t_lv | 300 | 111 | 363 | 8.6 | 17.8 |
| 0.81 | sram6t sizes | 307 | 107 | 228 | - | - |
| 0.9 | sram6t_lv | 326 | 114 | 409 | 8.8 | 30.9 |
| 0.9 | sram6t sizes | 336 | 119 | 314 | - | - |
| 0.99 | sram6t_lv | 351 | 116 | 448 | 8.8 | 36.6 |
| 0.99 | sram6t sizes | 364 | 130 | 379 | - | - |

## 3. Chosen cell per corner, 27 C, 0.9 V (nominal)

| corner | hold SNM mV | read SNM mV | WNM mV |
|---|---|---|---|
| tt | 386 | 174 | 413 |
| ss | 403 | 195 | 415 |
| ff | 364 | 152 | 413 |
| sf | 386 | 198 | 419 |
| fs | 370 | 152 | 416 |

## 4. Chosen cell: VCELL read margin (worst of 0.81-0.99 V), read trip point, retention, hold leakage at 0.9 V

| corner | temp C | VCELL RM mV | trip mV | DRV nominal mV | DRV 6.1 sigma mV | leakage pA (1.2 V cell's sizes) |
|---|---|---|---|---|---|---|
| tt | -40 | 260 | 408 | 45 | 160 | 0.267 (0.234) |
| tt | 27 | 250 | 408 | 55 | 170 | 9.73 (9.2) |
| tt | 125 | 240 | 408 | 75 | 190 | 707 (778) |
| ss | -40 | 270 | 408 | 55 | 160 | 0.0368 (0.0336) |
| ss | 27 | 260 | 408 | 55 | 170 | 0.486 (0.358) |
| ss | 125 | 260 | 408 | 70 | 190 | 83.7 (76.3) |
| ff | -40 | 260 | 415 | 50 | 160 | 3.31 (3.37) |
| ff | 27 | 250 | 412 | 60 | 170 | 100 (121) |
| ff | 125 | 230 | 412 | 80 | 190 | 4.09e+03 (5.66e+03) |
| sf | -40 | 290 | 439 | 115 | 220 | 0.314 (0.254) |
| sf | 27 | 290 | 432 | 110 | 220 | 9.78 (10.5) |
| sf | 125 | 280 | 425 | 105 | 220 | 570 (819) |
| fs | -40 | 250 | 402 | 90 | 190 | 0.658 (0.622) |
| fs | 27 | 220 | 402 | 95 | 200 | 23.9 (24.2) |
| fs | 125 | 210 | 402 | 110 | 220 | 1.38e+03 (1.5e+03) |

## 5. Area: 4.914 um2 (3.510 x 1.400 um) against 3.990 um2 for the 1.2 V cell's sizes (same formula; the drawn sram6t is 3.99 um2).

