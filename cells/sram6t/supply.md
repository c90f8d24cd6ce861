# sram6t supply rejection (read under VDD ripple and VGND bounce)

Produced by `make supply` from `build/supply/results.csv` (plans/supply.yaml). Rail model in the bench: R 2 ohm and L 50 pH per rail, 100 fF decoupling between the cell VDD and VGND pins, 10 fF wire capacitance per bit line (reasons: tools/draw_supply_benches.py). Spec amplitudes: 100 mV on VDD (sine, square or step), 50 mV on VGND (edge pulses, or lasting the whole read: a step, a sine, a square). Read: precharge to 0.2 ns, word line 0.4 ns (the read window), end state judged at 1.2 ns on restored rails.

**Verdict: no upset at the spec amplitudes** over 96 conditions x samples (218 rows, 0 failed samples); the calibration below shows the same stimulus upsetting a cell that should fail.

DRM = the minimum storage-node separation during the read window (signed by the stored value); tolerated amplitude = the largest primary amplitude without upset (bisection, 10 mV, capped at 1.2 V); 'spec only': the case was run at its spec amplitude only (every corner, temperature and VDD of the plan). Worst phase: of the wave against the word line (0: VDD minimum, resp. the low half of a square, at the word-line rise).

Cases: `sin1m`: VDD sine 100 mV at 1e+06 Hz; `sin100m`: VDD sine 100 mV at 1e+08 Hz; `sin1g`: VDD sine 100 mV at 1e+09 Hz; `sin2g`: VDD sine 100 mV at 2e+09 Hz; `sin5g`: VDD sine 100 mV at 5e+09 Hz; `sq100m`: VDD square 100 mV at 1e+08 Hz; `sq1g`: VDD square 100 mV at 1e+09 Hz; `sq2g`: VDD square 100 mV at 2e+09 Hz; `sq5g`: VDD square 100 mV at 5e+09 Hz; `droop`: VDD step -100 mV; `bounce`: VGND +50 mV pulses (50 ps) at the WL edges; `bounce_long`: VGND +50 mV over the whole read; `bsin1m`: VGND sine 50 mV at 1e+06 Hz; `bsin100m`: VGND sine 50 mV at 1e+08 Hz; `bsin1g`: VGND sine 50 mV at 1e+09 Hz; `bsin5g`: VGND sine 50 mV at 5e+09 Hz; `bsq1g`: VGND square 50 mV at 1e+09 Hz; `bsq5g`: VGND square 50 mV at 5e+09 Hz; `sin1m_b`: VDD sine 100 mV, VGND sine 50 mV in anti-phase at 1e+06 Hz (bisection scales the VDD part only); `droop_b`: VDD step -100 mV, VGND +50 mV over the whole read; `sin1g_b`: VDD sine 100 mV, VGND sine 50 mV in anti-phase at 1e+09 Hz; `sin5g_b`: VDD sine 100 mV, VGND sine 50 mV in anti-phase at 5e+09 Hz; `sq1g_b`: VDD square 100 mV, VGND square 50 mV in anti-phase at 1e+09 Hz; `sq5g_b`: VDD square 100 mV, VGND square 50 mV in anti-phase at 5e+09 Hz.

