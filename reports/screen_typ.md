# Screen at typ

Made by `make study` at commit 6f02a94, with mos_tt models, 1.20 V and 25 °C. Each path ran the 32 trials of the folded Plackett-Burman design, every numeric column at 0.9 and 1.1 times its base. Every trial's Qcrit was replayed 0.2 fC below (must hold) and above (must flip) in a fresh run folder, and every level was read back from ngspice in every run. Effects are the mean Qcrit of the high trials minus that of the low trials, and rank 1 is the largest magnitude.

The same estimates are also given for ln(Qcrit). The soft-error rate depends on Qcrit through an exponential, so it responds to relative changes of Qcrit. An ln effect of +0.10 means that the geometric mean Qcrit of the high trials is exp(0.10) = 1.105 times that of the low trials.

Both sets of main effects are judged with Lenth's method ("Quick and Easy Analysis of Unreplicated Factorials", Technometrics, 1989). We take s0 as 1.5 times the median magnitude of the 15 main effects, the empty column O included, and the pseudo standard error PSE as 1.5 times the median of the magnitudes below 2.5 s0. The margin of error is ME = t(0.975; 5) PSE = 2.571 PSE, and the simultaneous margin is SME = t(γ; 5) PSE = 5.219 PSE with γ = (1 + 0.95^(1/15)) / 2. An effect larger than ME is marked (ME), and one larger than SME is marked (SME). The chains and the fold contrast are not judged.

A trial whose Qcrit is more than 5 times the median of its path's 32 trials, or less than 1/5 of it, is listed with its levels.

## Ranks of the paths side by side

| Column | Parameter | inv_chain | nand_nor | xor_path |
|---|---|---|---|---|
| A | channel length | 9 | 6 | 6 |
| B | channel width | 3 | 7 | 3 |
| C | Wp/Wn | 7 | 11 | 14 |
| D | diffusion length | 12 | 13 | 10 |
| E | supply | 1 | 5 | 2 |
| F | threshold voltage | 8 | 4 | 12 |
| G | Cpi | 15 | 14 | 15 |
| H | end load | 11 | 15 | 9 |
| I | fanout | 5 | 3 | 4 |
| J | pulse shape | 4 | 2 | 5 |
| K | temperature | 10 | 8 | 7 |
| L | track establishment time | 13 | 9 | 11 |
| M | collection time | 6 | 10 | 8 |
| N | struck transistor | 2 | 1 | 1 |
| O | none | 14 | 12 | 13 |

Spearman's rank correlation between the paths:

| | inv_chain | nand_nor | xor_path |
|---|---|---|---|
| inv_chain | 1.000 | 0.750 | 0.814 |
| nand_nor | 0.750 | 1.000 | 0.707 |
| xor_path | 0.814 | 0.707 | 1.000 |

## inv_chain

Trial Qcrit ranges from 34.5278 fC (t16) to 66.1030 fC (t12), with a median of 44.4656 fC.

No trial is more than 5 times above or below the median.

Threshold shift of column F: 10% of the vth that PSP reports at typ (0.4583 V NMOS, 0.4410 V PMOS).

| Column | Parameter | Effect (fC) | ln(Qcrit) effect | Rank | Paper avg rank (INV) |
|---|---|---|---|---|---|
| A | channel length | -1.411 | -0.0283 | 9 | 8.5 |
| B | channel width | +4.430 | +0.0958 | 3 | 3 |
| C | Wp/Wn | +2.043 | +0.0465 | 7 | 8 |
| D | diffusion length | +0.385 | +0.0062 | 12 | 11.6 |
| E | supply | +14.590 (SME) | +0.3097 (SME) | 1 | 1.6 |
| F | threshold voltage | -1.678 | -0.0284 | 8 | 5.4 |
| G | Cpi | +0.106 | +0.0051 | 15 | 9 |
| H | end load | +0.640 | +0.0106 | 11 | 14.9 |
| I | fanout | +4.180 | +0.0849 | 5 | 6.1 |
| J | pulse shape | -4.234 | -0.0899 | 4 | 5.1 |
| K | temperature | -1.213 | -0.0213 | 10 | 9.6 |
| L | track establishment time | +0.309 | +0.0029 | 13 | 13.6 |
| M | collection time | +2.792 | +0.0562 | 6 | 8.5 |
| N | struck transistor | +4.861 | +0.1033 | 2 | 1.8 |
| O | none | +0.215 | +0.0057 | 14 | 13.3 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 2.316 | 5.954 | 12.087 | E | E |
| ln(Qcrit) | 0.0425 | 0.1092 | 0.2217 | E | E |

