# sram6t PEX notes

Kept beside reports/pex.txt (which `make pex-sram6t` rewrites): what the extracted view changes and why.

```
deltas: extracted(RC) - schematic over every sign-off condition are in cells/sram6t/datasheet.md
       (section 'Schematic vs extracted', make signoff); the hand-assembled quick-run table that stood
       here is removed because no make target regenerates it.
why  : the C-only view gives 0.000 mV on every DC metric (as/ad/ps/pd only move junction leakage by
       1e-17 A), so the DC deltas are the extracted R: ~17 ohm contacts + metal/via in series with the
       pull-down and access sources raise the read-disturb level (vread0 +1..2 mV, asymmetric L/R as the
       two halves' wiring differs) and cut read SNM/SVNM by ~1 mV.  The +8..14 ps (+27 %) of the
       transient write flip time is the storage node and bit-line C (in the CC view too).
```
