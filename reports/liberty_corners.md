# Our Liberty at the slow and fast corners

The same characterizer, refinement and unseen-point gate as at typ (reports/liberty_typ.md), each corner driven by the driver waveform of its own run.

## Our Liberty at slow

Made by `make study` at commit 6f02a94, with mos_ss models, 1.08 V and 125 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform, the output of an inv_1 into four inv_1. The characterization ran 92 ngspice processes in 83 s on 6 workers.

Cells written: sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_xor2_1. Cells left out: none.

### Cells and arcs

| Cell | Function | Area (µm²) | Arcs (related pin, sense, when) |
|---|---|---|---|
| sg13g2_inv_1 | !A | 5.4432 | A negative_unate |
| sg13g2_buf_1 | A | 7.2576 | A positive_unate |
| sg13g2_nand2_1 | !(A&B) | 7.2576 | A negative_unate; B negative_unate |
| sg13g2_nor2_1 | !(A|B) | 7.2576 | A negative_unate; B negative_unate |
| sg13g2_xor2_1 | (A^B) | 14.5152 | A positive_unate when !B; A negative_unate when B; A non_unate; B positive_unate when !A; B negative_unate when A; B non_unate |

### Index after refinement

| Cell | Pin | Output | Passes | Slews | Loads | Worst unseen error per pass (%) |
|---|---|---|---|---|---|---|
| sg13g2_xor2_1 | A | rise | 1 | 7 | 10 | 4.03 |
| sg13g2_xor2_1 | A | fall | 1 | 7 | 10 | 4.37 |
| sg13g2_xor2_1 | B | rise | 1 | 7 | 10 | 4.14 |
| sg13g2_xor2_1 | B | fall | 1 | 7 | 10 | 4.82 |
| sg13g2_inv_1 | A | rise | 2 | 11 | 10 | 5.74, 3.99 |
| sg13g2_inv_1 | A | fall | 2 | 11 | 10 | 5.99, 4.05 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 3.22 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 3.02 |
| sg13g2_nand2_1 | A | rise | 2 | 9 | 10 | 5.40, 4.93 |
| sg13g2_nand2_1 | A | fall | 1 | 7 | 10 | 4.98 |
| sg13g2_nand2_1 | B | rise | 2 | 8 | 10 | 5.29, 4.89 |
| sg13g2_nand2_1 | B | fall | 1 | 7 | 10 | 4.60 |
| sg13g2_nor2_1 | A | rise | 1 | 7 | 10 | 4.18 |
| sg13g2_nor2_1 | A | fall | 2 | 8 | 10 | 5.19, 4.76 |
| sg13g2_nor2_1 | B | rise | 1 | 7 | 10 | 4.87 |
| sg13g2_nor2_1 | B | fall | 2 | 9 | 10 | 5.52, 4.90 |

### Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 0.0688 | 0.0024 | 60.31 | 62.85 | -4.05 | -2.55 |
| sg13g2_inv_1 | cell_rise | 0.0688 | 0.0024 | 62.73 | 65.32 | -3.96 | -2.59 |
| sg13g2_inv_1 | fall_transition | 0.2842 | 0.0024 | 85.44 | 89.04 | -4.05 | -3.60 |
| sg13g2_inv_1 | rise_transition | 0.2842 | 0.0024 | 91.73 | 95.54 | -3.99 | -3.82 |
| sg13g2_buf_1 | cell_fall | 0.3525 | 0.0024 | 207.86 | 214.09 | -2.91 | -6.23 |
| sg13g2_buf_1 | cell_rise | 0.3525 | 0.0024 | 209.25 | 215.66 | -2.97 | -6.42 |
| sg13g2_buf_1 | fall_transition | 0.7981 | 0.0024 | 62.30 | 64.24 | -3.02 | -1.94 |
| sg13g2_buf_1 | rise_transition | 1.8071 | 0.0024 | 87.27 | 90.17 | -3.22 | -2.90 |
| sg13g2_nand2_1 | cell_fall | 1.8071 | 0.0364 | 967.78 | 1011.26 | -4.30 | -43.48 |
| sg13g2_nand2_1 | cell_rise | 0.7981 | 0.0364 | 583.77 | 611.48 | -4.53 | -27.71 |
| sg13g2_nand2_1 | fall_transition | 0.3525 | 0.0024 | 123.90 | 130.39 | -4.98 | -6.50 |
| sg13g2_nand2_1 | rise_transition | 0.7981 | 0.0182 | 343.55 | 361.35 | -4.93 | -17.80 |
| sg13g2_nor2_1 | cell_fall | 0.7981 | 0.0364 | 561.13 | 587.57 | -4.50 | -26.44 |
| sg13g2_nor2_1 | cell_rise | 1.8071 | 0.0364 | 1058.64 | 1107.29 | -4.39 | -48.65 |
| sg13g2_nor2_1 | fall_transition | 0.7981 | 0.0182 | 315.04 | 331.27 | -4.90 | -16.24 |
| sg13g2_nor2_1 | rise_transition | 1.8071 | 0.0182 | 659.01 | 692.77 | -4.87 | -33.77 |
| sg13g2_xor2_1 | cell_fall | 1.8071 | 0.0364 | 1011.45 | 1055.40 | -4.16 | -43.95 |
| sg13g2_xor2_1 | cell_rise | 1.8071 | 0.0364 | 1007.02 | 1047.10 | -3.83 | -40.08 |
| sg13g2_xor2_1 | fall_transition | 1.8071 | 0.0182 | 609.06 | 639.87 | -4.82 | -30.81 |
| sg13g2_xor2_1 | rise_transition | 1.8071 | 0.0182 | 567.40 | 591.91 | -4.14 | -24.52 |