Two-factor alias chains (each estimated once, with its seven pairs) and the fold contrast, which carries three-factor terms only:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -0.257 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | +2.197 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -0.936 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | +0.853 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | +0.348 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -1.000 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | -1.206 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | -2.836 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | -0.300 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | -0.168 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -0.821 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | +0.055 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +1.069 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +0.382 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +1.285 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | +0.206 |  |

Column A's low level puts l at 117 nm, below the 0.13 µm lower end of the length range stated in the model card. Of the 64 replay logs, 32 were at that length, and 0 of all of them hold a warning.

![normal probability plot of inv_chain](screen_typ_inv_chain_normal.png)

Comparison with the INV rows of Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Section 6), reported and not judged:

| Paper row | Spearman | Columns within 3 ranks | Columns further off |
|---|---|---|---|
| 22 nm INV | 0.671 | 10 of 15 | A F G H I |
| 32 nm INV | 0.818 | 12 of 15 | F G H |
| 45 nm INV | 0.914 | 13 of 15 | G H |
| 65 nm INV | 0.921 | 13 of 15 | G H |
| avg | 0.892 | 13 of 15 | G H |

Qcrit bounds (every column high, every column low) and the SER ratio of equation 4 between them, SER(low bound) / SER(high bound) = exp((Qhigh − Qlow) / Qs):

| Bound | Qcrit (fC) |
|---|---|
| all_high (t32) | 60.3377 |
| all_low (t16) | 34.5278 |

| Qs (fC) | SER ratio |
|---|---|
| 2 | 4.023e+05 |
| 5 | 174.5 |
| 10 | 13.21 |
| 20 | 3.635 |
| 50 | 1.676 |

The first 16 searches started from the low end of the nominal bracket of their pulse shape and struck transistor, and each fold-over trial from the linear prediction of its mirror trial, each in one ngspice session. A warm bracket is proved by a run below that holds and one above that flips, and widened by doubling when it does not hold. The same 32 searches from a cold start at 1 fC:

| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | Replay misses | Largest charge error |
|---|---|---|---|---|---|---|---|
| warm brackets | 6 | 9.5 | 303 | 61 | 64 | 0 | 0.066% |
| cold (1 fC) | 6 | 16.1 | 514 | 102 | 64 | 0 | 0.066% |

The two starts give Qcrit values at most 0.0526 fC apart, within one bracket of 0.1 fC.

## nand_nor

Trial Qcrit ranges from 27.0617 fC (t18) to 1372.9928 fC (t28), with a median of 63.4131 fC.

One trial is more than 5 times above or below the median of 63.4131 fC:

| Trial | Qcrit (fC) | Times the median | A | B | C | D | E | F | G | H | I | J | K | L | M | N | O |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| t28 | 1372.9928 | 21.7 | + | − | + | − | − | + | + | − | + | + | + | − | − | − | − |

t28 was run again at the path median (63.4131 fC) and 0.2 fC below and above its Qcrit by `python -m tripscreen.qcrit.probe --path nand_nor --corner typ --outliers`, which keeps the waveforms of each run. For each stage output the table gives its extreme after the strike and the time it spent past half the trial's supply.

| Node | Rest (V) | 63.4131 fC | 1372.79 fC | 1373.19 fC |
|---|---|---|---|---|
| struck | 1.080 | -0.914 V, 248 ps | -1.236 V, 345 ps | -1.236 V, 345 ps |
| nn_stage2_Y | 0.000 | 0.836 V, 204 ps | 0.963 V, 342 ps | 0.963 V, 342 ps |
| nn_stage3_Y | 1.080 | 0.729 V, 0 ps | 0.274 V, 220 ps | 0.274 V, 220 ps |
| nn_stage4_Y | 0.000 | 0.007 V, 0 ps | 0.540 V, 0 ps | 0.540 V, 3 ps |

At the median charge the struck node reaches -0.91 V and stays past half for 248 ps, but the upset fades along the path: nn_stage3_Y reaches only 0.73 V and the output 0.007 V. From the median to 1372.79 fC the charge grows 21.6 times, while the struck node's extreme moves only from -0.91 V to -1.24 V and its time past half from 248 ps to 345 ps, and the output still stays short of half its supply there (0.5400 V).

