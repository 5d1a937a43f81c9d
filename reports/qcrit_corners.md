# Nominal Qcrit at the three corners

Made by `make study` at commit 982fd52. Each value is in fC, the upper end of a bracket of at most 0.1 fC, and was replayed 0.2 fC below (must hold) and above (must flip) in a fresh run folder. A value whose replay missed is marked MISSED.

| Path | Pulse | Struck transistor | typ (mos_tt, 1.20 V, 25 °C) | slow (mos_ss, 1.08 V, 125 °C) | fast (mos_ff, 1.32 V, -40 °C) |
|---|---|---|---|---|---|
| inv_chain | double | NMOS | 45.6250 | 35.5000 | 60.3750 |
| inv_chain | double | PMOS | 51.1875 | 38.0000 | 67.2500 |
| inv_chain | sqrt | NMOS | 41.8750 | 33.3125 | 54.3125 |
| inv_chain | sqrt | PMOS | 46.6250 | 35.5000 | 60.1250 |
| nand_nor | double | NMOS | 94.1250 | 172.0000 | 88.4375 |
| nand_nor | double | PMOS | 37.4375 | 28.8750 | 47.0625 |
| nand_nor | sqrt | NMOS | 162.1875 | 648.5625 | 103.8125 |
| nand_nor | sqrt | PMOS | 34.3750 | 27.0625 | 42.5000 |
| xor_path | double | NMOS | 31.5625 | 25.8125 | 39.8125 |
| xor_path | double | PMOS | 61.9375 | 48.5000 | 76.0000 |
| xor_path | sqrt | NMOS | 29.6250 | 24.7500 | 36.5625 |
| xor_path | sqrt | PMOS | 59.1875 | 47.4375 | 70.4375 |
