# colnbl: schematic vs extracted (kpex 2.5D RC)

Produced by `make resim-nbl` (`python -m bitcellmargins.nbl resim`): the 16-cell transient write bench `benches/tran_nbl.sch` with the schematic colnbl and with `build/nbl/pex/colnbl_extracted.spice` (kpex RC extraction of `cells/nbl/layout.py`, instances rewritten by port name), nominal devices, the gate's three conditions; tran_nbl = NBL enabled, tran_nbl_off = NBL enable held low (the same driver without the assist). Failed runs: 0.

| bench | condition | metric | schematic | extracted |
|---|---|---|---|---|
| tran_nbl | fs 125 C 1.32 V | V(BL) min in window (nbl_min) | -205.2 mV | -217.6 mV |
| tran_nbl | fs 125 C 1.32 V | at (after WL rise) (nbl_t) | 101.0 ps | 145.0 ps |
| tran_nbl | fs 125 C 1.32 V | 100-ps mean (DC level) (nbl_dc) | -148.1 mV | -161.8 mV |
| tran_nbl | fs 125 C 1.32 V | V(BL) at WL fall (nbl_end) | -44.9 mV | -71.6 mV |
| tran_nbl | fs 125 C 1.32 V | V(BL) min of the cycle (bl_min_all) | -205.2 mV | -217.6 mV |
| tran_nbl | fs 125 C 1.32 V | write time (tw_time_to_flip) | 34.9 ps | 35.1 ps |
| tran_nbl | fs 125 C 1.32 V | transient write margin (tw_margin) | 728.0 mV | 754.6 mV |
| tran_nbl | sf -40 C 1.08 V | V(BL) min in window (nbl_min) | -173.3 mV | -188.8 mV |
| tran_nbl | sf -40 C 1.08 V | at (after WL rise) (nbl_t) | 156.0 ps | 218.0 ps |
| tran_nbl | sf -40 C 1.08 V | 100-ps mean (DC level) (nbl_dc) | -119.2 mV | -135.5 mV |
| tran_nbl | sf -40 C 1.08 V | V(BL) at WL fall (nbl_end) | -58.2 mV | -101.6 mV |
| tran_nbl | sf -40 C 1.08 V | V(BL) min of the cycle (bl_min_all) | -173.3 mV | -203.4 mV |
| tran_nbl | sf -40 C 1.08 V | write time (tw_time_to_flip) | 63.1 ps | 63.6 ps |
| tran_nbl | sf -40 C 1.08 V | transient write margin (tw_margin) | 628.1 mV | 671.6 mV |
| tran_nbl | tt 27 C 1.2 V | V(BL) min in window (nbl_min) | -196.8 mV | -210.5 mV |
| tran_nbl | tt 27 C 1.2 V | at (after WL rise) (nbl_t) | 115.7 ps | 165.7 ps |
| tran_nbl | tt 27 C 1.2 V | 100-ps mean (DC level) (nbl_dc) | -132.9 mV | -149.0 mV |
| tran_nbl | tt 27 C 1.2 V | V(BL) at WL fall (nbl_end) | -38.8 mV | -67.8 mV |
| tran_nbl | tt 27 C 1.2 V | V(BL) min of the cycle (bl_min_all) | -196.8 mV | -210.5 mV |
| tran_nbl | tt 27 C 1.2 V | write time (tw_time_to_flip) | 41.2 ps | 41.7 ps |
| tran_nbl | tt 27 C 1.2 V | transient write margin (tw_margin) | 653.4 mV | 667.6 mV |
| tran_nbl_off | fs 125 C 1.32 V | V(BL) min in window (nbl_min) | -9.9 mV | -9.8 mV |
| tran_nbl_off | fs 125 C 1.32 V | at (after WL rise) (nbl_t) | 333.0 ps | 333.0 ps |
| tran_nbl_off | fs 125 C 1.32 V | 100-ps mean (DC level) (nbl_dc) | -9.9 mV | -9.8 mV |
| tran_nbl_off | fs 125 C 1.32 V | V(BL) at WL fall (nbl_end) | -10.2 mV | -10.1 mV |
| tran_nbl_off | fs 125 C 1.32 V | V(BL) min of the cycle (bl_min_all) | -151.8 mV | -147.0 mV |
| tran_nbl_off | fs 125 C 1.32 V | write time (tw_time_to_flip) | 35.6 ps | 35.7 ps |
| tran_nbl_off | fs 125 C 1.32 V | transient write margin (tw_margin) | 693.2 mV | 693.2 mV |
| tran_nbl_off | sf -40 C 1.08 V | V(BL) min in window (nbl_min) | -7.2 mV | -7.3 mV |
| tran_nbl_off | sf -40 C 1.08 V | at (after WL rise) (nbl_t) | 334.0 ps | 334.0 ps |
| tran_nbl_off | sf -40 C 1.08 V | 100-ps mean (DC level) (nbl_dc) | -7.2 mV | -7.3 mV |
| tran_nbl_off | sf -40 C 1.08 V | V(BL) at WL fall (nbl_end) | -7.2 mV | -7.3 mV |
| tran_nbl_off | sf -40 C 1.08 V | V(BL) min of the cycle (bl_min_all) | -142.8 mV | -137.9 mV |
| tran_nbl_off | sf -40 C 1.08 V | write time (tw_time_to_flip) | 63.9 ps | 64.4 ps |
| tran_nbl_off | sf -40 C 1.08 V | transient write margin (tw_margin) | 577.2 mV | 577.2 mV |
| tran_nbl_off | tt 27 C 1.2 V | V(BL) min in window (nbl_min) | -8.4 mV | -8.4 mV |
| tran_nbl_off | tt 27 C 1.2 V | at (after WL rise) (nbl_t) | 335.7 ps | 335.7 ps |
| tran_nbl_off | tt 27 C 1.2 V | 100-ps mean (DC level) (nbl_dc) | -8.4 mV | -8.4 mV |
| tran_nbl_off | tt 27 C 1.2 V | V(BL) at WL fall (nbl_end) | -8.4 mV | -8.5 mV |
| tran_nbl_off | tt 27 C 1.2 V | V(BL) min of the cycle (bl_min_all) | -152.2 mV | -145.8 mV |
| tran_nbl_off | tt 27 C 1.2 V | write time (tw_time_to_flip) | 42.1 ps | 42.2 ps |
| tran_nbl_off | tt 27 C 1.2 V | transient write margin (tw_margin) | 623.0 mV | 608.3 mV |