| case | bench | rows | upsets at spec | worst DRM | at | worst phase | min tolerated amplitude | at  |
|---|---|---|---|---|---|---|---|---|
| sin1m | ripple_read | 2 | 0 | 796 mV | fs 125 C 1.08 V #0 | 0 | 1080 mV | fs 125 C 1.08 V #0 |
| sin100m | ripple_read | 2 | 0 | 796 mV | fs 125 C 1.08 V #0 | 0 | 1088 mV | fs 125 C 1.08 V #0 |
| sin1g | ripple_read | 2 | 0 | 811 mV | fs 125 C 1.08 V #0 | 0 | 1200 mV (cap) | fs 125 C 1.08 V #0 |
| sin2g | ripple_read | 2 | 0 | 806 mV | fs 125 C 1.08 V #0 | 270 | 1200 mV (cap) | fs 125 C 1.08 V #0 |
| sin5g | ripple_read | 2 | 0 | 827 mV | fs 125 C 1.08 V #0 | 180 | 1200 mV (cap) | fs 125 C 1.08 V #0 |
| sq100m | ripple_read | 2 | 0 | 796 mV | fs 125 C 1.08 V #0 | 0 | 1080 mV | fs 125 C 1.08 V #0 |
| sq1g | ripple_read | 2 | 0 | 796 mV | fs 125 C 1.08 V #0 | 0 | 1166 mV | fs 125 C 1.08 V #0 |
| sq2g | ripple_read | 2 | 0 | 796 mV | fs 125 C 1.08 V #0 | 0 | 1200 mV (cap) | fs 125 C 1.08 V #0 |
| sq5g | ripple_read | 2 | 0 | 804 mV | fs 125 C 1.08 V #0 | 270 | 1200 mV (cap) | fs 125 C 1.08 V #0 |
| droop | ripple_read | 2 | 0 | 797 mV | fs 125 C 1.08 V #0 | 0 | 1183 mV | fs 125 C 1.08 V #0 |
| sin1m | ripple_read_spec | 15 | 0 | 782 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| sin100m | ripple_read_spec | 15 | 0 | 782 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| sin1g | ripple_read_spec | 15 | 0 | 792 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| sin2g | ripple_read_spec | 15 | 0 | 793 mV | ff 125 C 1.08 V #0 | 270 | spec only |  |
| sin5g | ripple_read_spec | 15 | 0 | 801 mV | ff 125 C 1.08 V #0 | 270 | spec only |  |
| sq100m | ripple_read_spec | 15 | 0 | 782 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| sq1g | ripple_read_spec | 15 | 0 | 782 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| sq2g | ripple_read_spec | 15 | 0 | 782 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| sq5g | ripple_read_spec | 15 | 0 | 784 mV | ff 125 C 1.08 V #0 | 270 | spec only |  |
| droop | ripple_read_spec | 15 | 0 | 783 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| bounce | bounce_read | 2 | 0 | 916 mV | fs 125 C 1.08 V #0 | 0 | 1200 mV (cap) | fs 125 C 1.08 V #0 |
| bounce_long | bounce_read | 2 | 0 | 879 mV | fs 125 C 1.08 V #0 | 0 | 1200 mV (cap) | fs 125 C 1.08 V #0 |
| bsin1m | bounce_read | 2 | 0 | 878 mV | fs 125 C 1.08 V #0 | 0 | 1200 mV (cap) | fs 125 C 1.08 V #0 |
| bsin100m | bounce_read | 2 | 0 | 878 mV | fs 125 C 1.08 V #0 | 0 | 1200 mV (cap) | fs 125 C 1.08 V #0 |
| bsin1g | bounce_read | 2 | 0 | 883 mV | fs 125 C 1.08 V #0 | 0 | 778 mV | fs 125 C 1.08 V #0 |
| bsin5g | bounce_read | 2 | 0 | 889 mV | fs 125 C 1.08 V #0 | 180 | 490 mV | fs 125 C 1.08 V #0 |
| bsq1g | bounce_read | 2 | 0 | 878 mV | fs 125 C 1.08 V #0 | 0 | 463 mV | fs 125 C 1.08 V #0 |
| bsq5g | bounce_read | 2 | 0 | 880 mV | fs 125 C 1.08 V #0 | 270 | 400 mV | fs 125 C 1.08 V #0 |
| bounce | bounce_read_spec | 15 | 0 | 894 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| bounce_long | bounce_read_spec | 15 | 0 | 865 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| bsin1m | bounce_read_spec | 15 | 0 | 865 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| bsin100m | bounce_read_spec | 15 | 0 | 865 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| bsin1g | bounce_read_spec | 15 | 0 | 868 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| bsin5g | bounce_read_spec | 15 | 0 | 872 mV | ff 125 C 1.08 V #0 | 270 | spec only |  |
| bsq1g | bounce_read_spec | 15 | 0 | 865 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| bsq5g | bounce_read_spec | 15 | 0 | 866 mV | ff 125 C 1.08 V #0 | 270 | spec only |  |
| sin1m_b | ripple_bounce_read | 2 | 0 | 753 mV | fs 125 C 1.08 V #0 | 0 | 1045 mV | fs 125 C 1.08 V #0 |
| droop_b | ripple_bounce_read | 2 | 0 | 755 mV | fs 125 C 1.08 V #0 | 0 | 977 mV | fs 125 C 1.08 V #0 |
| sin1g_b | ripple_bounce_read | 2 | 0 | 774 mV | fs 125 C 1.08 V #0 | 0 | 1200 mV (cap) | fs 125 C 1.08 V #0 |
| sin5g_b | ripple_bounce_read | 2 | 0 | 798 mV | fs 125 C 1.08 V #0 | 180 | 985 mV | fs 125 C 1.08 V #0 |
| sq1g_b | ripple_bounce_read | 2 | 0 | 753 mV | fs 125 C 1.08 V #0 | 0 | 1020 mV | fs 125 C 1.08 V #0 |
| sq5g_b | ripple_bounce_read | 2 | 0 | 768 mV | fs 125 C 1.08 V #0 | 270 | 788 mV | fs 125 C 1.08 V #0 |
| sin1m_b | ripple_bounce_read_spec | 15 | 0 | 740 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| droop_b | ripple_bounce_read_spec | 15 | 0 | 741 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| sin1g_b | ripple_bounce_read_spec | 15 | 0 | 753 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| sin5g_b | ripple_bounce_read_spec | 15 | 0 | 767 mV | ff 125 C 1.08 V #0 | 270 | spec only |  |
| sq1g_b | ripple_bounce_read_spec | 15 | 0 | 740 mV | ff 125 C 1.08 V #0 | 0 | spec only |  |
| sq5g_b | ripple_bounce_read_spec | 15 | 0 | 744 mV | ff 125 C 1.08 V #0 | 270 | spec only |  |
| sin1m_b | dc_read | 82 | 0 | 713 mV | fs 125 C 1.08 V #20 | 0 | 409 mV | fs 125 C 1.08 V #20 |
| sin1m_b | dc_read_pchn | 84 | 0 | 734 mV | fs 125 C 1.08 V #20 | 0 | 495 mV | fs 125 C 1.08 V #35 |

