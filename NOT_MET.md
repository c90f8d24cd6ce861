# Not yet met

The one list of spec figures the blocks do not meet yet (brief rule: a figure not yet met is
listed here with its measured value and the engineering reason, never relaxed). `bitcellmargins
check` (`make spec-check`, run by `make test`) prints this file on every run, fails on a FAIL row
that is not listed here and on a listed row that now passes; `make release` refuses while a
row is listed. A row named `fault:<name>` is a planted fault (issue 9) that no honest spec row
catches yet; tests/test_faults.py holds it (fails if the fault is caught and the row is still listed,
or if the row is missing while the fault is not caught).

| block | row | brief figure | limit | measured | reason |
|---|---|---|---|---|---|
| sram6t | fault:pullup_doubled | pull-up doubled -> spec gate FAILs WNM or the transient write | WNM ≥ 200 mV (fixed at the milestone) | PU 0.30 um (PU/PG 2.0): WNM 291.5 mV at sf -40 C 1.08 V (423.9 tt, 402.9 fs 125 C 1.08 V); transient write 573.3 mV | The drawn cell has ~410 mV WNM at the worst gate condition; doubling the pull-up costs 119 mV. WNM crosses 200 mV at PU/PG 2.63 (PU 0.394 um, ratio curve cells/sram6t/reports/ratio_curves.md); the gate catches PU >= 0.394 um, tested at 0.46 um (x1.25). Not relaxed, not re-sized to be caught. |
| nbl | write_mu_sigma_nbl_lowvdd | write mu/sigma >= 6 | >= 7.5 | 7.44 at sf -40 C 0.9 V (mu 372 mV, sigma 50 mV, n=40; 4.3 without NBL) | The boost capacitor (PMOS W 1.0 L 0.55 um) is sized so that NBLN stays above the -0.30 V junction limit at ff -40 C 1.32 V (-0.290 V); the kick scales with VDD - Vtp, so at 0.9 V its DC-equivalent level is -78 mV. L 0.6-0.65 um (with a slower KICK pull-down) reaches 7.7-8.0 there but leaves 1-2 mV to the junction limit. The array requirement itself (6.01) is met; a VDD-independent kick (a boosted KICK swing or a level-clamped NBLN) is the fix. |
