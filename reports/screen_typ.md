# Screen at typ

Made by `make study at 80466e2, with this text written again by python -m tripscreen.report screen` at commit 1e94c35, with mos_tt models, 1.20 V and 25 °C. Each path ran the 32 trials of the folded Plackett-Burman design, every numeric column at 0.9 and 1.1 times its base. Every trial's Qcrit was replayed 0.2 fC below (must hold) and above (must flip) in a fresh run folder, and every level was read back from ngspice in every run. Effects are the mean Qcrit of the high trials minus that of the low trials, and rank 1 is the largest magnitude.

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

Trial Qcrit ranges from 34.7118 fC (t16) to 66.1646 fC (t12), with a median of 44.6405 fC.

No trial is more than 5 times above or below the median.

Threshold shift of column F: 10% of the vth that PSP reports at typ (0.4583 V NMOS, 0.4410 V PMOS).

| Column | Parameter | Effect (fC) | ln(Qcrit) effect | Rank | Paper avg rank (INV) |
|---|---|---|---|---|---|
| A | channel length | -1.425 | -0.0286 | 9 | 8.5 |
| B | channel width | +4.436 | +0.0956 | 3 | 3 |
| C | Wp/Wn | +2.043 | +0.0464 | 7 | 8 |
| D | diffusion length | +0.369 | +0.0058 | 12 | 11.6 |
| E | supply | +14.606 (SME) | +0.3091 (SME) | 1 | 1.6 |
| F | threshold voltage | -1.686 | -0.0284 | 8 | 5.4 |
| G | Cpi | +0.098 | +0.0049 | 15 | 9 |
| H | end load | +0.608 | +0.0098 | 11 | 14.9 |
| I | fanout | +4.218 | +0.0853 | 5 | 6.1 |
| J | pulse shape | -4.235 | -0.0897 | 4 | 5.1 |
| K | temperature | -1.238 | -0.0219 | 10 | 9.6 |
| L | track establishment time | +0.308 | +0.0029 | 13 | 13.6 |
| M | collection time | +2.771 | +0.0556 | 6 | 8.5 |
| N | struck transistor | +4.839 | +0.1026 | 2 | 1.8 |
| O | none | +0.211 | +0.0057 | 14 | 13.3 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 2.333 | 5.997 | 12.175 | E | E |
| ln(Qcrit) | 0.0428 | 0.1100 | 0.2233 | E | E |

Two-factor alias chains (each estimated once, with its seven pairs) and the fold contrast, which carries three-factor terms only:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -0.259 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | +2.203 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -0.941 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | +0.840 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | +0.347 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -0.993 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | -1.184 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | -2.873 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | -0.309 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | -0.156 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -0.791 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | +0.064 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +1.048 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +0.386 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +1.290 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | +0.190 |  |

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
| all_high (t32) | 60.4463 |
| all_low (t16) | 34.7118 |

| Qs (fC) | SER ratio |
|---|---|
| 2 | 3.874e+05 |
| 5 | 171.9 |
| 10 | 13.11 |
| 20 | 3.621 |
| 50 | 1.673 |

Each search started from the low end of the nominal bracket of its pulse shape and struck transistor. The same 32 searches from a cold start at 1 fC:

| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | Replay misses | Largest charge error |
|---|---|---|---|---|---|---|---|
| nominal bracket | 6 | 10.7 | 342 | 76 | 64 | 0 | 0.066% |
| cold (1 fC) | 6 | 16.1 | 514 | 108 | 64 | 0 | 0.066% |

The two starts give Qcrit values at most 0.0820 fC apart, within one bracket of 0.1 fC.

## nand_nor

Trial Qcrit ranges from 27.1729 fC (t18) to 1399.9242 fC (t28), with a median of 63.9434 fC.

One trial is more than 5 times above or below the median of 63.9434 fC:

| Trial | Qcrit (fC) | Times the median | A | B | C | D | E | F | G | H | I | J | K | L | M | N | O |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| t28 | 1399.9242 | 21.9 | + | − | + | − | − | + | + | − | + | + | + | − | − | − | − |

t28 was run again at the path median (63.9434 fC) and 0.2 fC below and above its Qcrit by `python -m tripscreen.probe --path nand_nor --corner typ --outliers`, which keeps the waveforms of each run. For each stage output the table gives its extreme after the strike and the time it spent past half the trial's supply.

| Node | Rest (V) | 63.9434 fC | 1399.72 fC | 1400.12 fC |
|---|---|---|---|---|
| struck | 1.080 | -0.915 V, 248 ps | -1.242 V, 346 ps | -1.242 V, 346 ps |
| nn_stage2_Y | 0.000 | 0.835 V, 205 ps | 0.965 V, 344 ps | 0.965 V, 344 ps |
| nn_stage3_Y | 1.080 | 0.730 V, 0 ps | 0.275 V, 221 ps | 0.274 V, 221 ps |
| nn_stage4_Y | 0.000 | 0.007 V, 0 ps | 0.540 V, 0 ps | 0.540 V, 3 ps |

At the median charge the struck node reaches -0.91 V and stays past half for 248 ps, but the upset fades along the path: nn_stage3_Y reaches only 0.73 V and the output 0.007 V. From the median to 1399.72 fC the charge grows 21.9 times, while the struck node's extreme moves only from -0.91 V to -1.24 V and its time past half from 248 ps to 346 ps, and the output still stays short of half its supply there (0.5400 V).

Threshold shift of column F: 10% of the vth that PSP reports at typ (0.4583 V NMOS, 0.4410 V PMOS).