![DRM vs frequency](supply_drm_vs_freq.png)

## Calibration: the bench can fail

`dc_read_cal`: the stimulus of `sin1m_b` at its spec amplitude on a cell whose pull-down holding the '0' node (XMPDR, stored Q = 1) has its threshold raised by 0.45 V (a planted weak device, set as its mismatch variable), tt 27 C 1.2 V: separation without noise 776 mV (it reads), with the stimulus -89 mV, **upset = 1**. tests/test_supply_cases.py brackets the planted shift: a smaller one survives the stimulus, this one does not.

## Dynamic read margin: Monte Carlo statistics

The dynamic read margin (VCELL idea of the Berkeley seed, in a transient read) = the extra DC offset of the cell VDD tolerated before upset beyond the spec 100 mV, with the 50 mV VGND offset on (`sin1m_b`), 40 mismatch samples (seeds 1..40; both stored values, the worse per sample). 'at the cap': samples that kept their value up to the 1.2 V cap of the bisection (their margin is at least the cap; they enter at it). 'min at (sigma)': the smallest sample in sigma units beside the expected smallest of n Gaussian samples (Blom): a low tail shorter than a Gaussian's makes Phi(-mu/sigma) pessimistic. Requirement: 6.01 sigma (1 Mb, 1e-3 die fails, handbook 6.1); the rate itself is the importance-sampling estimate below. The NMOS precharge here starts the read from the bit-line level of a long (DC) precharge, VDD - VT.

| precharge | corner | temp | vdd | n | failed | at the cap | mu (mV) | sigma (mV) | min (mV) | mu/sigma | Shapiro p | min at (sigma) | Gauss expects |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PMOS to VDD | fs | 125.0 | 1.08 | 40 | 0 | 0 | 530.0 | 169.3 | 309.4 | 3.13 | 0.006 | -1.3 | -2.16 |
| PMOS to VDD | tt | 27.0 | 1.2 | 40 | 0 | 0 | 720.2 | 150.8 | 515.6 | 4.78 | 0.015 | -1.36 | -2.16 |
| drawn NMOS to VDD - VT | fs | 125.0 | 1.08 | 40 | 0 | 0 | 630.1 | 188.7 | 395.3 | 3.34 | 0.001 | -1.24 | -2.16 |
| drawn NMOS to VDD - VT | tt | 27.0 | 1.2 | 40 | 0 | 2 | 782.0 | 163.0 | 558.6 | 4.8 | 0.015 | -1.37 | -2.16 |

