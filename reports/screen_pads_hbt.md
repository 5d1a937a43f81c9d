# Screens of a pad node and an HBT node at typ

Made by `make node-screens-report` at commit e999a69. Each node ran the 32 trials of the folded Plackett-Burman design of the logic paths, every numeric column at 0.9 and 1.1 times its base, in a copy of its netlist written for the trial. Every run read back from ngspice each level that the columns set (device geometry, load resistance, threshold shift, supplies, currents, capacitances and temperature, and in the searches the strike's peak) and failed where one differed. Each search started at 1 fC, each Qcrit was replayed 0.2 fC below (must hold) and above (must flip) in a fresh folder, and the effects, ln(Qcrit) effects, Lenth's margins, the outlier rule and the normal probability plot are those of the logic paths' screen (reports/screen_typ.md describes them). A trial that cannot be upset up to 4096 fC ends as "no upset", gets no Qcrit, and stops the effects of its node.

Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" has no pad or HBT row, so no ranking is compared with the paper.

## sg13g2_IOPadIn padres_n

Column map (tripscreen/qcrit/data/screen_columns_pad.csv), checked against the bench's circuit before every trial. A target SUBCKT/NAME acts on every placement of that element in the bench.

| Column | Paper's parameter | Here | Acts on | Sets | Note |
|---|---|---|---|---|---|
| A | channel length | channel length | sg13g2_LevelDown/Xn_hvinv sg13g2_LevelDown/Xp_hvinv | l | the thick-oxide pair that drives padres_n |
| B | channel width | channel width | sg13g2_LevelDown/Xn_hvinv sg13g2_LevelDown/Xp_hvinv | w | the thick-oxide pair that drives padres_n |
| C | Wp/Wn | Wp/Wn | sg13g2_LevelDown/Xp_hvinv | w | the pair's PMOS on top of B |
| D | diffusion length | diffusion length | sg13g2_LevelDown/Xn_hvinv sg13g2_LevelDown/Xp_hvinv | z1 z2 | as, ad, ps and pd set to 0 so that the kit's wrapper computes them |
| E | supply | supply | vvdd viovdd vsource | dc | VDD, IOVDD and the pad's held level together, as column E sets every supply on the logic paths |
| F | threshold voltage | threshold voltage | sg13g2_LevelDown/Xn_hvinv sg13g2_LevelDown/Xp_hvinv | delvto | 10% of the vth that PSP reports for a 1 um by 0.45 um thick-oxide device |
| G | Cpi | empty | - | - | the kit's pad netlist has no wire capacitance, so there is no Cpi to scale |
| H | end load | empty | - | - | p2c carries no end capacitor, and its load is the four inv_1 that column I scales |
| I | fanout | fanout | sg13g2_inv_1/XN0 sg13g2_inv_1/XP0 | w | the four inv_1 that p2c drives (the p2c load) |
| J | pulse shape | pulse shape | strike | shape |  |
| K | temperature | temperature | circuit | temp | scaled in kelvin |
| L | track establishment time | track establishment time | strike | tau_rise |  |
| M | collection time | collection time | strike | tau_fall |  |
| N | struck transistor | struck transistor | sg13g2_LevelDown/Xn_hvinv sg13g2_LevelDown/Xp_hvinv | drain | low is the NMOS with padres_n at 1 (pad at 0), high the PMOS with padres_n at 0 (pad at 1) |
| O | none | empty | - | - | the design's column with no factor |

Empty columns: G, H, O. Their estimates are reported like column O's on the logic paths: they carry no factor of their own, only the search's bracket of 0.1 fC and the interactions aliased into them. Lenth's PSE is taken over all fifteen main effects, so with 3 empty columns it mostly measures theirs.

Column F shifts by 10% of the vth that PSP reports for a 1 µm by 0.45 µm thick-oxide device at typ (0.6416 V NMOS, 0.6300 V PMOS, templates/vth_hv.sp). Column A's low level puts the pair's length at 0.405 µm, below the 0.45 µm lower end of the length range that the thick-oxide model card states (sg13g2_moshv_parm.lib).

32 trials searched from 1 fC (512 runs, 48 s on 4 workers), 64 replays in fresh folders (6 s) with 0 misses, largest charge error 0.066% of the requested charge. 0 of the 64 replay logs hold a warning.

Trial Qcrit ranges from 14.8750 fC (t28) to 145.0625 fC (t12), with a median of 48.4062 fC.

No trial is more than 5 times above or below the median.

| Column | Here | Effect (fC) | ln(Qcrit) effect | Rank |
|---|---|---|---|---|
| A | channel length | -7.328 (ME) | -0.1013 | 5 |
| B | channel width | +9.680 (SME) | +0.1373 | 3 |
| C | Wp/Wn | +0.961 | +0.0426 | 9 |
| D | diffusion length | +0.336 | +0.0045 | 14 |
| E | supply | +14.000 (SME) | +0.2902 (ME) | 2 |
| F | threshold voltage | -3.125 | -0.0869 | 8 |
| G | empty | -0.578 | +0.0005 | 11 |
| H | empty | +0.594 | -0.0026 | 10 |
| I | fanout | -0.305 | +0.0164 | 15 |
| J | pulse shape | -8.547 (SME) | -0.1054 | 4 |
| K | temperature | -5.930 (ME) | -0.0485 | 6 |
| L | track establishment time | +0.375 | -0.0093 | 13 |
| M | collection time | +5.766 (ME) | +0.0770 | 7 |
| N | struck transistor | +73.148 (SME) | +1.5005 (SME) | 1 |
| O | empty | +0.477 | -0.0061 | 12 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 1.441 | 3.705 | 7.522 | A B E J K M N | B E J N |
| ln(Qcrit) | 0.0638 | 0.1641 | 0.3332 | E N | N |

Two-factor alias chains and the fold contrast:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -0.688 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | +1.242 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -7.648 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | +1.133 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | +0.781 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -0.812 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | -6.000 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | +5.625 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | -0.305 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | -4.641 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -1.102 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | -0.234 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +7.125 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +0.977 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +6.602 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | +0.961 |  |

![normal probability plot of the pad node](screen_pads_hbt_pad_normal.png)

## CML chain, first-stage collector q_inp

Column map (tripscreen/qcrit/data/screen_columns_hbt.csv), checked against the bench's circuit before every trial. A target SUBCKT/NAME acts on every placement of that element in the bench.

| Column | Paper's parameter | Here | Acts on | Sets | Note |
|---|---|---|---|---|---|
| A | channel length | empty | - | - | npn13G2 takes le, but no element of its VBIC card reads it (El = le*1e6 is set and never used), so the column has nothing to act on. The screen's le run gives the collector currents at 0.9 and 1.1 times le. |
| B | channel width | emitter count | cml_stage/xq_inp cml_stage/xq_inn | nx | Nx of both pair transistors of every stage. The card scales its currents, capacitances and resistances with Nx as a real number, so 0.9 and 1.1 stand for 10% less and more emitter. |
| C | Wp/Wn | load resistance | cml_stage/xr_outp cml_stage/xr_outn | l | the drawn length of both rppd loads of every stage, solved from our own rppd runs for 0.9 and 1.1 times their resistance, in place of Wp/Wn (the pull-up against the pair) |
| D | diffusion length | empty | - | - | the bipolar pair has no source or drain diffusion |
| E | supply | supply | vcc vinp vinn | dc | the held inputs follow the supply, at it and 300 mV below it |
| F | threshold voltage | tail current | cml_chain/iref | dc | the reference current that every tail mirrors, in place of the threshold voltage, which a bipolar pair does not have |
| G | Cpi | empty | - | - | the chain has no wire capacitance, so there is no Cpi to scale |
| H | end load | load capacitance | cendp cendn | capacitance | the end load on each output of the last stage (10 fF) |
| I | fanout | empty | - | - | the load stages are cml_stage instances, which columns B and C scale with the path stages |
| J | pulse shape | pulse shape | strike | shape |  |
| K | temperature | temperature | circuit | temp | scaled in kelvin |
| L | track establishment time | track establishment time | strike | tau_rise |  |
| M | collection time | collection time | strike | tau_fall |  |
| N | struck transistor | empty | - | - | one collector is struck (q_inp of the first stage, resting high), and the strike always leaves it into the substrate |
| O | none | empty | - | - | the design's column with no factor |

Empty columns: A, D, G, I, N, O. Their estimates are reported like column O's on the logic paths: they carry no factor of their own, only the search's bracket of 0.1 fC and the interactions aliased into them. Lenth's PSE is taken over all fifteen main effects, so with 6 empty columns it mostly measures theirs.

Runs of this screen stand behind rows of the map. The chain's operating point with le at 0.9 and 1.1 times 0.96 µm on every pair transistor gives collector currents that differ by at most 0.0000 mA (the last digit of the operating-point table), so column A stays empty. An rppd of the chain's load (1 µm wide, 0.3 V across it) reads 456.16 Ω, 499.05 Ω and 541.94 Ω (r_dc of the kit's r3_cmc model) at 1.5030 µm, 1.6700 µm and 1.8370 µm, 0.9, 1 and 1.1 times its drawn length, which is -8.6% and +8.6% of resistance, because the two heads of the resistor do not scale with its length. The line through the outer two gives 1.4757 µm and 1.8643 µm for 0.9 and 1.1 times the resistance, and a second run reads 449.15 Ω, 499.05 Ω and 548.96 Ω there, so column C moves the load resistance by -10.000% and +10.000% (a solved length more than 0.05% off its target stops the screen). Every run reads back each load's length and its zero-bias body resistance (r0).

32 trials searched from 1 fC (512 runs, 73 s on 4 workers), 64 replays in fresh folders (10 s) with 0 misses, largest charge error 0.066% of the requested charge. 12 of the 64 replay logs hold a warning ("WARNING: V(i1,c) voltage is greater than specified by vmax", "WARNING: V(i2,c) voltage is greater than specified by vmax", "Warning: Dynamic gmin stepping failed").

Trial Qcrit ranges from 35.1875 fC (t07) to 60.6875 fC (t23), with a median of 46.4062 fC.

No trial is more than 5 times above or below the median.

| Column | Here | Effect (fC) | ln(Qcrit) effect | Rank |
|---|---|---|---|---|
| A | empty | -0.004 | -0.0004 | 13.5 |
| B | emitter count | +2.098 (SME) | +0.0452 (SME) | 5 |
| C | load resistance | +1.004 (SME) | +0.0220 (SME) | 6 |
| D | empty | -0.004 | +0.0002 | 13.5 |
| E | supply | +2.449 (SME) | +0.0523 (SME) | 4 |
| F | tail current | +8.816 (SME) | +0.1900 (SME) | 1 |
| G | empty | -0.004 | +0.0003 | 13.5 |
| H | load capacitance | +0.152 (SME) | +0.0039 (SME) | 9 |
| I | empty | -0.004 | +0.0000 | 13.5 |
| J | pulse shape | -6.715 (SME) | -0.1438 (SME) | 2 |
| K | temperature | +0.941 (SME) | +0.0206 (SME) | 7 |
| L | track establishment time | +0.285 (SME) | +0.0072 (SME) | 8 |
| M | collection time | +5.926 (SME) | +0.1274 (SME) | 3 |
| N | empty | +0.012 | +0.0000 | 10.5 |
| O | empty | -0.012 | +0.0003 | 10.5 |

Lenth's margins of the main effects:

| Response | PSE | ME | SME | Beyond ME | Beyond SME |
|---|---|---|---|---|---|
| Qcrit (fC) | 0.018 | 0.045 | 0.092 | B C E F H J K L M | B C E F H J K L M |
| ln(Qcrit) | 0.0005 | 0.0014 | 0.0028 | B C E F H J K L M | B C E F H J K L M |

Two-factor alias chains and the fold contrast:

| Chain | Effect (fC) | Pairs |
|---|---|---|
| 2fi:A | -0.012 | -BM -CJ -DE -FK -GI -HN -LO |
| 2fi:B | -0.348 | -AM -CN -DK -EF -GL -HJ -IO |
| 2fi:C | -0.004 | -AJ -BN -DO -EL -FG -HM -IK |
| 2fi:D | -0.277 | -AE -BK -CO -FM -GH -IN -JL |
| 2fi:E | -0.184 | -AD -BF -CL -GN -HI -JO -KM |
| 2fi:F | -0.051 | -AK -BE -CG -DM -HO -IJ -LN |
| 2fi:G | +0.019 | -AI -BL -CF -DH -EN -JK -MO |
| 2fi:H | +0.207 | -AN -BJ -CM -DG -EI -FO -KL |
| 2fi:I | +0.566 | -AG -BO -CK -DN -EH -FJ -LM |
| 2fi:J | +0.012 | -AC -BH -DL -EO -FI -GK -MN |
| 2fi:K | -0.160 | -AF -BD -CI -EM -GJ -HL -NO |
| 2fi:L | -0.051 | -AO -BG -CE -DJ -FN -HK -IM |
| 2fi:M | +0.090 | -AB -CH -DF -EK -GO -IL -JN |
| 2fi:N | +0.676 | -AH -BC -DI -EG -FL -JM -KO |
| 2fi:O | +0.168 | -AL -BI -CD -EJ -FH -GM -KN |
| fold (three-factor) | +0.004 |  |

![normal probability plot of the hbt node](screen_pads_hbt_hbt_normal.png)
