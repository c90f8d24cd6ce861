# replcol design sweep: the replica bit line's load (MCR)

Produced by `make replica-sweep` (bitcellmargins.replica sweep): the drawn replcol with its RBL capacitor MCR (NMOS, gate on RBL, L 1.2 um) at the widths below, in replica_read at 4 conditions (nominal devices) and with 40 MC samples at ss -40 C 1.08 V paired with 40 MC samples of the colsense offset there (mu -3.2 mV, sigma 84.5 mV). Requirement: margin mu/sigma >= 7.5 (spec sense_margin_mu_sigma_*), nominal differential >= 540 mV, WL -> SAE <= 300 ps, SAE reset <= 250 ps. Without the load the replica fires while the read bit line is still falling fast, and the read cell's current mismatch moves the differential as much as the amplifier's offset; loaded, SAE waits until the bit line is nearly discharged, where the weak cells have caught up.

| MCR W (um) | nominal worst dV at SAE | max WL->SAE | max SAE reset | dV at SAE mu / sigma (ss -40 C 1.08 V, 40 MC) | margin mu/sigma (read 0 / read 1) | failed samples |
|---|---|---|---|---|---|---|
| 0 | 623 mV (sf 125 C 1.08 V) | 151 ps | 136 ps | 696 / 75.8 mV | 6.23 / 6.05 | 0 |
| 1 | 737 mV (sf 125 C 1.08 V) | 175 ps | 150 ps | 805 / 66.8 mV | 7.64 / 7.33 | 0 |
| 2 | 804 mV (sf 125 C 1.08 V) | 199 ps | 164 ps | 877 / 48.2 mV | 9.23 / 8.83 | 0 |
| 3 (drawn) | 842 mV (sf 125 C 1.08 V) | 223 ps | 178 ps | 919 / 35.5 mV | 10.27 / 9.81 | 0 |
| 4 | 880 mV (sf 125 C 1.08 V) | 247 ps | 192 ps | 958 / 39.3 mV | 10.46 / 10.12 | 0 |
