# Nominal Qcrit at typ

Made by `make study` at commit 0bd96c6, with mos_tt models, 1.20 V and 25 °C. Qcrit is the upper end of a bracket of at most 0.1 fC, and each value was replayed 0.2 fC below (must hold) and above (must flip) in fresh run folders.

| Path | Pulse | Struck transistor | Input | Qcrit (fC) | Bracket (fC) | Runs | Seconds per run | Replay |
|---|---|---|---|---|---|---|---|---|
| inv_chain | double | NMOS | 0 V | 48.8125 | 48.7500 to 48.8125 | 16 | 1.444 | held |
| inv_chain | double | PMOS | 1.2 V | 54.0625 | 54.0000 to 54.0625 | 16 | 1.270 | held |
| inv_chain | sqrt | NMOS | 0 V | 44.8750 | 44.8125 to 44.8750 | 16 | 1.159 | held |
| inv_chain | sqrt | PMOS | 1.2 V | 49.1875 | 49.1250 to 49.1875 | 16 | 1.400 | held |

The struck node is the output of the first stage. The input level is the one that puts it at 1 for an NMOS strike (charge removed) and at 0 for a PMOS strike (charge added), found by two operating-point runs.

The searches took 16 ngspice runs each (64 in all), at 1.16 s to 1.44 s per run, each run on one core.
