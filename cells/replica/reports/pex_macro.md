# The whole read path extracted: self-timed vs fixed strobe

Produced by `make replica-pex-macro` (bitcellmargins.replica pex-macro): the reduced pattern (3 rows written, read back; 1 ns cycle, DOUT sampled at 0.98 T into 5 fF) on the macro with the extracted 16x16 array (`make pex-array`: kpex RC, flattened) and the schematic sense amplifiers; self-timed: the extracted replica column (`make pex-replica`) fires SAE; fixed: SAE from the stimulus at 0.55-0.90 T, the timing the Liberty views characterise. Expected words of the reads: 1010101010101010, 0101010111111111, 0000000000000000.

| condition | self-timed (replica): wrong bits | WL -> SAE (worst read) | dV at SAE (worst column) | fixed strobe (SAE at 0.55 T): wrong bits | words (self-timed) | words (fixed) |
|---|---|---|---|---|---|---|
| tt 27 C 1.2 V | 0 | 185 ps | 670 mV | 0 | 0:1010101010101010;1:0101010111111111;2:0000000000000000 | 0:1010101010101010;1:0101010111111111;2:0000000000000000 |
| sf -40 C 1.08 V | 32 | 239 ps | 574 mV | 24 | 0:0000000000000000;1:1010101010101010;2:0101010111111111 | 0:1010101010101010;1:1010101010101010;2:01010101xxxxxxxx |
| fs 125 C 1.08 V | 32 | 232 ps | 615 mV | 9 | 0:1111111111111111;1:1010101010101010;2:0101010111111111 | 0:1010101010101010;1:xxxxxxxx1111111x;2:0000000000000000 |
