# Our Liberty at typ

Made by `make liberty-report` at commit 949dc6a, with mos_tt models, 1.20 V and 25 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform. The characterization ran 115 ngspice processes in 454 s on 2 workers.

Cells written: sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_xor2_1. Cells left out: none.

## Cells and arcs

| Cell | Function | Area (µm²) | Arcs (related pin, sense, when) |
|---|---|---|---|
| sg13g2_inv_1 | !A | 5.4432 | A negative_unate |
| sg13g2_buf_1 | A | 7.2576 | A positive_unate |
| sg13g2_nand2_1 | !(A&B) | 7.2576 | A negative_unate; B negative_unate |
| sg13g2_nor2_1 | !(A|B) | 7.2576 | A negative_unate; B negative_unate |
| sg13g2_xor2_1 | (A^B) | 14.5152 | A positive_unate when !B; A negative_unate when B; A non_unate; B positive_unate when !A; B negative_unate when A; B non_unate |

## Index after refinement

| Cell | Pin | Output | Passes | Slews | Loads | Worst unseen error per pass (%) |
|---|---|---|---|---|---|---|
| sg13g2_xor2_1 | A | rise | 2 | 9 | 10 | 5.43, 4.61 |
| sg13g2_xor2_1 | A | fall | 2 | 10 | 10 | 6.26, 3.79 |
| sg13g2_xor2_1 | B | rise | 2 | 9 | 10 | 5.47, 4.60 |
| sg13g2_xor2_1 | B | fall | 2 | 12 | 10 | 6.74, 3.66 |
| sg13g2_inv_1 | A | rise | 3 | 13 | 11 | 7.99, 5.63, 4.72 |
| sg13g2_inv_1 | A | fall | 3 | 12 | 11 | 8.25, 5.78, 4.84 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 3.51 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 3.47 |
| sg13g2_nand2_1 | A | rise | 2 | 11 | 10 | 7.20, 4.94 |
| sg13g2_nand2_1 | A | fall | 2 | 11 | 10 | 6.81, 4.55 |
| sg13g2_nand2_1 | B | rise | 2 | 12 | 10 | 6.82, 4.61 |
| sg13g2_nand2_1 | B | fall | 2 | 10 | 10 | 6.24, 4.37 |
| sg13g2_nor2_1 | A | rise | 2 | 8 | 10 | 5.48, 4.76 |
| sg13g2_nor2_1 | A | fall | 2 | 11 | 10 | 7.05, 4.69 |
| sg13g2_nor2_1 | B | rise | 2 | 10 | 10 | 6.23, 4.84 |
| sg13g2_nor2_1 | B | fall | 3 | 11 | 11 | 7.68, 5.28, 4.73 |

## Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 1.4571 | 0.0723 | 784.11 | 816.27 | -3.94 | -32.16 |
| sg13g2_inv_1 | cell_rise | 1.4571 | 0.0723 | 811.86 | 845.34 | -3.96 | -33.48 |
| sg13g2_inv_1 | fall_transition | 0.6436 | 0.0182 | 224.30 | 235.71 | -4.84 | -11.41 |
| sg13g2_inv_1 | rise_transition | 1.4571 | 0.0364 | 510.81 | 536.12 | -4.72 | -25.31 |
| sg13g2_buf_1 | cell_fall | 0.1557 | 0.0024 | 111.65 | 115.66 | -3.47 | -4.01 |
| sg13g2_buf_1 | cell_rise | 0.1557 | 0.0024 | 109.96 | 113.95 | -3.51 | -4.00 |
| sg13g2_buf_1 | fall_transition | 0.2842 | 0.0045 | 36.73 | 37.98 | -3.27 | -1.24 |
| sg13g2_buf_1 | rise_transition | 0.7981 | 0.0024 | 47.09 | 48.63 | -3.15 | -1.53 |
| sg13g2_nand2_1 | cell_fall | 0.1557 | 0.0024 | 91.62 | 95.81 | -4.37 | -4.19 |
| sg13g2_nand2_1 | cell_rise | 0.0688 | 0.0024 | 50.54 | 52.85 | -4.37 | -2.31 |
| sg13g2_nand2_1 | fall_transition | 0.8754 | 0.0182 | 321.48 | 336.81 | -4.55 | -15.33 |
| sg13g2_nand2_1 | rise_transition | 0.1707 | 0.0024 | 61.93 | 65.15 | -4.94 | -3.22 |
| sg13g2_nor2_1 | cell_fall | 0.0688 | 0.0017 | 45.35 | 47.27 | -4.07 | -1.92 |
| sg13g2_nor2_1 | cell_rise | 0.1557 | 0.0024 | 90.07 | 94.65 | -4.84 | -4.58 |
| sg13g2_nor2_1 | fall_transition | 1.4571 | 0.0364 | 474.84 | 498.42 | -4.73 | -23.58 |
| sg13g2_nor2_1 | rise_transition | 0.1557 | 0.0024 | 74.54 | 78.32 | -4.82 | -3.78 |
| sg13g2_xor2_1 | cell_fall | 0.1557 | 0.0024 | 103.68 | 107.61 | -3.66 | -3.94 |
| sg13g2_xor2_1 | cell_rise | 0.7981 | 0.0364 | 530.54 | 551.83 | -3.86 | -21.29 |
| sg13g2_xor2_1 | fall_transition | 1.4571 | 0.0364 | 511.90 | 532.04 | -3.79 | -20.14 |
| sg13g2_xor2_1 | rise_transition | 0.7981 | 0.0094 | 230.34 | 241.48 | -4.61 | -11.14 |

## Pin capacitance

rise_capacitance and fall_capacitance are the lumped values that give an inv_1 driver the same 50% delay as the real pin, with the pin's cell loaded by four inv_1. The full-swing charge over the supply is given beside them.

| Cell | Pin | Rise by delay (fF) | Fall by delay (fF) | Charge over swing (fF) | Ratio |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 2.729 | 2.636 | 3.749 | 1.40 |
| sg13g2_buf_1 | A | 2.009 | 1.940 | 2.798 | 1.42 |
| sg13g2_nand2_1 | A | 2.707 | 2.602 | 3.749 | 1.41 |
| sg13g2_nand2_1 | B | 2.682 | 2.637 | 3.693 | 1.39 |
| sg13g2_nor2_1 | A | 2.731 | 2.580 | 3.577 | 1.35 |
| sg13g2_nor2_1 | B | 2.660 | 2.576 | 3.749 | 1.43 |
| sg13g2_xor2_1 | A | 4.984 | 4.828 | 5.807 | 1.18 |
| sg13g2_xor2_1 | B | 4.875 | 4.211 | 4.972 | 1.09 |

## One stage

An inv_1 driving four inv_1, one of which drives four more, with the driver waveform at 96.6 ps on its input: report_dcalc with our Liberty against ngspice. The bound is the stage bound of 5% or 2 ps.

| Figure | ngspice (ps) | report_dcalc (ps) | Error (ps) | Error (%) | Within |
|---|---|---|---|---|---|
| delay_rise | 94.49 | 94.08 | -0.41 | -0.4 | yes |
| delay_fall | 87.48 | 87.04 | -0.44 | -0.5 | yes |
| slew_rise | 92.09 | 65.95 | -26.14 | -28.4 | no |
| slew_fall | 72.61 | 52.73 | -19.88 | -27.4 | no |

## Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's typ tables at 3.53% (at most 25%).
