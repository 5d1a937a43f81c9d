# SDF round trip at typ

These files are generated. `python -m tripscreen.sdf --corner typ` wrote `screen_top_typ.sdf` and the report_dcalc record `dcalc_typ.txt` (as build/sdf/typ/screen_top.sdf and dcalc.txt). It ran on the typ Liberty of `python -m tripscreen.liberty --corner typ` and on the netlist of `python -m tripscreen.mapping --lib build/lib/typ/trip_screen_typ.lib --out build/map/typ`, in the working tree that became the commit adding this file. `arcs_typ.lib` is that Liberty without its tables, written by `tools/liberty_arcs.py`, because the check reads only the arcs' `when`, `sdf_cond` and `timing_sense`.
