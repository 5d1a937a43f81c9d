# Nominal Qcrit at typ

Made by `make study` at commit b31cd7c, with mos_tt models, 1.20 V and 25 °C. Qcrit is the upper end of a bracket of at most 0.1 fC, and each value was replayed 0.2 fC below (must hold) and above (must flip) in fresh run folders.

| Path | Pulse | Struck transistor | Input | Qcrit (fC) | Bracket (fC) | Runs | Seconds per run | Replay |
|---|---|---|---|---|---|---|---|---|
| inv_chain | double | NMOS | 0 V | 48.8125 | 48.7500 to 48.8125 | 16 | 1.508 | held |
| inv_chain | double | PMOS | 1.2 V | 54.0625 | 54.0000 to 54.0625 | 16 | 1.496 | held |
| inv_chain | sqrt | NMOS | 0 V | 44.8750 | 44.8125 to 44.8750 | 16 | 1.402 | held |
| inv_chain | sqrt | PMOS | 1.2 V | 49.1875 | 49.1250 to 49.1875 | 16 | 1.409 | held |
| nand_nor | double | NMOS | 0 V | 112.1875 | 112.1250 to 112.1875 | 18 | 1.941 | held |
| nand_nor | double | PMOS | 1.2 V | 40.0000 | 39.9375 to 40.0000 | 16 | 2.173 | held |
| nand_nor | sqrt | NMOS | 0 V | 217.7500 | 217.6875 to 217.7500 | 20 | 2.115 | held |
| nand_nor | sqrt | PMOS | 1.2 V | 36.7500 | 36.6875 to 36.7500 | 16 | 1.990 | held |
| xor_path | double | NMOS | 1.2 V | 34.0625 | 34.0000 to 34.0625 | 16 | 2.331 | held |
| xor_path | double | PMOS | 0 V | 66.5000 | 66.4375 to 66.5000 | 18 | 2.320 | held |
| xor_path | sqrt | NMOS | 1.2 V | 31.9375 | 31.8750 to 31.9375 | 14 | 2.387 | held |
| xor_path | sqrt | PMOS | 0 V | 64.0625 | 64.0000 to 64.0625 | 18 | 2.289 | held |

The struck node is the output of the first stage. The input level is the one that puts it at 1 for an NMOS strike (charge removed) and at 0 for a PMOS strike (charge added), found by two operating-point runs.

The searches took 14 to 20 ngspice runs each (200 in all), at 1.40 s to 2.39 s per run, each run on one core.
