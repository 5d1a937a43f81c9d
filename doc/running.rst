Running trip-screen
===================

Everything runs from the repository root through make, which creates the Python venv in
``.venv`` on first use. ``make study`` is the main job and ``make test`` is what CI runs
(``bash .ci/run``, which installs what is missing and then calls ``make test``). Run folders,
waveforms, logs and bulk results stay in build/, and the committed reports in reports/ name the
command and commit that made them.

The main job
------------

``make study`` runs every step of the plan and writes every report:

* map, parasitics, timing and export at typ, slow and fast
* nominal Qcrit of the three paths and their replays at each corner (reports/qcrit_typ.md,
  reports/qcrit_corners.md), and the nominal inv_chain searches at typ again with real
  second-level gates
* the screen of every path at typ with warm brackets and again from a cold start, and a probe
  of every trial more than five times from its path's median (reports/screen_typ.md)
* the inv_chain searches three ways side by side (reports/search.md)
* our Liberty at the three corners with its checks and the stage-delay proof, the time step of
  table points against 4000 uniform steps, and the timing flows at fast set beside it
  (reports/liberty_typ.md, reports/liberty_corners.md, reports/delays.md)
* the pad probe, strike map, Qcrit and replays at three corners (reports/qcrit_pads.md)
* the CML chain's operating point, Qcrit and replays at three corners (reports/qcrit_hbt.md)
* the screens of sg13g2_IOPadIn's padres_n and of the CML chain's first collector at typ
  (reports/screen_pads_hbt.md)

``make study`` from a fresh clone of 6f02a94 took 46 min 22 s with six cores by taskset
(``JOBS`` 6), the venv included, while a CI run used the machine's two other cores. The pad and
HBT parts came later: ``make pads-report`` took 445 s at a25b8fb in a fresh clone with four
cores, and ``make node-screens-report hbt-report`` 523 s at a747b8f in a fresh clone with four
cores (the two node screens 133 s and 219 s of it, searches and replays).

The CI sample
-------------

``make test`` runs four parts in turn and prints the wall time of each.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Part
     - What it runs
   * - unit
     - every unit, OpenSTA and ngspice test but those that need our library, the planted
       mutants included, as two pytest runs side by side
   * - sample
     - the export of the three paths at the three corners with both kit timing passes, the
       nominal Qcrit of every path, pulse shape and struck transistor at each corner with its
       replay, the design matrix check, the inv_chain screen at typ (32 trials with warm
       brackets, and 64 replays), at each corner the double-exponential strike map and Qcrit of
       sg13g2_IOPadIn's padres_n at both pad levels and of sg13g2_IOPadOut4mA's ngate with the
       pad at 1, the Qcrit of the CML chain's q_inp collector with both pulse shapes, each with
       its replays, and trial t01 of the pad screen and of the HBT screen with its replay
   * - library
     - characterization of the five cells at typ, slow and fast, the accuracy gate, the second
       timing pass, the SDF round trip, the one-stage measurement and the stage-delay proof
       with its open-output decks at each corner, the second calculation and the mapping at
       typ, and the library tests
   * - signoff
     - ``signoff run`` on the four configurations, faults included

The pad and HBT samples hold two Qcrit values per corner rather than one node or collector
with one shape, because the locked pad_replay_points and hbt_replay_points rows need at least
two replayed values at each corner. The node-screen samples run no effects, which need all 32
trials. The nand_nor and xor_path screens and the cold-start screens run in ``make study``
only, to keep CI inside its time. ``make CORNER=slow qcrit`` runs the nominal Qcrit at one
corner.

CI runs
-------

Each run below is ``bash .ci/run`` on a clean clone with 2 cores by taskset, CI=true and an
empty HOME.

.. list-table::
   :header-rows: 1

   * - Commit
     - unit
     - sample
     - library
     - signoff
     - whole run
     - Other load on the machine
   * - c07b360
     - 92 s
     - 681 s
     - 491 s
     - 183 s
     - 24 min 37 s
     - none
   * - cadbc6c
     - 92 s
     - 960 s
     - 752 s
     - 312 s
     - 35 min 55 s
     - another CI run on two other cores
   * - aaa4517
     - 114 s
     - 1047 s
     - 1043 s
     - 432 s
     - 44 min 54 s
     - none
   * - 6346c2b
     - 113 s
     - 982 s
     - 864 s
     - 327 s
     - 38 min 57 s
     - not recorded
   * - c3e5c92
     - 212 s
     - 917 s
     - 910 s
     - 366 s
     - 41 min 0 s
     - not recorded
   * - bc06b9c
     - 215 s
     - 953 s
     - 1133 s
     - 515 s
     - 47 min 41 s
     - not recorded

The run of c3e5c92 came before the unit tests ran as two halves. Splitting them saves about
100 s, because pytest alone kept one of the two cores busy (206 s of wall time at 100% CPU,
against 182% for the sample and 191% for the library, each timed with /usr/bin/time on two
cores at 06eb9f0). From c07b360 on, the planted mutants run as one half and every other unit
test as the other. Every run in the table ended with these four last lines of ``signoff run``::

   SIGNOFF PASS trip-screen: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
   SIGNOFF PASS trip-screen-lib: 6 passed; not applicable: spec, rebuilt, goals
   SIGNOFF PASS trip-screen-io: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
   SIGNOFF PASS trip-screen-hbt: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Commands
