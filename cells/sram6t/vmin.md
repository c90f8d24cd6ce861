# sram6t Vmin

Produced from `build/vmin/results.csv` (plans/vmin.yaml: 5 corners, 27 C, VDD 0.4-1.2 V, 40 MC samples per point). Requirement: mu/sigma >= 6.01 (1 Mb, one failing die in a thousand, one-sided; statistics.required_sigma). Vmin is interpolated linearly between swept VDD points; write+assist has the column ground raised to 100 mV during the write.

| corner | hold | read | write | write+assist | cell Vmin (no assist) | cell Vmin (write assist) |
|---|---|---|---|---|---|---|
| ff | <= 0.400 V | 0.504 V | 0.663 V | 0.623 V | 0.663 V | 0.623 V |
| fs | <= 0.400 V | 0.640 V | <= 0.400 V | <= 0.400 V | 0.640 V | 0.640 V |
| sf | <= 0.400 V | <= 0.400 V | 0.936 V | 0.884 V | 0.936 V | 0.884 V |
| ss | <= 0.400 V | 0.502 V | 0.749 V | 0.721 V | 0.749 V | 0.721 V |
| tt | <= 0.400 V | 0.516 V | 0.709 V | 0.670 V | 0.709 V | 0.670 V |

Limiting operation (lowest mu/sigma, without assist) per VDD and corner:

| vdd | ff | fs | sf | ss | tt |
|---|---|---|---|---|---|
| 0.4 | write | read | write | write | write |
| 0.5 | write | read | write | write | write |
| 0.6 | write | read | write | write | write |
| 0.7 | write | read | write | write | write |
| 0.8 | read | read | write | write | write |
| 0.9 | read | read | write | read | read |
| 1.0 | read | read | write | read | read |
| 1.1 | read | read | write | read | read |
| 1.2 | read | read | write | read | read |

![Vmin](vmin.png)

Mean margin and mu/sigma vs VDD at tt, sf and fs (dotted: the requirement).

