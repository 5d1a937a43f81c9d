# trip-screen

trip-screen measures the soft-error critical charge (Qcrit) of short timed paths in the IHP SG13G2 kit and screens which circuit parameters drive it. Yosys maps a small design onto sg13g2_stdcell, OpenSTA finds each path and exports it as a SPICE deck, and ngspice strikes a drain node on the path with a current pulse. Every net of a path drives the next stage and three inv_1 loads, and every load drives four inv_1 of its own, as a gate in a real netlist would. write_path_spice exports each load with its output open, so flow/paths.tcl lists what each load drives (loads.csv), and the strike, replay and signoff bench decks place a capacitor of that net's total load, as OpenSTA reports it with the kit's Liberty, on each load's output. Qcrit is the least charge that drives the path output across half the supply. Every reported Qcrit is replayed in a fresh run 0.2 fC below and above, and the replay at each corner runs again under `signoff` with its own model header.

We also characterize the cells of the paths (and buf_1, which Yosys needs for mapping) into a Liberty library of our own at typ, slow and fast. Delay and slew tables are NLDM over input slew and load, driven by a gate-shaped edge that the library carries as normalized_driver_waveform (an inv_1 into four inv_1), and refined until every unseen point lies within 5% or 2 ps. The time step of a table point follows its output edge: the point runs with a largest step of a hundredth of its window and with breakpoints on the edge that the last grid of its table predicts (or that a first run finds), is run again when its edge falls outside them, and fails past 500 time points; reports/liberty_typ.md holds points against 4000 uniform steps. Pin capacitance is the lumped value with the same delay as the real pin. `signoff` judges the library at all three corners. OpenSTA times the paths a second time with our library of each corner, and writes an SDF of the mapped design that a second OpenSTA run reads back and that we hold against report_dcalc.

Every net of the mapped design carries a 10 µm Metal1 route from the technology LEF, written into the SPEF as a star: 0.69 fF at the driver and an 8.44 Ω branch to each load pin, so that OpenSTA counts every net as fully annotated (the flow stops on any driver that is not). Both timing passes hold the side inputs at the levels the decks tie them to and disable the timing edges that those levels switch off, because OpenSTA 3.1.0 ignores case analysis in delay calculation. The stage-delay proof then runs each path in ngspice with the real second level of fanout and our driver waveform at the input, and holds every whole path within 10% of report_dcalc with our Liberty at each corner. A single stage beyond 5% or 2 ps stands on signoff/pending with its figure and cause.

The screen varies fifteen columns (fourteen parameters and one empty column) by ±10% in the 32 trials of a folded-over Plackett-Burman design. Every level is read back from ngspice in every run, and a run whose read-back differs fails. The effect of a column is the mean Qcrit of its high trials minus that of its low trials, and the ranking is compared with Table 1 of the paper. Effects of ln(Qcrit) are given beside them, because the soft-error rate follows Qcrit through an exponential. Lenth's pseudo standard error over the fifteen main effects, the empty column included, gives the margins that an effect must pass to stand out. A trial more than five times above or below its path's median is named with its levels, and its waveforms at the median and beside its Qcrit are probed stage by stage. The method follows "Guiding Circuit Level Fault-Tolerance Design with Statistical Methods" (Ness and Lilja), Sections 3 to 6. The same screen runs on two nodes outside the logic paths, sg13g2_IOPadIn's padres_n and the first collector of an npn13G2 CML chain of our own, each with a column map that names the devices each column acts on and why a column stays empty; the paper has no row for them, so their ranks are not compared.

