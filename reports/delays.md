# Stage delays against report_dcalc

Made by `make study` at commit 982fd52. Each delay deck is the path that write_path_spice exported, with its 8.44 Ω wire branches, each load gate's own four inv_1 and wire (the real second level), the 10 fF end load, side inputs tied as the strike decks tie them, and our library's normalized_driver_waveform at the SDC's 96.6 ps on the path input, rising and falling. ngspice measures each stage from its own input (50% to 50%) and the whole path. report_dcalc comes from the timing pass with the side inputs held and their edges disabled, and each stage takes the arc whose sense the held levels enable.

Every whole path of our Liberty must lie within 10% (an accuracy gate). A stage beyond 5% or 2 ps, whichever is larger, is listed on signoff/pending with its figure and cause. The kit's Liberty and the open-output decks are reported and not judged.

## typ

Worst stage: -8.7%

Worst path: -3.4%

The worst stage is inv_chain fall stage 4 and the worst path nand_nor rise, with mos_tt models, 1.20 V and 25 °C.

| Path | Edge | Stage | Cell | Arc | ngspice (ps) | Ours (ps) | Ours (%) | Within | Kit (ps) | Kit (%) | Open outputs (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_chain | rise | 1 | sg13g2_inv_1 | rise to fall, negative_unate | 89.61 | 89.20 | -0.5 | yes | 83.90 | -6.4 | -0.4 |
| inv_chain | rise | 2 | sg13g2_inv_1 | fall to rise, negative_unate | 70.07 | 74.36 | +6.1 | no, listed | 74.93 | +6.9 | -5.6 |
| inv_chain | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 73.05 | 67.70 | -7.3 | no, listed | 72.01 | -1.4 | -18.9 |
| inv_chain | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 70.22 | 65.37 | -6.9 | no, listed | 62.50 | -11.0 | -14.8 |
| inv_chain | fall | 1 | sg13g2_inv_1 | fall to rise, negative_unate | 96.97 | 96.61 | -0.4 | yes | 89.68 | -7.5 | -0.3 |
| inv_chain | fall | 2 | sg13g2_inv_1 | rise to fall, negative_unate | 72.83 | 74.44 | +2.2 | yes | 74.53 | +2.3 | -12.1 |
| inv_chain | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 73.04 | 69.45 | -4.9 | yes | 73.31 | +0.4 | -12.5 |
| inv_chain | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 71.59 | 65.34 | -8.7 | no, listed | 62.49 | -12.7 | -20.3 |
| nand_nor | rise | 1 | sg13g2_nand2_1 | rise to fall, negative_unate | 117.36 | 116.80 | -0.5 | yes | 117.66 | +0.3 | -0.9 |
| nand_nor | rise | 2 | sg13g2_nor2_1 | fall to rise, negative_unate | 140.76 | 139.24 | -1.1 | yes | 144.57 | +2.7 | -9.8 |
| nand_nor | rise | 3 | sg13g2_nand2_1 | rise to fall, negative_unate | 136.12 | 126.09 | -7.4 | no, listed | 129.09 | -5.2 | -17.6 |
| nand_nor | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 93.61 | 89.20 | -4.7 | yes | 79.79 | -14.8 | -15.9 |
| nand_nor | fall | 1 | sg13g2_nand2_1 | fall to rise, negative_unate | 100.21 | 99.90 | -0.3 | yes | 92.70 | -7.5 | -0.3 |
| nand_nor | fall | 2 | sg13g2_nor2_1 | rise to fall, negative_unate | 82.21 | 81.55 | -0.8 | yes | 82.98 | +0.9 | -12.5 |
| nand_nor | fall | 3 | sg13g2_nand2_1 | fall to rise, negative_unate | 77.92 | 74.98 | -3.8 | yes | 77.58 | -0.4 | -10.9 |
| nand_nor | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 73.15 | 67.52 | -7.7 | no, listed | 63.53 | -13.2 | -19.2 |
| xor_path | rise | 1 | sg13g2_xor2_1 | rise to rise, positive_unate | 194.10 | 192.74 | -0.7 | yes | 204.63 | +5.4 | -1.4 |
| xor_path | rise | 2 | sg13g2_xor2_1 | rise to rise, positive_unate | 199.68 | 194.06 | -2.8 | yes | 204.73 | +2.5 | -12.3 |
| xor_path | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 99.20 | 95.83 | -3.4 | yes | 83.50 | -15.8 | -20.7 |
| xor_path | fall | 1 | sg13g2_xor2_1 | fall to fall, positive_unate | 163.06 | 162.74 | -0.2 | yes | 162.16 | -0.6 | -0.2 |
| xor_path | fall | 2 | sg13g2_xor2_1 | fall to fall, positive_unate | 139.69 | 140.01 | +0.2 | yes | 141.54 | +1.3 | -4.7 |
| xor_path | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 69.20 | 69.15 | -0.1 | yes | 63.01 | -8.9 | -11.5 |
| inv_chain | rise | path |  |  | 303.14 | 296.63 | -2.1 | yes | 293.34 | -3.2 | -9.7 |
| inv_chain | fall | path |  |  | 314.61 | 305.84 | -2.8 | yes | 300.01 | -4.6 | -10.9 |
| nand_nor | rise | path |  |  | 488.03 | 471.33 | -3.4 | yes | 471.11 | -3.5 | -11.3 |
| nand_nor | fall | path |  |  | 333.67 | 323.95 | -2.9 | yes | 316.79 | -5.1 | -10.3 |
| xor_path | rise | path |  |  | 493.20 | 482.63 | -2.1 | yes | 492.86 | -0.1 | -10.3 |
| xor_path | fall | path |  |  | 372.16 | 371.90 | -0.1 | yes | 366.71 | -1.5 | -4.2 |

The kit's Liberty on the same decks, reported and not judged:

| Stages | Worst (%) | Where |
|---|---|---|
| ramp-driven (stage 1) | -7.5% | inv_chain fall stage 1 |
| gate-driven | -15.8% | xor_path rise stage 3 |
| whole paths | -5.1% | nand_nor fall |

With each load gate's output open, as write_path_spice exports it, our Liberty's worst stage is -20.7% (xor_path rise stage 3) and its worst path -11.3% (nand_nor rise), outside the gate (brief:delays:open_output).

Each listed stage driven by its own input from the path deck, into its real receivers and into one capacitor of report_dcalc's load:

| Stage | Ours (%) | Input edge, deck (ps) | Input edge, report_dcalc (ps) | Load (fF) | Delay, real (ps) | Delay, lumped (ps) | Edge into real (ps) | Edge into lumped (ps) | Edge, report_dcalc (ps) |
|---|---|---|---|---|---|---|---|---|---|
| inv_chain rise stage 2 | +6.1% | 56.9 | 54.3 | 11.60 | 70.07 | 70.11 | 68.0 | 61.4 | 57.5 |
| inv_chain rise stage 3 | -7.3% | 68.0 | 56.0 | 11.23 | 73.05 | 73.07 | 59.2 | 55.1 | 43.8 |
| inv_chain rise stage 4 | -6.9% | 59.2 | 43.2 | 10.67 | 70.22 | 70.22 | 59.2 | 59.0 | 51.9 |
| inv_chain fall stage 4 | -8.7% | 69.2 | 54.3 | 10.67 | 71.59 | 71.59 | 53.7 | 53.6 | 42.1 |
| nand_nor rise stage 3 | -7.4% | 150.6 | 116.0 | 11.23 | 136.12 | 135.36 | 123.4 | 107.8 | 88.4 |
| nand_nor fall stage 4 | -7.7% | 73.4 | 58.2 | 10.67 | 73.15 | 73.15 | 54.5 | 54.4 | 42.9 |

## slow

Worst stage: -5.8%

Worst path: -2.8%

The worst stage is nand_nor rise stage 3 and the worst path nand_nor rise, with mos_ss models, 1.08 V and 125 °C.

| Path | Edge | Stage | Cell | Arc | ngspice (ps) | Ours (ps) | Ours (%) | Within | Kit (ps) | Kit (%) | Open outputs (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_chain | rise | 1 | sg13g2_inv_1 | rise to fall, negative_unate | 116.93 | 116.32 | -0.5 | yes | 110.27 | -5.7 | -0.1 |
| inv_chain | rise | 2 | sg13g2_inv_1 | fall to rise, negative_unate | 106.63 | 110.58 | +3.7 | yes | 110.89 | +4.0 | -7.7 |
| inv_chain | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 114.27 | 108.91 | -4.7 | yes | 111.17 | -2.7 | -15.7 |
| inv_chain | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 112.64 | 107.58 | -4.5 | yes | 100.22 | -11.0 | -12.3 |
| inv_chain | fall | 1 | sg13g2_inv_1 | fall to rise, negative_unate | 126.37 | 125.82 | -0.4 | yes | 117.10 | -7.3 | +0.0 |
| inv_chain | fall | 2 | sg13g2_inv_1 | rise to fall, negative_unate | 111.10 | 111.72 | +0.6 | yes | 111.83 | +0.7 | -13.0 |
| inv_chain | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 114.07 | 109.56 | -4.0 | yes | 111.27 | -2.5 | -11.5 |
| inv_chain | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 114.99 | 109.22 | -5.0 | no, listed | 102.05 | -11.3 | -15.9 |
| nand_nor | rise | 1 | sg13g2_nand2_1 | rise to fall, negative_unate | 160.85 | 159.55 | -0.8 | yes | 161.80 | +0.6 | -1.0 |
| nand_nor | rise | 2 | sg13g2_nor2_1 | fall to rise, negative_unate | 220.16 | 215.91 | -1.9 | yes | 218.84 | -0.6 | -10.6 |
| nand_nor | rise | 3 | sg13g2_nand2_1 | rise to fall, negative_unate | 212.56 | 200.23 | -5.8 | no, listed | 197.67 | -7.0 | -15.6 |
| nand_nor | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 151.79 | 149.22 | -1.7 | yes | 128.33 | -15.5 | -13.0 |
| nand_nor | fall | 1 | sg13g2_nand2_1 | fall to rise, negative_unate | 131.29 | 130.70 | -0.4 | yes | 121.26 | -7.6 | -0.1 |
| nand_nor | fall | 2 | sg13g2_nor2_1 | rise to fall, negative_unate | 126.61 | 125.11 | -1.2 | yes | 124.54 | -1.6 | -12.2 |
| nand_nor | fall | 3 | sg13g2_nand2_1 | fall to rise, negative_unate | 122.09 | 119.63 | -2.0 | yes | 118.52 | -2.9 | -9.2 |
| nand_nor | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 117.78 | 113.02 | -4.0 | yes | 103.38 | -12.2 | -14.8 |
| xor_path | rise | 1 | sg13g2_xor2_1 | rise to rise, positive_unate | 278.76 | 276.43 | -0.8 | yes | 293.35 | +5.2 | -1.4 |
| xor_path | rise | 2 | sg13g2_xor2_1 | rise to rise, positive_unate | 313.43 | 308.86 | -1.5 | yes | 317.19 | +1.2 | -10.5 |
| xor_path | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 159.56 | 157.09 | -1.5 | yes | 135.50 | -15.1 | -18.2 |
| xor_path | fall | 1 | sg13g2_xor2_1 | fall to fall, positive_unate | 237.45 | 236.98 | -0.2 | yes | 234.95 | -1.1 | -0.1 |
| xor_path | fall | 2 | sg13g2_xor2_1 | fall to fall, positive_unate | 221.93 | 223.29 | +0.6 | yes | 222.41 | +0.2 | -4.3 |
| xor_path | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 111.19 | 114.08 | +2.6 | yes | 102.83 | -7.5 | -9.1 |
| inv_chain | rise | path |  |  | 450.65 | 443.39 | -1.6 | yes | 432.55 | -4.0 | -9.2 |
| inv_chain | fall | path |  |  | 466.71 | 456.32 | -2.2 | yes | 442.25 | -5.2 | -10.2 |
| nand_nor | rise | path |  |  | 745.54 | 724.91 | -2.8 | yes | 706.64 | -5.2 | -10.7 |
| nand_nor | fall | path |  |  | 497.95 | 488.46 | -1.9 | yes | 467.70 | -6.1 | -9.2 |
| xor_path | rise | path |  |  | 751.96 | 742.38 | -1.3 | yes | 746.04 | -0.8 | -9.2 |
| xor_path | fall | path |  |  | 570.78 | 574.35 | +0.6 | yes | 560.19 | -1.9 | -3.7 |

The kit's Liberty on the same decks, reported and not judged:

| Stages | Worst (%) | Where |
|---|---|---|
| ramp-driven (stage 1) | -7.6% | nand_nor fall stage 1 |
| gate-driven | -15.5% | nand_nor rise stage 4 |
| whole paths | -6.1% | nand_nor fall |

With each load gate's output open, as write_path_spice exports it, our Liberty's worst stage is -18.2% (xor_path rise stage 3) and its worst path -10.7% (nand_nor rise), outside the gate (brief:delays:open_output).

Each listed stage driven by its own input from the path deck, into its real receivers and into one capacitor of report_dcalc's load:

| Stage | Ours (%) | Input edge, deck (ps) | Input edge, report_dcalc (ps) | Load (fF) | Delay, real (ps) | Delay, lumped (ps) | Edge into real (ps) | Edge into lumped (ps) | Edge, report_dcalc (ps) |
|---|---|---|---|---|---|---|---|---|---|
| inv_chain fall stage 4 | -5.0% | 100.7 | 84.5 | 10.67 | 114.99 | 114.96 | 86.4 | 86.3 | 70.4 |
| nand_nor rise stage 3 | -5.8% | 215.4 | 173.7 | 10.56 | 212.56 | 210.86 | 187.6 | 166.6 | 142.7 |

## fast

Worst stage: -12.4%

Worst path: -5.9%

The worst stage is inv_chain fall stage 4 and the worst path nand_nor rise, with mos_ff models, 1.32 V and -40 °C.

| Path | Edge | Stage | Cell | Arc | ngspice (ps) | Ours (ps) | Ours (%) | Within | Kit (ps) | Kit (%) | Open outputs (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_chain | rise | 1 | sg13g2_inv_1 | rise to fall, negative_unate | 69.33 | 69.03 | -0.4 | yes | 66.85 | -3.6 | -1.0 |
| inv_chain | rise | 2 | sg13g2_inv_1 | fall to rise, negative_unate | 48.32 | 50.16 | +3.8 | yes | 53.40 | +10.5 | -8.5 |
| inv_chain | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 48.93 | 43.66 | -10.8 | no, listed | 49.84 | +1.9 | -21.7 |
| inv_chain | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 45.37 | 40.24 | -11.3 | no, listed | 40.35 | -11.1 | -19.8 |
| inv_chain | fall | 1 | sg13g2_inv_1 | fall to rise, negative_unate | 72.30 | 71.98 | -0.4 | yes | 68.39 | -5.4 | -1.0 |
| inv_chain | fall | 2 | sg13g2_inv_1 | rise to fall, negative_unate | 49.86 | 49.97 | +0.2 | yes | 53.25 | +6.8 | -13.7 |
| inv_chain | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 48.65 | 44.63 | -8.3 | no, listed | 50.45 | +3.7 | -16.6 |
| inv_chain | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 46.51 | 40.76 | -12.4 | no, listed | 39.87 | -14.3 | -23.3 |
| nand_nor | rise | 1 | sg13g2_nand2_1 | rise to fall, negative_unate | 90.78 | 90.13 | -0.7 | yes | 93.59 | +3.1 | -1.8 |
| nand_nor | rise | 2 | sg13g2_nor2_1 | fall to rise, negative_unate | 92.38 | 90.05 | -2.5 | yes | 96.69 | +4.7 | -11.9 |
| nand_nor | rise | 3 | sg13g2_nand2_1 | rise to fall, negative_unate | 92.07 | 82.12 | -10.8 | no, listed | 92.06 | -0.0 | -20.5 |
| nand_nor | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 60.07 | 53.43 | -11.1 | no, listed | 50.80 | -15.4 | -22.6 |
| nand_nor | fall | 1 | sg13g2_nand2_1 | fall to rise, negative_unate | 74.47 | 74.20 | -0.4 | yes | 70.49 | -5.4 | -0.9 |
| nand_nor | fall | 2 | sg13g2_nor2_1 | rise to fall, negative_unate | 55.94 | 54.96 | -1.8 | yes | 59.06 | +5.6 | -13.4 |
| nand_nor | fall | 3 | sg13g2_nand2_1 | fall to rise, negative_unate | 51.92 | 48.19 | -7.2 | no, listed | 53.03 | +2.1 | -15.1 |
| nand_nor | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 47.40 | 41.76 | -11.9 | no, listed | 40.32 | -14.9 | -22.7 |
| xor_path | rise | 1 | sg13g2_xor2_1 | rise to rise, positive_unate | 136.37 | 135.44 | -0.7 | yes | 144.01 | +5.6 | -1.8 |
| xor_path | rise | 2 | sg13g2_xor2_1 | rise to rise, positive_unate | 128.66 | 122.98 | -4.4 | yes | 133.40 | +3.7 | -13.8 |
| xor_path | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 62.88 | 58.09 | -7.6 | no, listed | 53.06 | -15.6 | -24.1 |
| xor_path | fall | 1 | sg13g2_xor2_1 | fall to fall, positive_unate | 112.22 | 112.05 | -0.1 | yes | 113.63 | +1.3 | -0.4 |
| xor_path | fall | 2 | sg13g2_xor2_1 | fall to fall, positive_unate | 91.18 | 90.29 | -1.0 | yes | 93.78 | +2.9 | -6.2 |
| xor_path | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 44.84 | 42.79 | -4.6 | yes | 40.22 | -10.3 | -16.0 |
| inv_chain | rise | path |  |  | 212.14 | 203.09 | -4.3 | yes | 210.44 | -0.8 | -11.9 |
| inv_chain | fall | path |  |  | 217.51 | 207.34 | -4.7 | yes | 211.96 | -2.6 | -12.7 |
| nand_nor | rise | path |  |  | 335.50 | 315.73 | -5.9 | yes | 333.14 | -0.7 | -13.9 |
| nand_nor | fall | path |  |  | 229.93 | 219.11 | -4.7 | yes | 222.90 | -3.1 | -12.1 |
| xor_path | rise | path |  |  | 328.16 | 316.51 | -3.6 | yes | 330.47 | +0.7 | -11.4 |
| xor_path | fall | path |  |  | 248.47 | 245.13 | -1.3 | yes | 247.63 | -0.3 | -5.7 |

The kit's Liberty on the same decks, reported and not judged:

| Stages | Worst (%) | Where |
|---|---|---|
| ramp-driven (stage 1) | +5.6% | xor_path rise stage 1 |
| gate-driven | -15.6% | xor_path rise stage 3 |
| whole paths | -3.1% | nand_nor fall |

With each load gate's output open, as write_path_spice exports it, our Liberty's worst stage is -24.1% (xor_path rise stage 3) and its worst path -13.9% (nand_nor rise), outside the gate (brief:delays:open_output).

Each listed stage driven by its own input from the path deck, into its real receivers and into one capacitor of report_dcalc's load:

| Stage | Ours (%) | Input edge, deck (ps) | Input edge, report_dcalc (ps) | Load (fF) | Delay, real (ps) | Delay, lumped (ps) | Edge into real (ps) | Edge into lumped (ps) | Edge, report_dcalc (ps) |
|---|---|---|---|---|---|---|---|---|---|
| inv_chain rise stage 3 | -10.8% | 48.6 | 38.2 | 11.90 | 48.93 | 48.98 | 42.4 | 38.5 | 30.5 |
| inv_chain rise stage 4 | -11.3% | 42.4 | 29.8 | 10.66 | 45.37 | 45.36 | 39.2 | 39.1 | 33.8 |
| inv_chain fall stage 3 | -8.3% | 42.8 | 32.7 | 12.20 | 48.65 | 48.66 | 48.9 | 42.8 | 37.7 |
| inv_chain fall stage 4 | -12.4% | 48.9 | 36.6 | 10.66 | 46.51 | 46.51 | 36.2 | 36.1 | 28.1 |
| nand_nor rise stage 3 | -10.8% | 104.0 | 78.0 | 11.90 | 92.07 | 91.43 | 91.8 | 76.2 | 62.3 |
| nand_nor rise stage 4 | -11.1% | 91.9 | 60.4 | 10.67 | 60.07 | 60.07 | 50.9 | 50.8 | 40.9 |
| nand_nor fall stage 3 | -7.2% | 47.3 | 36.1 | 12.20 | 51.92 | 51.89 | 51.6 | 45.2 | 39.9 |
| nand_nor fall stage 4 | -11.9% | 51.6 | 38.5 | 10.66 | 47.40 | 47.40 | 36.7 | 36.6 | 28.4 |
| xor_path rise stage 3 | -7.6% | 103.4 | 77.5 | 10.66 | 62.88 | 62.86 | 49.2 | 49.1 | 38.8 |

## Timing flows at fast

The same real decks at fast against report_dcalc from the timing flow as it was before every net had a *RES section and before the held edges were disabled, and with each fault mended alone (`make flows`). The flow as on main loses the wire of every partly annotated net and takes each pin's slew over every arc into it.

| Flow | SPEF | Held edges disabled | Liberty | Worst stage | Worst path |
|---|---|---|---|---|---|
| as on main | *CAP only | no | ours | +23.1% (xor_path fall stage 3) | -8.1% (nand_nor rise) |
| partial SPEF, held | *CAP only | yes | ours | -15.2% (inv_chain fall stage 4) | -9.2% (nand_nor rise) |
| full SPEF, not held | star with *RES | no | ours | +28.7% (xor_path fall stage 3) | +9.3% (xor_path fall) |
| gate flow | star with *RES | yes | ours | -12.4% (inv_chain fall stage 4) | -5.9% (nand_nor rise) |
| gate flow, kit | star with *RES | yes | kit | -15.6% (xor_path rise stage 3) | -3.1% (nand_nor fall) |
