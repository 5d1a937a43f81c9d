# Qcrit at sg13g2_io pad nodes

Made by `make study` at commit 6f02a94. Each run is a fresh ngspice deck of sg13g2_IOPadIn (pad held through 50 Ω, p2c into four inv_1) or sg13g2_IOPadOut4mA (c2p from an inv_1, pad into 1 pF) with the kit's thick-oxide, diode and resistor models at the corner. The decks run a copy of the kit's pad netlist in which four dantenna diodes are left out (doc/pads.rst). A node is judged at half of its judged output's own rail, and each deck reads back both supplies, the temperature and the rest levels of the judged output and the struck node before the strike.

## Probe

One edge with no strike and one strike at the map charge per pad, with the run-time copy and with the kit's netlist unchanged, each with a time-out of 120 s.

| Corner | Pad | Run | Netlist | Outcome | Time (s) | Time points | Extreme (V) |
|---|---|---|---|---|---|---|---|
| typ | sg13g2_IOPadIn | edge | run-time copy | finished | 0.97 | 3014 | 1.2000 |
| typ | sg13g2_IOPadIn | edge | kit | timed out | 120.01 | - | - |
| typ | sg13g2_IOPadIn | strike | run-time copy | finished | 1.21 | 1608 | 1.2563 |
| typ | sg13g2_IOPadIn | strike | kit | finished | 1.08 | 1608 | 1.2563 |
| typ | sg13g2_IOPadOut4mA | edge | run-time copy | finished | 3.01 | 3014 | 3.1351 |
| typ | sg13g2_IOPadOut4mA | edge | kit | stopped | 2.73 | - | - |
| typ | sg13g2_IOPadOut4mA | strike | run-time copy | finished | 2.79 | 3608 | 1.9522 |
| typ | sg13g2_IOPadOut4mA | strike | kit | timed out | 120.01 | - | - |
| slow | sg13g2_IOPadIn | edge | run-time copy | finished | 1.39 | 3014 | 1.0800 |
| slow | sg13g2_IOPadIn | edge | kit | timed out | 120.01 | - | - |
| slow | sg13g2_IOPadIn | strike | run-time copy | finished | 1.04 | 1608 | 1.1464 |
| slow | sg13g2_IOPadIn | strike | kit | finished | 1.06 | 1608 | 1.1463 |
| slow | sg13g2_IOPadOut4mA | edge | run-time copy | finished | 2.85 | 3014 | 0.8207 |
| slow | sg13g2_IOPadOut4mA | edge | kit | timed out | 120.02 | - | - |
| slow | sg13g2_IOPadOut4mA | strike | run-time copy | finished | 2.90 | 3608 | 1.7771 |
| slow | sg13g2_IOPadOut4mA | strike | kit | timed out | 120.01 | - | - |
| fast | sg13g2_IOPadIn | edge | run-time copy | finished | 1.32 | 3014 | 1.3200 |
| fast | sg13g2_IOPadIn | edge | kit | finished | 1.51 | 3014 | 1.3200 |
| fast | sg13g2_IOPadIn | strike | run-time copy | finished | 1.13 | 1608 | 1.3648 |
| fast | sg13g2_IOPadIn | strike | kit | finished | 1.28 | 1608 | 1.3648 |
| fast | sg13g2_IOPadOut4mA | edge | run-time copy | finished | 2.66 | 3014 | 3.5948 |
| fast | sg13g2_IOPadOut4mA | edge | kit | stopped | 1.51 | - | - |
| fast | sg13g2_IOPadOut4mA | strike | run-time copy | finished | 2.96 | 3608 | 2.1617 |
| fast | sg13g2_IOPadOut4mA | strike | kit | stopped | 2.13 | - | - |

## Strike map

Every candidate node and state struck with 4096 fC, the search's ceiling. Only the nodes and states that upset here are searched.

