# Qcrit search with warm brackets

Made by `python -m tripscreen bench-search --path inv_chain --corner typ --jobs 6` at commit 6f02a94, with mos_tt models, 1.20 V and 25 °C. The bench searches the 32 trials of the inv_chain screen three times in one run, on the same trial netlists and 6 workers, and replays none of them. The three searches of each trial are queued side by side, the first half before the fold-over half, so that a change in the machine's load falls on all three alike.

A cold search doubles from 1 fC until the output flips and then bisects. A search from the nominal bracket doubles from the low end of the nominal Qcrit of its pulse shape and struck transistor, as the screen has done so far. A warm search places its first bracket at a guess plus and minus a half-width, proves it with one run below that must hold and one above that must flip, and doubles the distance from the guess until both do. Every search ends with a bracket of at most 0.1 fC and reports its upper end.

In the warm screen the first 16 trials start from the nominal bracket, and each fold-over trial from its mirror, the trial with every column negated. A linear response gives Q(−x) = 2 b0 − Q(x), and we take 2 b0 as the nominal Qcrit of the fold's own shape and transistor plus that of its mirror's, because the fold negates J and N too. The first half-width is 5% of the guess.

| Start | Runner | Runs per Qcrit | Seconds per run (median) | Wall time per Qcrit (s) | Largest difference from the other starts (fC) |
|---|---|---|---|---|---|
| from 1 fC | fresh | 16.06 | 1.52 | 24.37 | 0.0540 |
| from the nominal bracket | fresh | 10.44 | 1.56 | 16.05 | 0.0579 |
| warm brackets | session | 9.47 | 1.30 | 12.80 | 0.0579 |

The wall time per Qcrit is the time each search took on its worker, from its first run to its last and a session's start included, averaged over the 32 trials. The time per run is the median over the trials of each search's mean.

The three starts give Qcrit values at most 0.0579 fC apart (t26), within one bracket of 0.1 fC.

## Fold-over trials

Of the 16 fold-over guesses, 6 lay within the first half-width of the Qcrit found, 10 needed a wider bracket and none fell back to the nominal bracket because the guess was at or below the 0.01 fC floor. The guess missed by 4.03 fC at the median and by +8.51 fC at most (t28). The fold-over half took 8.56 runs per Qcrit warm against 10.50 from the nominal bracket.

Replaying the warm search of the fold-over trials on scripted responses that flip at and above each trial's cold Qcrit, from the guesses of this run, gives the runs at other first half-widths:

| First half-width (share of the guess) | Runs per fold-over Qcrit |
|---|---|
| 2% | 9.25 |
| 5% | 8.56 |
| 10% | 8.94 |
| 20% | 9.94 |

At the bench's 5% the replay gives 8.56 runs per fold-over Qcrit, against 8.56 measured.
