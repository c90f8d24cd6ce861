# sram6t_lv Vmin

Produced from `build/vmin_lv/results.csv` (plans/vmin_lv.yaml: 5 corners, 27 C, VDD 0.4-1.2 V, 40 MC samples per point). Requirement: mu/sigma >= 6.01 (1 Mb, one failing die in a thousand, one-sided; statistics.required_sigma). Vmin is interpolated linearly between swept VDD points; write+assist has the column ground raised to 100 mV during the write.

| corner | hold | read | write | write+assist | cell Vmin (no assist) | cell Vmin (write assist) |
|---|---|---|---|---|---|---|
| ff | <= 0.400 V | 0.436 V | 0.510 V | 0.491 V | 0.510 V | 0.491 V |
| fs | <= 0.400 V | 0.533 V | <= 0.400 V | <= 0.400 V | 0.533 V | 0.533 V |
| sf | <= 0.400 V | <= 0.400 V | 0.707 V | 0.696 V | 0.707 V | 0.696 V |
| ss | <= 0.400 V | <= 0.400 V | 0.657 V | 0.639 V | 0.657 V | 0.639 V |
| tt | <= 0.400 V | 0.435 V | 0.572 V | 0.546 V | 0.572 V | 0.546 V |

Limiting operation (lowest mu/sigma, without assist) per VDD and corner:

| vdd | ff | fs | sf | ss | tt |
|---|---|---|---|---|---|
| 0.4 | write | read | write | write | write |
| 0.5 | write | read | write | write | write |
| 0.6 | read | read | write | write | write |
| 0.7 | read | read | write | write | read |
| 0.8 | read | read | read | read | read |
| 0.9 | read | read | read | read | read |
| 1.0 | read | read | read | read | read |
| 1.1 | read | read | read | read | read |
| 1.2 | read | read | read | read | read |

![Vmin](vmin.png)

Mean margin and mu/sigma vs VDD at tt, sf and fs (dotted: the requirement).

## Beside sram6t (1.2 V cell)

The same plan and Vmin definition on `build/vmin/results.csv`; cell Vmin without assist and the operation that sets it:

| corner | sram6t_lv Vmin | sram6t (1.2 V cell) Vmin |
|---|---|---|
| tt | 0.572 V (write) | 0.709 V (write) |
| ss | 0.657 V (write) | 0.749 V (write) |
| ff | 0.510 V (write) | 0.663 V (write) |
| sf | 0.707 V (write) | 0.936 V (write) |
| fs | 0.533 V (read) | 0.640 V (read) |

![Vmin comparison](vmin_compare.png)

Left: cell Vmin per corner; right: the lowest mu/sigma of hold, read and write vs VDD at sf and fs.

