# Screen at typ

Made by `make study` at commit b31cd7c, with mos_tt models, 1.20 V and 25 °C. Each path ran the 32 trials of the folded Plackett-Burman design, every numeric column at 0.9 and 1.1 times its base. Every trial's Qcrit was replayed 0.2 fC below (must hold) and above (must flip) in a fresh run folder, and every level was read back from ngspice in every run. Effects are the mean Qcrit of the high trials minus that of the low trials, and rank 1 is the largest magnitude.

The same estimates are also given for ln(Qcrit). The soft-error rate depends on Qcrit through an exponential, so it responds to relative changes of Qcrit. An ln effect of +0.10 means that the geometric mean Qcrit of the high trials is exp(0.10) = 1.105 times that of the low trials.

Both sets of main effects are judged with Lenth's method ("Quick and Easy Analysis of Unreplicated Factorials", Technometrics, 1989). We take s0 as 1.5 times the median magnitude of the 15 main effects, the empty column O included, and the pseudo standard error PSE as 1.5 times the median of the magnitudes below 2.5 s0. The margin of error is ME = t(0.975; 5) PSE = 2.571 PSE, and the simultaneous margin is SME = t(γ; 5) PSE = 5.219 PSE with γ = (1 + 0.95^(1/15)) / 2. An effect larger than ME is marked (ME), and one larger than SME is marked (SME). The chains and the fold contrast are not judged.

A trial whose Qcrit is more than 5 times the median of its path's 32 trials, or less than 1/5 of it, is listed with its levels.

## Ranks of the paths side by side

| Column | Parameter | inv_chain | nand_nor | xor_path |
|---|---|---|---|---|
| A | channel length | 9 | 5 | 5 |
| B | channel width | 2 | 6 | 3 |
| C | Wp/Wn | 8 | 11 | 11 |
| D | diffusion length | 12 | 13 | 13 |
| E | supply | 1 | 3 | 2 |
| F | threshold voltage | 6 | 8 | 9 |
| G | Cpi | 15 | 14 | 15 |
| H | end load | 11 | 15 | 10 |
| I | fanout | 5 | 4 | 4 |
| J | pulse shape | 3 | 2 | 6 |
| K | temperature | 10 | 7 | 7 |
| L | track establishment time | 13 | 9 | 14 |
| M | collection time | 7 | 10 | 8 |
| N | struck transistor | 4 | 1 | 1 |
| O | none | 14 | 12 | 12 |

Spearman's rank correlation between the paths:

| | inv_chain | nand_nor | xor_path |
|---|---|---|---|
| inv_chain | 1.000 | 0.793 | 0.871 |
| nand_nor | 0.793 | 1.000 | 0.854 |
| xor_path | 0.871 | 0.854 | 1.000 |

## inv_chain

Trial Qcrit ranges from 36.8478 fC (t28) to 70.9277 fC (t12), with a median of 47.6701 fC.

No trial is more than 5 times above or below the median.

Threshold shift of column F: 10% of the vth that PSP reports at typ (0.4583 V NMOS, 0.4410 V PMOS).

| Column | Parameter | Effect (fC) | ln(Qcrit) effect | Rank | Paper avg rank (INV) |
|---|---|---|---|---|---|
| A | channel length | -2.319 | -0.0445 | 9 | 8.5 |
| B | channel width | +5.202 | +0.1061 | 2 | 3 |
| C | Wp/Wn | +2.459 | +0.0521 | 8 | 8 |
| D | diffusion length | +0.324 | +0.0041 | 12 | 11.6 |
| E | supply | +15.594 (ME) | +0.3115 (ME) | 1 | 1.6 |
| F | threshold voltage | -3.190 | -0.0584 | 6 | 5.4 |
| G | Cpi | +0.054 | +0.0041 | 15 | 9 |
| H | end load | +0.425 | +0.0055 | 11 | 14.9 |
| I | fanout | +4.290 | +0.0818 | 5 | 6.1 |
| J | pulse shape | -4.473 | -0.0899 | 3 | 5.1 |
| K | temperature | -1.233 | -0.0201 | 10 | 9.6 |
| L | track establishment time | +0.321 | +0.0025 | 13 | 13.6 |
| M | collection time | +2.994 | +0.0559 | 7 | 8.5 |
| N | struck transistor | +4.420 | +0.0882 | 4 | 1.8 |
| O | none | +0.140 | +0.0045 | 14 | 13.3 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 3.584 | 9.213 | 18.704 | E | none |
| ln(Qcrit) | 0.0724 | 0.1862 | 0.3779 | E | none |