## High-sigma statement (importance sampling)

Mean-shift importance sampling of P(upset) per read under the same stimulus at fs 125 C 1.08 V (reports/supply_highsigma.md, `tools/supply_highsigma.py`): MPFP at beta = 8.88 sigma, P(upset) = 6.5e-17 (95 % CI 0 .. 1.34e-16) = **8.27 sigma** against the 6.01 required (met; 1200 importance samples, 2493 transient reads, 29 min). Convergence is poor (612 failing samples, effective sample size 3): the estimate carries a wide interval, and a mean-shift around one FORM point (found on a margin quantised to the 10 mV bisection) samples one failure region; its 95 % upper bound (1.3e-16) is still 8.2 sigma.

The 40-sample mu/sigma above (3.13 at fs 125 C 1.08 V) and this estimate disagree because the tolerated offset is not Gaussian: near its limit a 0.4 ns read is a race, the distribution has a short low tail (smallest sample at -1.3 sigma where -2.16 is expected), and Phi(-mu/sigma) extrapolates a tail that is not there. The spec row on mu/sigma stays as measured (NOT_MET.md).

## Handbook worst-case read (every device at its own corner)

bitcellmargins.worstcase: on top of the global corner, each device of the cell shifted by 4.31 sigma of its own (delvto and L, the kit's mismatch sigmas; a pair at 6.1 sigma of its difference, handbook): on the side storing 0 the access device strong, the pull-down weak, the pull-up strong; on the other side the pull-down strong, the pull-up and the access weak; both stored values, the worse reported. Handbook read margin = trip voltage of the other inverter minus the read level of the '0' node (the handbook asks 5-10 % of VCC).

Worst handbook read margin 191 mV = 17.7 % of VDD at fs 125 C 1.08 V; worst read SNM in that condition 28 mV at fs 125 C 1.08 V. Handbook read margin (mV):

| temp | vdd | ff | fs | sf | ss | tt |
|---|---|---|---|---|---|---|
| -40.0 | 1.08 | 225.0 | 201.0 | 267.0 | 227.0 | 224.0 |
| -40.0 | 1.2 | 271.0 | 253.0 | 311.0 | 276.0 | 274.0 |
| -40.0 | 1.32 | 317.0 | 303.0 | 356.0 | 327.0 | 324.0 |
| 27.0 | 1.08 | 220.0 | 202.0 | 261.0 | 228.0 | 223.0 |
| 27.0 | 1.2 | 264.0 | 250.0 | 303.0 | 275.0 | 269.0 |
| 27.0 | 1.32 | 306.0 | 296.0 | 347.0 | 322.0 | 316.0 |
| 125.0 | 1.08 | 205.0 | 191.0 | 244.0 | 219.0 | 211.0 |
| 125.0 | 1.2 | 244.0 | 233.0 | 283.0 | 261.0 | 252.0 |
| 125.0 | 1.32 | 282.0 | 274.0 | 324.0 | 304.0 | 294.0 |

## DC bound from the VCELL-sweep read margin

The DC read (word line held on for ever, Berkeley VCELL sweep) with the 150 mV of ripple + bounce counted as a DC rail loss: a lower bound of the transient read above. Source: `cells/sram6t/statistics.csv` (make signoff, 40 MC samples per condition).

| corner | temp | vdd | n | VCELL RM mu (mV) | sigma (mV) | mu/sigma of RM - 150 mV |
|---|---|---|---|---|---|---|
| fs | 125.0 | 1.08 | 40 | 254.2 | 22.2 | 4.7 |
| tt | 27.0 | 1.2 | 40 | 353.6 | 21.0 | 9.7 |

