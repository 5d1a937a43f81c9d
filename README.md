# trip-screen

trip-screen measures the soft-error critical charge (Qcrit) of short timed paths in the IHP SG13G2 kit and screens which circuit parameters drive it. Yosys maps a small design onto sg13g2_stdcell, OpenSTA finds three paths (inv_chain, nand_nor and xor_path) and exports each as a SPICE deck, and ngspice strikes a drain node on the path with a current pulse. Qcrit is the least charge that drives the path output across half the supply. The pulse is either a double exponential with τr = 5 ps and τf = 50 ps, or the square-root form √(t/τ)·e^(−t/τ) with τ = 27.95 ps, which gives both the same full width at half maximum (50.18 ps, from tau_equal_width in tripscreen/qcrit/strike.py). Each pulse starts at 100 ps and carries the stated charge. Every net of a path drives the next stage and three inv_1 loads, and every load drives four inv_1 of its own, as a gate in a real netlist would. The strike decks give each load gate one capacitor of its total load (wire and four inv_1 pins, as OpenSTA reports it) in place of its four inv_1. Every strike deck of a path and every table of our Liberty uses the kit's schematic cell netlists (sg13g2_stdcell.spice, whose devices take the models' pre-layout default), and a path's strike deck holds its input with a voltage source, as write_path_spice exports it. The paths' Qcrit values and our Liberty hold for these decks and not for the laid-out paths. A check on cells extracted from the kit's layouts, made outside the project and not committed, found most of the paths' Qcrit values upsetting below their replay charge and our Liberty outside its unseen-point bound.

A folded-over Plackett-Burman design varies fifteen columns (fourteen parameters and one empty column) by ±10% over 32 trials per path. Every level is read back from ngspice in every run. The effects rank the parameters, and the ranking is compared with Table 1 of "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Ness and Lilja), whose method (Sections 3 to 6) we follow. The same screen runs on two nodes outside the logic paths: sg13g2_IOPadIn's padres_n and the first collector of an npn13G2 CML chain of our own.

Every reported number is backed by a second run. Each Qcrit is replayed in a fresh deck 0.2 fC below and above, and the nominal replays run again under `signoff` with its own model header. We also characterize the path cells (inv_1, nand2_1, nor2_1, xor2_1, and buf_1 for mapping) into a Liberty library of our own at typ, slow and fast, refined until every unseen point between grid values lies within 5% or 2 ps. `signoff` judges that library, and the SPICE delays of every whole path are held within 10% of report_dcalc with it.

## Running it

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make study` | the main job: every step at every corner, and every report in reports/ |
| `make test` | the unit tests, a fixed sample of the study, our Liberty at three corners with its checks, and `signoff run` on the four configurations |

Both create a Python venv in `.venv` on first use. CI runs `bash .ci/run`, which installs what is missing and calls `make test`, and then prints signoff/pending. doc/running.rst gives what each part of `make study` and of the CI sample runs, the part times of the CI runs with their commits, and every command of the package.

## Sign-off

`signoff` is the project's sign-off, and only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, and anything else is a failure. signoff takes one configuration for each design or library:

| Configuration | Judges |
|---|---|
| signoff/trip-screen.toml | the screen paths, through the replay bench at three corners, with the faults of the Qcrit method |
| signoff/trip-screen-lib.toml | our Liberty at three corners (logic, reading, arcs on and between grid points, the kit median), with the Liberty faults |
| signoff/trip-screen-io.toml | the pad nodes, through the pad_replay bench, with the fault that judges the output pad against half of VDD |
| signoff/trip-screen-hbt.toml | the CML chain, through the hbt_replay bench (Qcrit replays and the largest VCE at rest), with the fault that reverses the strike current |

signoff/pending lists every part of the work that is not built yet and every figure that is not met, a row each. A pending row applies only under the name of the configuration that judges it, so a cell left out of our Liberty is listed under trip-screen-lib.

## Tools the project needs

| Tool | Used for |
|---|---|
| ngspice 45 with the kit's OSDI models, and libngspice | every strike, operating point, replay and table point |
| Yosys (with ABC) | mapping design/screen_top.v with the kit Liberty, again with ours, and the equivalence check |
| OpenSTA 3.1.0 (`sta`) | path search, `report_dcalc` and `write_path_spice`, and timing with our Liberty |
| `signoff` | the project's sign-off, with the four configurations above |
| the IHP SG13G2 kit under `$PDK_ROOT` | cells, Liberty, LEF and device models |
| Python 3.11 with numpy, scipy, pandas, matplotlib and pytest | the package `tripscreen`, pinned in pyproject.toml |

pyproject.toml pins each Python package to a release series (`~=`), so that a new major or minor release cannot change a clean CI run. The clean CI run of 9f4fbd5 installed numpy 2.4.6, scipy 1.17.1, pandas 3.1.2, matplotlib 3.11.2 and pytest 9.2.0, and each pin is that release's series.

## Layout

| Path | Contents |
|---|---|
| design/ | screen_top.v, the timed paths in one-gate modules kept apart for mapping, and cml_chain.sp, the npn13G2 CML buffer chain |
| flow/ | Yosys scripts, the SDC, the OpenSTA path script with its held-edge procedure, the table of screen paths, and the timing scripts with our Liberty |
| templates/ | SPICE deck templates: operating point, strike, vth (thin and thick oxide), the table points of our Liberty, the delay decks, the two pad benches, the CML chain and its load resistor |
| tripscreen/ | the package: the base, the qcrit, charlib and timing wings, and the reports (doc/running.rst, Code layout) |
| tripscreen/qcrit/data/ | the paper's Table 1 as CSV (generated by tools/extract_paper_table.py), the table of struck pad nodes, and the column maps of the pad and HBT screens |
| tools/ | the Table 1 extraction script, and the script that strips tables from a Liberty for the SDF test case |
| signoff/ | the four configurations, the locked limits files copied from the shared lock (two of them for the second kit, which no configuration includes yet), and the pending list |
| tests/ | unit and ngspice tests, fixtures taken from the flow (tests/fixtures/), inputs written for the tests (tests/cases/), and the planted faults and mutants (tests/faults/) |
| reports/ | short committed reports, each naming the command and commit that made it |
| doc/ | running.rst, the design review table (design_review.rst), the pad benches (pads.rst), the CML chain (cml_chain.rst), and inv_1 from our typ Liberty as a sample (sample_inv_1_typ.lib, written by `make liberty-report`) |

Waveforms, logs and bulk results stay in build/, which is never committed.

## Where the figures are

| Report | Holds |
|---|---|
| reports/qcrit_typ.md, reports/qcrit_corners.md | nominal Qcrit of every path, shape and struck transistor with its replays, at typ and at the three corners |
| reports/screen_typ.md | the three screens at typ: effects, ranks, Lenth's margins, normal plots, outliers and the comparison with Table 1 |
| reports/search.md | runs per Qcrit search from 1 fC, from the nominal brackets and warm in sessions |
| reports/liberty_typ.md, reports/liberty_corners.md | our Liberty: the index after refinement, unseen-point errors, pin capacitance, the one-stage measurement, the kit median and (at typ) the time step |
| reports/delays.md | the stage-delay proof at three corners with both Liberty files, and the timing flows at fast |
| reports/waveforms.md | the two driver waveforms side by side |
| reports/qcrit_pads.md, reports/qcrit_hbt.md | the pad and CML chain Qcrit with their probes, maps and operating points |
| reports/screen_pads_hbt.md | the screens of padres_n and of the CML chain's first collector |