Threshold shift of column F: 10% of the vth that PSP reports at typ (0.4583 V NMOS, 0.4410 V PMOS).

| Column | Parameter | Effect (fC) | ln(Qcrit) effect | Rank | Paper avg rank (NAND2) |
|---|---|---|---|---|---|
| A | channel length | +87.732 | +0.1915 | 6 | 8.5 |
| B | channel width | -83.046 | -0.1433 | 7 | 3 |
| C | Wp/Wn | +70.187 | +0.1284 | 11 | 8 |
| D | diffusion length | -64.674 | -0.0594 | 13 | 11.6 |
| E | supply | -88.283 | -0.0853 | 5 | 1.6 |
| F | threshold voltage | +91.201 | +0.2668 | 4 | 5.4 |
| G | Cpi | +61.455 | +0.0632 | 14 | 9 |
| H | end load | -52.157 | +0.0231 | 15 | 14.9 |
| I | fanout | +94.402 | +0.2734 | 3 | 6.1 |
| J | pulse shape | +99.739 | +0.2784 | 2 | 5.1 |
| K | temperature | +79.179 | +0.1341 | 8 | 9.6 |
| L | track establishment time | -77.350 | -0.1192 | 9 | 13.6 |
| M | collection time | -74.031 | -0.1277 | 10 | 8.5 |
| N | struck transistor | -177.917 | -1.4247 (SME) | 1 | 1.8 |
| O | none | -65.607 | -0.0704 | 12 | 13.3 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 118.769 | 305.306 | 619.814 | none | none |
| ln(Qcrit) | 0.1921 | 0.4939 | 1.0027 | N | N |

Two-factor alias chains (each estimated once, with its seven pairs) and the fold contrast, which carries three-factor terms only:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -52.642 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | +69.534 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -86.808 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | +91.499 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | +61.575 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -78.063 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | -99.946 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | +86.838 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | -65.219 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | -75.970 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -66.229 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | +92.117 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +103.254 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +59.428 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +80.791 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | -59.094 |  |

Column A's low level puts l at 117 nm, below the 0.13 µm lower end of the length range stated in the model card. Of the 64 replay logs, 32 were at that length, and 0 of all of them hold a warning.

![normal probability plot of nand_nor](screen_typ_nand_nor_normal.png)

Comparison with the NAND2 rows of Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Section 6), reported and not judged:

| Paper row | Spearman | Columns within 3 ranks | Columns further off |
|---|---|---|---|
| 22 nm NAND2 | 0.507 | 9 of 15 | A B E G I J |
| 32 nm NAND2 | 0.675 | 10 of 15 | A B G I L |
| 45 nm NAND2 | 0.768 | 12 of 15 | B G L |
| 65 nm NAND2 | 0.846 | 13 of 15 | B L |
| avg | 0.779 | 9 of 15 | B E G I J L |

Comparison with the NOR2 rows of Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Section 6), reported and not judged:

| Paper row | Spearman | Columns within 3 ranks | Columns further off |
|---|---|---|---|
| 22 nm NOR2 | 0.696 | 8 of 15 | A B C E G I L |
| 32 nm NOR2 | 0.800 | 12 of 15 | B C L |
| 45 nm NOR2 | 0.832 | 12 of 15 | B C L |
| 65 nm NOR2 | 0.796 | 10 of 15 | B C F J L |
| avg | 0.779 | 9 of 15 | B E G I J L |

Qcrit bounds (every column high, every column low) and the SER ratio of equation 4 between them, SER(low bound) / SER(high bound) = exp((Qhigh − Qlow) / Qs):

| Bound | Qcrit (fC) |
|---|---|
| all_high (t32) | 44.8918 |
| all_low (t16) | 84.9686 |

| Qs (fC) | SER ratio |
|---|---|
| 2 | 5.042e+08 |
| 5 | 3027 |
| 10 | 55.02 |
| 20 | 7.417 |
| 50 | 2.229 |

The first 16 searches started from the low end of the nominal bracket of their pulse shape and struck transistor, and each fold-over trial from the linear prediction of its mirror trial, each in one ngspice session. A warm bracket is proved by a run below that holds and one above that flips, and widened by doubling when it does not hold. The same 32 searches from a cold start at 1 fC:

| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | Replay misses | Largest charge error |
|---|---|---|---|---|---|---|---|
| warm brackets | 6 | 11.6 | 370 | 135 | 64 | 0 | 0.066% |
| cold (1 fC) | 6 | 17.4 | 558 | 190 | 64 | 0 | 0.066% |

