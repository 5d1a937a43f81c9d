# Our Liberty at the slow and fast corners

The same characterizer, refinement and unseen-point gate as at typ (reports/liberty_typ.md), each corner driven by the driver waveform of its own run.

## Our Liberty at slow

Made by `make study` at commit 80466e2, with mos_ss models, 1.08 V and 125 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform. The characterization ran 54 ngspice processes in 59 s on 6 workers.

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
| sg13g2_xor2_1 | A | rise | 1 | 7 | 10 | 2.58 |
| sg13g2_xor2_1 | A | fall | 1 | 7 | 10 | 2.92 |
| sg13g2_xor2_1 | B | rise | 1 | 7 | 10 | 2.96 |
| sg13g2_xor2_1 | B | fall | 1 | 7 | 10 | 3.59 |
| sg13g2_inv_1 | A | rise | 1 | 7 | 10 | 4.15 |
| sg13g2_inv_1 | A | fall | 1 | 7 | 10 | 3.73 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 4.13 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 4.48 |
| sg13g2_nand2_1 | A | rise | 1 | 7 | 10 | 3.74 |
| sg13g2_nand2_1 | A | fall | 1 | 7 | 10 | 2.93 |
| sg13g2_nand2_1 | B | rise | 1 | 7 | 10 | 3.23 |
| sg13g2_nand2_1 | B | fall | 1 | 7 | 10 | 2.94 |
| sg13g2_nor2_1 | A | rise | 1 | 7 | 10 | 3.04 |
| sg13g2_nor2_1 | A | fall | 1 | 7 | 10 | 3.05 |
| sg13g2_nor2_1 | B | rise | 1 | 7 | 10 | 3.01 |
| sg13g2_nor2_1 | B | fall | 1 | 7 | 10 | 3.51 |

### Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 1.8071 | 0.0024 | 224.33 | 233.01 | -3.73 | -8.68 |
| sg13g2_inv_1 | cell_rise | 1.8071 | 0.0024 | 201.73 | 210.46 | -4.15 | -8.73 |
| sg13g2_inv_1 | fall_transition | 0.7981 | 0.0024 | 134.97 | 139.20 | -3.04 | -4.23 |
| sg13g2_inv_1 | rise_transition | 0.7981 | 0.0024 | 142.92 | 147.30 | -2.97 | -4.38 |
| sg13g2_buf_1 | cell_fall | 0.7981 | 0.0024 | 262.57 | 269.21 | -2.47 | -6.65 |
| sg13g2_buf_1 | cell_rise | 1.8071 | 0.0024 | 380.70 | 389.86 | -2.35 | -9.16 |
| sg13g2_buf_1 | fall_transition | 1.8071 | 0.0024 | 84.29 | 88.25 | -4.48 | -3.96 |
| sg13g2_buf_1 | rise_transition | 2.1570 | 0.0031 | 101.58 | 105.96 | -4.13 | -4.38 |
| sg13g2_nand2_1 | cell_fall | 0.7981 | 0.0024 | 230.83 | 237.83 | -2.94 | -7.00 |
| sg13g2_nand2_1 | cell_rise | 1.8071 | 0.0024 | 224.84 | 233.58 | -3.74 | -8.74 |
| sg13g2_nand2_1 | fall_transition | 1.8071 | 0.0024 | 242.30 | 249.32 | -2.82 | -7.02 |
| sg13g2_nand2_1 | rise_transition | 1.8071 | 0.0024 | 263.48 | 270.60 | -2.63 | -7.12 |
| sg13g2_nor2_1 | cell_fall | 1.8071 | 0.0024 | 239.13 | 247.84 | -3.51 | -8.71 |
| sg13g2_nor2_1 | cell_rise | 0.7981 | 0.0024 | 231.54 | 238.81 | -3.04 | -7.27 |
| sg13g2_nor2_1 | fall_transition | 0.0688 | 0.0024 | 40.08 | 41.17 | -2.64 | -1.09 |
| sg13g2_nor2_1 | rise_transition | 1.8071 | 0.0024 | 260.94 | 267.14 | -2.32 | -6.20 |
| sg13g2_xor2_1 | cell_fall | 1.8071 | 0.0182 | 680.22 | 698.35 | -2.60 | -18.13 |
| sg13g2_xor2_1 | cell_rise | 0.7981 | 0.0024 | 246.61 | 254.13 | -2.96 | -7.52 |
| sg13g2_xor2_1 | fall_transition | 1.4571 | 0.0017 | 82.90 | 85.99 | -3.59 | -3.09 |
| sg13g2_xor2_1 | rise_transition | 1.4571 | 0.0017 | 98.02 | 100.51 | -2.48 | -2.49 |

