# Our Liberty at the slow and fast corners

The same characterizer, refinement and unseen-point gate as at typ (reports/liberty_typ.md), each corner driven by the driver waveform of its own run.

## Our Liberty at slow

Made by `make study` at commit 982fd52, with mos_ss models, 1.08 V and 125 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform. The characterization ran 72 ngspice processes in 118 s on 4 workers.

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
| sg13g2_xor2_1 | A | rise | 1 | 7 | 10 | 4.01 |
| sg13g2_xor2_1 | A | fall | 1 | 7 | 10 | 4.39 |
| sg13g2_xor2_1 | B | rise | 1 | 7 | 10 | 4.14 |
| sg13g2_xor2_1 | B | fall | 1 | 7 | 10 | 4.82 |
| sg13g2_inv_1 | A | rise | 2 | 11 | 10 | 5.65, 3.98 |
| sg13g2_inv_1 | A | fall | 2 | 11 | 10 | 5.95, 4.05 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 3.00 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 2.99 |
| sg13g2_nand2_1 | A | rise | 2 | 9 | 10 | 5.42, 4.89 |
| sg13g2_nand2_1 | A | fall | 1 | 7 | 10 | 4.98 |
| sg13g2_nand2_1 | B | rise | 2 | 8 | 10 | 5.29, 4.85 |
| sg13g2_nand2_1 | B | fall | 1 | 7 | 10 | 4.61 |
| sg13g2_nor2_1 | A | rise | 1 | 7 | 10 | 4.17 |
| sg13g2_nor2_1 | A | fall | 2 | 8 | 10 | 5.17, 4.73 |
| sg13g2_nor2_1 | B | rise | 1 | 7 | 10 | 4.90 |
| sg13g2_nor2_1 | B | fall | 2 | 9 | 10 | 5.51, 4.90 |

### Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 0.0688 | 0.0024 | 60.27 | 62.79 | -4.02 | -2.53 |
| sg13g2_inv_1 | cell_rise | 0.0688 | 0.0024 | 62.73 | 65.32 | -3.97 | -2.59 |
| sg13g2_inv_1 | fall_transition | 0.2842 | 0.0024 | 85.57 | 89.18 | -4.05 | -3.61 |
| sg13g2_inv_1 | rise_transition | 0.2842 | 0.0024 | 91.87 | 95.68 | -3.98 | -3.81 |
| sg13g2_buf_1 | cell_fall | 0.3525 | 0.0024 | 207.88 | 214.09 | -2.90 | -6.21 |
| sg13g2_buf_1 | cell_rise | 0.3525 | 0.0024 | 209.29 | 215.69 | -2.96 | -6.39 |
| sg13g2_buf_1 | fall_transition | 0.7981 | 0.0024 | 62.88 | 64.81 | -2.99 | -1.93 |
| sg13g2_buf_1 | rise_transition | 0.7981 | 0.0024 | 67.95 | 70.05 | -3.00 | -2.10 |
| sg13g2_nand2_1 | cell_fall | 1.8071 | 0.0364 | 967.87 | 1011.31 | -4.29 | -43.44 |
| sg13g2_nand2_1 | cell_rise | 0.7981 | 0.0364 | 583.77 | 611.49 | -4.53 | -27.72 |
| sg13g2_nand2_1 | fall_transition | 0.3525 | 0.0024 | 124.02 | 130.52 | -4.98 | -6.51 |
| sg13g2_nand2_1 | rise_transition | 0.7981 | 0.0182 | 343.71 | 361.39 | -4.89 | -17.68 |
| sg13g2_nor2_1 | cell_fall | 0.7981 | 0.0364 | 561.07 | 587.58 | -4.51 | -26.51 |
| sg13g2_nor2_1 | cell_rise | 1.8071 | 0.0364 | 1058.76 | 1107.35 | -4.39 | -48.59 |
| sg13g2_nor2_1 | fall_transition | 0.7981 | 0.0182 | 315.17 | 331.42 | -4.90 | -16.25 |
| sg13g2_nor2_1 | rise_transition | 1.8071 | 0.0182 | 659.03 | 692.99 | -4.90 | -33.95 |
| sg13g2_xor2_1 | cell_fall | 1.8071 | 0.0364 | 1011.51 | 1055.46 | -4.16 | -43.95 |
| sg13g2_xor2_1 | cell_rise | 1.8071 | 0.0364 | 1007.10 | 1047.28 | -3.84 | -40.18 |
| sg13g2_xor2_1 | fall_transition | 1.8071 | 0.0182 | 609.20 | 640.08 | -4.82 | -30.88 |
| sg13g2_xor2_1 | rise_transition | 1.8071 | 0.0182 | 567.60 | 592.11 | -4.14 | -24.51 |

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
| delay_fall | 113.96 | 113.26 | -0.70 | -0.6 | yes |
| slew_rise | 91.06 | 85.83 | -5.23 | -5.7 | reported |
| slew_fall | 73.27 | 69.86 | -3.41 | -4.7 | reported |

### Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's slow tables at 2.82% (at most 25%).

## Our Liberty at fast

Made by `make study` at commit 982fd52, with mos_ff models, 1.32 V and -40 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform. The characterization ran 87 ngspice processes in 124 s on 4 workers.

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
| sg13g2_xor2_1 | A | rise | 1 | 7 | 10 | 3.86 |
| sg13g2_xor2_1 | A | fall | 1 | 7 | 10 | 4.74 |
| sg13g2_xor2_1 | B | rise | 1 | 7 | 10 | 3.93 |
| sg13g2_xor2_1 | B | fall | 2 | 8 | 10 | 5.02, 4.87 |
| sg13g2_inv_1 | A | rise | 2 | 11 | 10 | 5.81, 6.40 |
| sg13g2_inv_1 | A | fall | 2 | 12 | 10 | 6.17, 4.90 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 3.49 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 3.51 |
| sg13g2_nand2_1 | A | rise | 2 | 12 | 10 | 5.74, 5.03 |
| sg13g2_nand2_1 | A | fall | 2 | 8 | 10 | 5.76, 5.00 |
| sg13g2_nand2_1 | B | rise | 2 | 10 | 10 | 5.82, 4.96 |
| sg13g2_nand2_1 | B | fall | 2 | 8 | 10 | 5.09, 4.83 |
| sg13g2_nor2_1 | A | rise | 1 | 7 | 10 | 4.26 |
| sg13g2_nor2_1 | A | fall | 2 | 11 | 10 | 6.06, 4.98 |
| sg13g2_nor2_1 | B | rise | 2 | 8 | 10 | 5.10, 4.60 |
| sg13g2_nor2_1 | B | fall | 2 | 12 | 10 | 6.11, 5.11 |

### Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 0.0688 | 0.0024 | 31.64 | 33.27 | -4.90 | -1.63 |
| sg13g2_inv_1 | cell_rise | 0.0688 | 0.0052 | 42.15 | 43.84 | -3.86 | -1.69 |
| sg13g2_inv_1 | fall_transition | 0.3866 | 0.0182 | 128.75 | 134.59 | -4.34 | -5.84 |
| sg13g2_inv_1 | rise_transition | 0.0688 | 0.0024 | 25.62 | 27.38 | -6.40 | -1.75 |
| sg13g2_buf_1 | cell_fall | 0.1557 | 0.0024 | 77.09 | 79.25 | -2.73 | -2.17 |
| sg13g2_buf_1 | cell_rise | 0.1557 | 0.0024 | 78.06 | 80.29 | -2.79 | -2.24 |
| sg13g2_buf_1 | fall_transition | 1.8071 | 0.0094 | 65.37 | 67.75 | -3.51 | -2.38 |
| sg13g2_buf_1 | rise_transition | 1.4571 | 0.0045 | 53.93 | 55.88 | -3.49 | -1.95 |
| sg13g2_nand2_1 | cell_fall | 0.7981 | 0.0364 | 376.79 | 394.87 | -4.58 | -18.08 |
| sg13g2_nand2_1 | cell_rise | 0.0688 | 0.0024 | 34.86 | 36.71 | -5.03 | -1.85 |
| sg13g2_nand2_1 | fall_transition | 1.8071 | 0.0723 | 658.51 | 693.15 | -5.00 | -34.64 |
| sg13g2_nand2_1 | rise_transition | 0.1557 | 0.0024 | 47.35 | 49.82 | -4.96 | -2.47 |
| sg13g2_nor2_1 | cell_fall | 0.0688 | 0.0024 | 34.77 | 36.65 | -5.11 | -1.87 |
| sg13g2_nor2_1 | cell_rise | 0.7981 | 0.0364 | 397.77 | 416.97 | -4.60 | -19.20 |
| sg13g2_nor2_1 | fall_transition | 0.3525 | 0.0182 | 124.70 | 131.24 | -4.98 | -6.53 |
| sg13g2_nor2_1 | rise_transition | 0.7981 | 0.0182 | 257.61 | 269.90 | -4.55 | -12.29 |
| sg13g2_xor2_1 | cell_fall | 1.8071 | 0.0723 | 784.32 | 819.28 | -4.27 | -34.96 |
| sg13g2_xor2_1 | cell_rise | 0.7981 | 0.0364 | 356.65 | 370.51 | -3.74 | -13.85 |
| sg13g2_xor2_1 | fall_transition | 1.8071 | 0.0723 | 669.29 | 703.58 | -4.87 | -34.29 |
| sg13g2_xor2_1 | rise_transition | 1.8071 | 0.0723 | 664.84 | 692.05 | -3.93 | -27.21 |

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
| delay_rise | 70.58 | 69.98 | -0.60 | -0.8 | yes |
| delay_fall | 67.78 | 67.24 | -0.54 | -0.8 | yes |
| slew_rise | 59.49 | 52.73 | -6.76 | -11.4 | reported |
| slew_fall | 49.02 | 44.84 | -4.18 | -8.5 | reported |

### Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's fast tables at 4.30% (at most 25%).
