# Delay cases

`small_record.txt` and `small_spice.csv` are made up for the unit tests of tripscreen.timing.delays: a two-stage path (xor2_1 with its side input held at 0, then inv_1) as report_dcalc would print it, with every xor2_1 arc set that report_dcalc prints (non_unate, negative_unate and positive_unate), and the ngspice measures of both input edges. The numbers are chosen so that each arc set gives a different delay for the same edges.

The `inv_chain_typ_*.csv` files are the R5 case, written by `make_ramp_case.py` (its first line names the commit and inputs). `inv_chain_typ_spice.csv` holds the measures of the inv_chain delay decks at typ with the real second level, `inv_chain_typ_own.csv` the report_dcalc arcs of our typ Liberty, and `inv_chain_typ_ramp.csv` the same arcs with delay and slew from our characterizer driven by a straight ramp, at the input slew that each stage sees in the deck and at report_dcalc's load of the arc.
