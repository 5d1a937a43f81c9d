# Our Liberty at the slow and fast corners

The same characterizer, refinement and unseen-point gate as at typ (reports/liberty_typ.md), each corner driven by the driver waveform of its own run.

## Our Liberty at slow

Made by `make liberty-report` at commit 949dc6a, with mos_ss models, 1.08 V and 125 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform. The characterization ran 72 ngspice processes in 236 s on 2 workers.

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
| sg13g2_xor2_1 | A | rise | 1 | 7 | 10 | 4.02 |
| sg13g2_xor2_1 | A | fall | 1 | 7 | 10 | 4.38 |
| sg13g2_xor2_1 | B | rise | 1 | 7 | 10 | 4.14 |
| sg13g2_xor2_1 | B | fall | 1 | 7 | 10 | 4.82 |
| sg13g2_inv_1 | A | rise | 2 | 11 | 10 | 5.73, 3.98 |
| sg13g2_inv_1 | A | fall | 2 | 11 | 10 | 5.97, 4.05 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 3.20 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 3.02 |
| sg13g2_nand2_1 | A | rise | 2 | 9 | 10 | 5.41, 4.92 |
| sg13g2_nand2_1 | A | fall | 1 | 7 | 10 | 4.99 |
| sg13g2_nand2_1 | B | rise | 2 | 8 | 10 | 5.29, 4.88 |
| sg13g2_nand2_1 | B | fall | 1 | 7 | 10 | 4.61 |
| sg13g2_nor2_1 | A | rise | 1 | 7 | 10 | 4.19 |
| sg13g2_nor2_1 | A | fall | 2 | 8 | 10 | 5.20, 4.75 |
| sg13g2_nor2_1 | B | rise | 1 | 7 | 10 | 4.89 |
| sg13g2_nor2_1 | B | fall | 2 | 9 | 10 | 5.51, 4.89 |

### Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 0.0688 | 0.0024 | 60.31 | 62.85 | -4.05 | -2.55 |
| sg13g2_inv_1 | cell_rise | 0.0688 | 0.0024 | 62.74 | 65.33 | -3.97 | -2.59 |
| sg13g2_inv_1 | fall_transition | 0.2842 | 0.0024 | 85.45 | 89.05 | -4.04 | -3.60 |
| sg13g2_inv_1 | rise_transition | 0.2842 | 0.0024 | 91.75 | 95.56 | -3.98 | -3.81 |
| sg13g2_buf_1 | cell_fall | 0.3525 | 0.0024 | 207.92 | 214.14 | -2.91 | -6.23 |
| sg13g2_buf_1 | cell_rise | 0.3525 | 0.0024 | 209.30 | 215.74 | -2.98 | -6.44 |
| sg13g2_buf_1 | fall_transition | 0.7981 | 0.0024 | 62.39 | 64.34 | -3.02 | -1.94 |
| sg13g2_buf_1 | rise_transition | 0.7981 | 0.0024 | 67.42 | 69.65 | -3.20 | -2.23 |
| sg13g2_nand2_1 | cell_fall | 1.8071 | 0.0364 | 968.00 | 1011.41 | -4.29 | -43.41 |
| sg13g2_nand2_1 | cell_rise | 0.7981 | 0.0364 | 583.85 | 611.58 | -4.53 | -27.73 |
| sg13g2_nand2_1 | fall_transition | 0.3525 | 0.0024 | 123.89 | 130.39 | -4.99 | -6.50 |
| sg13g2_nand2_1 | rise_transition | 0.7981 | 0.0182 | 343.51 | 361.27 | -4.92 | -17.76 |
| sg13g2_nor2_1 | cell_fall | 0.7981 | 0.0364 | 561.20 | 587.65 | -4.50 | -26.45 |
| sg13g2_nor2_1 | cell_rise | 1.8071 | 0.0364 | 1058.84 | 1107.45 | -4.39 | -48.61 |
| sg13g2_nor2_1 | fall_transition | 0.7981 | 0.0182 | 315.00 | 331.18 | -4.89 | -16.19 |
| sg13g2_nor2_1 | rise_transition | 1.8071 | 0.0182 | 658.81 | 692.70 | -4.89 | -33.89 |
| sg13g2_xor2_1 | cell_fall | 1.8071 | 0.0364 | 1011.64 | 1055.61 | -4.17 | -43.97 |
| sg13g2_xor2_1 | cell_rise | 1.8071 | 0.0364 | 1007.22 | 1047.35 | -3.83 | -40.13 |
| sg13g2_xor2_1 | fall_transition | 1.8071 | 0.0182 | 608.94 | 639.80 | -4.82 | -30.86 |
| sg13g2_xor2_1 | rise_transition | 1.8071 | 0.0182 | 567.24 | 591.73 | -4.14 | -24.49 |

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

### Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's slow tables at 2.83% (at most 25%).

## Our Liberty at fast

Made by `make liberty-report` at commit 949dc6a, with mos_ff models, 1.32 V and -40 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform. The characterization ran 87 ngspice processes in 281 s on 2 workers.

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
| sg13g2_xor2_1 | A | rise | 1 | 7 | 10 | 3.94 |
| sg13g2_xor2_1 | A | fall | 1 | 7 | 10 | 4.71 |
| sg13g2_xor2_1 | B | rise | 1 | 7 | 10 | 3.92 |
| sg13g2_xor2_1 | B | fall | 2 | 8 | 10 | 5.12, 4.94 |
| sg13g2_inv_1 | A | rise | 2 | 11 | 10 | 5.91, 6.60 |
| sg13g2_inv_1 | A | fall | 2 | 12 | 10 | 6.20, 4.80 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 5.23 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 5.57 |
| sg13g2_nand2_1 | A | rise | 2 | 12 | 10 | 5.80, 5.00 |
| sg13g2_nand2_1 | A | fall | 2 | 9 | 10 | 5.62, 4.97 |
| sg13g2_nand2_1 | B | rise | 2 | 11 | 10 | 5.82, 4.94 |
| sg13g2_nand2_1 | B | fall | 2 | 8 | 10 | 5.05, 4.77 |
| sg13g2_nor2_1 | A | rise | 1 | 7 | 10 | 4.37 |
| sg13g2_nor2_1 | A | fall | 2 | 11 | 10 | 6.07, 4.99 |
| sg13g2_nor2_1 | B | rise | 2 | 8 | 10 | 5.29, 4.61 |
| sg13g2_nor2_1 | B | fall | 2 | 12 | 10 | 6.15, 5.06 |

### Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 0.0688 | 0.0024 | 31.69 | 33.28 | -4.80 | -1.60 |
| sg13g2_inv_1 | cell_rise | 0.0688 | 0.0052 | 42.19 | 43.86 | -3.81 | -1.67 |
| sg13g2_inv_1 | fall_transition | 1.4571 | 0.0723 | 484.79 | 506.73 | -4.33 | -21.94 |
| sg13g2_inv_1 | rise_transition | 0.0688 | 0.0024 | 25.50 | 27.30 | -6.60 | -1.80 |
| sg13g2_buf_1 | cell_fall | 0.1557 | 0.0024 | 77.11 | 79.26 | -2.71 | -2.15 |
| sg13g2_buf_1 | cell_rise | 0.1557 | 0.0024 | 78.05 | 80.32 | -2.82 | -2.27 |
| sg13g2_buf_1 | fall_transition | 0.1557 | 0.0024 | 18.54 | 19.63 | -5.57 | -1.09 |
| sg13g2_buf_1 | rise_transition | 0.1557 | 0.0024 | 19.86 | 20.95 | -5.23 | -1.10 |
| sg13g2_nand2_1 | cell_fall | 0.7981 | 0.0364 | 376.86 | 394.92 | -4.57 | -18.06 |
| sg13g2_nand2_1 | cell_rise | 0.0688 | 0.0024 | 34.88 | 36.72 | -5.00 | -1.84 |
| sg13g2_nand2_1 | fall_transition | 0.3525 | 0.0094 | 116.28 | 122.36 | -4.97 | -6.08 |
| sg13g2_nand2_1 | rise_transition | 0.3525 | 0.0182 | 136.68 | 143.79 | -4.94 | -7.11 |
| sg13g2_nor2_1 | cell_fall | 0.0688 | 0.0024 | 34.80 | 36.66 | -5.06 | -1.85 |
| sg13g2_nor2_1 | cell_rise | 0.7981 | 0.0364 | 397.83 | 417.05 | -4.61 | -19.22 |
| sg13g2_nor2_1 | fall_transition | 0.3525 | 0.0182 | 124.44 | 130.97 | -4.99 | -6.53 |
| sg13g2_nor2_1 | rise_transition | 0.7981 | 0.0182 | 257.33 | 269.71 | -4.59 | -12.38 |
| sg13g2_xor2_1 | cell_fall | 1.8071 | 0.0723 | 784.54 | 819.38 | -4.25 | -34.84 |
| sg13g2_xor2_1 | cell_rise | 0.3525 | 0.0182 | 188.08 | 195.40 | -3.74 | -7.31 |
| sg13g2_xor2_1 | fall_transition | 1.8071 | 0.0723 | 668.32 | 703.06 | -4.94 | -34.74 |
| sg13g2_xor2_1 | rise_transition | 1.8071 | 0.0723 | 668.76 | 696.21 | -3.94 | -27.45 |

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

### Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's fast tables at 4.27% (at most 25%).
