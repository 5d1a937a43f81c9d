# Report cases

Small inputs of the report generators in tripscreen.report, written for these unit tests. The figures follow the reports of `make study` in size and form, but no run made them.

`liberty_typ/` is a characterized folder at typ as `python -m tripscreen.charlib` leaves it: a library with one inv_1 and its single arc, `summary.json` with one refined unit and one cell left out, one row each of `unseen.csv` and `pins.csv`, and the four rows of `one_stage.csv` (the delays within the stage bound, the slews reported). `report.json` holds the one figure that the report reads from signoff, the kit median error at typ.

`pads/` holds one corner of the pad runs (`probe.csv`, `map.csv`, `qcrit.csv` and `replay.csv`). The test copies it under each pad corner, so every row is reported three times. The input pad's node has a Qcrit whose replay above it holds, which counts as one miss per corner, and the output pad's node did not upset in the strike map.

`bounds/bounds.csv` is the bounds table of a screened path as `python -m tripscreen effects` writes it. The two bounds are 10 fC apart (48.5 fC all high, 38.5 fC all low), so each SER ratio is exp(10 fC / Qs) to four digits, for example 7.389 at a Qs of 5 fC.

`delays/typ.csv` is a results table of `make delays` at typ for one edge of a two-stage inv_chain, with our Liberty and the kit's on the real decks, ours on the open-output decks, and the lumped-load run of the stage that misses. The rows are chosen so that every verdict appears once:

| Stage | ngspice (ps) | Ours (ps) | Error (ps) | Bound (ps) | Within |
|---|---|---|---|---|---|
| 1 | 80.00 | 82.00 | +2.00 | 4.00 | yes |
| 2 | 60.00 | 75.00 | +15.00 | 3.00 | no, listed |
| path | 140.40 | 157.00 | +16.60 | 14.04 | no, failed |

The path's ngspice delay is the sum of its stages plus 0.40 ps of wire, and its bound is 10% of it. `delays/typ_within.csv` is the same table with stage 2 at 62.50 ps in our Liberty, 2.50 ps off, so every stage and the path of our Liberty are within and no lumped-load run is needed.

`signoff/` holds two report.json files of signoff with the arcs check alone, and of each item only the status that the report reads. Every item passes in `arcs_pass.json`, and one of three fails in `arcs_fail.json`.

The waveform tests build a clone's folder from these: a delays table written under all three corners, `liberty_typ/summary.json` beside each with the waveform of the run, and one of the two signoff files.
