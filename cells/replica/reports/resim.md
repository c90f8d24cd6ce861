# replcol: schematic vs extracted (kpex RC)

Produced by `make resim-replica` (bitcellmargins.replica resim) from `build/replica/pex/replcol_extracted.spice`: the replica_read bench (one read of a schematic 16-cell column, SAE from the replica column under test) and the reduced self-timed pattern on the macro, at the gate's conditions, nominal devices. The extracted replica column carries the wire capacitance of its own bit line and SAE output; the real column of the bench is the schematic one.

| condition | metric | schematic | extracted | delta |
|---|---|---|---|---|
| tt 27 C 1.2 V | WL -> SAE (rt_sae_delay) | 140.3 ps | 232.3 ps | +92.0 ps |
| tt 27 C 1.2 V | differential at SAE (rt_dv_sae) | 1002.7 mV | 1291.0 mV | +288.3 mV |
| tt 27 C 1.2 V | SAE / requirement time (rt_ratio) | 2.1 | 3.6 | +1.4 |
| tt 27 C 1.2 V | RBL at SAE (rt_rbl_at_sae) | 127.4 mV | 165.3 mV | +37.9 mV |
| tt 27 C 1.2 V | SAE reset (rt_sae_reset) | 127.7 ps | 159.8 ps | +32.2 ps |
| tt 27 C 1.2 V | read errors (rt_read_errors) | 0.0 | 0.0 | +0.0 |
| sf -40 C 1.08 V | WL -> SAE (rt_sae_delay) | 179.6 ps | 290.3 ps | +110.7 ps |
| sf -40 C 1.08 V | differential at SAE (rt_dv_sae) | 910.6 mV | 1147.8 mV | +237.1 mV |
| sf -40 C 1.08 V | SAE / requirement time (rt_ratio) | 1.8 | 3.0 | +1.1 |
| sf -40 C 1.08 V | RBL at SAE (rt_rbl_at_sae) | 123.4 mV | 138.9 mV | +15.6 mV |
| sf -40 C 1.08 V | SAE reset (rt_sae_reset) | 147.9 ps | 185.3 ps | +37.4 ps |
| sf -40 C 1.08 V | read errors (rt_read_errors) | 0.0 | 0.0 | +0.0 |
| fs 125 C 1.08 V | WL -> SAE (rt_sae_delay) | 176.4 ps | 291.4 ps | +115.0 ps |
| fs 125 C 1.08 V | differential at SAE (rt_dv_sae) | 912.3 mV | 1148.8 mV | +236.5 mV |
| fs 125 C 1.08 V | SAE / requirement time (rt_ratio) | 2.1 | 3.4 | +1.3 |
| fs 125 C 1.08 V | RBL at SAE (rt_rbl_at_sae) | 114.8 mV | 139.0 mV | +24.3 mV |
| fs 125 C 1.08 V | SAE reset (rt_sae_reset) | 160.8 ps | 192.2 ps | +31.3 ps |
| fs 125 C 1.08 V | read errors (rt_read_errors) | 0.0 | 0.0 | +0.0 |
| ss -40 C 1.08 V | WL -> SAE (rt_sae_delay) | 222.8 ps | 385.1 ps | +162.3 ps |
| ss -40 C 1.08 V | differential at SAE (rt_dv_sae) | 922.8 mV | 1122.2 mV | +199.4 mV |
| ss -40 C 1.08 V | SAE / requirement time (rt_ratio) | 1.8 | 3.2 | +1.3 |
| ss -40 C 1.08 V | RBL at SAE (rt_rbl_at_sae) | 75.6 mV | 161.1 mV | +85.5 mV |
| ss -40 C 1.08 V | SAE reset (rt_sae_reset) | 178.3 ps | 203.1 ps | +24.9 ps |
| ss -40 C 1.08 V | read errors (rt_read_errors) | 0.0 | 0.0 | +0.0 |

Self-timed reduced pattern (macro sram16x16rt, DOUT):

| view | pattern | corner | temp | vdd | rt_bad_bits | min dV at SAE | max WL->SAE |
|---|---|---|---|---|---|---|---|
| schematic | reduced | tt | 27.0 | 1.2 | 0.0 | 991.2 mV | 139.3 ps |
| schematic | reduced | sf | -40.0 | 1.08 | 16.0 | 898.0 mV | 177.9 ps |
| schematic | reduced | fs | 125.0 | 1.08 | 0.0 | 900.1 mV | 176.0 ps |
| schematic | reduced | ss | -40.0 | 1.08 | 32.0 | 925.1 mV | 219.5 ps |
| extracted | reduced | tt | 27.0 | 1.2 | 0.0 | 1288.7 mV | 228.6 ps |
| extracted | reduced | sf | -40.0 | 1.08 | 32.0 | 1153.5 mV | 287.1 ps |
| extracted | reduced | fs | 125.0 | 1.08 | 40.0 | 1133.9 mV | 290.1 ps |
| extracted | reduced | ss | -40.0 | 1.08 | 20.0 | 1101.7 mV | 412.5 ps |
