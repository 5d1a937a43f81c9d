# Nominal Qcrit at typ

Made by `make study` at commit 80466e2, with mos_tt models, 1.20 V and 25 °C. Qcrit is the upper end of a bracket of at most 0.1 fC, and each value was replayed 0.2 fC below (must hold) and above (must flip) in fresh run folders.

| Path | Pulse | Struck transistor | Input | Qcrit (fC) | Bracket (fC) | Runs | Seconds per run | Replay |
|---|---|---|---|---|---|---|---|---|
| inv_chain | double | NMOS | 0 V | 45.7500 | 45.6875 to 45.7500 | 16 | 1.282 | held |
| inv_chain | double | PMOS | 1.2 V | 51.3125 | 51.2500 to 51.3125 | 16 | 1.266 | held |
| inv_chain | sqrt | NMOS | 0 V | 42.0625 | 42.0000 to 42.0625 | 16 | 1.147 | held |
| inv_chain | sqrt | PMOS | 1.2 V | 46.8125 | 46.7500 to 46.8125 | 16 | 1.122 | held |
| nand_nor | double | NMOS | 0 V | 94.9375 | 94.8750 to 94.9375 | 18 | 1.877 | held |
| nand_nor | double | PMOS | 1.2 V | 37.5625 | 37.5000 to 37.5625 | 16 | 1.877 | held |
| nand_nor | sqrt | NMOS | 0 V | 164.7500 | 164.6875 to 164.7500 | 20 | 1.815 | held |
| nand_nor | sqrt | PMOS | 1.2 V | 34.5000 | 34.4375 to 34.5000 | 16 | 1.798 | held |
| xor_path | double | NMOS | 1.2 V | 31.6250 | 31.5625 to 31.6250 | 14 | 1.797 | held |
| xor_path | double | PMOS | 0 V | 62.0625 | 62.0000 to 62.0625 | 16 | 1.772 | held |
| xor_path | sqrt | NMOS | 1.2 V | 29.7500 | 29.6875 to 29.7500 | 14 | 1.978 | held |
| xor_path | sqrt | PMOS | 0 V | 59.2500 | 59.1875 to 59.2500 | 16 | 1.946 | held |

The struck node is the output of the first stage. The input level is the one that puts it at 1 for an NMOS strike (charge removed) and at 0 for a PMOS strike (charge added), found by two operating-point runs.

The searches took 14 to 20 ngspice runs each (194 in all), at 1.12 s to 1.98 s per run, each run on one core.

## Second level both ways

Every load gate of inv_chain drives four inv_1 of its own. The strike decks give each load gate a capacitor of its output net's total load as OpenSTA reports it with the kit's Liberty, because four real gates per load make a strike run several times slower. The same searches with the real gates:

| Pulse | Struck transistor | Lumped (fC) | Real gates (fC) | Difference (fC) | Within 0.1 fC |
|---|---|---|---|---|---|
| double | NMOS | 45.7500 | 45.3750 | +0.3750 | no |
| double | PMOS | 51.3125 | 51.0000 | +0.3125 | no |
| sqrt | NMOS | 42.0625 | 41.6250 | +0.4375 | no |
| sqrt | PMOS | 46.8125 | 46.4375 | +0.3750 | no |
