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
| sram6t | dynamic_read_margin_mu_sigma | 6.1 sigma (handbook: 1 Mb, 1/1000 dies failing) | mu/sigma >= 6.1 | 3.13 at fs 125 C 1.08 V (mu 530 mV, sigma 169 mV, n = 40, PMOS precharge); 4.78 at tt 27 C 1.2 V; with the drawn NMOS precharge to VDD - VT 3.34 / 4.80 (make supply, cells/sram6t/supply.md) | The dynamic read margin (extra DC offset of the cell VDD tolerated in a 0.4 ns read with the 50 mV VGND offset on) is not Gaussian: near the limit the read is a race, the distribution is wide with a short low tail (smallest of 40 at -1.3 sigma where -2.2 is expected, Shapiro p 0.006), so mu/sigma understates the margin. Mean-shift importance sampling of P(upset) at spec amplitude, same condition, around the limit state on the HL-RF direction (beta 8.88): 6.5e-17 per read (95 % upper bound 1.34e-16), 8.27 sigma, but poorly converged (612 of 1200 samples failing, ESS 3, CI half-width 106 %; cells/sram6t/reports/supply_highsigma.md). Design option tried: the NMOS precharge to VDD - VT moves mu/sigma by +0.2 only. The row stays until the rate is established with a converged estimate (more importance samples, a second failure region searched) or the read is made robust enough for the Gaussian figure. |
| replica | self_timed_pattern_bits | the array pattern test runs self-timed with the replica at tt and the two extreme conditions | 0 wrong bits | 32 wrong bits at ss -40 C 1.08 V (every read one cycle late: DOUT of read k shows read k-1 at 0.98 T) and 16 at sf -40 C 1.08 V (DOUT still moving at 0.98 T); 8 at tt -40 C 1.08 V in the sign-off study; 0 at tt 27 C 1.2 V, fs 125 C 1.08 V and every 125 C / 1.32 V condition (schematic) | The read does not fit the 1 ns cycle at the slowest corner: DOUT must settle by 0.98 T, and from WLIN (0.35 T) the path takes WLIN -> WL 107 ps + WL -> SAE 223 ps (the replica, loaded for the sense margin: mu/sigma 9.81 there) + SAE -> DOUT 0.40-0.42 ns (colsense, Liberty ss -40 C 1.08 V, 2-8 fF) = ~0.75 ns, so DOUT settles at ~1.1 T. A lighter RBL load does not rescue it: without the load the replica still fires at WL + 151 ps at ss -40 C 1.08 V (and the margin falls to 6.05, reports/design_sweep.md), later than the hand-over macro's fixed strobe (SAE 0.55 T = WL + 93-116 ps), which itself fails at ss -40 C 1.08 V (8 bits, the sram16x16 row below): the replica's later SAE (WL -> SAE 171-220 ps against 93-116 ps for the strobe: the sense margin) costs 80-105 ps of access time at -40 C 1.08 V. The fix is in the sense path (cells/colsense: a faster latch/driver and a lower offset, 85.8 mV sigma), or a 1.1 ns read cycle at ss -40 C 1.08 V. |
| replica | self_timed_pattern_bits_extracted | drawn and signed off ... extracted (still working after extraction) | 0 wrong bits | 40 wrong bits at fs 125 C 1.08 V with the freshly extracted replica column beside the schematic array (one cycle late); 0 at tt 27 C 1.2 V | The extracted replica column fires 92-162 ps later than the schematic one (kpex RC: the RBL, RWL and SAE wiring and junctions, reports/resim.md), which the fs 125 C 1.08 V read cannot afford in the 1 ns cycle (see the row above). With the whole read path extracted (extracted array + extracted replica, make replica-pex-macro, cells/replica/reports/pex_macro.md) the self-timed reads are wrong at sf -40 C and fs 125 C 1.08 V (32 / 32 bits, tt passes), and the hand-over macro's own fixed strobe on the same extracted array fails there too (24 / 9 bits): the 1 ns cycle does not close on the extracted read path at 1.08 V, whatever strobes the amplifiers. Same fix as above. |
| sram16x16 | macro_pattern_bits | compares the read data word for word | 0 wrong bits | 8 bits undecided at ss -40 C 1.08 V (the first read of the reduced pattern, every odd column 'x' at 0.98 T); 0 at tt 27 C 1.2 V and ff 125 C 1.32 V | The hand-over macro's 1 ns cycle does not close at the slow sign-off corner: SAE at 0.55 T plus the colsense's SAE -> DOUT there (0.49 ns at 15 fF direct ngspice, this gate's liberty_read_access row; 0.40-0.42 ns at 2-8 fF in the Liberty) puts DOUT at ~0.98 T, the sample point. The gate ran the pattern at tt only until the replica work ran it at ss -40 C 1.08 V (cells/replica). Fix: a faster sense latch / DOUT driver in cells/colsense, or a longer read cycle at ss -40 C 1.08 V (the Liberty states the access time; the pattern test's fixed 0.98 T sample is the 1 ns cycle). |
| sram16x16 | verilog_vs_transistor | compares the read data word for word | 0 words | 1 word at ss -40 C 1.08 V (the undecided read above) | The behavioural model has no timing failure; the transistor-level read of the row above differs from it. |