Two-factor alias chains (each estimated once, with its seven pairs) and the fold contrast, which carries three-factor terms only:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -0.348 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | +2.082 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -0.999 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | +1.086 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | +0.369 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -0.984 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | -1.204 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | -2.931 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | -0.319 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | -0.090 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -0.943 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | +0.043 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +1.161 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +0.438 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +1.269 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | +0.248 |  |

Column A's low level puts l at 117 nm, below the 0.13 µm lower end of the length range stated in the model card. Of the 64 replay logs, 32 were at that length, and 0 of all of them hold a warning.

![normal probability plot of inv_chain](screen_typ_inv_chain_normal.png)

Comparison with the INV rows of Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Section 6), reported and not judged:

| Paper row | Spearman | Columns within 3 ranks | Columns further off |
|---|---|---|---|
| 22 nm INV | 0.693 | 11 of 15 | A G H I |
| 32 nm INV | 0.825 | 13 of 15 | G H |
| 45 nm INV | 0.914 | 13 of 15 | G H |
| 65 nm INV | 0.918 | 13 of 15 | G H |
| avg | 0.901 | 13 of 15 | G H |

Qcrit bounds (every column high, every column low) and the SER ratio of equation 4 between them, SER(low bound) / SER(high bound) = exp((Qhigh − Qlow) / Qs):

| Bound | Qcrit (fC) |
|---|---|
| all_high (t32) | 62.7495 |
| all_low (t16) | 37.9907 |

| Qs (fC) | SER ratio |
|---|---|
| 2 | 2.379e+05 |
| 5 | 141.4 |
| 10 | 11.89 |
| 20 | 3.449 |
| 50 | 1.641 |

Each search started from the low end of the nominal bracket of its pulse shape and struck transistor. The same 32 searches from a cold start at 1 fC:

| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | Replay misses | Largest charge error |
|---|---|---|---|---|---|---|---|
| nominal bracket | 6 | 10.7 | 342 | 106 | 64 | 0 | 0.066% |
| cold (1 fC) | 6 | 16.2 | 518 | 167 | 64 | 0 | 0.066% |

The two starts give Qcrit values at most 0.0740 fC apart, within one bracket of 0.1 fC.

## nand_nor

Trial Qcrit ranges from 28.2371 fC (t18) to 1985.2824 fC (t28), with a median of 72.9623 fC.

2 trials are more than 5 times above or below the median of 72.9623 fC:

| Trial | Qcrit (fC) | Times the median | A | B | C | D | E | F | G | H | I | J | K | L | M | N | O |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| t08 | 470.5047 | 6.45 | + | − | − | + | − | − | − | + | + | + | + | − | + | − | + |
| t28 | 1985.2824 | 27.2 | + | − | + | − | − | + | + | − | + | + | + | − | − | − | − |

t08 was run again at the path median (72.9623 fC) and 0.2 fC below and above its Qcrit by `python -m tripscreen.probe --path nand_nor --corner typ --outliers`, which keeps the waveforms of each run. For each stage output the table gives its extreme after the strike and the time it spent past half the trial's supply.

| Node | Rest (V) | 72.9623 fC | 470.305 fC | 470.705 fC |
|---|---|---|---|---|
| struck | 1.080 | -0.917 V, 253 ps | -1.022 V, 321 ps | -1.022 V, 321 ps |
| nn_stage2_Y | 0.000 | 0.750 V, 209 ps | 0.974 V, 315 ps | 0.974 V, 315 ps |
| nn_stage3_Y | 1.080 | 0.664 V, 0 ps | 0.285 V, 220 ps | 0.285 V, 220 ps |
| nn_stage4_Y | 0.000 | 0.009 V, 0 ps | 0.540 V, 0 ps | 0.540 V, 5 ps |

At the median charge the struck node reaches -0.92 V and stays past half for 253 ps, but the upset fades along the path: nn_stage3_Y reaches only 0.66 V and the output 0.009 V. From the median to 470.305 fC the charge grows 6.4 times, while the struck node's extreme moves only from -0.92 V to -1.02 V and its time past half from 253 ps to 321 ps, so the output reaches half its supply only at that charge.

t28 was run again at the path median (72.9623 fC) and 0.2 fC below and above its Qcrit by `python -m tripscreen.probe --path nand_nor --corner typ --outliers`, which keeps the waveforms of each run. For each stage output the table gives its extreme after the strike and the time it spent past half the trial's supply.

