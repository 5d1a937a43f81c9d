# Our Liberty at typ

Made by `make study` at commit 982fd52, with mos_tt models, 1.20 V and 25 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform. The characterization ran 115 ngspice processes in 202 s on 4 workers.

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
| sg13g2_xor2_1 | A | rise | 2 | 9 | 10 | 5.39, 4.57 |
| sg13g2_xor2_1 | A | fall | 2 | 10 | 10 | 6.22, 3.80 |
| sg13g2_xor2_1 | B | rise | 2 | 9 | 10 | 5.49, 4.63 |
| sg13g2_xor2_1 | B | fall | 2 | 11 | 10 | 6.73, 3.70 |
| sg13g2_inv_1 | A | rise | 3 | 13 | 11 | 7.85, 5.58, 4.67 |
| sg13g2_inv_1 | A | fall | 3 | 12 | 11 | 8.13, 5.79, 4.80 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 3.57 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 3.86 |
| sg13g2_nand2_1 | A | rise | 2 | 11 | 10 | 7.31, 4.91 |
| sg13g2_nand2_1 | A | fall | 2 | 11 | 10 | 6.79, 4.56 |
| sg13g2_nand2_1 | B | rise | 2 | 12 | 10 | 6.81, 4.59 |
| sg13g2_nand2_1 | B | fall | 2 | 10 | 10 | 6.21, 4.33 |
| sg13g2_nor2_1 | A | rise | 2 | 8 | 10 | 5.47, 4.77 |
| sg13g2_nor2_1 | A | fall | 2 | 11 | 10 | 7.01, 4.69 |
| sg13g2_nor2_1 | B | rise | 2 | 10 | 10 | 6.23, 4.87 |
| sg13g2_nor2_1 | B | fall | 3 | 11 | 11 | 7.74, 5.23, 4.72 |

## Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 1.4571 | 0.0723 | 783.86 | 816.15 | -3.96 | -32.29 |
| sg13g2_inv_1 | cell_rise | 1.4571 | 0.0723 | 811.67 | 844.99 | -3.94 | -33.32 |
| sg13g2_inv_1 | fall_transition | 0.6436 | 0.0182 | 224.50 | 235.83 | -4.80 | -11.33 |
| sg13g2_inv_1 | rise_transition | 1.4571 | 0.0364 | 511.20 | 536.26 | -4.67 | -25.05 |
| sg13g2_buf_1 | cell_fall | 0.1557 | 0.0024 | 111.65 | 115.66 | -3.47 | -4.01 |
| sg13g2_buf_1 | cell_rise | 0.1557 | 0.0024 | 109.97 | 113.94 | -3.49 | -3.98 |
| sg13g2_buf_1 | fall_transition | 0.7981 | 0.0024 | 43.84 | 45.60 | -3.86 | -1.76 |
| sg13g2_buf_1 | rise_transition | 0.3525 | 0.0024 | 37.38 | 38.77 | -3.57 | -1.39 |
| sg13g2_nand2_1 | cell_fall | 0.1557 | 0.0024 | 91.58 | 95.73 | -4.33 | -4.14 |
| sg13g2_nand2_1 | cell_rise | 0.0688 | 0.0024 | 50.53 | 52.82 | -4.33 | -2.29 |
| sg13g2_nand2_1 | fall_transition | 0.8754 | 0.0182 | 321.69 | 337.06 | -4.56 | -15.36 |
| sg13g2_nand2_1 | rise_transition | 0.1707 | 0.0024 | 62.07 | 65.27 | -4.91 | -3.20 |
| sg13g2_nor2_1 | cell_fall | 0.0688 | 0.0017 | 45.34 | 47.26 | -4.05 | -1.92 |
| sg13g2_nor2_1 | cell_rise | 0.1557 | 0.0024 | 90.05 | 94.58 | -4.79 | -4.53 |
| sg13g2_nor2_1 | fall_transition | 1.4571 | 0.0364 | 475.14 | 498.66 | -4.72 | -23.52 |
| sg13g2_nor2_1 | rise_transition | 0.1557 | 0.0024 | 74.67 | 78.49 | -4.87 | -3.82 |
| sg13g2_xor2_1 | cell_fall | 0.1557 | 0.0024 | 103.60 | 107.58 | -3.70 | -3.98 |
| sg13g2_xor2_1 | cell_rise | 0.7981 | 0.0364 | 530.48 | 551.79 | -3.86 | -21.31 |
| sg13g2_xor2_1 | fall_transition | 1.4571 | 0.0364 | 512.39 | 532.65 | -3.80 | -20.26 |
| sg13g2_xor2_1 | rise_transition | 0.7981 | 0.0182 | 305.13 | 319.96 | -4.63 | -14.83 |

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

An inv_1 driving four inv_1, each of which drives four more, with the driver waveform at 96.6 ps on its input: report_dcalc with our Liberty against ngspice. Each delay is held to the stage bound of 5% or 2 ps, and each slew is reported, because OpenSTA loads the driver with lumped pin capacitance.

| Figure | ngspice (ps) | report_dcalc (ps) | Error (ps) | Error (%) | Within |
|---|---|---|---|---|---|
| delay_rise | 94.60 | 94.06 | -0.54 | -0.6 | yes |
| delay_fall | 87.58 | 87.00 | -0.58 | -0.7 | yes |
| slew_rise | 72.20 | 66.01 | -6.19 | -8.6 | reported |
| slew_fall | 55.59 | 53.03 | -2.56 | -4.6 | reported |

## Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's typ tables at 3.48% (at most 25%).
