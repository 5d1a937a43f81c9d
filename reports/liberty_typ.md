# Our Liberty at typ

Made by `make liberty-report` at commit 7dcaeb0, with mos_tt models, 1.20 V and 25 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform. The characterization ran 116 ngspice processes in 262 s on 6 workers.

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
| sg13g2_xor2_1 | A | fall | 2 | 10 | 10 | 6.26, 3.78 |
| sg13g2_xor2_1 | B | rise | 2 | 9 | 10 | 5.47, 4.62 |
| sg13g2_xor2_1 | B | fall | 2 | 12 | 10 | 6.74, 3.65 |
| sg13g2_inv_1 | A | rise | 3 | 12 | 11 | 7.98, 5.64, 4.72 |
| sg13g2_inv_1 | A | fall | 3 | 12 | 11 | 8.28, 5.80, 4.84 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 3.50 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 3.47 |
| sg13g2_nand2_1 | A | rise | 2 | 11 | 10 | 7.19, 4.97 |
| sg13g2_nand2_1 | A | fall | 2 | 11 | 10 | 6.81, 4.55 |
| sg13g2_nand2_1 | B | rise | 2 | 12 | 10 | 6.83, 4.61 |
| sg13g2_nand2_1 | B | fall | 2 | 10 | 10 | 6.25, 4.37 |
| sg13g2_nor2_1 | A | rise | 2 | 8 | 10 | 5.48, 4.76 |
| sg13g2_nor2_1 | A | fall | 2 | 11 | 10 | 7.05, 4.70 |
| sg13g2_nor2_1 | B | rise | 2 | 10 | 10 | 6.23, 4.85 |
| sg13g2_nor2_1 | B | fall | 3 | 11 | 11 | 7.68, 5.31, 4.73 |

## Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 1.4571 | 0.0723 | 784.18 | 816.35 | -3.94 | -32.17 |
| sg13g2_inv_1 | cell_rise | 1.4571 | 0.0723 | 811.93 | 845.42 | -3.96 | -33.48 |
| sg13g2_inv_1 | fall_transition | 0.6436 | 0.0182 | 224.24 | 235.65 | -4.84 | -11.41 |
| sg13g2_inv_1 | rise_transition | 1.4571 | 0.0364 | 510.70 | 536.02 | -4.72 | -25.32 |
| sg13g2_buf_1 | cell_fall | 0.1557 | 0.0024 | 111.66 | 115.67 | -3.47 | -4.02 |
| sg13g2_buf_1 | cell_rise | 0.1557 | 0.0024 | 109.95 | 113.95 | -3.50 | -3.99 |
| sg13g2_buf_1 | fall_transition | 0.7981 | 0.0024 | 43.12 | 44.45 | -2.99 | -1.33 |
| sg13g2_buf_1 | rise_transition | 0.3525 | 0.0024 | 36.86 | 38.16 | -3.41 | -1.30 |
| sg13g2_nand2_1 | cell_fall | 0.1557 | 0.0024 | 91.63 | 95.82 | -4.37 | -4.19 |
| sg13g2_nand2_1 | cell_rise | 0.0688 | 0.0024 | 50.55 | 52.87 | -4.39 | -2.32 |
| sg13g2_nand2_1 | fall_transition | 0.8754 | 0.0182 | 321.42 | 336.75 | -4.55 | -15.33 |
| sg13g2_nand2_1 | rise_transition | 0.1707 | 0.0024 | 61.89 | 65.12 | -4.97 | -3.23 |
| sg13g2_nor2_1 | cell_fall | 0.0688 | 0.0017 | 45.36 | 47.28 | -4.06 | -1.92 |
| sg13g2_nor2_1 | cell_rise | 0.1557 | 0.0024 | 90.08 | 94.67 | -4.85 | -4.59 |
| sg13g2_nor2_1 | fall_transition | 1.4571 | 0.0364 | 474.78 | 498.36 | -4.73 | -23.58 |
| sg13g2_nor2_1 | rise_transition | 0.1557 | 0.0024 | 74.48 | 78.28 | -4.85 | -3.79 |
| sg13g2_xor2_1 | cell_fall | 0.1557 | 0.0024 | 103.69 | 107.62 | -3.65 | -3.93 |
| sg13g2_xor2_1 | cell_rise | 0.7981 | 0.0364 | 530.56 | 551.85 | -3.86 | -21.29 |
| sg13g2_xor2_1 | fall_transition | 1.4571 | 0.0364 | 511.76 | 531.89 | -3.78 | -20.13 |
| sg13g2_xor2_1 | rise_transition | 0.7981 | 0.0182 | 304.81 | 319.58 | -4.62 | -14.77 |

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

An inv_1 driving four inv_1, one of which drives four more, with the driver waveform at 96.6 ps on its input: report_dcalc with our Liberty against ngspice. The bound is the stage bound of 5% or 2 ps. This is a measurement here, not yet a gate.

| Figure | ngspice (ps) | report_dcalc (ps) | Error (ps) | Error (%) | Within |
|---|---|---|---|---|---|
| delay_rise | 94.49 | 94.09 | -0.40 | -0.4 | yes |
| delay_fall | 87.48 | 87.06 | -0.42 | -0.5 | yes |
| slew_rise | 92.09 | 65.89 | -26.20 | -28.5 | no |
| slew_fall | 72.61 | 52.63 | -19.98 | -27.5 | no |

## Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's typ tables at 3.56% (at most 25%).
