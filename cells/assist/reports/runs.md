# Which run produced each number (issue 10 reports, 2026-12-16)

The WA timing changed (WA rises at the end of the precharge, 50 ps before the write enable, and
falls with it; before: WA = WE). The reports were regenerated from Makefile runs on this branch
after that change, except where stated:

| report | run (Makefile target) | when / cost | what it reflects |
|---|---|---|---|
| cells/assist/datasheet.md, vgnd_t.png, vbl_sweep.png, vgnd_tradeoff.png, block_levels.csv | `make assist` (plans/assist.yaml -> build/assist/results.csv; the report re-made by `make assist` from that run) | 23 min on 3 workers, after the timing change; resumed in 1 min (all 6240 jobs cached) | new WA timing: VGND at WL rise 155-214 mV (extracted block, 5 corners x -40/27/125 C, 1.2 V) |
| cells/sram6t/vmin.md, vmin.png, vmin_curves.csv | `make vmin` (plans/vmin.yaml -> build/vmin/results.csv), full rerun | 27.5 min on 2 workers, current code | DC benches only (the WA timing does not enter); read Vmin moves by 1 mV at ff/ss, write+assist ss 0.730 -> 0.729 V against the earlier run |
| cells/sram6t/reports/supply_highsigma.md/.csv | the IS step of `make supply` (`tools/supply_highsigma.py --workers 2`), full rerun | 29 min on 2 workers | the limit state on the HL-RF direction (beta 8.88) and 1200 importance samples: P(upset) 6.5e-17, 8.27 sigma |
| cells/sram6t/supply.md | `bitcellmargins supply-report` (the last step of `make supply`) on the `make supply` characterization run of build/supply/results.csv made earlier on this branch (61 min, before main was merged; not rerun: the supply benches do not use the assist, and a rerun does not fit this session) and the IS run above | report 1 s | every number but the high-sigma paragraph is from the earlier characterization run |

The array's assist patterns (`bitcellmargins patterns --assist --patterns half_select march_c-`, the
assist line of `make array-signoff`) were rerun with the new enables (53 min, 1 worker): all 10 runs
pass (5 corners, 27 C, 1.2 V; 0 bad bits; smallest read differential 1.192 V at ss). Nothing else from
`make array-signoff` was rerun, so cells/array16x16/datasheet.md was not regenerated: its
schematic+assist rows are from the earlier runs (WA = WE).
