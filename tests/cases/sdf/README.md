# SDF round trip at typ

These files are generated. `python -m tripscreen.timing.sdf --corner typ` wrote `written_typ.sdf` and the report_dcalc record `dcalc_typ.txt` (as build/sdf/typ/screen_top.sdf and dcalc.txt), at a commit whose SDF step did not yet rewrite anything, so `written_typ.sdf` is write_sdf's own output. It ran on the typ Liberty of `python -m tripscreen.charlib --corner typ` and on the netlist of `python -m tripscreen.timing.mapping --lib build/lib/typ/trip_screen_typ.lib --out build/map/typ`. `screen_top_typ.sdf` is `written_typ.sdf` after `tripscreen.timing.sdf.slower_defaults`, the step that the command now runs between write_sdf and the read-back, which gives the four unconditional xor2_1 entries the slowest max and fastest min of their COND entries. `arcs_typ.lib` is that Liberty without its tables, written by `tools/liberty_arcs.py`, because the check reads only the arcs' `when`, `sdf_cond` and `timing_sense`.

## Slower side state changing inside a grid cell

Our default xor2_1 arc holds the slower of the two side states at each grid point, so inside a grid cell where the slower state changes its interpolated value lies above both states. The fast case shows this. `grid_cell_case.py` cut `xor2_fast.lib` (xor2_1 alone, every table kept) from our fast Liberty in build/lib/fast/trip_screen_fast.lib, characterized with the stepping that follows the output edge, and found where the A to X cell_fall of the two side states cross at the screen's input slew of 96.6 ps (20.0 fF, inside the grid cell from 12.2 fF to 24.3 fF). It places one xor2_1 half way from each end of that cell to the crossing (16.1 fF, where !B is slower, and 22.2 fF, where B is), and runs OpenSTA on the cut library to write `grid_cell.v`, `grid_cell_fast.sdc`, write_sdf's own `grid_cell_written_fast.sdf` and the report_dcalc record `grid_cell_dcalc_fast.txt`. Run it again with `.venv/bin/python tests/cases/sdf/grid_cell_case.py` after the fast library changes.

| Instance | Load | write_sdf, A to X fall | !B state | B state |
|---|---|---|---|---|
| below | 16.1 fF | 116.60 ps | 114.75 ps | 109.56 ps |
| above | 22.2 fF | 129.22 ps | 124.56 ps | 127.42 ps |
