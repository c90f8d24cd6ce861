# evalbitcellmargins

A verification kit that measures our own SRAM bitcells the way the silicon papers do
(IBM 65 nm fluctuation paper, Berkeley 45 nm BL/WL/VCELL-sweep paper, the CRC handbook page on
corners and 6.1 sigma), on IHP SG13G2 1.2 V CMOS (`sg13_lv_nmos`, `sg13_lv_pmos`, `cornerMOSlv.lib`).

## The two commands

```
make          # installs what is missing (a .venv with the pinned packages, and klayout-pex in build/pexvenv), characterises the default cell on the default plan
make test     # the test suite (.ci/run calls exactly this)
```

Needs ngspice, xschem, KLayout, a Python >= 3.12 for klayout-pex (found by `mk/find_python.sh` on PATH,
through `uv` or pyenv; or `PEX_PYTHON=...`) and the IHP PDK at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`);
the Makefile and the kit set `PDK=ihp-sg13g2` themselves.
`make` writes `build/sram6t/results.csv` (one row per bench x corner x temperature x VDD x MC
sample, with its seed) and `build/sram6t/datasheet.md` with PNG plots beside it.

## Your own cell

```
.venv/bin/bitcellmargins characterize --schematic cells/sram6t/sram6t.sch --plan plans/quick.yaml --out build/sram6t
```

`characterize` exits with status 1 when a row of the spec (`spec.yaml` beside the schematic, or `--spec`) FAILs on the results, after writing `results.csv` and the datasheet; 2 on a bad plan or cell.
Any xschem cell with the ports `BL BLB WL VDD VSS VNW VSUB` works (VSS is the NMOS source rail,
VNW the n-well, VSUB the substrate). `--cell-netlist FILE.spice` takes a cell subcircuit instead
(for example an extracted netlist). From Python:

```python
from bitcellmargins.characterize import characterize
df = characterize("cells/sram6t/sram6t.sch", "plans/quick.yaml", "build/sram6t")   # a pandas DataFrame
```

Sign-off of a cell from its three inputs (layout script -> GDS, the kit's full DRC deck, LVS
against the schematic, kpex extraction, the plan on the schematic and on the extracted cell, the
spec on both, a datasheet with both side by side; `make signoff-<cell>` for cells/<cell>/):

```
.venv/bin/bitcellmargins signoff --schematic cells/sram6t_lv/sram6t_lv.sch --layout cells/sram6t_lv/layout.py \
    --plan plans/sram6t_lv_signoff.yaml --spec cells/sram6t_lv/spec.yaml --out build/signoff-sram6t_lv \
    --kpex build/pexvenv/bin/kpex
