# Our Liberty at typ

Made by `make study` at commit 80466e2, with mos_tt models, 1.20 V and 25 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform. The characterization ran 75 ngspice processes in 57 s on 6 workers.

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
| sg13g2_xor2_1 | A | rise | 1 | 7 | 10 | 2.64 |
| sg13g2_xor2_1 | A | fall | 2 | 8 | 10 | 6.03, 4.14 |
| sg13g2_xor2_1 | B | rise | 1 | 7 | 10 | 2.84 |
| sg13g2_xor2_1 | B | fall | 2 | 8 | 10 | 5.81, 4.40 |
| sg13g2_inv_1 | A | rise | 1 | 7 | 10 | 4.51 |
| sg13g2_inv_1 | A | fall | 1 | 7 | 10 | 3.69 |
| sg13g2_buf_1 | A | rise | 3 | 9 | 10 | 5.56, 5.47, 3.81 |
| sg13g2_buf_1 | A | fall | 2 | 8 | 10 | 5.06, 4.31 |
| sg13g2_nand2_1 | A | rise | 1 | 7 | 10 | 4.10 |
| sg13g2_nand2_1 | A | fall | 1 | 7 | 10 | 2.93 |
| sg13g2_nand2_1 | B | rise | 1 | 7 | 10 | 3.26 |
| sg13g2_nand2_1 | B | fall | 1 | 7 | 10 | 2.96 |
| sg13g2_nor2_1 | A | rise | 1 | 7 | 10 | 2.79 |
| sg13g2_nor2_1 | A | fall | 1 | 7 | 10 | 3.26 |
| sg13g2_nor2_1 | B | rise | 1 | 7 | 10 | 2.92 |
| sg13g2_nor2_1 | B | fall | 1 | 7 | 10 | 3.80 |

## Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 0.7981 | 0.0024 | 106.01 | 110.07 | -3.69 | -4.06 |
| sg13g2_inv_1 | cell_rise | 1.8071 | 0.0024 | 124.62 | 130.51 | -4.51 | -5.89 |
| sg13g2_inv_1 | fall_transition | 0.7981 | 0.0024 | 100.27 | 102.88 | -2.54 | -2.61 |
| sg13g2_inv_1 | rise_transition | 0.7981 | 0.0024 | 107.37 | 110.44 | -2.78 | -3.07 |
| sg13g2_buf_1 | cell_fall | 0.7981 | 0.0024 | 174.81 | 179.25 | -2.48 | -4.44 |
| sg13g2_buf_1 | cell_rise | 0.7981 | 0.0024 | 182.19 | 186.45 | -2.28 | -4.25 |
| sg13g2_buf_1 | fall_transition | 1.4571 | 0.0052 | 62.60 | 65.43 | -4.31 | -2.82 |
| sg13g2_buf_1 | rise_transition | 2.3320 | 0.0052 | 85.30 | 82.17 | +3.81 | +3.13 |
| sg13g2_nand2_1 | cell_fall | 1.8071 | 0.0182 | 429.67 | 442.75 | -2.96 | -13.09 |
| sg13g2_nand2_1 | cell_rise | 1.8071 | 0.0024 | 134.90 | 140.67 | -4.10 | -5.77 |
| sg13g2_nand2_1 | fall_transition | 0.6435 | 0.0017 | 88.85 | 91.15 | -2.53 | -2.31 |
| sg13g2_nand2_1 | rise_transition | 0.7981 | 0.0024 | 122.52 | 125.94 | -2.72 | -3.42 |
| sg13g2_nor2_1 | cell_fall | 1.8071 | 0.0024 | 150.11 | 156.04 | -3.80 | -5.93 |
| sg13g2_nor2_1 | cell_rise | 1.8071 | 0.0024 | 191.60 | 197.35 | -2.92 | -5.76 |
| sg13g2_nor2_1 | fall_transition | 0.7981 | 0.0024 | 114.52 | 117.78 | -2.76 | -3.25 |
| sg13g2_nor2_1 | rise_transition | 0.3525 | 0.0024 | 91.80 | 93.89 | -2.22 | -2.08 |
| sg13g2_xor2_1 | cell_fall | 0.7981 | 0.0024 | 175.98 | 180.64 | -2.58 | -4.66 |
| sg13g2_xor2_1 | cell_rise | 1.8071 | 0.0182 | 436.78 | 449.56 | -2.84 | -12.78 |
| sg13g2_xor2_1 | fall_transition | 1.8946 | 0.0108 | 94.06 | 90.09 | +4.40 | +3.96 |
| sg13g2_xor2_1 | rise_transition | 1.8071 | 0.0024 | 209.65 | 215.34 | -2.64 | -5.69 |

## Pin capacitance

rise_capacitance and fall_capacitance are the lumped values that give an inv_1 driver the same 50% delay as the real pin, with the pin's cell loaded by four inv_1. The full-swing charge over the supply is given beside them.

| Cell | Pin | Rise by delay (fF) | Fall by delay (fF) | Charge over swing (fF) | Ratio |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 2.710 | 2.617 | 3.749 | 1.41 |
| sg13g2_buf_1 | A | 1.982 | 1.921 | 2.799 | 1.43 |
| sg13g2_nand2_1 | A | 2.688 | 2.578 | 3.748 | 1.42 |
| sg13g2_nand2_1 | B | 2.659 | 2.620 | 3.693 | 1.40 |
| sg13g2_nor2_1 | A | 2.714 | 2.558 | 3.576 | 1.36 |
| sg13g2_nor2_1 | B | 2.634 | 2.551 | 3.749 | 1.45 |
| sg13g2_xor2_1 | A | 4.967 | 4.811 | 5.812 | 1.19 |
| sg13g2_xor2_1 | B | 4.849 | 4.176 | 4.995 | 1.11 |

## One stage

An inv_1 driving four inv_1, each of which drives four more, with the driver waveform at 96.6 ps on its input: report_dcalc with our Liberty against ngspice. Each delay is held to the stage bound of 5% or 2 ps, and each slew is reported, because OpenSTA loads the driver with lumped pin capacitance.

| Figure | ngspice (ps) | report_dcalc (ps) | Error (ps) | Error (%) | Within |
|---|---|---|---|---|---|
| delay_rise | 89.07 | 88.12 | -0.95 | -1.1 | yes |
| delay_fall | 80.20 | 79.42 | -0.78 | -1.0 | yes |
| slew_rise | 85.02 | 74.96 | -10.06 | -11.8 | reported |
| slew_fall | 65.48 | 59.98 | -5.50 | -8.4 | reported |

## Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's typ tables at 2.70% (at most 25%).
