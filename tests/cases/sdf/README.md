# SDF round trip at typ

These files are generated. `python -m tripscreen.sdf --corner typ` wrote `written_typ.sdf` and the report_dcalc record `dcalc_typ.txt` (as build/sdf/typ/screen_top.sdf and dcalc.txt), at a commit whose SDF step did not yet rewrite anything, so `written_typ.sdf` is write_sdf's own output. It ran on the typ Liberty of `python -m tripscreen.liberty --corner typ` and on the netlist of `python -m tripscreen.mapping --lib build/lib/typ/trip_screen_typ.lib --out build/map/typ`. `screen_top_typ.sdf` is `written_typ.sdf` after `tripscreen.sdf.slower_defaults`, the step that the command now runs between write_sdf and the read-back, which gives the four unconditional xor2_1 entries the slowest max and fastest min of their COND entries. `arcs_typ.lib` is that Liberty without its tables, written by `tools/liberty_arcs.py`, because the check reads only the arcs' `when`, `sdf_cond` and `timing_sense`.
