# Runner speed at full machine width (issue 12, part 4)

`make bench` (tools/bench_runner.py, printout in [bench.txt](bench.txt)): the same Monte Carlo job
(hold, read and both write butterflies of N samples at tt 27 C 1.2 V, the same seeds) by (a) one
ngspice process per sample and bench at 1 mV steps and (b) the kit runner. Every run checks that
hold SNM, read SNM and WNM of every common sample agree within 0.5 mV (measured: 0.314 mV).

## Final figures (shared machine, load average 13-19 on 8 cores)

| workers | 1 | 2 | 4 | 8 |
|---|---|---|---|---|
| ratio (b)/(a), median of 2 alternating pairs | 17.1x | 12.4x | 13.4x | 10.7x |

At 8 workers the machine was oversubscribed about 2.4 times (load 19.4): both runners share the
cores with other jobs, so that row is the noisiest.

## Why the ratio fell with workers (6.0x at 2, 3.4x at 6 before)

Per-sample costs measured in one process (bench.txt, part 1; ms, loaded machine):

| cost | ms |
|---|---|
| ngspice start (OSDI load + parse) | 195-230 per process |
| `mc_source` (re-parse of the model library, per sample and deck) | 19-22 |
| one DC sweep 0..1.2 V at 1 / 10 / 20 mV | 105 / 18 / 9.7 |
| old square search, 4 butterflies (2001 x n matrix + a Python loop over its rows) | 118-138 at 1 mV, 29-71 at 10 mV |
| new square search (bisection), 4 butterflies | 2.5 at 1 mV, 5.5 at 20 mV incl. PCHIP |
| rows.json write + read | 0.15 |

- The old runner parsed every sample in its threads under the GIL: 29-71 ms of serial Python per
  sample (10 mV) against ~200 ms of ngspice per sample and core for the kit's three decks; the kit
  side stopped scaling at about 3-4 workers while the baseline (7x more ngspice per sample) still
  scaled, so the ratio fell.
- 18 jobs of unequal cost (a write job costs two hold jobs) on 6 workers left a tail.
- One process per bench: three `mc_source` re-parses per sample (~60 ms), as much as 7 of the
  8 sweeps at 20 mV.
- A deck keeps every analysis' plot: 100 samples in one process cost 212 instead of 108 ms per
  sample (found when one process per worker got 200 samples).

Ablation on the old runner (commit c779d03, 96 samples, 10 mV, same saturated machine, load 12-17):
old 7.1x at 2 workers, 5.7x at 6; old runner with only the bisection square search: 7.0x at 2,
6.2x at 6. The machine was saturated (6 workers were no faster than 2 for either runner), so the
scaling part of the effect could not be isolated further there.

## What the kit runner does now

1. Square search by bisection (`metrics._root_decreasing`, bit-identical results): 12 -> 0.47 ms
   per butterfly.
2. Benches whose netlists differ only in source values (hold, read, write) are fused into one deck:
   one `mc_source` per sample, sources set by `alter` (same mismatch draws; test_runner_safety).
3. Butterflies swept at 20 mV and interpolated to 1 mV by monotone cubics (PCHIP): 0.31 mV from the
   1 mV reference where straight lines at 20 mV were 1.4 mV off.
4. Samples parsed while ngspice runs on (the parse no longer trails the simulation).
5. `destroy all` before each sample; one equal process per worker, longest first.

Measured ceiling (part 1): ~1.5 s per sample for (a) against ~106 ms for (b), about 15x; the
limit of (b) is ngspice itself: 8 sweeps x ~9.7 ms plus one `mc_source` of ~21 ms per sample.