| Node | Rest (V) | 72.9623 fC | 1985.08 fC | 1985.48 fC |
|---|---|---|---|---|
| struck | 1.080 | -0.930 V, 256 ps | -1.372 V, 355 ps | -1.372 V, 355 ps |
| nn_stage2_Y | 0.000 | 0.747 V, 231 ps | 1.033 V, 382 ps | 1.033 V, 382 ps |
| nn_stage3_Y | 1.080 | 0.819 V, 0 ps | 0.292 V, 259 ps | 0.292 V, 259 ps |
| nn_stage4_Y | 0.000 | 0.005 V, 0 ps | 0.540 V, 0 ps | 0.540 V, 3 ps |

At the median charge the struck node reaches -0.93 V and stays past half for 256 ps, but the upset fades along the path: nn_stage3_Y reaches only 0.82 V and the output 0.005 V. From the median to 1985.08 fC the charge grows 27.2 times, while the struck node's extreme moves only from -0.93 V to -1.37 V and its time past half from 256 ps to 355 ps, so the output reaches half its supply only at that charge.

Threshold shift of column F: 10% of the vth that PSP reports at typ (0.4583 V NMOS, 0.4410 V PMOS).

| Column | Parameter | Effect (fC) | ln(Qcrit) effect | Rank | Paper avg rank (NAND2) |
|---|---|---|---|---|---|
| A | channel length | +130.045 | +0.1984 | 5 | 8.5 |
| B | channel width | -124.466 | -0.1511 | 6 | 3 |
| C | Wp/Wn | +95.054 | +0.1037 | 11 | 8 |
| D | diffusion length | -90.766 | -0.0530 | 13 | 11.6 |
| E | supply | -139.962 | -0.1502 | 3 | 1.6 |
| F | threshold voltage | +118.722 | +0.2170 | 8 | 5.4 |
| G | Cpi | +86.804 | +0.0562 | 14 | 9 |
| H | end load | -77.512 | +0.0147 | 15 | 14.9 |
| I | fanout | +137.871 | +0.2797 | 4 | 6.1 |
| J | pulse shape | +153.518 | +0.3354 | 2 | 5.1 |
| K | temperature | +124.352 | +0.1581 | 7 | 9.6 |
| L | track establishment time | -117.723 | -0.1269 | 9 | 13.6 |
| M | collection time | -107.002 | -0.1507 | 10 | 8.5 |
| N | struck transistor | -251.751 | -1.6000 (SME) | 1 | 1.8 |
| O | none | -91.629 | -0.0576 | 12 | 13.3 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 178.083 | 457.777 | 929.352 | none | none |
| ln(Qcrit) | 0.2256 | 0.5800 | 1.1775 | N | N |

Two-factor alias chains (each estimated once, with its seven pairs) and the fold contrast, which carries three-factor terms only:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -77.944 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | +94.251 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -128.742 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | +135.008 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | +87.002 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -118.461 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | -152.299 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | +129.610 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | -91.318 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | -108.997 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -92.347 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | +120.725 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +157.234 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +87.535 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +125.958 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | -87.171 |  |

Column A's low level puts l at 117 nm, below the 0.13 µm lower end of the length range stated in the model card. Of the 64 replay logs, 32 were at that length, and 0 of all of them hold a warning.

![normal probability plot of nand_nor](screen_typ_nand_nor_normal.png)

Comparison with the NAND2 rows of Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Section 6), reported and not judged:

| Paper row | Spearman | Columns within 3 ranks | Columns further off |
|---|---|---|---|
| 22 nm NAND2 | 0.525 | 11 of 15 | A G I J |
| 32 nm NAND2 | 0.679 | 11 of 15 | A G I L |
| 45 nm NAND2 | 0.764 | 11 of 15 | A G K L |
| 65 nm NAND2 | 0.864 | 14 of 15 | L |
| avg | 0.785 | 11 of 15 | A G J L |

Comparison with the NOR2 rows of Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Section 6), reported and not judged:

| Paper row | Spearman | Columns within 3 ranks | Columns further off |
|---|---|---|---|
| 22 nm NOR2 | 0.686 | 10 of 15 | A C F G L |
| 32 nm NOR2 | 0.786 | 11 of 15 | A C F L |
| 45 nm NOR2 | 0.843 | 13 of 15 | C L |
| 65 nm NOR2 | 0.846 | 12 of 15 | C J L |
| avg | 0.785 | 11 of 15 | A G J L |

Qcrit bounds (every column high, every column low) and the SER ratio of equation 4 between them, SER(low bound) / SER(high bound) = exp((Qhigh − Qlow) / Qs):

| Bound | Qcrit (fC) |
|---|---|
| all_high (t32) | 47.1492 |
| all_low (t16) | 114.4244 |

| Qs (fC) | SER ratio |
|---|---|
| 2 | 4.061e+14 |
| 5 | 6.973e+05 |
| 10 | 835.1 |
| 20 | 28.9 |
| 50 | 3.84 |

