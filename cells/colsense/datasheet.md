# colsense: column sense amplifier, latch and DOUT driver

One per bit-line column of the 16x16 array; it turns the bit-line differential into a digital
DOUT that a digital flow can time (the hand-over macro `cells/sram16x16`, views in
`cells/array16x16/views/`, timing per corner in the hand-over section of
`cells/array16x16/datasheet.md`).

## Circuit (`colsense.sch`, drawn by `tools/draw_colsense.py`)

| stage | devices (W/L in um, L = 0.13) | function |
|---|---|---|
| StrongARM latch | MIL/MIR 0.6 (gates on BL/BLB), MTL+MTR 2 x 0.6 tail (SAE), MNL/MNR 0.45, MPL/MPR 0.3 cross-coupled, MPPL/MPPR 0.3 precharge (SAE low) | SAE high: the side whose bit line is higher discharges its output first; SL falls for a stored 1 (BL high), SR for a 0 |
| NAND2 set/reset latch | MNQ1/2, MNB1/2 0.45 (stacks), MPQ1/2, MPB1/2 0.3 | Q = !(SL & QB), QB = !(SR & Q): holds the bit while SAE is low (SL = SR = 1) |
| output driver | MNO1+MNO2 2 x 0.5, MPO1+MPO2 2 x 1.0 | DOUT = !QB = Q, 0.1 pF maximum load in the Liberty |

Ports: BL, BLB, SAE (in), DOUT (out), VDD, VSS, VSUB. The PMOS bodies and the block's NWell
are on VDD (the array keeps its separate VNW).

Sizing reasons (hand analysis):
- Inputs on gates, not on the latch nodes: the bit lines see only the input-pair gate
  (about 1 fF each against 4-4.6 fF of extracted bit line, `../array16x16/reports/pex.txt`) and
  are never pulled by the latch; the developed differential is kept while SAE fires.
- Input pair and tail at 0.6 um (the largest width of the 3.50 um column row): more
  transconductance for the same offset budget; the tail in two halves keeps the layout symmetric.
- Cross-coupled PMOS and the precharge devices at 0.3 um: they only restore SL/SR to VDD
  between strobes (SAE low for the rest of the cycle).
- Output driver P/N = 2: rise and fall within 10-30 % over the load grid (Liberty tables).

## Layout (`layout.py`, klayout.db)

3.50 x 11.80 um (pitch-matched to the column, mirrored with it), standard-cell style rows with
vertical gates: A (input pair + tail), B (cross NMOS), C (cross PMOS + precharge), D/E (NAND2
latch), F/O (driver). Cross links: gSR <- SR on Metal2, gSL <- SL on Metal3; SAE rail on Metal3;
VSS rails Metal1 joined by a Metal4 strap, VDD rails joined by a Metal2 strap on the column
boundary; NWell ties on the VDD rails, substrate ties on the column boundary (Metal2 strap).
BL/BLB enter on Metal2 at x = 0.63 / 3.02 (the array's tracks), DOUT leaves on Metal2 at the
bottom edge. No SRAM marker or rule-relaxing layer.

Checks (`make drc-views lvs-views`): kit DRC full deck (no density) 0 violations, LVS match
(19 devices after parallel merging) - `reports/drc.txt`, `reports/lvs.txt`; tests in
`tests/test_views_physical.py` (an opened DOUT must fail LVS).
