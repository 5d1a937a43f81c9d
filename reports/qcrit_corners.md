# Nominal Qcrit at the three corners

Made by `make study` at commit 80466e2. Each value is in fC, the upper end of a bracket of at most 0.1 fC, and was replayed 0.2 fC below (must hold) and above (must flip) in a fresh run folder. A value whose replay missed is marked MISSED.

| Path | Pulse | Struck transistor | typ (mos_tt, 1.20 V, 25 °C) | slow (mos_ss, 1.08 V, 125 °C) | fast (mos_ff, 1.32 V, -40 °C) |
|---|---|---|---|---|---|
| inv_chain | double | NMOS | 45.7500 | 35.6250 | 60.5625 |
| inv_chain | double | PMOS | 51.3125 | 38.1875 | 67.4375 |
| inv_chain | sqrt | NMOS | 42.0625 | 33.4375 | 54.5000 |
| inv_chain | sqrt | PMOS | 46.8125 | 35.6250 | 60.2500 |
| nand_nor | double | NMOS | 94.9375 | 174.8750 | 88.6875 |
| nand_nor | double | PMOS | 37.5625 | 29.0000 | 47.1875 |
| nand_nor | sqrt | NMOS | 164.7500 | 667.1250 | 104.5625 |
| nand_nor | sqrt | PMOS | 34.5000 | 27.1875 | 42.6250 |
| xor_path | double | NMOS | 31.6250 | 25.8750 | 39.8750 |
| xor_path | double | PMOS | 62.0625 | 48.6250 | 76.1250 |
| xor_path | sqrt | NMOS | 29.7500 | 24.8750 | 36.6250 |
| xor_path | sqrt | PMOS | 59.2500 | 47.5000 | 70.5000 |