| Corner | Pad | Node | State | Pull | Shape | Extreme (V) | Threshold (V) | Upset |
|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_IOPadIn | padres_n | 0 | down | double | 1.2563 | 0.6000 | yes |
| typ | sg13g2_IOPadIn | padres_n | 0 | down | sqrt | 1.2832 | 0.6000 | yes |
| typ | sg13g2_IOPadIn | padres_n | 1 | up | double | -0.0670 | 0.6000 | yes |
| typ | sg13g2_IOPadIn | padres_n | 1 | up | sqrt | -0.0843 | 0.6000 | yes |
| typ | sg13g2_IOPadIn | p2c | 0 | up | double | 2.9568 | 0.6000 | yes |
| typ | sg13g2_IOPadIn | p2c | 0 | up | sqrt | 3.0571 | 0.6000 | yes |
| typ | sg13g2_IOPadIn | p2c | 1 | down | double | -1.8009 | 0.6000 | yes |
| typ | sg13g2_IOPadIn | p2c | 1 | down | sqrt | -1.9080 | 0.6000 | yes |
| typ | sg13g2_IOPadOut4mA | ngate | 1 | up | double | 1.9522 | 1.6500 | no |
| typ | sg13g2_IOPadOut4mA | ngate | 1 | up | sqrt | 2.1302 | 1.6500 | no |
| typ | sg13g2_IOPadOut4mA | lvld_n | 1 | down | double | 2.0034 | 1.6500 | no |
| typ | sg13g2_IOPadOut4mA | lvld_n | 1 | down | sqrt | 2.0574 | 1.6500 | no |
| slow | sg13g2_IOPadIn | padres_n | 0 | down | double | 1.1464 | 0.5400 | yes |
| slow | sg13g2_IOPadIn | padres_n | 0 | down | sqrt | 1.1777 | 0.5400 | yes |
| slow | sg13g2_IOPadIn | padres_n | 1 | up | double | -0.0729 | 0.5400 | yes |
| slow | sg13g2_IOPadIn | padres_n | 1 | up | sqrt | -0.0893 | 0.5400 | yes |
| slow | sg13g2_IOPadIn | p2c | 0 | up | double | 3.1195 | 0.5400 | yes |
| slow | sg13g2_IOPadIn | p2c | 0 | up | sqrt | 3.2677 | 0.5400 | yes |
| slow | sg13g2_IOPadIn | p2c | 1 | down | double | -1.6749 | 0.5400 | yes |
| slow | sg13g2_IOPadIn | p2c | 1 | down | sqrt | -1.7807 | 0.5400 | yes |
| slow | sg13g2_IOPadOut4mA | ngate | 1 | up | double | 1.7771 | 1.5000 | no |
| slow | sg13g2_IOPadOut4mA | ngate | 1 | up | sqrt | 1.9145 | 1.5000 | no |
| slow | sg13g2_IOPadOut4mA | lvld_n | 1 | down | double | 1.7116 | 1.5000 | no |
| slow | sg13g2_IOPadOut4mA | lvld_n | 1 | down | sqrt | 1.7337 | 1.5000 | no |
| fast | sg13g2_IOPadIn | padres_n | 0 | down | double | 1.3648 | 0.6600 | yes |
| fast | sg13g2_IOPadIn | padres_n | 0 | down | sqrt | 1.3857 | 0.6600 | yes |
| fast | sg13g2_IOPadIn | padres_n | 1 | up | double | -0.0598 | 0.6600 | yes |
| fast | sg13g2_IOPadIn | padres_n | 1 | up | sqrt | -0.0758 | 0.6600 | yes |
| fast | sg13g2_IOPadIn | p2c | 0 | up | double | 2.9107 | 0.6600 | yes |
| fast | sg13g2_IOPadIn | p2c | 0 | up | sqrt | 2.9874 | 0.6600 | yes |
| fast | sg13g2_IOPadIn | p2c | 1 | down | double | -1.7333 | 0.6600 | yes |
| fast | sg13g2_IOPadIn | p2c | 1 | down | sqrt | -1.8259 | 0.6600 | yes |
| fast | sg13g2_IOPadOut4mA | ngate | 1 | up | double | 2.1617 | 1.8000 | no |
| fast | sg13g2_IOPadOut4mA | ngate | 1 | up | sqrt | 2.3566 | 1.8000 | no |
| fast | sg13g2_IOPadOut4mA | lvld_n | 1 | down | double | 2.2241 | 1.8000 | no |
| fast | sg13g2_IOPadOut4mA | lvld_n | 1 | down | sqrt | 2.3051 | 1.8000 | no |

## Nominal Qcrit

The state is the pad level for sg13g2_IOPadIn and the c2p level for sg13g2_IOPadOut4mA. A node that cannot upset is reported as no upset with the extreme its judged output reached.

