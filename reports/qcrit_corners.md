# Nominal Qcrit at the three corners

Made by `make study` at commit b31cd7c. Each value is in fC, the upper end of a bracket of at most 0.1 fC, and was replayed 0.2 fC below (must hold) and above (must flip) in a fresh run folder. A value whose replay missed is marked MISSED.

| Path | Pulse | Struck transistor | typ (mos_tt, 1.20 V, 25 °C) | slow (mos_ss, 1.08 V, 125 °C) | fast (mos_ff, 1.32 V, -40 °C) |
|---|---|---|---|---|---|
| inv_chain | double | NMOS | 48.8125 | 37.8125 | 64.7500 |
| inv_chain | double | PMOS | 54.0625 | 40.0000 | 71.3750 |
| inv_chain | sqrt | NMOS | 44.8750 | 35.4375 | 58.3750 |
| inv_chain | sqrt | PMOS | 49.1875 | 37.1875 | 63.8750 |
| nand_nor | double | NMOS | 112.1875 | 228.1875 | 97.6875 |
| nand_nor | double | PMOS | 40.0000 | 30.7500 | 50.4375 |
| nand_nor | sqrt | NMOS | 217.7500 | 1047.8750 | 125.8750 |
| nand_nor | sqrt | PMOS | 36.7500 | 28.8750 | 45.6250 |
| xor_path | double | NMOS | 34.0625 | 27.6250 | 43.1250 |
| xor_path | double | PMOS | 66.5000 | 52.1875 | 80.9375 |
| xor_path | sqrt | NMOS | 31.9375 | 26.3750 | 39.5625 |
| xor_path | sqrt | PMOS | 64.0625 | 51.7500 | 75.5625 |