Each search started from the low end of the nominal bracket of its pulse shape and struck transistor. The same 32 searches from a cold start at 1 fC:

| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | Replay misses | Largest charge error |
|---|---|---|---|---|---|---|---|
| nominal bracket | 6 | 12.0 | 384 | 182 | 64 | 0 | 0.066% |
| cold (1 fC) | 6 | 17.6 | 564 | 333 | 64 | 0 | 0.066% |

The two starts give Qcrit values at most 0.0669 fC apart, within one bracket of 0.1 fC.

## xor_path

Trial Qcrit ranges from 25.7656 fC (t16) to 80.9707 fC (t12), with a median of 48.4143 fC.

No trial is more than 5 times above or below the median.

Threshold shift of column F: 10% of the vth that PSP reports at typ (0.4583 V NMOS, 0.4410 V PMOS).

| Column | Parameter | Effect (fC) | ln(Qcrit) effect | Rank | Paper avg rank (XOR2) |
|---|---|---|---|---|---|
| A | channel length | +2.783 | +0.0375 | 5 | 8.5 |
| B | channel width | +5.100 (ME) | +0.1063 (SME) | 3 | 3 |
| C | Wp/Wn | -0.694 | +0.0117 | 11 | 8 |
| D | diffusion length | +0.621 | +0.0086 | 13 | 11.6 |
| E | supply | +12.026 (SME) | +0.2442 (SME) | 2 | 1.6 |
| F | threshold voltage | -0.892 | -0.0117 | 9 | 5.4 |
| G | Cpi | +0.048 | +0.0020 | 15 | 9 |
| H | end load | +0.831 | +0.0117 | 10 | 14.9 |
| I | fanout | +3.391 (ME) | +0.0662 (ME) | 4 | 6.1 |
| J | pulse shape | -2.707 | -0.0567 (ME) | 6 | 5.1 |
| K | temperature | -1.627 | -0.0254 | 7 | 9.6 |
| L | track establishment time | +0.539 | +0.0063 | 14 | 13.6 |
| M | collection time | +1.022 | +0.0240 | 8 | 8.5 |
| N | struck transistor | +32.748 (SME) | +0.6871 (SME) | 1 | 1.8 |
| O | none | +0.644 | +0.0120 | 12 | 13.3 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 1.292 | 3.322 | 6.743 | B E I N | E N |
| ln(Qcrit) | 0.0178 | 0.0457 | 0.0927 | B E I J N | B E N |

Two-factor alias chains (each estimated once, with its seven pairs) and the fold contrast, which carries three-factor terms only:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -0.711 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | +3.911 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -1.406 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | -0.709 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | +0.166 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -1.079 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | -3.449 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | -3.804 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | -0.433 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | +0.296 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -0.974 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | -0.275 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +0.755 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +0.064 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +1.567 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | +0.037 |  |

Column A's low level puts l at 117 nm, below the 0.13 µm lower end of the length range stated in the model card. Of the 64 replay logs, 32 were at that length, and 0 of all of them hold a warning.

![normal probability plot of xor_path](screen_typ_xor_path_normal.png)

Comparison with the XOR2 rows of Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Section 6), reported and not judged:

| Paper row | Spearman | Columns within 3 ranks | Columns further off |
|---|---|---|---|
| 22 nm XOR2 | 0.561 | 9 of 15 | A C F G H N |
| 32 nm XOR2 | 0.807 | 11 of 15 | F G H K |
| 45 nm XOR2 | 0.871 | 12 of 15 | C G H |
| 65 nm XOR2 | 0.857 | 13 of 15 | C H |
| avg | 0.781 | 11 of 15 | A F G H |

Qcrit bounds (every column high, every column low) and the SER ratio of equation 4 between them, SER(low bound) / SER(high bound) = exp((Qhigh − Qlow) / Qs):

| Bound | Qcrit (fC) |
|---|---|
| all_high (t32) | 79.5625 |
| all_low (t16) | 25.7656 |

| Qs (fC) | SER ratio |
|---|---|
| 2 | 4.807e+11 |
| 5 | 4.707e+04 |
| 10 | 217 |
| 20 | 14.73 |
| 50 | 2.933 |

Each search started from the low end of the nominal bracket of its pulse shape and struck transistor. The same 32 searches from a cold start at 1 fC:

| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | Replay misses | Largest charge error |
|---|---|---|---|---|---|---|---|
| nominal bracket | 6 | 10.9 | 349 | 185 | 64 | 0 | 0.066% |
| cold (1 fC) | 6 | 15.9 | 508 | 301 | 64 | 0 | 0.066% |

The two starts give Qcrit values at most 0.0586 fC apart, within one bracket of 0.1 fC.