The two starts give Qcrit values at most 0.0541 fC apart, within one bracket of 0.1 fC.

## xor_path

Trial Qcrit ranges from 23.3174 fC (t16) to 75.8331 fC (t12), with a median of 44.4015 fC.

No trial is more than 5 times above or below the median.

Threshold shift of column F: 10% of the vth that PSP reports at typ (0.4583 V NMOS, 0.4410 V PMOS).

| Column | Parameter | Effect (fC) | ln(Qcrit) effect | Rank | Paper avg rank (XOR2) |
|---|---|---|---|---|---|
| A | channel length | +2.411 | +0.0397 | 6 | 8.5 |
| B | channel width | +4.850 (ME) | +0.1085 (ME) | 3 | 3 |
| C | Wp/Wn | +0.027 | +0.0247 | 14 | 8 |
| D | diffusion length | +0.607 | +0.0099 | 10 | 11.6 |
| E | supply | +11.566 (SME) | +0.2516 (SME) | 2 | 1.6 |
| F | threshold voltage | -0.401 | -0.0010 | 12 | 5.4 |
| G | Cpi | +0.016 | +0.0020 | 15 | 9 |
| H | end load | +0.976 | +0.0160 | 9 | 14.9 |
| I | fanout | +3.021 | +0.0638 | 4 | 6.1 |
| J | pulse shape | -2.662 | -0.0573 | 5 | 5.1 |
| K | temperature | -1.418 | -0.0227 | 7 | 9.6 |
| L | track establishment time | +0.545 | +0.0065 | 11 | 13.6 |
| M | collection time | +1.394 | +0.0311 | 8 | 8.5 |
| N | struck transistor | +30.194 (SME) | +0.6833 (SME) | 1 | 1.8 |
| O | none | +0.353 | +0.0057 | 13 | 13.3 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 1.463 | 3.762 | 7.637 | B E N | E N |
| ln(Qcrit) | 0.0290 | 0.0746 | 0.1514 | B E N | E N |

Two-factor alias chains (each estimated once, with its seven pairs) and the fold contrast, which carries three-factor terms only:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -0.766 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | +3.089 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -1.327 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | -0.821 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | +0.179 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -1.075 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | -3.671 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | -2.708 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | -0.340 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | -0.239 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -0.735 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | -0.153 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +0.949 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +0.065 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +1.431 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | +0.094 |  |

Column A's low level puts l at 117 nm, below the 0.13 µm lower end of the length range stated in the model card. Of the 64 replay logs, 32 were at that length, and 0 of all of them hold a warning.

![normal probability plot of xor_path](screen_typ_xor_path_normal.png)

Comparison with the XOR2 rows of Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Section 6), reported and not judged:

| Paper row | Spearman | Columns within 3 ranks | Columns further off |
|---|---|---|---|
| 22 nm XOR2 | 0.382 | 9 of 15 | A C F G H N |
| 32 nm XOR2 | 0.671 | 10 of 15 | C F G H K |
| 45 nm XOR2 | 0.743 | 11 of 15 | C F G H |
| 65 nm XOR2 | 0.721 | 12 of 15 | C F H |
| avg | 0.640 | 11 of 15 | C F G H |

Qcrit bounds (every column high, every column low) and the SER ratio of equation 4 between them, SER(low bound) / SER(high bound) = exp((Qhigh − Qlow) / Qs):

| Bound | Qcrit (fC) |
|---|---|
| all_high (t32) | 74.7027 |
| all_low (t16) | 23.3174 |

| Qs (fC) | SER ratio |
|---|---|
| 2 | 1.439e+11 |
| 5 | 2.906e+04 |
| 10 | 170.5 |
| 20 | 13.06 |
| 50 | 2.795 |

The first 16 searches started from the low end of the nominal bracket of their pulse shape and struck transistor, and each fold-over trial from the linear prediction of its mirror trial, each in one ngspice session. A warm bracket is proved by a run below that holds and one above that flips, and widened by doubling when it does not hold. The same 32 searches from a cold start at 1 fC:

| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | Replay misses | Largest charge error |
|---|---|---|---|---|---|---|---|
| warm brackets | 6 | 10.1 | 323 | 121 | 64 | 0 | 0.066% |
| cold (1 fC) | 6 | 15.8 | 504 | 206 | 64 | 0 | 0.066% |

The two starts give Qcrit values at most 0.0665 fC apart, within one bracket of 0.1 fC.