## Running it

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make study` | the main job: map, parasitics, timing and export at typ, slow and fast, nominal Qcrit of the three paths and their replays at each corner, the screen of every path at typ with warm brackets and again from a cold start, the inv_chain searches three ways side by side (reports/search.md), a probe of every screen trial more than five times from its path's median, the nominal inv_chain searches at typ again with real second-level gates, our Liberty at the three corners with its checks and the stage-delay proof, the time step of table points against 4000 uniform steps, the timing flows at fast set beside it, the pad probe, strike map, Qcrit and replays at three corners (reports/qcrit_pads.md), the CML chain's operating point, Qcrit and replays at three corners (reports/qcrit_hbt.md), the screens of sg13g2_IOPadIn's padres_n and of the CML chain's first collector at typ with their effects (reports/screen_pads_hbt.md), and reports/qcrit_typ.md, reports/qcrit_corners.md, reports/screen_typ.md, reports/search.md, reports/liberty_typ.md, reports/liberty_corners.md and reports/delays.md |
| `make test` | every unit test, the fixed sample of the study, and `signoff run` on signoff/trip-screen.toml and on signoff/trip-screen-lib.toml |

Both create a Python venv in `.venv` on first use. The fixed sample that `make test` runs is the export of the three paths at the three corners, the nominal Qcrit of every path, pulse shape and struck transistor at each corner with its replay, the design matrix check, the inv_chain screen at typ (32 trials with warm brackets, and 64 replays), and at each corner the double-exponential strike map and Qcrit of sg13g2_IOPadIn's padres_n at both pad levels and of sg13g2_IOPadOut4mA's ngate with the pad at 1, and the Qcrit of the CML chain's q_inp collector with both pulse shapes, each with its replays, and trial t01 of the pad screen and of the HBT screen with its replay (no effects, which need all 32 trials). The pad and HBT samples hold two Qcrit values per corner rather than one node or collector with one shape, because the locked pad_replay_points and hbt_replay_points rows need at least two replayed values at each corner. After the sample, `make test` characterizes the five cells at typ, slow and fast and checks each library (accuracy gate, second timing pass, SDF round trip, one-stage measurement, and the stage-delay proof with its open-output decks), and at typ also the second calculation and the mapping. The nand_nor and xor_path screens and the cold-start screens run in `make study` only, to keep CI inside 45 minutes on 2 cores. `make CORNER=slow qcrit` runs the nominal Qcrit at one corner.

`make test` prints the wall time of each part. In the CI run of commit cadbc6c (a clean clone, 2 cores by taskset, CI=true and an empty HOME, with another CI run on two other cores) the parts took:

| Part | What it runs | Time |
|---|---|---|
| unit | every unit, OpenSTA and ngspice test but those that need our library, the planted mutants included, as two pytest runs side by side | 92 s |
| sample | map, export and both kit timing passes at three corners, nominal Qcrit and replay at three corners, design matrix, inv_chain screen with warm brackets in sessions, the pad and HBT samples at three corners, and trial t01 of the pad and HBT screens | 960 s |
| library | characterization of the five cells at typ, slow and fast (2 workers) with the stepping that follows the output edge, accuracy gate, second timing pass, SDF round trip, one-stage measurement and the stage-delay proof at each corner, second calculation and mapping at typ, library tests | 752 s |
| signoff | `signoff run` on the four configurations, faults included | 312 s |

The whole of `.ci/run` took 35 min 55 s. The same parts vary between runs of this machine: the run of aaa4517, with nothing else running, took 44 min 54 s (unit 114 s, sample 1047 s, library 1043 s, signoff 432 s), 6 s inside the 45-minute target, the run of 6346c2b took 38 min 57 s (unit 113 s, sample 982 s, library 864 s, signoff 327 s), that of c3e5c92, before the unit tests ran as two halves, 41 min 0 s (212 s, 917 s, 910 s, 366 s), and that of bc06b9c 47 min 41 s (215 s, 953 s, 1133 s, 515 s). Each ended with the four `SIGNOFF PASS` lines below. Splitting the unit tests saves about 100 s, because pytest alone kept one of the two cores busy (206 s of wall time at 100% CPU, against 182% for the sample and 191% for the library, each timed with /usr/bin/time on two cores at 06eb9f0).

`make study` from a fresh clone of 6f02a94 took 46 min 22 s with six cores by taskset (`JOBS` 6), the venv included, while a CI run used the machine's two other cores. Every Qcrit, effect and table value it wrote equals that of the reports it replaced, and only times, commits and two module names in the text changed. The pad and HBT parts came later: `make pads-report` took 445 s at a25b8fb in a fresh clone with four cores, and `make node-screens-report hbt-report` 523 s at a747b8f in a fresh clone with four cores (the two node screens 133 s and 219 s of it, searches and replays).

| Command | What it does |
|---|---|
| `python -m tripscreen matrix` | prints the 32-trial design and its checks, and exits non-zero when one fails |
| `python -m tripscreen screen --path inv_chain --corner typ --jobs N` | the 32 trials of one path and their replays, then effects, Lenth's margins, normal plot, paper comparison and bounds in build/screen/CORNER/PATH/ (`--start cold` from 1 fC into build/screen-cold, `--start nominal` from the nominal brackets into build/screen-nominal) |
| `python -m tripscreen bench-search --path inv_chain --corner typ --jobs N` | the screen's 32 searches from 1 fC and from the nominal brackets in fresh processes, and warm in sessions, side by side without replays, into build/bench/; exits non-zero when two ways differ by more than 0.1 fC |
| `python -m tripscreen effects --path nand_nor --corner typ` | the effects, margins, plot, comparison and bounds again from a finished screen's trials.csv, with no ngspice run |
| `python -m tripscreen.qcrit.probe --path nand_nor --corner typ --outliers` | every trial more than five times from the path's median, run at the median and 0.2 fC below and above its Qcrit, with each stage output's extreme and time past half in build/screen/CORNER/PATH/probe/TRIAL.csv |
| `python -m tripscreen qcrit --corner typ` | nominal Qcrit of every path, both pulse shapes and both struck transistors |
| `python -m tripscreen qcrit --corner typ --path inv_chain --second-level real` | the same searches with the real second-level gates in place of the lumped load (build/qcrit/typ_real.csv), which reports/qcrit_typ.md sets beside the lumped ones |
| `python -m tripscreen.charlib --corner C --jobs N` | characterizes inv_1, buf_1, nand2_1, nor2_1 and xor2_1 into build/lib/C/trip_screen_C.lib (C is typ, slow or fast); `--waveform fanout4x4` takes the driver waveform from an inv_1 into four inv_1 that each drive four (the Makefile's `WAVEFORM`) |
| `python -m tripscreen.charlib --corner typ --step-check --jobs N` | the two xor2_1 points of the old step row and the largest input slew at the first ten loads of every arc edge at typ, with our stepping and with 4000 uniform steps, into build/lib/steps.csv; exits non-zero when a row point or one of the worst three of the sweep is off by more than 0.5% |
| `python -m tripscreen.charlib --corner C --gate` | the accuracy gate: every written cell met every unseen point, and a cell left out stands in signoff/pending |
| `python -m tripscreen.timing.stages --kit K --own O --out F` | the arcs of both report_dcalc records of one path (dcalc_kit.txt and dcalc_own.txt) as one stages.csv |
| `python -m tripscreen.timing.sdf --corner C` | SDF of the mapped screen_top with our Liberty of the corner, each unconditional xor2_1 entry set to the slower of its side states, read back, every path-cell IOPATH against report_dcalc, in build/sdf/C |
| `python -m tripscreen.charlib.secondcalc --corner typ` | leakage, internal energy and one delay a cell against separate decks |
| `python -m tripscreen.timing.delays --corner C --jobs N` | the stage-delay proof at one corner: delay decks of the three paths, both edges, real and open second level, against report_dcalc with both Liberty files; exits non-zero when a whole path misses 10% or a stage miss and its pending row disagree (`--check` judges the written build/delays/C.csv again without ngspice, `--rows` prints the signoff/pending rows of its listed stages) |
| `python -m tripscreen.report waveforms --run fanout4=DIR --run fanout4x4=DIR --out reports/waveforms.md` | the two driver waveforms side by side, from two clones that each ran `make library WAVEFORM=…`, the delays at each corner and signoff's arcs check |
| `python -m tripscreen.qcrit.pads cells` | the run-time copy of the kit's sg13g2_io netlist, with four dantenna diodes left out and each net of the node table checked against it, in build/pads/pad_cells.sp |
| `python -m tripscreen.qcrit.pads probe --corner C` | one edge and one strike of each pad, with the run-time copy and with the kit's netlist, each with a time-out of 120 s, in build/pads/C/probe.csv |
| `python -m tripscreen.qcrit.pads map --corner C` | every candidate node of tripscreen/qcrit/data/pad_nodes.csv at its state, struck with 4096 fC, with the extreme of the judged output, in build/pads/C/map.csv |
| `python -m tripscreen.qcrit.pads qcrit --corner C [--node PAD/NODE/STATE] [--shape S]` | the Qcrit search of every node and state that upset in the map, and "no upset" with the map's extreme for the others, in build/pads/C/qcrit.csv |
| `python -m tripscreen.qcrit.pads replay --corner C` | each pad Qcrit 0.2 fC below and above in fresh decks (`--signoff` for signoff's pad_replay bench) |
| `python -m tripscreen.qcrit.nodescreen check --node pad\|hbt` | the node's column map (tripscreen/qcrit/data/screen_columns_NODE.csv) checked against its bench at the levels of all 32 trials, without ngspice |
| `python -m tripscreen.qcrit.nodescreen run --node pad\|hbt --jobs N [--trial t01]` | the screen of padres_n or of q_inp's collector at typ: 32 trials (or the one named, into build/nodescreen-sample) from 1 fC with read-back of every level, their replays, then effects, Lenth's margins and normal plot in build/nodescreen/NODE; a trial with no upset stops the effects, which then need the node's row on signoff/pending |
| `python -m tripscreen.qcrit.nodescreen probe --node pad\|hbt` | every trial of a finished node screen more than five times from its median, at the median and 0.2 fC below and above its Qcrit |
| `python -m tripscreen.qcrit.hbt op --corner C` | VCE, VBE and IC of every npn13G2 of design/cml_chain.sp at rest, in build/hbt/C/op.csv |
| `python -m tripscreen.qcrit.hbt qcrit --corner C [--collector q_inp\|q_inn] [--shape S]` | the Qcrit of each first-stage collector held high, struck into the substrate, judged by the sign of the last stage, in build/hbt/C/qcrit.csv |
| `python -m tripscreen.qcrit.hbt replay --corner C` | each HBT Qcrit 0.2 fC below and above in fresh decks (`--signoff` for signoff's hbt_replay bench, which also prints vce_max_v) |
| `make flows` | report_dcalc at fast with our Liberty from the flow without *RES and without held edges, and with each fault mended alone, for reports/delays.md |
| `python -m tripscreen.timing.onestage --corner C` | inv_1 into four inv_1 that each drive four inv_1: report_dcalc with our Liberty against ngspice, delays held to the stage bound and slews reported |
| `python -m tripscreen.deck --paths build/paths/C --second-level real --out F` | the screen paths with each load's own gates and wire in place of its lumped load |
| `python -m tripscreen.timing.mapping --lib LIB --out DIR` | Yosys maps the designs with our Liberty alone, proves equivalence, and OpenSTA times the result |

## Code layout

The package is a base with three wings over it, as the plan's Code layout gives. The base, tripscreen/, holds the kit and its corners (kit.py, which also names the kit's cell netlist), one ngspice run (ngspice.py), the worker pool, the deck templates' renderer and the exported-deck parser (deck.py), the header of a report_dcalc record (records.py), the SPEF writer and the Liberty reader with the driver edge that a library carries (libfile.py). tripscreen/qcrit/ holds the Qcrit method (strike shapes, the search in qcrit.py, sessions, factor levels, design matrix, screen, effects, paper comparison, replay, probes), tripscreen/charlib/ the characterizer (`python -m tripscreen.charlib`, its Liberty writer and second calculation) and tripscreen/timing/ timing with our Liberty (report_dcalc records, delay decks and their gate, the one stage, the SDF round trip, mapping). report.py and the command line (`python -m tripscreen`) sit on top and use the wings. tests/test_layout.py holds that no wing imports another and that the base imports no wing.

## Qcrit searches

Each Qcrit search runs in one ngspice session. The worker starts a child process in its run folder (`python -m tripscreen.qcrit.session`), which loads libngspice, the ngspice 45 shared library beside the ngspice binary, through a thin ctypes binding of ngSpice_Init, ngSpice_Circ and ngSpice_Command. The deck is loaded once, and each later run sends `alterparam` with the new charge, `reset` and the deck's control lines again, so that column F's `alter` commands follow every reset. We wrote the binding rather than take one from the registry because the four calls are all we use, and a child process per session keeps libngspice's global state out of the worker: a failed, crashed or hung run ends that process, and the worker's next search starts clean. The session reads the kit's .spiceinit with `set num_threads=1`, and it fails when it did not. A replay stays a fresh deck in a fresh process.

A search starts cold at 1 fC, or warm from a guess with a bracket around it. The nominal searches at slow and fast start from the typ value of the same path, shape and transistor (a first half-width of 15% of it). In the screen, the first 16 trials start from the low end of the nominal bracket, and each fold-over trial from the linear prediction of its mirror, its own nominal Qcrit plus its mirror's nominal Qcrit less the mirror's Qcrit (a first half-width of 5%). A warm bracket is proved by a run below that holds and one above that flips, and widened by doubling when it does not hold, so a wrong guess costs runs and never changes a value.

## Tools the project needs

| Tool | Used for |
|---|---|
| ngspice 45 with the kit's OSDI models | every strike, operating point and replay |
| Yosys (with ABC) | mapping design/screen_top.v with the kit Liberty, and again with ours, and the equivalence check |
| OpenSTA 3.1.0 (`sta`) | path search, `report_dcalc` and `write_path_spice`, and timing with our Liberty |
| `signoff` | the project's sign-off; signoff/trip-screen.toml judges the screen paths, signoff/trip-screen-lib.toml our Liberty, signoff/trip-screen-io.toml the pad nodes and signoff/trip-screen-hbt.toml the CML chain |
| the IHP SG13G2 kit under `$PDK_ROOT` | cells, Liberty, LEF and device models |
| Python 3.11 with numpy, scipy, pandas, matplotlib and pytest | the package `tripscreen`, pinned in pyproject.toml |

pyproject.toml pins each Python package to a release series (`~=`), so that a new major or minor release cannot change a clean CI run. The clean CI run of 9f4fbd5 installed numpy 2.4.6, scipy 1.17.1, pandas 3.1.2, matplotlib 3.11.2 and pytest 9.2.0, and each pin is that release's series.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, and anything else is a failure. signoff takes one configuration for each design or library, so there are four. signoff/trip-screen.toml judges the screen paths through the replay bench at the three corners, with the faults of the Qcrit method, signoff/trip-screen-lib.toml judges our Liberty at the three corners (logic, reading, arcs on and between grid points, the kit median) with the Liberty faults, signoff/trip-screen-io.toml judges the pad nodes through the pad_replay bench, whose decks take signoff's header (thick-oxide and diode models, and IOVDD as the corner's vddio parameter) and the pad cell netlist, with the fault that judges the output pad against half of VDD, and signoff/trip-screen-hbt.toml judges the CML chain through the hbt_replay bench (Qcrit replays and the largest VCE at rest) with the fault that reverses the strike current. A cell left out of our Liberty is listed under trip-screen-lib, because signoff applies a pending row only under the name of the configuration that judges it. In the CI runs of bc06b9c, c3e5c92, 6346c2b, cadbc6c and aaa4517 the four last lines were `SIGNOFF PASS trip-screen: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, `SIGNOFF PASS trip-screen-lib: 6 passed; not applicable: spec, rebuilt, goals`, `SIGNOFF PASS trip-screen-io: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` and `SIGNOFF PASS trip-screen-hbt: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. signoff/pending lists every part of the work that is not built yet or whose figure is not met, and CI prints it after the tests.

In the `make study` run of 3971e6d, with the stepping that follows the output edge, the worst whole paths of our Liberty were −3.5%, −2.8% and −6.0% at typ, slow and fast, and the worst stages −8.8%, −5.8% and −12.7%. Nineteen stages lie beyond their bound, most of them late in a path, because a driver's edge into receivers that switch is longer than into their pin capacitance and report_dcalc passes the shorter edge on (reports/delays.md). The kit's Liberty on the same decks is reported and not judged, and so are the decks with each load gate's output left open as write_path_spice exports it.

## Layout

| Path | Contents |
|---|---|
| design/screen_top.v | the timed paths, one-gate modules kept apart for mapping |
| design/cml_chain.sp | the npn13G2 CML buffer chain of the HBT nodes (doc/cml_chain.rst) |
| flow/ | Yosys script, SDC, the OpenSTA path script with its held-edge procedure, and the table of screen paths |
| tripscreen/ | the base, the qcrit, charlib and timing wings, and the reports (see Code layout) |
| tripscreen/qcrit/data/ | the paper's Table 1 as CSV, generated by tools/extract_paper_table.py, the table of struck pad nodes, and the column maps of the pad and HBT screens |
| tools/ | the Table 1 extraction script, and the script that strips tables from a Liberty for the SDF test case |
| doc/sample_inv_1_typ.lib | inv_1 from our typ Liberty, generated by `make liberty-report` |
| doc/pads.rst, doc/cml_chain.rst | the pad benches with their probe and run-time netlist, and the CML chain's sizing and operating point |
| templates/ | SPICE deck templates for the operating point, the strike, the vth measurements (thin and thick oxide), the table points of our Liberty, the delay decks, the two pad benches, the CML chain and its load resistor |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| tests/ | unit and ngspice tests, committed fixtures, test inputs and the planted faults |
| reports/ | short committed reports, each naming the command and commit that made it |
| doc/ | the design review table |

Waveforms, logs and bulk results stay in build/, which is never committed.