--------

C stands for a corner (typ, slow or fast) and N for a number of workers.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``python -m tripscreen matrix``
     - prints the 32-trial design and its checks, and exits non-zero when one fails
   * - ``python -m tripscreen qcrit --corner C``
     - nominal Qcrit of every path, both pulse shapes and both struck transistors
   * - ``python -m tripscreen qcrit --corner typ --path inv_chain --second-level real``
     - the same searches with the real second-level gates in place of the lumped load
       (build/qcrit/typ_real.csv), which reports/qcrit_typ.md sets beside the lumped ones
   * - ``python -m tripscreen screen --path P --corner C --jobs N``
     - the 32 trials of one path and their replays, then effects, Lenth's margins, normal
       plot, paper comparison and bounds in build/screen/C/P/ (``--start cold`` from 1 fC into
       build/screen-cold, ``--start nominal`` from the nominal brackets into
       build/screen-nominal)
   * - ``python -m tripscreen bench-search --path inv_chain --corner typ --jobs N``
     - the screen's 32 searches from 1 fC, from the nominal brackets in fresh processes, and
       warm in sessions, side by side without replays, into build/bench/; exits non-zero when
       two ways differ by more than 0.1 fC
   * - ``python -m tripscreen effects --path P --corner C``
     - the effects, margins, plot, comparison and bounds again from a finished screen's
       trials.csv, with no ngspice run
   * - ``python -m tripscreen.qcrit.probe --path P --corner C --outliers``
     - every trial more than five times from the path's median, run at the median and 0.2 fC
       below and above its Qcrit, with each stage output's extreme and time past half in
       build/screen/C/P/probe/TRIAL.csv
   * - ``python -m tripscreen.deck --paths build/paths/C --second-level real --out F``
     - the screen paths with each load's own gates and wire in place of its lumped load
   * - ``python -m tripscreen.charlib --corner C --jobs N``
     - characterizes inv_1, buf_1, nand2_1, nor2_1 and xor2_1 into
       build/lib/C/trip_screen_C.lib; ``--waveform fanout4x4`` takes the driver waveform from an
       inv_1 into four inv_1 that each drive four (the Makefile's ``WAVEFORM``)
   * - ``python -m tripscreen.charlib --corner typ --step-check --jobs N``
     - the two xor2_1 points of the old step row and the largest input slew at the first ten
       loads of every arc edge at typ, with our stepping and with 4000 uniform steps, into
       build/lib/steps.csv; exits non-zero when a row point or one of the worst three of the
       sweep is off by more than 0.5%
   * - ``python -m tripscreen.charlib --corner C --gate``
     - the accuracy gate: every written cell met every unseen point, and a cell left out
       stands in signoff/pending
   * - ``python -m tripscreen.charlib.secondcalc --corner typ``
     - leakage, internal energy and one delay a cell against separate decks
   * - ``python -m tripscreen.timing.stages --kit K --own O --out F``
     - the arcs of both report_dcalc records of one path (dcalc_kit.txt and dcalc_own.txt) as
       one stages.csv
   * - ``python -m tripscreen.timing.delays --corner C --jobs N``
     - the stage-delay proof at one corner: delay decks of the three paths, both edges, real
       and open second level, against report_dcalc with both Liberty files; exits non-zero
       when a whole path misses 10% or a stage miss and its pending row disagree (``--check``
       judges build/delays/C.csv again without ngspice, ``--rows`` prints the signoff/pending
       rows of its listed stages)
   * - ``python -m tripscreen.timing.sdf --corner C``
     - SDF of the mapped screen_top with our Liberty of the corner, each unconditional xor2_1
       entry set to the slower of its side states, read back, and every path-cell IOPATH held
       against report_dcalc, in build/sdf/C
   * - ``python -m tripscreen.timing.onestage --corner C``
     - inv_1 into four inv_1 that each drive four inv_1: report_dcalc with our Liberty against
       ngspice, delays held to the stage bound and slews reported
   * - ``python -m tripscreen.timing.mapping --lib LIB --out DIR``
     - Yosys maps the designs with our Liberty alone and proves equivalence, and OpenSTA times
       the result and fails on any output pin past its max_capacitance or the library's
       default_max_transition
   * - ``make flows``
     - report_dcalc at fast with our Liberty from the flow without \*RES and without held
       edges, and with each fault mended alone, for reports/delays.md
   * - ``python -m tripscreen.report waveforms --run fanout4=DIR --run fanout4x4=DIR --out reports/waveforms.md``
     - the two driver waveforms side by side, from two clones that each ran
       ``make library WAVEFORM=…``, the delays at each corner and signoff's arcs check
   * - ``python -m tripscreen.qcrit.pads cells``
     - the run-time copy of the kit's sg13g2_io netlist, with four dantenna diodes left out and
       each net of the node table checked against it, in build/pads/pad_cells.sp
   * - ``python -m tripscreen.qcrit.pads probe --corner C``
     - one edge and one strike of each pad, with the run-time copy and with the kit's netlist,
       each with a time-out of 120 s, in build/pads/C/probe.csv
   * - ``python -m tripscreen.qcrit.pads map --corner C``
     - every candidate node of tripscreen/qcrit/data/pad_nodes.csv at its state, struck with
       4096 fC, with the extreme of the judged output, in build/pads/C/map.csv
   * - ``python -m tripscreen.qcrit.pads qcrit --corner C [--node PAD/NODE/STATE] [--shape S]``
     - the Qcrit search of every node and state that upset in the map, and "no upset" with the
       map's extreme for the others, in build/pads/C/qcrit.csv
   * - ``python -m tripscreen.qcrit.pads replay --corner C``
     - each pad Qcrit 0.2 fC below and above in fresh decks (``--signoff`` for signoff's
       pad_replay bench)
   * - ``python -m tripscreen.qcrit.hbt op --corner C``
     - VCE, VBE and IC of every npn13G2 of design/cml_chain.sp at rest, in build/hbt/C/op.csv
   * - ``python -m tripscreen.qcrit.hbt qcrit --corner C [--collector q_inp|q_inn] [--shape S]``
     - the Qcrit of each first-stage collector held high, struck into the substrate, judged by
       the sign of the last stage, in build/hbt/C/qcrit.csv
   * - ``python -m tripscreen.qcrit.hbt replay --corner C``
     - each HBT Qcrit 0.2 fC below and above in fresh decks (``--signoff`` for signoff's
       hbt_replay bench, which also prints vce_max_v)
   * - ``python -m tripscreen.qcrit.nodescreen check --node pad|hbt``
     - the node's column map (tripscreen/qcrit/data/screen_columns_NODE.csv) checked against
       its bench at the levels of all 32 trials, without ngspice
   * - ``python -m tripscreen.qcrit.nodescreen run --node pad|hbt --jobs N [--trial t01]``
     - the screen of padres_n or of q_inp's collector at typ: 32 trials (or the one named, into
       build/nodescreen-sample) from 1 fC with read-back of every level, their replays, then
       effects, Lenth's margins and normal plot in build/nodescreen/NODE; a trial with no upset
       stops the effects, which then need the node's row on signoff/pending
   * - ``python -m tripscreen.qcrit.nodescreen probe --node pad|hbt``
     - every trial of a finished node screen more than five times from its median, at the
       median and 0.2 fC below and above its Qcrit

