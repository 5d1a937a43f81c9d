# Nominal Qcrit at the three corners

Made by `make study` at commit 6f02a94. Each value is in fC, the upper end of a bracket of at most 0.1 fC, and was replayed 0.2 fC below (must hold) and above (must flip) in a fresh run folder. A value whose replay missed is marked MISSED.

| Path | Pulse | Struck transistor | typ (mos_tt, 1.20 V, 25 °C) | slow (mos_ss, 1.08 V, 125 °C) | fast (mos_ff, 1.32 V, -40 °C) |
|---|---|---|---|---|---|
| inv_chain | double | NMOS | 45.6250 | 35.5198 | 60.3818 |
| inv_chain | double | PMOS | 51.1875 | 37.9907 | 67.2636 |
| inv_chain | sqrt | NMOS | 41.8750 | 33.3364 | 54.3394 |
| inv_chain | sqrt | PMOS | 46.6250 | 35.5333 | 60.1208 |
| nand_nor | double | NMOS | 94.1250 | 171.9987 | 88.3893 |
| nand_nor | double | PMOS | 37.4375 | 28.8386 | 47.0894 |
| nand_nor | sqrt | NMOS | 162.1875 | 648.5599 | 103.8380 |
| nand_nor | sqrt | PMOS | 34.3750 | 27.1240 | 42.5122 |
| xor_path | double | NMOS | 31.5625 | 25.7925 | 39.8477 |
| xor_path | double | PMOS | 61.9375 | 48.5096 | 76.0186 |
| xor_path | sqrt | NMOS | 29.6250 | 24.7646 | 36.5684 |
| xor_path | sqrt | PMOS | 59.1875 | 47.3962 | 70.4239 |
