# High-sigma supply statement (mean-shift importance sampling)

Produced by `tools/supply_highsigma.py` (`make supply`) in 24 min on 2 workers (1679 transient reads, 0 failed). Condition: fs 125 C 1.08 V, the read-worst corner of the supply plan (fast NMOS access against its pull-down, hot, low supply).

Stimulus: `sin1m_b` of bitcellmargins.supply: the cell VDD offset down by 100 mV and its VGND up by 50 mV (1 MHz waves in anti-phase at their worst phase: constant over the 1.2 ns read), through the bench's rail R/L/C. Fail: the read upsets (signed node separation below 50 mV after the word-line rise, or the value not held at the end on restored rails). Variables: the 24 mismatch variables (delvto, factuo, w, l of each device) of the read cell; the other 15 cells and the periphery nominal.

| quantity | value |
|---|---|
| nominal dynamic read margin (extra VDD offset tolerated) | 945 mV |
| MPFP (FORM) distance beta | 7.12 sigma (77 evaluations of the bisected margin, 7 min) |
| margin at the MPFP | 77 mV (10 mV bisection) |
| P(upset) per read, importance sampling | 1.51e-18 (95 % CI 0 .. 3.2e-18) |
| as a one-sided Gaussian sigma | 8.71 |
| importance samples / failing / ESS | 800 / 7 / 3 |
| required for 1 Mb at 1e-3 die fails (handbook 6.1 sigma, one-sided) | 6.01 sigma |

**The supply statement holds**: P(upset) = 1.5e-18 per cell and read, 8.7 sigma against the 6.01 required.

Largest components of the failure point (sigma): XMPGL.delvto -3.67, XMPDR.delvto -3.67, XMPUR.w -1.84, XMPUR.delvto -1.84, XMPGL.w -1.84, XMPDL.w -1.84.

IS history (simulations, P, CI):

| n | P | lo | hi |
|---|---|---|---|
| 100 | 0 | 0 | 0 |
| 200 | 3.03e-18 | 0 | 8.98e-18 |
| 300 | 2.02e-18 | 0 | 5.98e-18 |
| 400 | 1.6e-18 | 0 | 4.58e-18 |
| 500 | 2.03e-18 | 0 | 4.63e-18 |
| 600 | 2.02e-18 | 0 | 4.27e-18 |
| 700 | 1.73e-18 | 0 | 3.66e-18 |
| 800 | 1.51e-18 | 0 | 3.2e-18 |
