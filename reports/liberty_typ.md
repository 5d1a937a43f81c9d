# Our Liberty at typ

Made by `make study` at commit 6f02a94, with mos_tt models, 1.20 V and 25 °C. Every value comes from ngspice runs of the kit's cell netlists with our own decks, driven by the gate-shaped edge that the library carries as normalized_driver_waveform, the output of an inv_1 into four inv_1. The characterization ran 136 ngspice processes in 121 s on 6 workers.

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
| sg13g2_xor2_1 | A | rise | 2 | 9 | 10 | 5.41, 4.60 |
| sg13g2_xor2_1 | A | fall | 2 | 10 | 10 | 6.25, 3.79 |
| sg13g2_xor2_1 | B | rise | 2 | 9 | 10 | 5.48, 4.61 |
| sg13g2_xor2_1 | B | fall | 2 | 12 | 10 | 6.74, 3.66 |
| sg13g2_inv_1 | A | rise | 3 | 12 | 11 | 8.00, 5.63, 4.71 |
| sg13g2_inv_1 | A | fall | 3 | 12 | 11 | 8.29, 5.82, 4.84 |
| sg13g2_buf_1 | A | rise | 1 | 7 | 10 | 3.52 |
| sg13g2_buf_1 | A | fall | 1 | 7 | 10 | 3.47 |
| sg13g2_nand2_1 | A | rise | 2 | 11 | 10 | 7.19, 4.95 |
| sg13g2_nand2_1 | A | fall | 2 | 11 | 10 | 6.81, 4.55 |
| sg13g2_nand2_1 | B | rise | 2 | 12 | 10 | 6.82, 4.61 |
| sg13g2_nand2_1 | B | fall | 2 | 10 | 10 | 6.24, 4.37 |
| sg13g2_nor2_1 | A | rise | 2 | 8 | 10 | 5.47, 4.76 |
| sg13g2_nor2_1 | A | fall | 2 | 11 | 10 | 7.05, 4.70 |
| sg13g2_nor2_1 | B | rise | 2 | 11 | 10 | 6.24, 4.86 |
| sg13g2_nor2_1 | B | fall | 3 | 11 | 11 | 7.69, 5.31, 4.73 |

## Worst unseen-point error

Judged at the quarter, middle and three-quarter points of every grid interval in both axes, against the specification's 5% or 2 ps, whichever is larger.

| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | Error (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | 1.4571 | 0.0723 | 784.02 | 816.06 | -3.93 | -32.03 |
| sg13g2_inv_1 | cell_rise | 1.4571 | 0.0723 | 811.74 | 845.24 | -3.96 | -33.50 |
| sg13g2_inv_1 | fall_transition | 0.6436 | 0.0182 | 224.29 | 235.69 | -4.84 | -11.40 |
| sg13g2_inv_1 | rise_transition | 1.4571 | 0.0364 | 510.87 | 536.11 | -4.71 | -25.24 |
| sg13g2_buf_1 | cell_fall | 0.1557 | 0.0024 | 111.63 | 115.64 | -3.47 | -4.01 |
| sg13g2_buf_1 | cell_rise | 0.1557 | 0.0024 | 109.92 | 113.93 | -3.52 | -4.01 |
| sg13g2_buf_1 | fall_transition | 0.7981 | 0.0024 | 43.10 | 44.41 | -2.93 | -1.30 |
| sg13g2_buf_1 | rise_transition | 0.3525 | 0.0024 | 36.85 | 38.13 | -3.36 | -1.28 |
| sg13g2_nand2_1 | cell_fall | 0.1557 | 0.0024 | 91.61 | 95.79 | -4.37 | -4.18 |
| sg13g2_nand2_1 | cell_rise | 0.0688 | 0.0024 | 50.54 | 52.85 | -4.38 | -2.32 |
| sg13g2_nand2_1 | fall_transition | 0.8754 | 0.0182 | 321.49 | 336.80 | -4.55 | -15.31 |
| sg13g2_nand2_1 | rise_transition | 0.1707 | 0.0024 | 61.89 | 65.12 | -4.95 | -3.22 |
| sg13g2_nor2_1 | cell_fall | 0.0688 | 0.0017 | 45.36 | 47.27 | -4.05 | -1.91 |
| sg13g2_nor2_1 | cell_rise | 0.1557 | 0.0024 | 90.06 | 94.66 | -4.86 | -4.60 |
| sg13g2_nor2_1 | fall_transition | 1.4571 | 0.0364 | 474.86 | 498.42 | -4.73 | -23.56 |
| sg13g2_nor2_1 | rise_transition | 0.1557 | 0.0024 | 74.51 | 78.29 | -4.84 | -3.79 |
| sg13g2_xor2_1 | cell_fall | 0.1557 | 0.0024 | 103.67 | 107.61 | -3.66 | -3.94 |
| sg13g2_xor2_1 | cell_rise | 0.7981 | 0.0364 | 530.45 | 551.75 | -3.86 | -21.30 |
| sg13g2_xor2_1 | fall_transition | 1.4571 | 0.0364 | 511.97 | 532.13 | -3.79 | -20.16 |
| sg13g2_xor2_1 | rise_transition | 0.7981 | 0.0182 | 304.95 | 319.70 | -4.61 | -14.75 |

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
| delay_rise | 94.60 | 94.08 | -0.52 | -0.5 | yes |
| delay_fall | 87.58 | 87.05 | -0.53 | -0.6 | yes |
| slew_rise | 72.20 | 65.89 | -6.31 | -8.7 | reported |
| slew_fall | 55.59 | 52.64 | -2.95 | -5.3 | reported |

## Against the kit

signoff's reference check puts the median error of our delay and slew tables against the kit's typ tables at 3.56% (at most 25%).

## Time step

A table point runs with a largest step of 1/100 of its window, and with breakpoints on its output edge, where ngspice must land. 29 of them span the edge from 0.75 of a 20% to 80% span before the 20% crossing to as much after the 80% crossing, and 8 more cover the 4 spans before that, where the output starts to move. The edge of a point is read from the last grid of its table, and a point outside every grid is first run without breakpoints to find it. A point counts only when both crossings lie among the edge breakpoints with at least 8 intervals between them. Any other point is run again on the edge it measured, and it fails after 3 runs, as does a point that takes more than 500 time steps.

The points below are held against a uniform step of 1/4000 of the window, within 0.5% in delay and in slew: the two xor2_1 points where 250 uniform steps were found off, and the worst 3 of 200 points at the largest input slew (2507 ps) and the first loads, over every arc edge of every cell at typ. Every one of them is within.

| Point | Corner | Cell | Pin | Side | Output | Slew (ps) | Load (fF) | Delay (ps) | Delay at 4000 (ps) | Error (%) | Slew (ps) | Slew at 4000 (ps) | Error (%) | Runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| steps row | fast | sg13g2_xor2_1 | B | !A | rise | 2157 | 12.2 | 287.59 | 287.66 | -0.026 | 106.80 | 106.69 | +0.099 | 2 |
| steps row | typ | sg13g2_xor2_1 | B | !A | fall | 1632 | 5.2 | 282.63 | 282.72 | -0.031 | 70.66 | 70.60 | +0.091 | 2 |
| largest slew | typ | sg13g2_xor2_1 | B | !A | rise | 2507 | 300.0 | 2050.16 | 2052.95 | -0.136 | 2431.84 | 2431.29 | +0.023 | 2 |
| largest slew | typ | sg13g2_xor2_1 | A | !B | rise | 2507 | 3.8 | 392.50 | 392.61 | -0.028 | 89.14 | 89.02 | +0.133 | 2 |
| largest slew | typ | sg13g2_xor2_1 | B | !A | rise | 2507 | 3.8 | 345.08 | 345.16 | -0.023 | 91.81 | 91.70 | +0.124 | 2 |
