# Nominal Qcrit at typ

Made by `make study` at commit 6f02a94, with mos_tt models, 1.20 V and 25 °C. Qcrit is the upper end of a bracket of at most 0.1 fC, and each value was replayed 0.2 fC below (must hold) and above (must flip) in fresh run folders.

| Path | Pulse | Struck transistor | Input | Qcrit (fC) | Bracket (fC) | Runs | Seconds per run | Replay |
|---|---|---|---|---|---|---|---|---|
| inv_chain | double | NMOS | 0 V | 45.6250 | 45.5625 to 45.6250 | 16 | 1.456 | held |
| inv_chain | double | PMOS | 1.2 V | 51.1875 | 51.1250 to 51.1875 | 16 | 1.043 | held |
| inv_chain | sqrt | NMOS | 0 V | 41.8750 | 41.8125 to 41.8750 | 16 | 1.302 | held |
| inv_chain | sqrt | PMOS | 1.2 V | 46.6250 | 46.5625 to 46.6250 | 16 | 1.354 | held |
| nand_nor | double | NMOS | 0 V | 94.1250 | 94.0625 to 94.1250 | 18 | 1.671 | held |
| nand_nor | double | PMOS | 1.2 V | 37.4375 | 37.3750 to 37.4375 | 16 | 1.839 | held |
| nand_nor | sqrt | NMOS | 0 V | 162.1875 | 162.1250 to 162.1875 | 20 | 1.925 | held |
| nand_nor | sqrt | PMOS | 1.2 V | 34.3750 | 34.3125 to 34.3750 | 16 | 1.774 | held |
| xor_path | double | NMOS | 1.2 V | 31.5625 | 31.5000 to 31.5625 | 14 | 1.915 | held |
| xor_path | double | PMOS | 0 V | 61.9375 | 61.8750 to 61.9375 | 16 | 1.549 | held |
| xor_path | sqrt | NMOS | 1.2 V | 29.6250 | 29.5625 to 29.6250 | 14 | 1.781 | held |
| xor_path | sqrt | PMOS | 0 V | 59.1875 | 59.1250 to 59.1875 | 16 | 1.735 | held |

The struck node is the output of the first stage. The input level is the one that puts it at 1 for an NMOS strike (charge removed) and at 0 for a PMOS strike (charge added), found by two operating-point runs.

The searches took 14 to 20 ngspice runs each (194 in all), at 1.04 s to 1.93 s per run, each run on one core.

## Second level both ways

Every load gate of inv_chain drives four inv_1 of its own. The strike decks give each load gate a capacitor of its output net's total load as OpenSTA reports it with the kit's Liberty, because four real gates per load make a strike run several times slower. The same searches with the real gates:

| Pulse | Struck transistor | Lumped (fC) | Real gates (fC) | Difference (fC) | Within 0.1 fC |
|---|---|---|---|---|---|
| double | NMOS | 45.6250 | 45.3750 | +0.2500 | no |
| double | PMOS | 51.1875 | 51.0000 | +0.1875 | no |
| sqrt | NMOS | 41.8750 | 41.6875 | +0.1875 | no |
| sqrt | PMOS | 46.6250 | 46.4375 | +0.1875 | no |
