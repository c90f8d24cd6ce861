# sram6t: read SNM vs cell ratio, WNM vs pull-up ratio

Written by `make ratio-curves` (`tools/ratio_sweep.py`); do not edit by hand. Plot: `../ratio_curves.png`. Sized variants of `sram6t.sch` (both halves), nominal devices, `plans/ratio_sweep.yaml`; hand model: `tools/hand_model.py` (alpha-power butterflies, device table interpolated in W; device data exist at 27 C, 1.2 V only).

Drawn cell: PD 0.3 um, PG 0.15 um, PU 0.15 um (CR = 2.00, PR = 1.00).

## Read SNM (mV) vs cell ratio (PG widened, PD 0.30 um)

| PG um | CR | sim tt 27 C 1.2 V | sim sf -40 C 1.08 V | sim fs 125 C 1.08 V | sim fs 27 C 1.2 V | hand tt 27 C | hand fs 27 C | hand sf 27 C |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 2.00 | 227.7 | 248.9 | 155.5 | 201.2 | 239.7 | 220.8 | 259.8 |
| 0.2 | 1.50 | 234.8 | 258.7 | 164.3 | 207.4 | 245.9 | 225.8 | 265.0 |
| 0.25 | 1.20 | 225.5 | 253.8 | 155.3 | 197.5 | 231.5 | 210.9 | 250.6 |
| 0.3 | 1.00 | 213.2 | 246.2 | 143.0 | 184.4 | 222.0 | 201.1 | 240.8 |
| 0.35 | 0.86 | 200.8 | 238.2 | 130.5 | 171.2 | 207.5 | 186.1 | 226.6 |
| 0.4 | 0.75 | 189.0 | 230.4 | 118.5 | 158.7 | 195.3 | 173.5 | 214.6 |
| 0.45 | 0.67 | 178.0 | 223.2 | 107.4 | 147.0 | 182.5 | 160.3 | 202.5 |
| 0.5 | 0.60 | 167.9 | 216.5 | 97.0 | 136.3 | 171.2 | 148.5 | 191.8 |
| 0.6 | 0.50 | 150.0 | 204.5 | 78.8 | 117.1 | 151.7 | 128.3 | 173.4 |
| 0.7 | 0.43 | 134.7 | 194.3 | 63.2 | 100.6 | 134.4 | 110.2 | 157.4 |
| 0.8 | 0.37 | 121.3 | 185.3 | 49.5 | 86.3 | 119.5 | 94.6 | 143.7 |

## WNM (mV) vs pull-up ratio (PU widened, PG 0.15 um)

| PU um | PR | sim tt 27 C 1.2 V | sim sf -40 C 1.08 V | sim fs 125 C 1.08 V | sim sf 27 C 1.2 V | hand tt 27 C | hand fs 27 C | hand sf 27 C |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 1.00 | 476.1 | 410.1 | 432.5 | 457.0 | 487.2 | 479.8 | 490.0 |
| 0.2 | 1.33 | 475.0 | 400.7 | 429.8 | 438.8 | 485.8 | 478.0 | 483.8 |
| 0.25 | 1.67 | 463.5 | 360.7 | 409.9 | 382.4 | 476.7 | 472.1 | 455.3 |
| 0.3 | 2.00 | 423.9 | 291.5 | 402.9 | 303.2 | 468.3 | 466.8 | 348.5 |
| 0.35 | 2.33 | 364.4 | 232.3 | 385.4 | 246.1 | 442.8 | 459.2 | 248.3 |
| 0.4 | 2.67 | 304.0 | 195.9 | 348.5 | 206.5 | 344.6 | 451.2 | 210.1 |
| 0.45 | 3.00 | 259.4 | 168.5 | 308.2 | 172.8 | 264.9 | 415.2 | 176.2 |
| 0.5 | 3.33 | 227.1 | 144.8 | 272.3 | 143.9 | 231.9 | 326.5 | 147.5 |
| 0.6 | 4.00 | 174.3 | 106.1 | 221.0 | 96.8 | 179.8 | 244.2 | 101.4 |
| 0.8 | 5.33 | 99.4 | 51.2 | 148.6 | 30.4 | 104.4 | 162.8 | 35.1 |

## Fault sizes (tests/cases/faults.yaml, tests/test_faults.py)

Rule: on the simulated worst-of-gate-conditions curve, the width where the margin crosses the spec limit is the smallest breaking change; the fault is nominal + 1.25 x that change, rounded up to the 5 nm grid.

| fault | limit | crossing at the gate conditions (simulated, worst) | crossing at 27 C 1.2 V worst corner: simulated / hand model | planted |
|---|---|---|---|---|
| access widened (PG) | read SNM >= 120 mV | PG 0.394 um, CR 0.76 | fs: PG 0.585 / 0.646 um | **PG 0.455 um, CR 0.66** |
| pull-up widened (PU) | WNM >= 200 mV | PU 0.394 um, PR 2.63 | sf: PU 0.410 / 0.415 um | **PU 0.46 um, PR 3.07** |

Pull-up doubled (PU 0.3 um, PR 2.0): WNM 423.9 mV at tt 27 C 1.2 V, 291.5 mV at sf -40 C 1.08 V, 402.9 mV at fs 125 C 1.08 V: NOT caught by the WNM row (limit 200 mV).