```

The layout script is called as `$PYTHON_EXE layout.py OUT.gds` and must write a top cell named as
the schematic's subcircuit; the schematic must be a 6T-style cell (the ports above, 4 NMOS, 2 PMOS).
Errors name the file and the field (no top cell, pins differing from the schematic, not a 6T cell).
Exit status 0 signed off, 1 a physical step failed, 2 bad input, 3 a spec row failed that
NOT_MET.md does not list. The transient-write timing and the retention start come from the plan
(`tran: {tpre, tw, tr}`, `retention: {vdd_start, ...}`).

## Layout

| path | what |
|---|---|
| `cells/sram6t/` | the 6T cell: `sram6t.sch/.sym`, `spec.yaml`, `hand_analysis.md`, `datasheet.md` (sign-off) |
| `cells/sram6t_lv/` | the 0.9 V cell: schematic, symbol, `layout.py`, `spec.yaml`, `gate.yaml`, `hand_analysis.md`, `datasheet.md`, `vmin.md` |
| `cells/<block>/physical.yaml` | options of the generic physical steps (views, LVS flags, extracted views) |
| `benches/` | xschem DC benches around the cell symbol (`*.sch`) and the ngspice control snippet of one sample (`*.ctl`) |
| `plans/` | `quick.yaml` (CI-sized), `signoff.yaml` (5 corners x -40/27/125 C x 1.08/1.2/1.32 V x 40 MC, low-VDD series to 0.6 V) |
| `src/bitcellmargins/` | `plan` (YAML validation), `netlist` (xschem), `simulate` (ngspice runner), `benches`, `metrics` (pure functions), `statistics`, `datasheet`, `cli` |
| `tests/` | metrics against sympy curves and brute force, plan validation, statistics, the benches in ngspice |
| `NOT_MET.md` | the one list of spec figures not met yet (block, row, brief figure, limit, measured, reason) |
| `cells/*/gate.yaml`, `plans/gate*.yaml` | the spec gate's short form of each block's benches (format: `src/bitcellmargins/gate.py`) |
| `tools/` | `draw_benches.py` (drew the bench schematics), `device_iv.py` (device currents for the hand analysis) |

## Benches and definitions

- **Hold / read butterflies**: both storage nodes forced in turn through the hierarchical node
  names `x1.Q`/`x1.QB`; SNM = the smaller of the two largest squares (Seevinck's 45-degree lines).
- **Write butterflies**, both sides: WNM = the gap left where the overwritten lobe was (IBM Fig 3);
  a residual lobe (failed write) is a negative WNM. Cell WNM = the smaller side.
- **N-curve**: SVNM, SINM, WTV, WTI (Grossar 2006).
- **BL-sweep WM**: WL = BL(0 side) = VDD, the '1'-side BL ramps down (to -0.3 V); WM = the BL voltage where
  the '0'-side bit-line current collapses (Berkeley Fig 1b). **WL-sweep WM**: WM = VDD - V(WL) at the flip
  (Fig 1c). **VCELL-sweep RM**: RM = VDD - VCELL where the '0'-side BL current collapses, both polarities,
  worst reported (Fig 1d).
- **Retention**: hold SNM on a falling supply grid (10 mV resolution); DRV = lowest supply with SNM > 0 at
  it and every point above. **Leakage**: VDD plus both bit lines at hold, worst stored state.

## Runner

ngspice in batch, one process per job (bench variant x condition x up to 12 seeds), the seeds looped
inside the process with `setseed` + `mc_source` on the `mos_<corner>_mismatch` section; seed 0 is the
nominal device (`mos_<corner>`). The kit's `.spiceinit` is copied at run time with `set num_threads=1`.
Finished jobs keep their rows in `runs/*/jobs/*/rows.json`: a stopped run resumes without recomputing, and
a sample that the simulator fails is a row with `status=error` and its reason. Benches whose netlists differ only in
source values (hold, read, write butterflies) share one process and one `mc_source` per sample (fused decks).

What keeps results safe (issue 14, `src/bitcellmargins/runsafe.py`):
- a sample whose ngspice is stopped from outside (Ctrl-C, SIGKILL, the OOM killer, a timeout) is reported as failed
  in that run but never cached: the rerun retries it and equals a clean run;
- Ctrl-C (or SIGTERM) kills the running ngspice processes at once, keeps the finished rows, exits 130;
- one run per `--out` folder (a second one stops with the holder's pid, exit 1);
- results.csv and every report/plot are written to a temporary file and renamed (a full disk keeps the old file);
- the cache key includes `ngspice --version`, the .spiceinit with its OSDI binaries and every model file the decks
  include;
- ngspice, the PDK (and xschem for a schematic) are checked before any job; the cell is checked for floating gates,
  unconnected ports, missing models and M-named PDK subcircuits; `spec.yaml` is validated like the plan (`spec.py`);
- the CLI never shows a traceback: one line naming the file/option, exit 2 for bad input, 1 for a failed run or
  any failed sample; `--subckt NAME` picks the cell of a multi-subcircuit `--cell-netlist` (which never borrows
  sram6t's spec or area: the spec beside the netlist, or none). tests/cases/ holds the bad-input and fault cases.

## Blocks

| block | folder | datasheet / reports |
|---|---|---|
| 6T cell | `cells/sram6t/` | `datasheet.md` (sign-off, schematic and extracted), `hand_analysis.md`, `spec.yaml`, `vmin.md`, `supply.md`, `reports/{drc,lvs,pex,highsigma,mc500,bench,runner_speed}` |
| 6T cell for 0.9 V | `cells/sram6t_lv/` | `datasheet.md` (generic sign-off, schematic and extracted), `hand_analysis.md`, `spec.yaml`, `gate.yaml`, `vmin.md` (beside the 1.2 V cell's), `reports/{drc,lvs,pex}` |
| column periphery, word-line driver | `cells/periphery/` | `reports/{drc,lvs}.txt` |
| 16x16 array | `cells/array16x16/` | `datasheet.md` (patterns, transient write), `reports/{drc,lvs,pex}.txt` |
| column sense (StrongARM + latch + DOUT driver) | `cells/colsense/` | `datasheet.md`, `reports/{drc,lvs}.txt` |
| hand-over macro sram16x16 (array + sense) | `cells/sram16x16/` | views in `cells/array16x16/views/` (LEF, Verilog, Liberty x 8 corners, STA report), hand-over section of `cells/array16x16/datasheet.md`, `reports/{drc,lvs}.txt` |
| assist neighbour (raised VGND, NMOS precharge) | `cells/assist/` | `datasheet.md` (drawn blocks in time and in DC, Vmin gain, precharge), `spec.yaml`, `gate.yaml`, `reports/{drc,lvs,pex,resim}` |
| negative-bit-line write assist (column periphery `colnbl`) | `cells/nbl/` | `datasheet.md`, `spec.yaml`, `gate.yaml`, `reports/{drc,lvs,pex}.txt`, `reports/resim.md` |
| replica-bitline self-timing (`replcol`, the self-timed macro `sram16x16rt`) | `cells/replica/` | `datasheet.md` (sense requirement from the colsense offset, replica vs fixed delay over corners / low VDD / MC, self-timed patterns), `spec.yaml`, `gate.yaml`, `reports/{drc,lvs,pex}.txt`, `reports/resim.md` |

## Make targets

| target | what | time (8 cores) |
|---|---|---|
| `make` | install, characterise the default cell on `plans/quick.yaml` | ~1 min |
| `make test` | the test suite (CI) | 38 min on 2 cores (clean clone, `taskset -c 0,1 .ci/run`, install included: 317 passed) |
| `make spec-check` | the spec gate, `bitcellmargins check`: every block's `cells/*/gate.yaml` short runs at tt 27 C 1.2 V, sf -40 C 1.08 V, fs 125 C 1.08 V + 40 fixed-seed MC, each spec row with its brief figure, limit, measured value, verdict; prints `NOT_MET.md`; fails on an unlisted FAIL or a stale list (also run by `make test`) | ~15 min on 2 cores (893 s in the clean-clone CI run: replica 419 s, sram16x16 122 s, sram6t 143 s) |
| `make release` | refuses while `NOT_MET.md` holds a row; else the gate, then a git tag | - |
| `make drc` / `make lvs` | kit DRC (full rule set, no density) and LVS of cell, 2x2 tile, periphery, array, assist, NBL, colsense, sram16x16 macro, 0.9 V cell, replica column and the self-timed macro sram16x16rt | ~8 min |
| `make drc-<block>` / `lvs-<block>` / `pex-<block>` / `layout-<block>` | the generic physical steps of cells/<block>/ (`bitcellmargins physical`) | <1 min each |
| `make signoff-<cell>` | generic sign-off of cells/<cell>/ on `plans/<cell>_signoff.yaml` -> `cells/<cell>/datasheet.md` | ~3 h on 2 workers (sram6t_lv) |
| `make hand-analysis-lv` / `make vmin-lv` | sizing of the 0.9 V cell; its Vmin beside the 1.2 V cell's | ~60 min / ~15 min |
| `make pex` | klayout-pex (own Python 3.12 venv) RC/CC extraction of the cell, assist blocks and the flattened array | ~12 min |
| `make signoff` | sign-off plan (40 MC x 50 conditions) on the schematic, nominal on the extracted cell -> `cells/sram6t/datasheet.md` | ~1 h on 3 workers (27306 schematic + 666 extracted samples) |
| `make assist` | the drawn (extracted) assist blocks in their benches: VGND(t) per corner, write/hold/BL-sweep with WA low and high x 40 MC, Vmin gain, read after the NMOS precharge, ideal-source reference sweeps -> `cells/assist/datasheet.md` | 64 min + 1 min report (2 workers, loaded machine) |
| `make nbl` | NBL assist: the drawn colnbl in transient over corners/VDD/load, DC benches at its level (none / VGND / NBL, 40 MC, write Vmin) -> `cells/nbl/datasheet.md`; `make drc-nbl lvs-nbl pex-nbl` its physical views (generic recipes, `cells/nbl/physical.yaml`), `make resim-nbl` the extracted re-simulation (mk/nbl.mk) | ~60 min (2 workers) |
| `make replica` | replica self-timing: replica_read over 5 corners x -40/27/125 C x 1.08/1.2/1.32 V and 0.7-1.0 V, 40 MC of replica_read and of the colsense offset at 6 / 17 conditions, the fixed-delay comparison, self-timed patterns on sram16x16rt -> `cells/replica/datasheet.md` and the read-timing / write-Vmin section of `cells/array16x16/datasheet.md`; `make drc-replica lvs-replica pex-replica resim-replica` its physical views and the extracted re-simulation | ~25 min (6 workers) |
| `make replica-sweep` / `make resim-replica` / `make replica-pex-macro` | the RBL load (MCR width) against the sense margin (5 widths x 40 MC) -> `cells/replica/reports/design_sweep.md`; schematic vs extracted replica column -> `reports/resim.md`; the whole read path extracted (array + replica), self-timed vs the fixed strobe -> `reports/pex_macro.md` | ~12 min / ~8 min / ~40 min |
| `make vmin` | hold/read/write vs VDD at 5 corners, write with the drawn (extracted) assist at 4 -> `cells/sram6t/vmin.md` | 28 min (2 workers, loaded machine) |
| `make supply` | read under VDD ripple (sine, square, step) and VGND bounce (pulses, over the whole read, sine, square), alone and together, worst phase; tolerated amplitudes; 40 MC of the dynamic read margin (PMOS and NMOS precharge); calibration; handbook worst-case read; importance-sampled P(upset) -> `cells/sram6t/supply.md`, `reports/supply_highsigma.md` | 61 min + 24 min IS (2 workers, loaded machine) |
| `make array-signoff` | patterns on the 16x16 array (5 corners, assist, extracted RC) -> `cells/array16x16/datasheet.md` | ~45 min |
| `make array-pex-patterns` | full checkerboard and half_select on the extracted RC array beside the schematic (tt, ss) -> `cells/array16x16/reports/extracted_patterns.md` | ~45 min (4 workers) |
| `make highsigma` | importance-sampling read fail rate vs brute force -> `cells/sram6t/reports/highsigma.md` | 7 min (+65 min brute force once) |
| `make bench` | runner speed: per-sample cost breakdown, ratio kit runner / one ngspice per sample at 1, 2, 4, 8 workers -> `cells/sram6t/reports/bench.txt` | ~15 min (shared machine) |
| `make mc500` | 500-sample MC at the cell's worst 3 sign-off conditions (`CELL=`, `PLAN=`, `SAMPLES=`, `JOBS=`): mu/sigma confidence intervals, normality, tails, vs 40 samples -> `cells/<cell>/reports/mc500.md` | 7.5-13.5 min (2 workers, shared machine) |
| `make views` / `make views-update` | LEF (cell, macro), Liberty per corner (ngspice characterisation, ~70 min on 2 workers), behavioural Verilog -> `build/views/`; `views-update` copies them to `cells/array16x16/views/` and reruns the pattern comparison, OpenSTA and the 5 % check | ~90 min first time |
| `make hand-analysis` / `make hand-compare` | device IV and hand model; fill the simulated column | <1 min |
| `make ratio-curves` | read SNM vs cell ratio, WNM vs pull-up ratio (simulated + hand model), planted-fault sizes -> `cells/sram6t/reports/ratio_curves.md`, `tests/cases/faults.yaml` | ~1 min |

Monte Carlo: sample k of a set uses ngspice seed `mc.seed + k - 1` (column `seed` of every row);
`setseed` then `mc_source` per sample, so any row reruns alone from its seed. A Dask cluster takes the
jobs with `characterize --scheduler tcp://HOST:8786` (run folder on a shared file system).
