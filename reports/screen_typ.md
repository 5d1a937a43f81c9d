# Screen at typ

Made by `make study` at commit 0bd96c6, with mos_tt models, 1.20 V and 25 °C. Each path ran the 32 trials of the folded Plackett-Burman design, every numeric column at 0.9 and 1.1 times its base. Every trial's Qcrit was replayed 0.2 fC below (must hold) and above (must flip) in a fresh run folder, and every level was read back from ngspice in every run. Effects are the mean Qcrit of the high trials minus that of the low trials, and rank 1 is the largest magnitude.

## inv_chain

Threshold shift of column F: 10% of the vth that PSP reports at typ (0.4583 V NMOS, 0.4410 V PMOS).

| Column | Parameter | Effect (fC) | Rank | Paper avg rank |
|---|---|---|---|---|
| A | channel length | -2.319 | 9 | 8.5 |
| B | channel width | +5.202 | 2 | 3 |
| C | Wp/Wn | +2.459 | 8 | 8 |
| D | diffusion length | +0.324 | 12 | 11.6 |
| E | supply | +15.594 | 1 | 1.6 |
| F | threshold voltage | -3.190 | 6 | 5.4 |
| G | Cpi | +0.054 | 15 | 9 |
| H | end load | +0.425 | 11 | 14.9 |
| I | fanout | +4.290 | 5 | 6.1 |
| J | pulse shape | -4.473 | 3 | 5.1 |
| K | temperature | -1.233 | 10 | 9.6 |
| L | track establishment time | +0.321 | 13 | 13.6 |
| M | collection time | +2.994 | 7 | 8.5 |
| N | struck transistor | +4.420 | 4 | 1.8 |
| O | none | +0.140 | 14 | 13.3 |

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

Comparison with Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Section 6), reported and not judged:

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
| nominal bracket | 6 | 10.7 | 342 | 89 | 64 | 0 | 0.066% |
| cold (1 fC) | 6 | 16.2 | 518 | 138 | 64 | 0 | 0.066% |

The two starts give Qcrit values at most 0.0740 fC apart, within one bracket of 0.1 fC.