### Pin capacitance

rise_capacitance and fall_capacitance are the lumped values that give an inv_1 driver the same 50% delay as the real pin, with the pin's cell loaded by four inv_1. The full-swing charge over the supply is given beside them.

| Cell | Pin | Rise by delay (fF) | Fall by delay (fF) | Charge over swing (fF) | Ratio |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 2.565 | 2.462 | 3.557 | 1.42 |
| sg13g2_buf_1 | A | 1.869 | 1.803 | 2.653 | 1.45 |
| sg13g2_nand2_1 | A | 2.548 | 2.425 | 3.498 | 1.41 |
| sg13g2_nand2_1 | B | 2.514 | 2.467 | 3.459 | 1.39 |
| sg13g2_nor2_1 | A | 2.571 | 2.402 | 3.367 | 1.35 |
| sg13g2_nor2_1 | B | 2.495 | 2.411 | 3.557 | 1.45 |
| sg13g2_xor2_1 | A | 4.699 | 4.532 | 5.513 | 1.19 |
| sg13g2_xor2_1 | B | 4.590 | 4.035 | 4.954 | 1.15 |

### One stage

An inv_1 driving four inv_1, each of which drives four more, with the driver waveform at 96.6 ps on its input: report_dcalc with our Liberty against ngspice. Each delay is held to the stage bound of 5% or 2 ps, and each slew is reported, because OpenSTA loads the driver with lumped pin capacitance.

| Figure | ngspice (ps) | report_dcalc (ps) | Error (ps) | Error (%) | Within |
|---|---|---|---|---|---|
| delay_rise | 125.60 | 124.02 | -1.58 | -1.3 | yes |
| delay_fall | 114.67 | 113.24 | -1.43 | -1.2 | yes |
| slew_rise | 112.07 | 102.55 | -9.52 | -8.5 | reported |
| slew_fall | 91.71 | 85.39 | -6.32 | -6.9 | reported |

### Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's slow tables at 3.67% (at most 25%).

## Our Liberty at fast

Made by `make study` at commit 80466e2, with mos_ff models, 1.32 V and -40 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform. The characterization ran 120 ngspice processes in 74 s on 6 workers.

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
| sg13g2_xor2_1 | A | rise | 2 | 8 | 10 | 5.33, 3.57 |
| sg13g2_xor2_1 | A | fall | 4 | 10 | 10 | 7.63, 6.04, 7.83, 4.48 |
| sg13g2_xor2_1 | B | rise | 3 | 9 | 10 | 5.95, 5.50, 4.98 |
| sg13g2_xor2_1 | B | fall | 3 | 9 | 10 | 6.59, 7.92, 4.61 |
| sg13g2_inv_1 | A | rise | 1 | 7 | 10 | 4.76 |
| sg13g2_inv_1 | A | fall | 1 | 7 | 10 | 3.70 |
| sg13g2_buf_1 | A | rise | 2 | 9 | 10 | 6.55, 4.83 |
| sg13g2_buf_1 | A | fall | 5 | 11 | 10 | 6.29, 7.06, 6.42, 6.15, 4.07 |
| sg13g2_nand2_1 | A | rise | 2 | 8 | 10 | 5.50, 4.26 |
| sg13g2_nand2_1 | A | fall | 1 | 7 | 10 | 2.82 |
| sg13g2_nand2_1 | B | rise | 1 | 7 | 10 | 3.53 |
| sg13g2_nand2_1 | B | fall | 1 | 7 | 10 | 2.89 |
| sg13g2_nor2_1 | A | rise | 1 | 7 | 10 | 3.22 |
| sg13g2_nor2_1 | A | fall | 1 | 7 | 10 | 3.28 |
| sg13g2_nor2_1 | B | rise | 1 | 7 | 10 | 2.83 |
| sg13g2_nor2_1 | B | fall | 1 | 7 | 10 | 4.29 |

### Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 0.7981 | 0.0024 | 75.66 | 78.57 | -3.70 | -2.91 |
| sg13g2_inv_1 | cell_rise | 1.8071 | 0.0024 | 71.97 | 75.57 | -4.76 | -3.60 |
| sg13g2_inv_1 | fall_transition | 0.3525 | 0.0024 | 50.90 | 52.44 | -2.94 | -1.54 |
| sg13g2_inv_1 | rise_transition | 0.3525 | 0.0024 | 54.75 | 56.37 | -2.87 | -1.62 |
| sg13g2_buf_1 | cell_fall | 0.7981 | 0.0024 | 118.74 | 121.66 | -2.40 | -2.92 |
| sg13g2_buf_1 | cell_rise | 0.3525 | 0.0024 | 94.93 | 96.99 | -2.12 | -2.06 |
| sg13g2_buf_1 | fall_transition | 1.4189 | 0.0017 | 47.12 | 45.28 | +4.07 | +1.84 |
| sg13g2_buf_1 | rise_transition | 1.2822 | 0.0052 | 52.54 | 50.12 | +4.83 | +2.42 |
| sg13g2_nand2_1 | cell_fall | 1.8071 | 0.0364 | 431.56 | 444.42 | -2.89 | -12.85 |
| sg13g2_nand2_1 | cell_rise | 0.7981 | 0.0024 | 63.81 | 66.65 | -4.26 | -2.84 |
| sg13g2_nand2_1 | fall_transition | 0.7981 | 0.0024 | 96.44 | 98.79 | -2.38 | -2.35 |
| sg13g2_nand2_1 | rise_transition | 0.3525 | 0.0024 | 63.66 | 65.53 | -2.85 | -1.87 |
| sg13g2_nor2_1 | cell_fall | 1.8071 | 0.0024 | 90.68 | 94.75 | -4.29 | -4.06 |
| sg13g2_nor2_1 | cell_rise | 1.8071 | 0.0024 | 122.25 | 126.31 | -3.22 | -4.06 |
| sg13g2_nor2_1 | fall_transition | 0.3525 | 0.0024 | 55.58 | 57.09 | -2.64 | -1.51 |
| sg13g2_nor2_1 | rise_transition | 0.6435 | 0.0017 | 86.62 | 88.44 | -2.06 | -1.82 |
| sg13g2_xor2_1 | cell_fall | 0.7981 | 0.0182 | 248.90 | 255.19 | -2.47 | -6.29 |
| sg13g2_xor2_1 | cell_rise | 0.7981 | 0.0182 | 218.60 | 224.41 | -2.59 | -5.81 |
| sg13g2_xor2_1 | fall_transition | 1.8508 | 0.0094 | 70.86 | 74.28 | -4.61 | -3.42 |
| sg13g2_xor2_1 | rise_transition | 1.6977 | 0.0059 | 77.76 | 74.07 | +4.98 | +3.69 |

### Pin capacitance

rise_capacitance and fall_capacitance are the lumped values that give an inv_1 driver the same 50% delay as the real pin, with the pin's cell loaded by four inv_1. The full-swing charge over the supply is given beside them.

| Cell | Pin | Rise by delay (fF) | Fall by delay (fF) | Charge over swing (fF) | Ratio |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 2.866 | 2.789 | 3.954 | 1.40 |
| sg13g2_buf_1 | A | 2.114 | 2.063 | 2.953 | 1.41 |
| sg13g2_nand2_1 | A | 2.829 | 2.746 | 3.954 | 1.42 |
| sg13g2_nand2_1 | B | 2.827 | 2.787 | 3.901 | 1.39 |
| sg13g2_nor2_1 | A | 2.865 | 2.747 | 3.801 | 1.35 |
| sg13g2_nor2_1 | B | 2.790 | 2.702 | 3.954 | 1.44 |
| sg13g2_xor2_1 | A | 5.289 | 5.197 | 6.175 | 1.18 |
| sg13g2_xor2_1 | B | 5.177 | 4.449 | 5.199 | 1.08 |

### One stage

An inv_1 driving four inv_1, each of which drives four more, with the driver waveform at 96.6 ps on its input: report_dcalc with our Liberty against ngspice. Each delay is held to the stage bound of 5% or 2 ps, and each slew is reported, because OpenSTA loads the driver with lumped pin capacitance.

| Figure | ngspice (ps) | report_dcalc (ps) | Error (ps) | Error (%) | Within |
|---|---|---|---|---|---|
| delay_rise | 63.15 | 62.58 | -0.57 | -0.9 | yes |
| delay_fall | 59.64 | 59.13 | -0.51 | -0.8 | yes |
| slew_rise | 62.74 | 53.63 | -9.11 | -14.5 | reported |
| slew_fall | 50.65 | 45.41 | -5.24 | -10.3 | reported |

### Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's fast tables at 1.85% (at most 25%).