Code layout
-----------

The package is a base with three wings over it. The base, tripscreen/, holds the kit and its
corners (kit.py, which also names the kit's cell netlist), one ngspice run (ngspice.py), the
worker pool, the deck templates' renderer and the exported-deck parser (deck.py), the header of
a report_dcalc record (records.py), the SPEF writer, and the Liberty reader with the driver
edge that a library carries (libfile.py). tripscreen/qcrit/ holds the Qcrit method (strike
shapes, the search in qcrit.py, sessions, factor levels, design matrix, screen, effects, paper
comparison, replay, probes, pads, the CML chain and the node screens), tripscreen/charlib/ the
characterizer with its Liberty writer and second calculation, and tripscreen/timing/ timing
with our Liberty (report_dcalc records, delay decks and their gate, the one stage, the SDF round
trip, mapping). report.py and the command line (``python -m tripscreen``) sit on top and use
the wings. tests/test_layout.py holds that no wing imports another and that the base imports no
wing.

Qcrit searches
--------------

Each Qcrit search runs in one ngspice session. The worker starts a child process in its run
folder (``python -m tripscreen.qcrit.session``), which loads libngspice, the ngspice 45 shared
library beside the ngspice binary, through a thin ctypes binding of ngSpice_Init, ngSpice_Circ
and ngSpice_Command. The deck is loaded once, and each later run sends ``alterparam`` with the
new charge, ``reset`` and the deck's control lines again, so that column F's ``alter`` commands
follow every reset. We wrote the binding rather than take one from the registry because the
four calls are all we use, and a child process per session keeps libngspice's global state out
of the worker. A failed, crashed or hung run ends that process, and the worker's next search
starts clean. The session reads the kit's .spiceinit with ``set num_threads=1``, and it fails
when it did not. A replay stays a fresh deck in a fresh process.

A search starts cold at 1 fC, or warm from a guess with a bracket around it. The nominal
searches at slow and fast start from the typ value of the same path, shape and transistor (a
first half-width of 15% of it). In the screen, the first 16 trials start from the low end of
the nominal bracket, and each fold-over trial from the linear prediction of its mirror, which
is its own nominal Qcrit plus its mirror's nominal Qcrit less the mirror's Qcrit (a first
half-width of 5%). A warm bracket is proved by a run below that holds and one above that flips,
and widened by doubling when it does not hold, so a wrong guess costs runs and never changes a
value.