### Pin capacitance

rise_capacitance and fall_capacitance are the lumped values that give an inv_1 driver the same 50% delay as the real pin, with the pin's cell loaded by four inv_1. The full-swing charge over the supply is given beside them.

| Cell | Pin | Rise by delay (fF) | Fall by delay (fF) | Charge over swing (fF) | Ratio |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 2.573 | 2.468 | 3.557 | 1.41 |
| sg13g2_buf_1 | A | 1.879 | 1.813 | 2.654 | 1.44 |
| sg13g2_nand2_1 | A | 2.556 | 2.431 | 3.525 | 1.41 |
| sg13g2_nand2_1 | B | 2.521 | 2.472 | 3.476 | 1.39 |
| sg13g2_nor2_1 | A | 2.579 | 2.406 | 3.370 | 1.35 |
| sg13g2_nor2_1 | B | 2.503 | 2.418 | 3.557 | 1.45 |
| sg13g2_xor2_1 | A | 4.689 | 4.526 | 5.513 | 1.20 |
| sg13g2_xor2_1 | B | 4.576 | 4.035 | 4.931 | 1.15 |

### One stage

An inv_1 driving four inv_1, each of which drives four more, with the driver waveform at 96.6 ps on its input: report_dcalc with our Liberty against ngspice. Each delay is held to the stage bound of 5% or 2 ps, and each slew is reported, because OpenSTA loads the driver with lumped pin capacitance.

| Figure | ngspice (ps) | report_dcalc (ps) | Error (ps) | Error (%) | Within |
|---|---|---|---|---|---|
| delay_rise | 122.96 | 122.34 | -0.62 | -0.5 | yes |
| delay_fall | 113.96 | 113.29 | -0.67 | -0.6 | yes |
| slew_rise | 91.06 | 85.59 | -5.47 | -6.0 | reported |
| slew_fall | 73.27 | 69.72 | -3.55 | -4.8 | reported |

### Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's slow tables at 2.84% (at most 25%).

## Our Liberty at fast

Made by `make study` at commit 6f02a94, with mos_ff models, 1.32 V and -40 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform, the output of an inv_1 into four inv_1. The characterization ran 110 ngspice processes in 93 s on 6 workers.

Cells written: sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_xor2_1. Cells left out: none.

### Cells and arcs

| Cell | Function | Area (µm²) | Arcs (related pin, sense, when) |
|---|---|---|---|
| sg13g2_inv_1 | !A | 5.4432 | A negative_unate |
| sg13g2_buf_1 | A | 7.2576 | A positive_unate |
| sg13g2_nand2_1 | !(A&B) | 7.2576 | A negative_unate; B negative_unate |
| sg13g2_nor2_1 | !(A|B) | 7.2576 | A negative_unate; B negative_unate |
| sg13g2_xor2_1 | (A^B) | 14.5152 | A positive_unate when !B; A negative_unate when B; A non_unate; B positive_unate when !A; B negative_unate when A; B non_unate |

### Index after refinement

| Cell | Pin | Output | Passes | Slews | Loads | Worst unseen error per pass (%) |
|---|---|---|---|---|---|---|
| sg13g2_xor2_1 | A | rise | 1 | 7 | 10 | 3.92 |
| sg13g2_xor2_1 | A | fall | 1 | 7 | 10 | 4.71 |
| sg13g2_xor2_1 | B | rise | 1 | 7 | 10 | 3.92 |
| sg13g2_xor2_1 | B | fall | 2 | 8 | 10 | 5.11, 4.94 |
| sg13g2_inv_1 | A | rise | 2 | 11 | 10 | 5.92, 6.59 |
| sg13g2_inv_1 | A | fall | 2 | 12 | 10 | 6.20, 4.76 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 5.25 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 5.38 |
| sg13g2_nand2_1 | A | rise | 2 | 12 | 10 | 5.80, 5.05 |
| sg13g2_nand2_1 | A | fall | 2 | 9 | 10 | 5.65, 4.95 |
| sg13g2_nand2_1 | B | rise | 2 | 11 | 10 | 5.82, 4.95 |
| sg13g2_nand2_1 | B | fall | 2 | 8 | 10 | 5.05, 4.78 |
| sg13g2_nor2_1 | A | rise | 1 | 7 | 10 | 4.36 |
| sg13g2_nor2_1 | A | fall | 2 | 12 | 10 | 6.07, 4.19 |
| sg13g2_nor2_1 | B | rise | 2 | 8 | 10 | 5.27, 4.62 |
| sg13g2_nor2_1 | B | fall | 2 | 12 | 10 | 6.14, 5.12 |

### Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 0.0688 | 0.0024 | 31.71 | 33.29 | -4.76 | -1.58 |
| sg13g2_inv_1 | cell_rise | 0.0688 | 0.0052 | 42.20 | 43.87 | -3.82 | -1.67 |
| sg13g2_inv_1 | fall_transition | 0.3866 | 0.0182 | 128.41 | 134.24 | -4.34 | -5.83 |
| sg13g2_inv_1 | rise_transition | 0.0688 | 0.0024 | 25.41 | 27.21 | -6.59 | -1.79 |
| sg13g2_buf_1 | cell_fall | 0.1557 | 0.0024 | 77.10 | 79.25 | -2.72 | -2.16 |
| sg13g2_buf_1 | cell_rise | 0.1557 | 0.0024 | 78.04 | 80.32 | -2.84 | -2.28 |
| sg13g2_buf_1 | fall_transition | 0.1557 | 0.0024 | 18.37 | 19.42 | -5.38 | -1.04 |
| sg13g2_buf_1 | rise_transition | 0.1557 | 0.0024 | 19.66 | 20.75 | -5.25 | -1.09 |
| sg13g2_nand2_1 | cell_fall | 0.7981 | 0.0364 | 376.81 | 394.88 | -4.58 | -18.07 |
| sg13g2_nand2_1 | cell_rise | 0.0688 | 0.0024 | 34.88 | 36.74 | -5.05 | -1.86 |
| sg13g2_nand2_1 | fall_transition | 0.3525 | 0.0094 | 116.25 | 122.30 | -4.95 | -6.05 |
| sg13g2_nand2_1 | rise_transition | 0.3525 | 0.0182 | 136.62 | 143.73 | -4.95 | -7.11 |
| sg13g2_nor2_1 | cell_fall | 0.0688 | 0.0024 | 34.81 | 36.69 | -5.12 | -1.88 |
| sg13g2_nor2_1 | cell_rise | 0.7981 | 0.0364 | 397.78 | 417.04 | -4.62 | -19.26 |
| sg13g2_nor2_1 | fall_transition | 1.4571 | 0.0723 | 489.60 | 511.48 | -4.28 | -21.89 |
| sg13g2_nor2_1 | rise_transition | 0.7981 | 0.0182 | 257.33 | 269.66 | -4.57 | -12.33 |
| sg13g2_xor2_1 | cell_fall | 1.8071 | 0.0723 | 784.39 | 819.26 | -4.26 | -34.87 |
| sg13g2_xor2_1 | cell_rise | 0.3525 | 0.0182 | 188.06 | 195.36 | -3.74 | -7.30 |
| sg13g2_xor2_1 | fall_transition | 1.8071 | 0.0723 | 668.36 | 703.08 | -4.94 | -34.73 |
| sg13g2_xor2_1 | rise_transition | 1.8071 | 0.0723 | 664.14 | 691.24 | -3.92 | -27.10 |

### Pin capacitance

rise_capacitance and fall_capacitance are the lumped values that give an inv_1 driver the same 50% delay as the real pin, with the pin's cell loaded by four inv_1. The full-swing charge over the supply is given beside them.

| Cell | Pin | Rise by delay (fF) | Fall by delay (fF) | Charge over swing (fF) | Ratio |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 2.880 | 2.805 | 3.954 | 1.39 |
| sg13g2_buf_1 | A | 2.134 | 2.085 | 2.953 | 1.40 |
| sg13g2_nand2_1 | A | 2.843 | 2.767 | 3.955 | 1.41 |
| sg13g2_nand2_1 | B | 2.850 | 2.801 | 3.901 | 1.38 |
| sg13g2_nor2_1 | A | 2.878 | 2.773 | 3.802 | 1.35 |
| sg13g2_nor2_1 | B | 2.811 | 2.721 | 3.954 | 1.43 |
| sg13g2_xor2_1 | A | 5.342 | 5.257 | 6.175 | 1.17 |
| sg13g2_xor2_1 | B | 5.256 | 4.486 | 5.196 | 1.07 |

### One stage

An inv_1 driving four inv_1, each of which drives four more, with the driver waveform at 96.6 ps on its input: report_dcalc with our Liberty against ngspice. Each delay is held to the stage bound of 5% or 2 ps, and each slew is reported, because OpenSTA loads the driver with lumped pin capacitance.

| Figure | ngspice (ps) | report_dcalc (ps) | Error (ps) | Error (%) | Within |
|---|---|---|---|---|---|
| delay_rise | 70.58 | 70.02 | -0.56 | -0.8 | yes |
| delay_fall | 67.78 | 67.28 | -0.50 | -0.7 | yes |
| slew_rise | 59.49 | 52.54 | -6.95 | -11.7 | reported |
| slew_fall | 49.02 | 44.60 | -4.42 | -9.0 | reported |

### Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's fast tables at 4.24% (at most 25%).