| Column | Parameter | Effect (fC) | ln(Qcrit) effect | Rank | Paper avg rank (NAND2) |
|---|---|---|---|---|---|
| A | channel length | +89.856 | +0.1936 | 6 | 8.5 |
| B | channel width | -85.023 | -0.1451 | 7 | 3 |
| C | Wp/Wn | +71.112 | +0.1256 | 11 | 8 |
| D | diffusion length | -65.852 | -0.0590 | 13 | 11.6 |
| E | supply | -90.484 | -0.0884 | 5 | 1.6 |
| F | threshold voltage | +92.617 | +0.2663 | 4 | 5.4 |
| G | Cpi | +62.450 | +0.0620 | 14 | 9 |
| H | end load | -53.080 | +0.0237 | 15 | 14.9 |
| I | fanout | +96.469 | +0.2748 | 3 | 6.1 |
| J | pulse shape | +102.180 | +0.2819 | 2 | 5.1 |
| K | temperature | +81.087 | +0.1353 | 8 | 9.6 |
| L | track establishment time | -79.146 | -0.1198 | 9 | 13.6 |
| M | collection time | -75.402 | -0.1288 | 10 | 8.5 |
| N | struck transistor | -181.194 | -1.4331 (SME) | 1 | 1.8 |
| O | none | -66.772 | -0.0697 | 12 | 13.3 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 121.630 | 312.659 | 634.743 | none | none |
| ln(Qcrit) | 0.1908 | 0.4904 | 0.9957 | N | N |

Two-factor alias chains (each estimated once, with its seven pairs) and the fold contrast, which carries three-factor terms only:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -53.562 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | +70.484 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -88.771 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | +93.536 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | +62.582 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -79.845 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | -102.175 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | +88.964 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | -66.418 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | -77.328 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -67.409 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | +93.552 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +105.716 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +60.451 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +82.689 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | -60.106 |  |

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
| all_high (t32) | 44.9974 |
| all_low (t16) | 86.0731 |

| Qs (fC) | SER ratio |
|---|---|
| 2 | 8.308e+08 |
| 5 | 3696 |
| 10 | 60.8 |
| 20 | 7.797 |
| 50 | 2.274 |

Each search started from the low end of the nominal bracket of its pulse shape and struck transistor. The same 32 searches from a cold start at 1 fC:

| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | Replay misses | Largest charge error |
|---|---|---|---|---|---|---|---|
| nominal bracket | 6 | 11.5 | 368 | 125 | 64 | 0 | 0.066% |
| cold (1 fC) | 6 | 17.4 | 558 | 160 | 64 | 0 | 0.066% |

The two starts give Qcrit values at most 0.0633 fC apart, within one bracket of 0.1 fC.

## xor_path

Trial Qcrit ranges from 23.3636 fC (t16) to 75.9863 fC (t12), with a median of 44.4537 fC.

No trial is more than 5 times above or below the median.

Threshold shift of column F: 10% of the vth that PSP reports at typ (0.4583 V NMOS, 0.4410 V PMOS).

| Column | Parameter | Effect (fC) | ln(Qcrit) effect | Rank | Paper avg rank (XOR2) |
|---|---|---|---|---|---|
| A | channel length | +2.412 | +0.0399 | 6 | 8.5 |
| B | channel width | +4.849 (ME) | +0.1082 (ME) | 3 | 3 |
| C | Wp/Wn | +0.014 | +0.0244 | 14 | 8 |
| D | diffusion length | +0.616 | +0.0100 | 10 | 11.6 |
| E | supply | +11.577 (SME) | +0.2514 (SME) | 2 | 1.6 |
| F | threshold voltage | -0.372 | -0.0004 | 12 | 5.4 |
| G | Cpi | -0.003 | +0.0016 | 15 | 9 |
| H | end load | +0.979 | +0.0160 | 9 | 14.9 |
| I | fanout | +3.030 | +0.0640 | 4 | 6.1 |
| J | pulse shape | -2.675 | -0.0573 | 5 | 5.1 |
| K | temperature | -1.425 | -0.0227 | 7 | 9.6 |
| L | track establishment time | +0.540 | +0.0063 | 11 | 13.6 |
| M | collection time | +1.397 | +0.0312 | 8 | 8.5 |
| N | struck transistor | +30.222 (SME) | +0.6826 (SME) | 1 | 1.8 |
| O | none | +0.365 | +0.0060 | 13 | 13.3 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 1.468 | 3.773 | 7.661 | B E N | E N |
| ln(Qcrit) | 0.0291 | 0.0747 | 0.1517 | B E N | E N |

Two-factor alias chains (each estimated once, with its seven pairs) and the fold contrast, which carries three-factor terms only:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -0.764 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | +3.100 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -1.331 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | -0.821 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | +0.186 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -1.085 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | -3.674 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | -2.693 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | -0.349 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | -0.233 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -0.733 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | -0.172 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +0.961 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +0.073 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +1.443 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | +0.098 |  |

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
| all_high (t32) | 74.7936 |
| all_low (t16) | 23.3636 |

| Qs (fC) | SER ratio |
|---|---|
| 2 | 1.472e+11 |
| 5 | 2.932e+04 |
| 10 | 171.2 |
| 20 | 13.09 |
| 50 | 2.797 |

Each search started from the low end of the nominal bracket of its pulse shape and struck transistor. The same 32 searches from a cold start at 1 fC:

| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | Replay misses | Largest charge error |
|---|---|---|---|---|---|---|---|
| nominal bracket | 6 | 10.9 | 350 | 137 | 64 | 0 | 0.066% |
| cold (1 fC) | 6 | 15.8 | 504 | 173 | 64 | 0 | 0.066% |

The two starts give Qcrit values at most 0.0505 fC apart, within one bracket of 0.1 fC.
