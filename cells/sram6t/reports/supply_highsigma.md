# High-sigma supply statement (mean-shift importance sampling)

Produced by `tools/supply_highsigma.py` (`make supply`) in 29 min on 2 workers (2493 transient reads, 0 failed). Condition: fs 125 C 1.08 V, the read-worst corner of the supply plan (fast NMOS access against its pull-down, hot, low supply).

Stimulus: `sin1m_b` of bitcellmargins.supply: the cell VDD offset down by 100 mV and its VGND up by 50 mV (1 MHz waves in anti-phase at their worst phase: constant over the 1.2 ns read), through the bench's rail R/L/C. Fail: the read upsets (signed node separation below 50 mV after the word-line rise, or the value not held at the end on restored rails). Variables: the 24 mismatch variables (delvto, factuo, w, l of each device) of the read cell; the other 15 cells and the periphery nominal.

| quantity | value |
|---|---|
| nominal dynamic read margin (extra VDD offset tolerated) | 945 mV |
| HL-RF point (finite differences, step 1 sigma, 3 iterations) | beta 8.33, margin there 9 mV |
| MPFP on that direction (limit state, radial bisection) | beta 8.88 sigma, margin there 0 mV (10 mV bisection); search 92 evaluations, 9 min |
| P(upset) per read, importance sampling | 6.5e-17 (95 % CI 0 .. 1.34e-16) |
| as a one-sided Gaussian sigma | 8.27 |
| importance samples / failing (fraction) / ESS of the failing weights (Kish) | 1200 / 612 (51%) / 3 |
| relative 95 % CI half-width | 106% |
| required for 1 Mb at 1e-3 die fails (handbook 6.1 sigma, one-sided) | 6.01 sigma |

**The supply statement holds**: P(upset) = 6.5e-17 per cell and read, 8.3 sigma against the 6.01 required.

Largest components of the failure point (sigma): XMPDR.delvto -5.22, XMPDL.delvto +5.22, XMPGL.delvto -3.48, XMPGR.delvto +1.74, XMPGL.factuo +1.74, XMPDR.l +1.74.

One failure region (and its mirror, the other stored value) is sampled: a second region, far from this one, would add to P and is not searched (multi-start search costs ~100 evaluations a start).

Radial search (r in sigma, margin in mV): 5.83: 86, 7.08: 52, 8.33: 9, 8.64: 0, 8.72: 0, 8.80: 0, 8.88: 0, 8.96: -6, 9.27: -12, 9.58: -25, 10.83: -56, 13.33: -100, 16.66: -100.

IS history (simulations, P, CI):

| n | P | lo | hi |
|---|---|---|---|
| 100 | 3.22e-17 | 0 | 8.15e-17 |
| 200 | 3.68e-17 | 0 | 7.83e-17 |
| 300 | 4.09e-17 | 6.69e-19 | 8.11e-17 |
| 400 | 4.35e-17 | 1.03e-17 | 7.67e-17 |
| 500 | 3.58e-17 | 9.19e-18 | 6.24e-17 |
| 600 | 3.48e-17 | 1.17e-17 | 5.79e-17 |
| 700 | 3.28e-17 | 1.28e-17 | 5.28e-17 |
| 800 | 8.14e-17 | 0 | 1.84e-16 |
| 900 | 7.27e-17 | 0 | 1.64e-16 |
| 1000 | 7.04e-17 | 0 | 1.53e-16 |
| 1100 | 6.96e-17 | 0 | 1.45e-16 |
| 1200 | 6.5e-17 | 0 | 1.34e-16 |