| Corner | Pad | Node | State | Shape | Qcrit (fC) | Runs | Replay below / above |
|---|---|---|---|---|---|---|---|
| typ | sg13g2_IOPadIn | padres_n | 0 | double | 21.6875 | 14 | hold / flip |
| typ | sg13g2_IOPadIn | padres_n | 0 | sqrt | 20.0000 | 14 | hold / flip |
| typ | sg13g2_IOPadIn | padres_n | 1 | double | 100.6875 | 18 | hold / flip |
| typ | sg13g2_IOPadIn | padres_n | 1 | sqrt | 86.9375 | 18 | hold / flip |
| typ | sg13g2_IOPadIn | p2c | 0 | double | 104.3750 | 18 | hold / flip |
| typ | sg13g2_IOPadIn | p2c | 0 | sqrt | 90.1875 | 18 | hold / flip |
| typ | sg13g2_IOPadIn | p2c | 1 | double | 75.2500 | 18 | hold / flip |
| typ | sg13g2_IOPadIn | p2c | 1 | sqrt | 64.6250 | 18 | hold / flip |
| typ | sg13g2_IOPadOut4mA | ngate | 1 | double | no upset (extreme 1.9522 V against 1.6500 V) | - | - |
| typ | sg13g2_IOPadOut4mA | ngate | 1 | sqrt | no upset (extreme 2.1302 V against 1.6500 V) | - | - |
| typ | sg13g2_IOPadOut4mA | lvld_n | 1 | double | no upset (extreme 2.0034 V against 1.6500 V) | - | - |
| typ | sg13g2_IOPadOut4mA | lvld_n | 1 | sqrt | no upset (extreme 2.0574 V against 1.6500 V) | - | - |
| slow | sg13g2_IOPadIn | padres_n | 0 | double | 17.2500 | 14 | hold / flip |
| slow | sg13g2_IOPadIn | padres_n | 0 | sqrt | 16.2500 | 14 | hold / flip |
| slow | sg13g2_IOPadIn | padres_n | 1 | double | 71.1875 | 18 | hold / flip |
| slow | sg13g2_IOPadIn | padres_n | 1 | sqrt | 61.6875 | 16 | hold / flip |
| slow | sg13g2_IOPadIn | p2c | 0 | double | 64.3125 | 18 | hold / flip |
| slow | sg13g2_IOPadIn | p2c | 0 | sqrt | 55.3750 | 16 | hold / flip |
| slow | sg13g2_IOPadIn | p2c | 1 | double | 49.3125 | 16 | hold / flip |
| slow | sg13g2_IOPadIn | p2c | 1 | sqrt | 42.3125 | 16 | hold / flip |
| slow | sg13g2_IOPadOut4mA | ngate | 1 | double | no upset (extreme 1.7771 V against 1.5000 V) | - | - |
| slow | sg13g2_IOPadOut4mA | ngate | 1 | sqrt | no upset (extreme 1.9145 V against 1.5000 V) | - | - |
| slow | sg13g2_IOPadOut4mA | lvld_n | 1 | double | no upset (extreme 1.7116 V against 1.5000 V) | - | - |
| slow | sg13g2_IOPadOut4mA | lvld_n | 1 | sqrt | no upset (extreme 1.7337 V against 1.5000 V) | - | - |
| fast | sg13g2_IOPadIn | padres_n | 0 | double | 28.6875 | 14 | hold / flip |
| fast | sg13g2_IOPadIn | padres_n | 0 | sqrt | 25.8750 | 14 | hold / flip |
| fast | sg13g2_IOPadIn | padres_n | 1 | double | 132.2500 | 20 | hold / flip |
| fast | sg13g2_IOPadIn | padres_n | 1 | sqrt | 114.1250 | 18 | hold / flip |
| fast | sg13g2_IOPadIn | p2c | 0 | double | 152.5000 | 20 | hold / flip |
| fast | sg13g2_IOPadIn | p2c | 0 | sqrt | 132.2500 | 20 | hold / flip |
| fast | sg13g2_IOPadIn | p2c | 1 | double | 117.1250 | 18 | hold / flip |
| fast | sg13g2_IOPadIn | p2c | 1 | sqrt | 101.0000 | 18 | hold / flip |
| fast | sg13g2_IOPadOut4mA | ngate | 1 | double | no upset (extreme 2.1617 V against 1.8000 V) | - | - |
| fast | sg13g2_IOPadOut4mA | ngate | 1 | sqrt | no upset (extreme 2.3566 V against 1.8000 V) | - | - |
| fast | sg13g2_IOPadOut4mA | lvld_n | 1 | double | no upset (extreme 2.2241 V against 1.8000 V) | - | - |
| fast | sg13g2_IOPadOut4mA | lvld_n | 1 | sqrt | no upset (extreme 2.3051 V against 1.8000 V) | - | - |

Every reported Qcrit was replayed 0.2 fC below and above in fresh decks, with 0 misses.
