# replcol: replica-bitline self-timing column

Produced by `make replica` (bitcellmargins.replica run --study signoff, then report) from `build/replica/signoff/results.csv`: 1308 rows, 0 failed samples. Schematic view unless stated; the extracted column is compared at the end.

## What it is

A replica column beside the 16x16 array (`sram16x16rt.sch`: the hand-over macro `cells/sram16x16` with this column; its SAE port becomes an internal net, a read word-line clock RWLIN replaces it). On every read RWLIN rises with the row's word-line input: the column's own word-line driver (the array's wldrv) opens the 16 replica cells together, each a 6T cell with QB tied to VDD, so that each sinks a read current through the same PG + PD stack as a cell storing 0. RBL carries the load of a bit line (16 access devices, the array's colperiph) plus the detector, and falls ~16x faster than a read bit line; the detector/driver (one inverter) raises SAE for the 16 sense amplifiers. The precharge (PCHB low) restores RBL and SAE returns low.

| device | W/L (um) | role and sizing reason |
|---|---|---|
| replcell x 16 | PD 0.30, PG 0.15, PU 0.15 / 0.13 | the array cell's devices and layout: the read current and its corner / temperature / VDD behaviour are the real cell's |
| xwl (wldrv) | the array's | RWL loaded by 16 cells x 2 access gates: the same load as a row word line, so RWL rises with WL |
| xcp (colperiph), WE = DIN = VSS | the array's | precharge/equaliser of RBL/RBLB and the bit-line junction load of a real column |
| MPS1-4 | 4 x 2.0 / 0.13 | the SAE pull-up: 16 colsense x (2 x 0.6 um tail + 2 x 0.3 um precharge gates) plus the rail; its size sets the SAE edge and, against MNS, a high trip point (SAE starts once RBL has fallen ~|Vtp|) |
| MNS1-2 | 2 x 2.0 / 0.13 | holds SAE low during the precharge and pulls it down within the precharge (against the 16 amplifiers' SAE load) |
| MCR | 3.0 / 1.2 (NMOS capacitor, gate on RBL) | the replica bit line's load: SAE waits until the read bit line has swung ~0.9 V, the differential the amplifier's offset and the cells' read-current mismatch need (reports/design_sweep.md: the margin mu/sigma at ss -40 C 1.08 V is 6.05 without it, 7.33 at W 1.0, 9.81 at the drawn W 3.0) |
| MPR1-3 | 3 x 2.0 / 0.13 | precharge of RBL with its load beside the colperiph device, so that SAE resets inside the precharge (the SAE reset column of the design sweep, the sae_reset row) |

## Sense requirement (from the sense amplifier)

`benches/sa_offset.sch`: the drawn colsense alone, BL/BLB from sources at a common mode 50 mV under VDD, SAE fired once per trial; the input offset (BL - BLB at which DOUT flips) by bisection (15 halvings of +-400 mV), 40 MC samples per condition:

| condition | mu | sigma | min | max | n |
|---|---|---|---|---|---|
| sf 125 C 1.08 V | 8 mV | 53 mV | -141 mV | 157 mV | 40 |
| ff -40 C 1.08 V | 1 mV | 53 mV | -119 mV | 81 mV | 40 |
| sf -40 C 1.08 V | 0 mV | 56 mV | -114 mV | 153 mV | 40 |
| sf -40 C 1.32 V | -2 mV | 61 mV | -126 mV | 172 mV | 40 |
| ss 125 C 1.08 V | -3 mV | 62 mV | -164 mV | 174 mV | 40 |
| fs -40 C 1.08 V | -1 mV | 63 mV | -155 mV | 108 mV | 40 |
| tt 27 C 1.2 V | 2 mV | 65 mV | -160 mV | 171 mV | 40 |
| ff 125 C 1.08 V | 2 mV | 66 mV | -156 mV | 182 mV | 40 |
| fs 125 C 1.08 V | -11 mV | 66 mV | -160 mV | 117 mV | 40 |
| ss 125 C 1.32 V | 5 mV | 68 mV | -171 mV | 165 mV | 40 |
| ff -40 C 1.32 V | 6 mV | 72 mV | -187 mV | 203 mV | 40 |
| ss -40 C 1.32 V | 1 mV | 73 mV | -158 mV | 168 mV | 40 |
| sf 125 C 1.32 V | -11 mV | 73 mV | -175 mV | 192 mV | 40 |
| fs -40 C 1.32 V | -6 mV | 79 mV | -178 mV | 135 mV | 40 |
| ss -40 C 1.08 V | -3 mV | 84 mV | -177 mV | 215 mV | 40 |
| ff 125 C 1.32 V | 3 mV | 85 mV | -145 mV | 231 mV | 40 |
| fs 125 C 1.32 V | -6 mV | 86 mV | -203 mV | 199 mV | 40 |

Widest: sigma 85.8 mV at fs 125 C 1.32 V; largest |mu| 11.2 mV. The requirement of the `sense_margin` row is |mu| + 6.1 sigma = 534.8 mV, written as 540 mV. The issue's example (100 mV) would be crossed by about one amplifier in six: the StrongARM has no reset of its internal nodes (XL/XR) and small latch devices, and near VDD its input pair is deep in strong inversion, so the latch's mismatch reaches the input almost undivided (XL/XR reset switches and larger latch devices are the known remedies, not measured here). A better amplifier is the lever for a faster read; with this one the replica must deliver ~0.5 V.

## Hand analysis (timing at tt 27 C 1.2 V, read off the run)

- WLIN -> WL 72 ps (wldrv); RWL is the same driver with the same 16-cell load.
- WL -> SAE 140 ps: RBL discharged by 16 cells to the detector's trip point, then the driver's edge into the 16 amplifiers (RBL at SAE 127 mV).
- The real column needs 65 ps after WL to develop REQ = 540 mV (one cell's read current into one bit line); SAE comes 2.15 x that time later and finds 1003 mV.
- Why it tracks: the RBL part of the delay is C_RBL (VDD - V_M) / (16 I_cell) and the column needs C_BL REQ / I_cell, so their ratio does not depend on the cell current (corner, temperature, VDD, the replica cells' own mismatch averaged over 16); the driver's part scales with the logic, like a fixed chain. In a 16-cell column both parts are of the same size (the bit line is short), so the ratio still moves with the corner; the table below shows by how much.

## Specification

Evaluated on this study, the extracted row on make resim-replica's patterns (the CI gate runs the short form, cells/replica/gate.yaml; failing rows are listed in NOT_MET.md).

| name | brief | limit | value | condition | result |
|---|---|---|---|---|---|
| sense_margin | the real bit-line differential at sense-enable time: at least a stated sense margin (e.g. >= 100 mV), derived from the sense amp | ≥ 540.0 mV | 842.0 mV | sf 125 C 1.08 V | PASS |
| sense_margin_mu_sigma_r0 | the real bit-line differential at sense-enable time ... and Monte Carlo | ≥ 7.5 | 10.27 (mu 915.7 mV, sigma 89.2 mV, n=40) | ss -40 C 1.08 V | PASS |
| sense_margin_mu_sigma_r1 | the real bit-line differential at sense-enable time ... and Monte Carlo | ≥ 7.5 | 9.81 (mu 922.1 mV, sigma 94.0 mV, n=40) | ss -40 C 1.08 V | PASS |
| sae_in_window | fires the sense enable / WL shut-off | ≤ 3e-10 s | 2.436e-10 s | ss -40 C 1.08 V MC#30 (seed 30) | PASS |
| sae_reset | none (the self-timed cycle must close) | ≤ 2.5e-10 s | 1.863e-10 s | ss 125 C 1.08 V | PASS |
| read_correct | the array pattern test runs self-timed with the replica | ≤ 0  | 0  | ff -40 C 1.08 V | PASS |
| self_timed_pattern_bits | the array pattern test runs self-timed with the replica at tt and the two extreme conditions | ≤ 0  | 32  | ss -40 C 1.08 V | FAIL |
| self_timed_pattern_margin | the real bit-line differential at sense-enable time | ≥ 540.0 mV | 898.0 mV | sf -40 C 1.08 V | PASS |
| self_timed_pattern_bits_extracted | drawn and signed off ... extracted (brief: still working after extraction) | ≤ 0  | 40  | fs 125 C 1.08 V | FAIL |

## Replica against a fixed delay chain timed at tt

Each replica_read run also carries a chain of 4 kit inverters from WLIN; a fixed delay chain timed at tt 27 C 1.2 V to D fires, at a condition or MC sample, D x chain(c) / chain(tt) after WLIN (its delay scales with the logic, as a real chain's does) and the real differential is read off the same waveform at that time. Two timings: **equal** to the replica at tt (D = 212 ps: the same read speed) and **REQ + 20 %** at tt (D = 147 ps: what a designer without a replica would time with a guard band).

Operating range (45 conditions): below the requirement with the replica at 0; fixed, equal at tt, at 0; fixed, REQ + 20 %, at 1 (sf 125 C 1.08 V).

Below the operating range (40 conditions at 0.7-1.0 V, the cycle stretched by the word-line driver's delay ratio): replica below at 0; fixed equal at 0; fixed REQ + 20 % at 23 (ff -40 C 0.7 V, ff 27 C 0.7 V, ff 27 C 0.8 V, fs 27 C 0.7 V, sf -40 C 0.7 V, sf -40 C 0.8 V, sf -40 C 0.9 V, sf 27 C 0.7 V, sf 27 C 0.8 V, sf 27 C 0.9 V, sf 27 C 1 V, ss -40 C 0.7 V, ss -40 C 0.8 V, ss -40 C 0.9 V, ss 27 C 0.7 V, ss 27 C 0.8 V, ss 27 C 0.9 V, ss 27 C 1 V, tt -40 C 0.7 V, tt -40 C 0.8 V, tt 27 C 0.7 V, tt 27 C 0.8 V, tt 27 C 0.9 V).

![replica vs fixed delay](replica_vs_fixed.png)

**Tracking** (WL -> SAE over WL -> REQ, 45 conditions): replica 1.78-2.48 (spread 1.40x); fixed, equal at tt, 1.76-2.44 (spread 1.38x).

![tracking](replica_tracking.png)

### Every condition of the operating range (nominal devices)

| condition | WLIN->WL | WL->SAE | WL->REQ | ratio SAE/REQ | dV at SAE (replica) | dV fixed, equal at tt | dV fixed, 20 % guard | read | SAE reset |
|---|---|---|---|---|---|---|---|---|---|
| ff -40 C 1.08 V | 67 ps | 136 ps | 66 ps | 2.06 | 928 mV | 946 mV | 654 mV | ok | 126 ps |
| ff 27 C 1.08 V | 69 ps | 139 ps | 68 ps | 2.04 | 910 mV | 911 mV | 611 mV | ok | 128 ps |
| ff 125 C 1.08 V | 71 ps | 142 ps | 72 ps | 1.97 | 858 mV | 850 mV | 566 mV | ok | 133 ps |
| fs -40 C 1.08 V | 84 ps | 169 ps | 82 ps | 2.06 | 955 mV | 990 mV | 685 mV | ok | 154 ps |
| fs 27 C 1.08 V | 86 ps | 172 ps | 83 ps | 2.08 | 947 mV | 961 mV | 648 mV | ok | 156 ps |
| fs 125 C 1.08 V | 88 ps | 176 ps | 86 ps | 2.06 | 912 mV | 909 mV | 607 mV | ok | 161 ps |
| sf -40 C 1.08 V | 87 ps | 180 ps | 98 ps | 1.83 | 911 mV | 922 mV | 578 mV | ok | 148 ps |
| sf 27 C 1.08 V | 88 ps | 181 ps | 99 ps | 1.83 | 889 mV | 892 mV | 548 mV | ok | 149 ps |
| sf 125 C 1.08 V | 89 ps | 182 ps | 102 ps | 1.78 | 842 mV | 840 mV | 514 mV | ok | 154 ps |
| ss -40 C 1.08 V | 107 ps | 223 ps | 121 ps | 1.84 | 923 mV | 940 mV | 600 mV | ok | 178 ps |
| ss 27 C 1.08 V | 110 ps | 225 ps | 122 ps | 1.85 | 904 mV | 914 mV | 573 mV | ok | 182 ps |
| ss 125 C 1.08 V | 111 ps | 228 ps | 124 ps | 1.84 | 870 mV | 871 mV | 545 mV | ok | 186 ps |
| tt -40 C 1.08 V | 84 ps | 173 ps | 89 ps | 1.95 | 926 mV | 949 mV | 641 mV | ok | 151 ps |
| tt 27 C 1.08 V | 86 ps | 175 ps | 90 ps | 1.95 | 909 mV | 920 mV | 605 mV | ok | 152 ps |
| tt 125 C 1.08 V | 88 ps | 177 ps | 93 ps | 1.92 | 871 mV | 872 mV | 568 mV | ok | 157 ps |
| ff -40 C 1.2 V | 57 ps | 111 ps | 49 ps | 2.26 | 1021 mV | 1023 mV | 685 mV | ok | 106 ps |
| ff 27 C 1.2 V | 59 ps | 115 ps | 51 ps | 2.25 | 1001 mV | 985 mV | 646 mV | ok | 109 ps |
| ff 125 C 1.2 V | 62 ps | 121 ps | 55 ps | 2.18 | 944 mV | 925 mV | 609 mV | ok | 116 ps |
| fs -40 C 1.2 V | 69 ps | 134 ps | 59 ps | 2.27 | 1057 mV | 1071 mV | 719 mV | ok | 126 ps |
| fs 27 C 1.2 V | 72 ps | 139 ps | 61 ps | 2.28 | 1046 mV | 1040 mV | 685 mV | ok | 130 ps |
| fs 125 C 1.2 V | 75 ps | 147 ps | 65 ps | 2.26 | 1005 mV | 986 mV | 648 mV | ok | 138 ps |
| sf -40 C 1.2 V | 71 ps | 139 ps | 69 ps | 2.03 | 995 mV | 1000 mV | 622 mV | ok | 121 ps |
| sf 27 C 1.2 V | 73 ps | 144 ps | 71 ps | 2.02 | 969 mV | 966 mV | 590 mV | ok | 125 ps |
| sf 125 C 1.2 V | 76 ps | 149 ps | 76 ps | 1.96 | 921 mV | 913 mV | 556 mV | ok | 133 ps |
| ss -40 C 1.2 V | 84 ps | 168 ps | 82 ps | 2.03 | 1011 mV | 1023 mV | 643 mV | ok | 143 ps |
| ss 27 C 1.2 V | 88 ps | 174 ps | 86 ps | 2.04 | 991 mV | 994 mV | 617 mV | ok | 148 ps |
| ss 125 C 1.2 V | 92 ps | 183 ps | 90 ps | 2.03 | 957 mV | 951 mV | 592 mV | ok | 157 ps |
| tt -40 C 1.2 V | 69 ps | 136 ps | 63 ps | 2.15 | 1019 mV | 1034 mV | 681 mV | ok | 124 ps |
| tt 27 C 1.2 V | 72 ps | 140 ps | 65 ps | 2.15 | 1003 mV | 1003 mV | 648 mV | ok | 128 ps |
| tt 125 C 1.2 V | 75 ps | 147 ps | 69 ps | 2.11 | 961 mV | 950 mV | 611 mV | ok | 135 ps |
| ff -40 C 1.32 V | 50 ps | 94 ps | 38 ps | 2.46 | 1112 mV | 1097 mV | 720 mV | ok | 93 ps |
| ff 27 C 1.32 V | 52 ps | 99 ps | 40 ps | 2.44 | 1088 mV | 1057 mV | 681 mV | ok | 97 ps |
| ff 125 C 1.32 V | 56 ps | 106 ps | 44 ps | 2.38 | 1025 mV | 995 mV | 646 mV | ok | 105 ps |
| fs -40 C 1.32 V | 59 ps | 112 ps | 45 ps | 2.47 | 1153 mV | 1146 mV | 749 mV | ok | 108 ps |
| fs 27 C 1.32 V | 62 ps | 119 ps | 48 ps | 2.48 | 1141 mV | 1115 mV | 722 mV | ok | 113 ps |
| fs 125 C 1.32 V | 66 ps | 128 ps | 52 ps | 2.47 | 1096 mV | 1064 mV | 694 mV | ok | 122 ps |
| sf -40 C 1.32 V | 61 ps | 115 ps | 52 ps | 2.20 | 1075 mV | 1072 mV | 651 mV | ok | 105 ps |
| sf 27 C 1.32 V | 64 ps | 120 ps | 55 ps | 2.18 | 1050 mV | 1038 mV | 623 mV | ok | 109 ps |
| sf 125 C 1.32 V | 67 ps | 128 ps | 60 ps | 2.13 | 1000 mV | 984 mV | 598 mV | ok | 118 ps |
| ss -40 C 1.32 V | 71 ps | 136 ps | 61 ps | 2.22 | 1099 mV | 1102 mV | 682 mV | ok | 121 ps |
| ss 27 C 1.32 V | 75 ps | 144 ps | 65 ps | 2.22 | 1079 mV | 1071 mV | 659 mV | ok | 128 ps |
| ss 125 C 1.32 V | 80 ps | 154 ps | 70 ps | 2.21 | 1044 mV | 1028 mV | 637 mV | ok | 138 ps |
| tt -40 C 1.32 V | 59 ps | 113 ps | 48 ps | 2.32 | 1111 mV | 1111 mV | 712 mV | ok | 107 ps |
| tt 27 C 1.32 V | 62 ps | 118 ps | 51 ps | 2.33 | 1093 mV | 1079 mV | 683 mV | ok | 111 ps |
| tt 125 C 1.32 V | 66 ps | 126 ps | 55 ps | 2.30 | 1049 mV | 1027 mV | 654 mV | ok | 120 ps |

### Below the operating range (0.7-1.0 V, cycle x the word-line driver's delay ratio)

| condition | WLIN->WL | WL->SAE | WL->REQ | ratio SAE/REQ | dV at SAE (replica) | dV fixed, equal at tt | dV fixed, 20 % guard | read | SAE reset |
|---|---|---|---|---|---|---|---|---|---|
| ff -40 C 0.7 V | 206 ps | 495 ps | 390 ps | 1.27 | 626 mV | 626 mV | 495 mV | ok | 392 ps |
| ff 27 C 0.7 V | 183 ps | 427 ps | 339 ps | 1.26 | 610 mV | 629 mV | 458 mV | ok | 342 ps |
| fs -40 C 0.7 V | 345 ps | 794 ps | 587 ps | 1.35 | 645 mV | 656 mV | 542 mV | ok | 626 ps |
| fs 27 C 0.7 V | 293 ps | 656 ps | 488 ps | 1.34 | 630 mV | 664 mV | 502 mV | ok | 523 ps |
| sf -40 C 0.7 V | 404 ps | 1050 ps | 1005 ps | 1.04 | 563 mV | 619 mV | 373 mV | ok | 601 ps |
| sf 27 C 0.7 V | 330 ps | 829 ps | 784 ps | 1.06 | 567 mV | 599 mV | 354 mV | ok | 497 ps |
| ss -40 C 0.7 V | 721 ps | 1816 ps | 1652 ps | 1.10 | 592 mV | 638 mV | 375 mV | WRONG | 980 ps |
| ss 27 C 0.7 V | 554 ps | 1361 ps | 1222 ps | 1.11 | 592 mV | 618 mV | 363 mV | ok | 777 ps |
| tt -40 C 0.7 V | 350 ps | 873 ps | 740 ps | 1.18 | 617 mV | 625 mV | 456 mV | ok | 593 ps |
| tt 27 C 0.7 V | 295 ps | 709 ps | 598 ps | 1.19 | 606 mV | 628 mV | 428 mV | ok | 495 ps |
| ff -40 C 0.8 V | 133 ps | 304 ps | 202 ps | 1.50 | 707 mV | 730 mV | 544 mV | ok | 253 ps |
| ff 27 C 0.8 V | 127 ps | 281 ps | 188 ps | 1.50 | 690 mV | 713 mV | 508 mV | ok | 236 ps |
| fs -40 C 0.8 V | 193 ps | 433 ps | 279 ps | 1.55 | 724 mV | 763 mV | 586 mV | ok | 355 ps |
| fs 27 C 0.8 V | 181 ps | 393 ps | 253 ps | 1.56 | 711 mV | 754 mV | 547 mV | ok | 325 ps |
| sf -40 C 0.8 V | 212 ps | 518 ps | 405 ps | 1.28 | 677 mV | 714 mV | 443 mV | ok | 341 ps |
| sf 27 C 0.8 V | 192 ps | 457 ps | 355 ps | 1.29 | 668 mV | 689 mV | 416 mV | ok | 309 ps |
| ss -40 C 0.8 V | 321 ps | 764 ps | 577 ps | 1.32 | 698 mV | 728 mV | 456 mV | ok | 481 ps |
| ss 27 C 0.8 V | 283 ps | 662 ps | 496 ps | 1.34 | 687 mV | 707 mV | 436 mV | ok | 432 ps |
| tt -40 C 0.8 V | 196 ps | 463 ps | 329 ps | 1.41 | 706 mV | 725 mV | 516 mV | ok | 344 ps |
| tt 27 C 0.8 V | 180 ps | 415 ps | 293 ps | 1.41 | 691 mV | 710 mV | 484 mV | ok | 312 ps |
| ff -40 C 0.9 V | 98 ps | 213 ps | 124 ps | 1.71 | 786 mV | 815 mV | 589 mV | ok | 185 ps |
| ff 27 C 0.9 V | 97 ps | 206 ps | 120 ps | 1.71 | 769 mV | 789 mV | 549 mV | ok | 179 ps |
| fs -40 C 0.9 V | 132 ps | 282 ps | 162 ps | 1.74 | 804 mV | 853 mV | 626 mV | ok | 242 ps |
| fs 27 C 0.9 V | 129 ps | 271 ps | 155 ps | 1.75 | 794 mV | 833 mV | 587 mV | ok | 233 ps |
| sf -40 C 0.9 V | 139 ps | 318 ps | 213 ps | 1.49 | 770 mV | 793 mV | 500 mV | ok | 232 ps |
| sf 27 C 0.9 V | 134 ps | 300 ps | 200 ps | 1.50 | 754 mV | 767 mV | 471 mV | ok | 222 ps |
| ss -40 C 0.9 V | 189 ps | 430 ps | 281 ps | 1.53 | 785 mV | 807 mV | 518 mV | ok | 302 ps |
| ss 27 C 0.9 V | 181 ps | 403 ps | 263 ps | 1.54 | 769 mV | 784 mV | 493 mV | ok | 289 ps |
| tt -40 C 0.9 V | 132 ps | 296 ps | 184 ps | 1.61 | 787 mV | 809 mV | 568 mV | ok | 236 ps |
| tt 27 C 0.9 V | 129 ps | 281 ps | 174 ps | 1.62 | 771 mV | 789 mV | 533 mV | ok | 226 ps |
| ff -40 C 1 V | 78 ps | 162 ps | 85 ps | 1.91 | 864 mV | 891 mV | 628 mV | ok | 146 ps |
| ff 27 C 1 V | 79 ps | 162 ps | 85 ps | 1.90 | 847 mV | 859 mV | 587 mV | ok | 146 ps |
| fs -40 C 1 V | 100 ps | 206 ps | 107 ps | 1.92 | 887 mV | 932 mV | 660 mV | ok | 183 ps |
| fs 27 C 1 V | 101 ps | 205 ps | 106 ps | 1.93 | 879 mV | 906 mV | 622 mV | ok | 182 ps |
| sf -40 C 1 V | 103 ps | 224 ps | 132 ps | 1.69 | 851 mV | 867 mV | 545 mV | ok | 175 ps |
| sf 27 C 1 V | 103 ps | 219 ps | 130 ps | 1.69 | 831 mV | 838 mV | 515 mV | ok | 174 ps |
| ss -40 C 1 V | 132 ps | 286 ps | 167 ps | 1.71 | 864 mV | 882 mV | 566 mV | ok | 217 ps |
| ss 27 C 1 V | 132 ps | 281 ps | 164 ps | 1.71 | 846 mV | 857 mV | 538 mV | ok | 217 ps |
| tt -40 C 1 V | 100 ps | 213 ps | 118 ps | 1.80 | 865 mV | 889 mV | 610 mV | ok | 179 ps |
| tt 27 C 1 V | 100 ps | 210 ps | 116 ps | 1.81 | 847 mV | 863 mV | 575 mV | ok | 178 ps |

## Monte Carlo

40 samples per condition (seeds 1-40, `setseed` + `mc_source`), every device of the bench with its mismatch: the read cell, the 16 replica cells, the detector, the amplifier. The margin pairs sample k of replica_read with sample k of sa_offset (dv +- offset); the fixed-delay columns are the same margin read off each sample's waveform at the time the fixed chain (its own mismatch included) would fire. Requirement: mu/sigma >= 7.5 (spec).

| condition | dV at SAE mu / sigma | WL->SAE mu / sigma | offset mu / sigma | margin mu/sigma read 0 | read 1 | fixed equal at tt (read 0 / 1) | fixed REQ + 20 % (read 0 / 1) | wrong reads |
|---|---|---|---|---|---|---|---|---|
| ff 125 C 1.32 V | 1022 mV / 36 mV | 106 ps / 2.7 ps | 3 mV / 85 mV | 11.84 | 10.52 | 12.22 / 10.15 | 8.01 / 6.09 | 0 |
| fs 125 C 1.08 V | 908 mV / 38 mV | 176 ps / 5.0 ps | -11 mV / 66 mV | 12.88 | 11.16 | 13.43 / 11.10 | 8.25 / 6.77 | 0 |
| fs 125 C 1.32 V | 1086 mV / 39 mV | 127 ps / 3.1 ps | -6 mV / 86 mV | 12.34 | 10.85 | 12.58 / 10.54 | 7.84 / 6.44 | 0 |
| sf -40 C 1.08 V | 905 mV / 34 mV | 179 ps / 6.7 ps | 0 mV / 56 mV | 16.57 | 12.03 | 17.40 / 12.37 | 8.67 / 5.42 | 0 |
| ss -40 C 1.08 V | 919 mV / 35 mV | 222 ps / 8.3 ps | -3 mV / 84 mV | 10.27 | 9.81 | 10.49 / 9.94 | 5.71 / 4.97 | 0 |
| tt 27 C 1.2 V | 1000 mV / 36 mV | 140 ps / 4.0 ps | 2 mV / 65 mV | 15.92 | 11.99 | 16.49 / 11.78 | 9.70 / 6.32 | 0 |

![Monte Carlo](replica_mc.png)

## Self-timed pattern test (macro sram16x16rt)

The array's write-and-read patterns (bitcellmargins.pattern, 1 ns cycle) on the transistor-level macro with the replica column beside the array: SAE comes from the replica, RWLIN pulses with the word line of every read; DOUT (5 fF) is read at 0.98 T. min dV: the smallest differential towards the stored bit over the 16 columns and all reads when SAE rises. View extracted: the freshly extracted replica column beside the schematic array (make resim-replica).

| view | pattern | corner | temp | vdd | result | rt_reads | rt_bad_bits | min_dv | max_wl_sae | sim |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic | reduced | tt | -40.0 | 1.08 | FAIL | 3.0 | 8.0 | 926 mV | 171 ps | 57 s |
| schematic | reduced | tt | 125.0 | 1.32 | PASS | 3.0 | 0.0 | 1021 mV | 126 ps | 62 s |
| schematic | reduced | ss | -40.0 | 1.08 | FAIL | 3.0 | 32.0 | 925 mV | 220 ps | 56 s |
| schematic | reduced | ss | 125.0 | 1.32 | PASS | 3.0 | 0.0 | 1032 mV | 152 ps | 57 s |
| schematic | reduced | ff | -40.0 | 1.08 | PASS | 3.0 | 0.0 | 919 mV | 135 ps | 55 s |
| schematic | reduced | ff | 125.0 | 1.32 | PASS | 3.0 | 0.0 | 986 mV | 107 ps | 63 s |
| schematic | reduced | sf | -40.0 | 1.08 | FAIL | 3.0 | 16.0 | 898 mV | 178 ps | 65 s |
| schematic | reduced | sf | 125.0 | 1.32 | PASS | 3.0 | 0.0 | 985 mV | 127 ps | 61 s |
| schematic | reduced | fs | -40.0 | 1.08 | PASS | 3.0 | 0.0 | 956 mV | 167 ps | 65 s |
| schematic | reduced | fs | 125.0 | 1.32 | PASS | 3.0 | 0.0 | 1057 mV | 128 ps | 60 s |
| schematic | reduced | tt | 27.0 | 1.2 | PASS | 3.0 | 0.0 | 991 mV | 139 ps | 66 s |
| schematic | checkerboard | tt | 27.0 | 1.2 | PASS | 16.0 | 0.0 | 991 mV | 139 ps | 258 s |
| schematic | march_c- | tt | 27.0 | 1.2 | PASS | 40.0 | 0.0 | 997 mV | 139 ps | 517 s |
| extracted | reduced | tt | 27.0 | 1.2 | PASS | 3.0 | 0.0 | 1289 mV | 229 ps | 77 s |
| extracted | reduced | sf | -40.0 | 1.08 | FAIL | 3.0 | 32.0 | 1153 mV | 287 ps | 75 s |
| extracted | reduced | fs | 125.0 | 1.08 | FAIL | 3.0 | 40.0 | 1134 mV | 290 ps | 73 s |
| extracted | reduced | ss | -40.0 | 1.08 | FAIL | 3.0 | 20.0 | 1102 mV | 412 ps | 71 s |

![waves](replica_waves.png)

## Design sweep: the replica bit line's load

Produced by `make replica-sweep` (bitcellmargins.replica sweep): the drawn replcol with its RBL capacitor MCR (NMOS, gate on RBL, L 1.2 um) at the widths below, in replica_read at 4 conditions (nominal devices) and with 40 MC samples at ss -40 C 1.08 V paired with 40 MC samples of the colsense offset there (mu -3.2 mV, sigma 84.5 mV). Requirement: margin mu/sigma >= 7.5 (spec sense_margin_mu_sigma_*), nominal differential >= 540 mV, WL -> SAE <= 300 ps, SAE reset <= 250 ps. Without the load the replica fires while the read bit line is still falling fast, and the read cell's current mismatch moves the differential as much as the amplifier's offset; loaded, SAE waits until the bit line is nearly discharged, where the weak cells have caught up.

| MCR W (um) | nominal worst dV at SAE | max WL->SAE | max SAE reset | dV at SAE mu / sigma (ss -40 C 1.08 V, 40 MC) | margin mu/sigma (read 0 / read 1) | failed samples |
|---|---|---|---|---|---|---|
| 0 | 623 mV (sf 125 C 1.08 V) | 151 ps | 136 ps | 696 / 75.8 mV | 6.23 / 6.05 | 0 |
| 1 | 737 mV (sf 125 C 1.08 V) | 175 ps | 150 ps | 805 / 66.8 mV | 7.64 / 7.33 | 0 |
| 2 | 804 mV (sf 125 C 1.08 V) | 199 ps | 164 ps | 877 / 48.2 mV | 9.23 / 8.83 | 0 |
| 3 (drawn) | 842 mV (sf 125 C 1.08 V) | 223 ps | 178 ps | 919 / 35.5 mV | 10.27 / 9.81 | 0 |
| 4 | 880 mV (sf 125 C 1.08 V) | 247 ps | 192 ps | 958 / 39.3 mV | 10.46 / 10.12 | 0 |

## Physical

Layout `layout.py` (klayout.db): replcol and the self-timed macro sram16x16rt. Kit DRC (full deck, no density), LVS against the schematics, kpex RC of replcol, the extracted column re-simulated: [reports/drc.txt](reports/drc.txt) · [reports/lvs.txt](reports/lvs.txt) · [reports/pex.txt](reports/pex.txt) · [reports/resim.md](reports/resim.md) · [reports/pex_macro.md](reports/pex_macro.md) · [layout.png](layout.png)

- `reports/drc.txt`: area : replcell area: 3.500 um x 1.140 um = 3.990 um2; area : replcol area: 10.550 um x 30.520 um = 322.0 um2; area : sram16x16rt area: 73.900 um x 36.500 um = 2697.4 um2; replcell         violations=0  result=PASS  time=20.9s; replcol          violations=0  result=PASS  time=21.7s; sram16x16rt      violations=0  result=PASS  time=43.3s
- `reports/lvs.txt`: check: comparator line 'Congratulations! Netlists match.' and no 'Netlists don't match'; (run_lvs.py exits 0, and its summary said PASS on a missing-label mismatch);; W/L are compared by the deck (a size error is a mismatch), pins by name; replcell         result=MATCH  time=6.0s  MOS: layout 6, schematic 6  ports: VSS BL VDD BLB VNW VSUB WL; replcol          result=MATCH  time=6.7s  MOS: layout 98, schematic 119  ports: VSUB PCHB VDD RBL VSS SAE VNW RWLIN; sram16x16rt      result=MATCH  time=10.7s  MOS: layout 2146, schematic 2215  ports: 86 (VSUB VDD VSS DOUT2 DOUT1 DOUT15 ...)

![replcol layout](layout.png)

### Schematic vs extracted replica column

Produced by `make resim-replica` (bitcellmargins.replica resim) from `build/replica/pex/replcol_extracted.spice`: the replica_read bench (one read of a schematic 16-cell column, SAE from the replica column under test) and the reduced self-timed pattern on the macro, at the gate's conditions, nominal devices. The extracted replica column carries the wire capacitance of its own bit line and SAE output; the real column of the bench is the schematic one.

| condition | metric | schematic | extracted | delta |
|---|---|---|---|---|
| tt 27 C 1.2 V | WL -> SAE (rt_sae_delay) | 140.3 ps | 232.3 ps | +92.0 ps |
| tt 27 C 1.2 V | differential at SAE (rt_dv_sae) | 1002.7 mV | 1291.0 mV | +288.3 mV |
| tt 27 C 1.2 V | SAE / requirement time (rt_ratio) | 2.1 | 3.6 | +1.4 |
| tt 27 C 1.2 V | RBL at SAE (rt_rbl_at_sae) | 127.4 mV | 165.3 mV | +37.9 mV |
| tt 27 C 1.2 V | SAE reset (rt_sae_reset) | 127.7 ps | 159.8 ps | +32.2 ps |
| tt 27 C 1.2 V | read errors (rt_read_errors) | 0.0 | 0.0 | +0.0 |
| sf -40 C 1.08 V | WL -> SAE (rt_sae_delay) | 179.6 ps | 290.3 ps | +110.7 ps |
| sf -40 C 1.08 V | differential at SAE (rt_dv_sae) | 910.6 mV | 1147.8 mV | +237.1 mV |
| sf -40 C 1.08 V | SAE / requirement time (rt_ratio) | 1.8 | 3.0 | +1.1 |
| sf -40 C 1.08 V | RBL at SAE (rt_rbl_at_sae) | 123.4 mV | 138.9 mV | +15.6 mV |
| sf -40 C 1.08 V | SAE reset (rt_sae_reset) | 147.9 ps | 185.3 ps | +37.4 ps |
| sf -40 C 1.08 V | read errors (rt_read_errors) | 0.0 | 0.0 | +0.0 |
| fs 125 C 1.08 V | WL -> SAE (rt_sae_delay) | 176.4 ps | 291.4 ps | +115.0 ps |
| fs 125 C 1.08 V | differential at SAE (rt_dv_sae) | 912.3 mV | 1148.8 mV | +236.5 mV |
| fs 125 C 1.08 V | SAE / requirement time (rt_ratio) | 2.1 | 3.4 | +1.3 |
| fs 125 C 1.08 V | RBL at SAE (rt_rbl_at_sae) | 114.8 mV | 139.0 mV | +24.3 mV |
| fs 125 C 1.08 V | SAE reset (rt_sae_reset) | 160.8 ps | 192.2 ps | +31.3 ps |
| fs 125 C 1.08 V | read errors (rt_read_errors) | 0.0 | 0.0 | +0.0 |
| ss -40 C 1.08 V | WL -> SAE (rt_sae_delay) | 222.8 ps | 385.1 ps | +162.3 ps |
| ss -40 C 1.08 V | differential at SAE (rt_dv_sae) | 922.8 mV | 1122.2 mV | +199.4 mV |
| ss -40 C 1.08 V | SAE / requirement time (rt_ratio) | 1.8 | 3.2 | +1.3 |
| ss -40 C 1.08 V | RBL at SAE (rt_rbl_at_sae) | 75.6 mV | 161.1 mV | +85.5 mV |
| ss -40 C 1.08 V | SAE reset (rt_sae_reset) | 178.3 ps | 203.1 ps | +24.9 ps |
| ss -40 C 1.08 V | read errors (rt_read_errors) | 0.0 | 0.0 | +0.0 |

Self-timed reduced pattern (macro sram16x16rt, DOUT):

| view | pattern | corner | temp | vdd | rt_bad_bits | min dV at SAE | max WL->SAE |
|---|---|---|---|---|---|---|---|
| schematic | reduced | tt | 27.0 | 1.2 | 0.0 | 991.2 mV | 139.3 ps |
| schematic | reduced | sf | -40.0 | 1.08 | 16.0 | 898.0 mV | 177.9 ps |
| schematic | reduced | fs | 125.0 | 1.08 | 0.0 | 900.1 mV | 176.0 ps |
| schematic | reduced | ss | -40.0 | 1.08 | 32.0 | 925.1 mV | 219.5 ps |
| extracted | reduced | tt | 27.0 | 1.2 | 0.0 | 1288.7 mV | 228.6 ps |
| extracted | reduced | sf | -40.0 | 1.08 | 32.0 | 1153.5 mV | 287.1 ps |
| extracted | reduced | fs | 125.0 | 1.08 | 40.0 | 1133.9 mV | 290.1 ps |
| extracted | reduced | ss | -40.0 | 1.08 | 20.0 | 1101.7 mV | 412.5 ps |

### The whole read path extracted: self-timed vs fixed strobe

Produced by `make replica-pex-macro` (bitcellmargins.replica pex-macro): the reduced pattern (3 rows written, read back; 1 ns cycle, DOUT sampled at 0.98 T into 5 fF) on the macro with the extracted 16x16 array (`make pex-array`: kpex RC, flattened) and the schematic sense amplifiers; self-timed: the extracted replica column (`make pex-replica`) fires SAE; fixed: SAE from the stimulus at 0.55-0.90 T, the timing the Liberty views characterise. Expected words of the reads: 1010101010101010, 0101010111111111, 0000000000000000.

| condition | self-timed (replica): wrong bits | WL -> SAE (worst read) | dV at SAE (worst column) | fixed strobe (SAE at 0.55 T): wrong bits | words (self-timed) | words (fixed) |
|---|---|---|---|---|---|---|
| tt 27 C 1.2 V | 0 | 185 ps | 670 mV | 0 | 0:1010101010101010;1:0101010111111111;2:0000000000000000 | 0:1010101010101010;1:0101010111111111;2:0000000000000000 |
| sf -40 C 1.08 V | 32 | 239 ps | 574 mV | 24 | 0:0000000000000000;1:1010101010101010;2:0101010111111111 | 0:1010101010101010;1:1010101010101010;2:01010101xxxxxxxx |
| fs 125 C 1.08 V | 32 | 232 ps | 615 mV | 9 | 0:1111111111111111;1:1010101010101010;2:0101010111111111 | 0:1010101010101010;1:xxxxxxxx1111111x;2:0000000000000000 |

## Open

- WL shut-off: SAE is the signal to end the word line, but the macro takes its word-line inputs WLIN0..15 from outside (no decoder in the block); the self-timed pattern keeps the 300 ps word-line pulse.
- The self-timed read does not fit the 1 ns cycle at -40 C 1.08 V (schematic) nor, extracted, at sf -40 C / fs 125 C 1.08 V, where the hand-over macro's fixed strobe fails too (reports/pex_macro.md): the colsense's SAE -> DOUT (0.40-0.49 ns there) leaves too little of the cycle (NOT_MET.md).
- The sense amplifier's offset sets the requirement (above); the fix is in cells/colsense.

