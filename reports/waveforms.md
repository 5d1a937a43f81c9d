# Driver waveform: an inv_1 into four inv_1, or into four that each drive four

Each library carries one gate-shaped edge as normalized_driver_waveform, and signoff's arcs check and our delay decks drive the cells with it. Each waveform's library was characterized at the three corners with two workers in a clean clone: the default one by a CI run (`make test`), the other by `make build/lib/CORNER/checked WAVEFORM=fanout4x4` at each corner. The stage-delay proof (`python -m tripscreen.timing.delays --corner CORNER`, `python -m tripscreen.delays` before the layout move) then measured the whole paths of each, whatever the listed stages of signoff/pending say, and signoff's arcs check judged each library (in the CI run's whole `signoff run`, and with `--only arcs`). The characterization times ran beside other jobs on the same machine and compare the two only roughly. Written by `python -m tripscreen.report waveforms` at commit a25b8fb with uncommitted changes.

| Waveform | Clone at | Arcs check | Characterization at three corners |
|---|---|---|---|
| an inv_1 into four inv_1 | 833e513 | pass, 424 of 424 items | 807 s on 2 workers |
| an inv_1 into four inv_1 that each drive four inv_1 | 3971e6d | pass, 424 of 424 items | 903 s on 2 workers |

Our Liberty against ngspice on the real second level, worst of the six edges of each corner (whole paths are the accuracy gate, at most 10%; stages beyond 5% or 2 ps are listed):

| Waveform | Corner | Worst path (%) | Where | Worst stage (%) | Where | Stages beyond 5% or 2 ps |
|---|---|---|---|---|---|---|
| an inv_1 into four inv_1 | typ | -3.5 | nand_nor rise | -8.8 | inv_chain fall stage 4 | 7 |
| an inv_1 into four inv_1 | slow | -2.8 | nand_nor rise | -5.8 | nand_nor rise stage 3 | 2 |
| an inv_1 into four inv_1 | fast | -6.0 | nand_nor rise | -12.7 | inv_chain fall stage 4 | 10 |
| an inv_1 into four inv_1 that each drive four inv_1 | typ | -6.8 | xor_path rise | -14.0 | xor_path rise stage 3 | 5 |
| an inv_1 into four inv_1 that each drive four inv_1 | slow | +5.2 | inv_chain rise | +11.2 | nand_nor fall stage 3 | 9 |
| an inv_1 into four inv_1 that each drive four inv_1 | fast | -7.9 | nand_nor rise | -16.6 | xor_path rise stage 3 | 12 |

Both pass the arcs check. The whole-path gate decides: the largest path error over the three corners is 6.0% with an inv_1 into four inv_1, against 7.9% with an inv_1 into four inv_1 that each drive four inv_1, so the library keeps an inv_1 into four inv_1 (`WAVEFORM=fanout4`, the Makefile's default too).
