# Stage delays against report_dcalc

Made by `make study` at commit 6f02a94. Each delay deck is the path that write_path_spice exported, with its 8.44 Ω wire branches, each load gate's own four inv_1 and wire (the real second level), the 10 fF end load, side inputs tied as the strike decks tie them, and our library's normalized_driver_waveform at the SDC's 96.6 ps on the path input, rising and falling. ngspice measures each stage from its own input (50% to 50%) and the whole path. report_dcalc comes from the timing pass with the side inputs held and their edges disabled, and each stage takes the arc whose sense the held levels enable.

Every whole path of our Liberty must lie within 10% (an accuracy gate). A stage beyond 5% or 2 ps, whichever is larger, is listed on signoff/pending with its figure and cause. The kit's Liberty and the open-output decks are reported and not judged.

## typ

Worst stage: -8.8%

Worst path: -3.5%

The worst stage is inv_chain fall stage 4 and the worst path nand_nor rise, with mos_tt models, 1.20 V and 25 °C.

| Path | Edge | Stage | Cell | Arc | ngspice (ps) | Ours (ps) | Ours (%) | Within | Kit (ps) | Kit (%) | Open outputs (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_chain | rise | 1 | sg13g2_inv_1 | rise to fall, negative_unate | 89.61 | 89.25 | -0.4 | yes | 83.90 | -6.4 | -0.3 |
| inv_chain | rise | 2 | sg13g2_inv_1 | fall to rise, negative_unate | 70.07 | 74.11 | +5.8 | no, listed | 74.93 | +6.9 | -5.9 |
| inv_chain | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 73.05 | 67.56 | -7.5 | no, listed | 72.01 | -1.4 | -19.0 |
| inv_chain | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 70.22 | 65.24 | -7.1 | no, listed | 62.50 | -11.0 | -14.9 |
| inv_chain | fall | 1 | sg13g2_inv_1 | fall to rise, negative_unate | 96.97 | 96.63 | -0.3 | yes | 89.68 | -7.5 | -0.3 |
| inv_chain | fall | 2 | sg13g2_inv_1 | rise to fall, negative_unate | 72.83 | 74.39 | +2.1 | yes | 74.53 | +2.3 | -12.2 |
| inv_chain | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 73.04 | 69.33 | -5.1 | no, listed | 73.31 | +0.4 | -12.6 |
| inv_chain | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 71.59 | 65.26 | -8.8 | no, listed | 62.49 | -12.7 | -20.4 |
| nand_nor | rise | 1 | sg13g2_nand2_1 | rise to fall, negative_unate | 117.36 | 116.81 | -0.5 | yes | 117.66 | +0.3 | -0.9 |
| nand_nor | rise | 2 | sg13g2_nor2_1 | fall to rise, negative_unate | 140.76 | 139.17 | -1.1 | yes | 144.57 | +2.7 | -9.8 |
| nand_nor | rise | 3 | sg13g2_nand2_1 | rise to fall, negative_unate | 136.12 | 126.05 | -7.4 | no, listed | 129.09 | -5.2 | -17.6 |
| nand_nor | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 93.61 | 89.13 | -4.8 | yes | 79.79 | -14.8 | -16.0 |
| nand_nor | fall | 1 | sg13g2_nand2_1 | fall to rise, negative_unate | 100.21 | 99.91 | -0.3 | yes | 92.70 | -7.5 | -0.3 |
| nand_nor | fall | 2 | sg13g2_nor2_1 | rise to fall, negative_unate | 82.21 | 81.51 | -0.8 | yes | 82.98 | +0.9 | -12.5 |
| nand_nor | fall | 3 | sg13g2_nand2_1 | fall to rise, negative_unate | 77.92 | 74.83 | -4.0 | yes | 77.58 | -0.4 | -11.1 |
| nand_nor | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 73.15 | 67.38 | -7.9 | no, listed | 63.53 | -13.2 | -19.3 |
| xor_path | rise | 1 | sg13g2_xor2_1 | rise to rise, positive_unate | 194.10 | 192.68 | -0.7 | yes | 204.63 | +5.4 | -1.5 |
| xor_path | rise | 2 | sg13g2_xor2_1 | rise to rise, positive_unate | 199.68 | 193.98 | -2.9 | yes | 204.73 | +2.5 | -12.3 |
| xor_path | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 99.20 | 95.84 | -3.4 | yes | 83.50 | -15.8 | -20.7 |
| xor_path | fall | 1 | sg13g2_xor2_1 | fall to fall, positive_unate | 163.06 | 162.68 | -0.2 | yes | 162.16 | -0.6 | -0.3 |
| xor_path | fall | 2 | sg13g2_xor2_1 | fall to fall, positive_unate | 139.69 | 139.83 | +0.1 | yes | 141.54 | +1.3 | -4.8 |
| xor_path | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 69.20 | 69.02 | -0.3 | yes | 63.01 | -8.9 | -11.7 |
| inv_chain | rise | path |  |  | 303.14 | 296.16 | -2.3 | yes | 293.34 | -3.2 | -9.9 |
| inv_chain | fall | path |  |  | 314.61 | 305.61 | -2.9 | yes | 300.01 | -4.6 | -10.9 |
| nand_nor | rise | path |  |  | 488.03 | 471.16 | -3.5 | yes | 471.11 | -3.5 | -11.4 |
| nand_nor | fall | path |  |  | 333.67 | 323.63 | -3.0 | yes | 316.79 | -5.1 | -10.4 |
| xor_path | rise | path |  |  | 493.20 | 482.50 | -2.2 | yes | 492.86 | -0.1 | -10.3 |
| xor_path | fall | path |  |  | 372.16 | 371.53 | -0.2 | yes | 366.71 | -1.5 | -4.3 |

The kit's Liberty on the same decks, reported and not judged:

| Stages | Worst (%) | Where |
|---|---|---|
| ramp-driven (stage 1) | -7.5% | inv_chain fall stage 1 |
| gate-driven | -15.8% | xor_path rise stage 3 |
| whole paths | -5.1% | nand_nor fall |

With each load gate's output open, as write_path_spice exports it, our Liberty's worst stage is -20.7% (xor_path rise stage 3) and its worst path -11.4% (nand_nor rise), outside the gate (brief:delays:open_output).

Each listed stage driven by its own input from the path deck, into its real receivers and into one capacitor of report_dcalc's load:

| Stage | Ours (%) | Input edge, deck (ps) | Input edge, report_dcalc (ps) | Load (fF) | Delay, real (ps) | Delay, lumped (ps) | Edge into real (ps) | Edge into lumped (ps) | Edge, report_dcalc (ps) |
|---|---|---|---|---|---|---|---|---|---|
| inv_chain rise stage 2 | +5.8% | 56.9 | 53.9 | 11.60 | 70.07 | 70.11 | 68.0 | 61.4 | 57.2 |
| inv_chain rise stage 3 | -7.5% | 68.0 | 55.7 | 11.23 | 73.05 | 73.07 | 59.2 | 55.1 | 43.5 |
| inv_chain rise stage 4 | -7.1% | 59.2 | 43.0 | 10.67 | 70.22 | 70.22 | 59.2 | 59.0 | 51.8 |
| inv_chain fall stage 3 | -5.1% | 58.9 | 45.4 | 11.60 | 73.04 | 73.06 | 69.2 | 62.5 | 55.6 |
| inv_chain fall stage 4 | -8.8% | 69.2 | 54.1 | 10.67 | 71.59 | 71.59 | 53.7 | 53.6 | 41.8 |
| nand_nor rise stage 3 | -7.4% | 150.6 | 115.8 | 11.23 | 136.12 | 135.36 | 123.4 | 107.8 | 88.2 |
| nand_nor fall stage 4 | -7.9% | 73.4 | 57.9 | 10.67 | 73.15 | 73.15 | 54.5 | 54.4 | 42.6 |

## slow

Worst stage: -5.8%

Worst path: -2.8%

The worst stage is nand_nor rise stage 3 and the worst path nand_nor rise, with mos_ss models, 1.08 V and 125 °C.

| Path | Edge | Stage | Cell | Arc | ngspice (ps) | Ours (ps) | Ours (%) | Within | Kit (ps) | Kit (%) | Open outputs (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_chain | rise | 1 | sg13g2_inv_1 | rise to fall, negative_unate | 116.93 | 116.34 | -0.5 | yes | 110.27 | -5.7 | -0.1 |
| inv_chain | rise | 2 | sg13g2_inv_1 | fall to rise, negative_unate | 106.63 | 110.50 | +3.6 | yes | 110.89 | +4.0 | -7.8 |
| inv_chain | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 114.27 | 108.78 | -4.8 | yes | 111.17 | -2.7 | -15.8 |
| inv_chain | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 112.64 | 107.47 | -4.6 | yes | 100.22 | -11.0 | -12.4 |
| inv_chain | fall | 1 | sg13g2_inv_1 | fall to rise, negative_unate | 126.37 | 125.81 | -0.4 | yes | 117.10 | -7.3 | +0.0 |
| inv_chain | fall | 2 | sg13g2_inv_1 | rise to fall, negative_unate | 111.10 | 111.59 | +0.4 | yes | 111.83 | +0.7 | -13.1 |
| inv_chain | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 114.07 | 109.45 | -4.0 | yes | 111.27 | -2.5 | -11.6 |
| inv_chain | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 114.99 | 109.08 | -5.1 | no, listed | 102.05 | -11.3 | -16.0 |
| nand_nor | rise | 1 | sg13g2_nand2_1 | rise to fall, negative_unate | 160.85 | 159.55 | -0.8 | yes | 161.80 | +0.6 | -1.0 |
| nand_nor | rise | 2 | sg13g2_nor2_1 | fall to rise, negative_unate | 220.16 | 215.83 | -2.0 | yes | 218.84 | -0.6 | -10.7 |
| nand_nor | rise | 3 | sg13g2_nand2_1 | rise to fall, negative_unate | 212.56 | 200.19 | -5.8 | no, listed | 197.67 | -7.0 | -15.6 |
| nand_nor | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 151.79 | 149.15 | -1.7 | yes | 128.33 | -15.5 | -13.0 |
| nand_nor | fall | 1 | sg13g2_nand2_1 | fall to rise, negative_unate | 131.29 | 130.70 | -0.4 | yes | 121.26 | -7.6 | -0.1 |
| nand_nor | fall | 2 | sg13g2_nor2_1 | rise to fall, negative_unate | 126.61 | 125.03 | -1.2 | yes | 124.54 | -1.6 | -12.2 |
| nand_nor | fall | 3 | sg13g2_nand2_1 | fall to rise, negative_unate | 122.09 | 119.53 | -2.1 | yes | 118.52 | -2.9 | -9.3 |
| nand_nor | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 117.78 | 112.92 | -4.1 | yes | 103.38 | -12.2 | -14.9 |
| xor_path | rise | 1 | sg13g2_xor2_1 | rise to rise, positive_unate | 278.76 | 276.37 | -0.9 | yes | 293.35 | +5.2 | -1.4 |
| xor_path | rise | 2 | sg13g2_xor2_1 | rise to rise, positive_unate | 313.43 | 308.74 | -1.5 | yes | 317.19 | +1.2 | -10.6 |
| xor_path | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 159.56 | 157.09 | -1.5 | yes | 135.50 | -15.1 | -18.2 |
| xor_path | fall | 1 | sg13g2_xor2_1 | fall to fall, positive_unate | 237.45 | 236.94 | -0.2 | yes | 234.95 | -1.1 | -0.2 |
| xor_path | fall | 2 | sg13g2_xor2_1 | fall to fall, positive_unate | 221.93 | 223.14 | +0.5 | yes | 222.41 | +0.2 | -4.4 |
| xor_path | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 111.19 | 113.96 | +2.5 | yes | 102.83 | -7.5 | -9.2 |
| inv_chain | rise | path |  |  | 450.65 | 443.09 | -1.7 | yes | 432.55 | -4.0 | -9.3 |
| inv_chain | fall | path |  |  | 466.71 | 455.93 | -2.3 | yes | 442.25 | -5.2 | -10.3 |
| nand_nor | rise | path |  |  | 745.54 | 724.72 | -2.8 | yes | 706.64 | -5.2 | -10.7 |
| nand_nor | fall | path |  |  | 497.95 | 488.18 | -2.0 | yes | 467.70 | -6.1 | -9.2 |
| xor_path | rise | path |  |  | 751.96 | 742.20 | -1.3 | yes | 746.04 | -0.8 | -9.2 |
| xor_path | fall | path |  |  | 570.78 | 574.04 | +0.6 | yes | 560.19 | -1.9 | -3.8 |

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
| inv_chain fall stage 4 | -5.1% | 100.7 | 84.3 | 10.67 | 114.99 | 114.96 | 86.4 | 86.3 | 70.2 |
| nand_nor rise stage 3 | -5.8% | 215.4 | 173.7 | 10.56 | 212.56 | 210.86 | 187.6 | 166.6 | 142.5 |

## fast

Worst stage: -12.7%

Worst path: -6.0%

The worst stage is inv_chain fall stage 4 and the worst path nand_nor rise, with mos_ff models, 1.32 V and -40 °C.

| Path | Edge | Stage | Cell | Arc | ngspice (ps) | Ours (ps) | Ours (%) | Within | Kit (ps) | Kit (%) | Open outputs (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_chain | rise | 1 | sg13g2_inv_1 | rise to fall, negative_unate | 69.33 | 69.06 | -0.4 | yes | 66.85 | -3.6 | -0.9 |
| inv_chain | rise | 2 | sg13g2_inv_1 | fall to rise, negative_unate | 48.32 | 50.05 | +3.6 | yes | 53.40 | +10.5 | -8.7 |
| inv_chain | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 48.93 | 43.46 | -11.2 | no, listed | 49.84 | +1.9 | -22.0 |
| inv_chain | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 45.37 | 40.09 | -11.6 | no, listed | 40.35 | -11.1 | -20.1 |
| inv_chain | fall | 1 | sg13g2_inv_1 | fall to rise, negative_unate | 72.30 | 72.01 | -0.4 | yes | 68.39 | -5.4 | -0.9 |
| inv_chain | fall | 2 | sg13g2_inv_1 | rise to fall, negative_unate | 49.86 | 49.90 | +0.1 | yes | 53.25 | +6.8 | -13.8 |
| inv_chain | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 48.65 | 44.48 | -8.6 | no, listed | 50.45 | +3.7 | -16.9 |
| inv_chain | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 46.51 | 40.60 | -12.7 | no, listed | 39.87 | -14.3 | -23.6 |
| nand_nor | rise | 1 | sg13g2_nand2_1 | rise to fall, negative_unate | 90.78 | 90.14 | -0.7 | yes | 93.59 | +3.1 | -1.8 |
| nand_nor | rise | 2 | sg13g2_nor2_1 | fall to rise, negative_unate | 92.38 | 89.98 | -2.6 | yes | 96.69 | +4.7 | -12.0 |
| nand_nor | rise | 3 | sg13g2_nand2_1 | rise to fall, negative_unate | 92.07 | 82.03 | -10.9 | no, listed | 92.06 | -0.0 | -20.6 |
| nand_nor | rise | 4 | sg13g2_inv_1 | fall to rise, negative_unate | 60.07 | 53.36 | -11.2 | no, listed | 50.80 | -15.4 | -22.7 |
| nand_nor | fall | 1 | sg13g2_nand2_1 | fall to rise, negative_unate | 74.47 | 74.22 | -0.3 | yes | 70.49 | -5.4 | -0.9 |
| nand_nor | fall | 2 | sg13g2_nor2_1 | rise to fall, negative_unate | 55.94 | 54.81 | -2.0 | yes | 59.06 | +5.6 | -13.6 |
| nand_nor | fall | 3 | sg13g2_nand2_1 | fall to rise, negative_unate | 51.92 | 48.00 | -7.6 | no, listed | 53.03 | +2.1 | -15.4 |
| nand_nor | fall | 4 | sg13g2_inv_1 | rise to fall, negative_unate | 47.40 | 41.60 | -12.2 | no, listed | 40.32 | -14.9 | -23.0 |
| xor_path | rise | 1 | sg13g2_xor2_1 | rise to rise, positive_unate | 136.37 | 135.38 | -0.7 | yes | 144.01 | +5.6 | -1.8 |
| xor_path | rise | 2 | sg13g2_xor2_1 | rise to rise, positive_unate | 128.66 | 122.88 | -4.5 | yes | 133.40 | +3.7 | -13.9 |
| xor_path | rise | 3 | sg13g2_inv_1 | rise to fall, negative_unate | 62.88 | 58.11 | -7.6 | no, listed | 53.06 | -15.6 | -24.1 |
| xor_path | fall | 1 | sg13g2_xor2_1 | fall to fall, positive_unate | 112.22 | 111.95 | -0.2 | yes | 113.63 | +1.3 | -0.5 |
| xor_path | fall | 2 | sg13g2_xor2_1 | fall to fall, positive_unate | 91.18 | 90.06 | -1.2 | yes | 93.78 | +2.9 | -6.4 |
| xor_path | fall | 3 | sg13g2_inv_1 | fall to rise, negative_unate | 44.84 | 42.56 | -5.1 | no, listed | 40.22 | -10.3 | -16.5 |
| inv_chain | rise | path |  |  | 212.14 | 202.66 | -4.5 | yes | 210.44 | -0.8 | -12.1 |
| inv_chain | fall | path |  |  | 217.51 | 206.99 | -4.8 | yes | 211.96 | -2.6 | -12.8 |
| nand_nor | rise | path |  |  | 335.50 | 315.51 | -6.0 | yes | 333.14 | -0.7 | -13.9 |
| nand_nor | fall | path |  |  | 229.93 | 218.63 | -4.9 | yes | 222.90 | -3.1 | -12.3 |
| xor_path | rise | path |  |  | 328.16 | 316.37 | -3.6 | yes | 330.47 | +0.7 | -11.4 |
| xor_path | fall | path |  |  | 248.47 | 244.57 | -1.6 | yes | 247.63 | -0.3 | -5.9 |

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
| inv_chain rise stage 3 | -11.2% | 48.6 | 37.8 | 11.90 | 48.93 | 48.98 | 42.4 | 38.5 | 30.3 |
| inv_chain rise stage 4 | -11.6% | 42.4 | 29.6 | 10.66 | 45.37 | 45.36 | 39.2 | 39.1 | 33.5 |
| inv_chain fall stage 3 | -8.6% | 42.8 | 32.6 | 12.20 | 48.65 | 48.66 | 48.9 | 42.8 | 37.4 |
| inv_chain fall stage 4 | -12.7% | 48.9 | 36.3 | 10.66 | 46.51 | 46.51 | 36.2 | 36.1 | 27.9 |
| nand_nor rise stage 3 | -10.9% | 104.0 | 77.8 | 11.90 | 92.07 | 91.43 | 91.8 | 76.2 | 62.1 |
| nand_nor rise stage 4 | -11.2% | 91.9 | 60.2 | 10.67 | 60.07 | 60.07 | 50.9 | 50.8 | 40.5 |
| nand_nor fall stage 3 | -7.6% | 47.3 | 35.9 | 12.20 | 51.92 | 51.89 | 51.6 | 45.2 | 39.5 |
| nand_nor fall stage 4 | -12.2% | 51.6 | 38.2 | 10.66 | 47.40 | 47.40 | 36.7 | 36.6 | 28.2 |
| xor_path rise stage 3 | -7.6% | 103.4 | 77.4 | 10.66 | 62.88 | 62.86 | 49.2 | 49.1 | 38.6 |
| xor_path fall stage 3 | -5.1% | 39.7 | 34.6 | 10.66 | 44.84 | 44.84 | 39.1 | 39.0 | 34.2 |

## Timing flows at fast

The same real decks at fast against report_dcalc from the timing flow as it was before every net had a *RES section and before the held edges were disabled, and with each fault mended alone (`make flows`). The flow as on main loses the wire of every partly annotated net and takes each pin's slew over every arc into it.

| Flow | SPEF | Held edges disabled | Liberty | Worst stage | Worst path |
|---|---|---|---|---|---|
| as on main | *CAP only | no | ours | +23.1% (xor_path fall stage 3) | -8.2% (nand_nor rise) |
| partial SPEF, held | *CAP only | yes | ours | -15.5% (inv_chain fall stage 4) | -9.3% (nand_nor rise) |
| full SPEF, not held | star with *RES | no | ours | +28.6% (xor_path fall stage 3) | +9.2% (xor_path fall) |
| gate flow | star with *RES | yes | ours | -12.7% (inv_chain fall stage 4) | -6.0% (nand_nor rise) |
| gate flow, kit | star with *RES | yes | kit | -15.6% (xor_path rise stage 3) | -3.1% (nand_nor fall) |
