# Figures not yet met

Spec rows that a block does not meet, with the measured figure and the engineering reason.
Limits are not relaxed; no release is cut while a row is listed here.

| block | row | brief figure | limit | measured | reason |
|---|---|---|---|---|---|
| sram6t | dynamic_read_margin_mu_sigma (cells/sram6t/spec.yaml) | 6.1 sigma (handbook: 1 Mb, 1/1000 dies failing) | mu/sigma >= 6.1 | 3.13 at fs 125 C 1.08 V (mu 530 mV, sigma 169 mV, n = 40, PMOS precharge); 4.78 at tt 27 C 1.2 V; with the drawn NMOS precharge to VDD - VT 3.34 / 4.80 (make supply, cells/sram6t/supply.md) | The dynamic read margin (extra DC offset of the cell VDD tolerated in a 0.4 ns read with the 50 mV VGND offset on) is not Gaussian: near the limit the read is a race, the distribution is wide with a short low tail (smallest of 40 at -1.3 sigma where -2.2 is expected, Shapiro p 0.006), so mu/sigma understates the margin. Mean-shift importance sampling of P(upset) at spec amplitude, same condition: 1.5e-18 per read (95 % upper bound 3.2e-18), 8.7 sigma, but poorly converged (7 failing samples, ESS 3; cells/sram6t/reports/supply_highsigma.md). Design option tried: the NMOS precharge to VDD - VT moves mu/sigma by +0.2 only. The row stays until the rate is established with a converged estimate (more importance samples, a second failure region searched) or the read is made robust enough for the Gaussian figure. |
