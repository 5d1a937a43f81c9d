Design review
=============

This table holds the faults found in the review of the plan (R1 to R9), in a
second review made by reading the plan alone, with nothing simulated (S1 to S3),
in the review of the Liberty design (L1 to L5), in the review of realistic
fanout and the sign-off layout (F1 to F8, F5 to F7 with the pad and HBT
nodes), in the review of the timing flow, the step count and the code layout
(G1, G2 and H1 to H5), by four draws of one-token mutations of the code (M1 to
M4), and in the screen results (N1).
Each row gives the case that fails, the fix now in the plan, and the test or run
that covers it, or the pending key under which that check is still to be built.

.. list-table::
   :header-rows: 1
   :widths: 5 17 28 8 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R1
     - The square-root pulse had two different base values of τ.
     - With J high and M at base, τ = 50 ps makes that pulse 89.8 ps wide
       against 50.2 ps for the double exponential, so column J measured width
       rather than shape. At equal width the inv_chain Qcrit is 44.8 fC, not
       54.5 fC.
     - high
     - τ is set at base so that both shapes have the same full width at half
       maximum, and M scales τf and τ together. Solved numerically, τ is
       27.95 ps (the plan's 27.96 ps comes from the width rounded to 50.2 ps).
       With τr held at 5 ps, scaling τ with τf leaves the two widths 2.7% apart
       at low M and 2.2% at high M. Column M therefore scales τf and sets τ to
       the equal-width value for the base τr and that τf (25.82 ps at low M,
       30.06 ps at high M). Column L moves τr of the double exponential only.
     - ``tests/test_strike.py`` checks the pulse integrals, the equal widths at
       base, and τ of 27.95 ps at base. ``tests/test_factors.py`` checks equal
       widths at both M levels and that L leaves τ alone.
   * - R2
     - An accuracy miss could be parked on the pending list.
     - A path 12% off report_dcalc at the slow corner, or an xor2_1 arc 8% off
       between grid points, would end as SIGNOFF OPEN with exit code 0.
     - high
     - Accuracy figures never go on the pending list. A stage or path miss
       fails CI, and a Liberty part that misses is dropped from the library and
       listed as ``trip-screen-lib:liberty:CELL/CORNER/present``.
     - ``tests/test_delays.py::test_path_just_past_ten_percent_fails_with_or_without_a_row``
       and ``::test_results_damaged_by_twenty_percent_on_one_stage_fail``: a
       whole path past 10%, and a written results file with one stage put 20%
       off, fail ``python -m tripscreen.timing.delays`` with and without a pending
       row. A single stage beyond its bound is a listed miss since review H2.
   * - R3
     - The flip decision depended on a crossing measure, which does not exist
       when the output stays where it was.
     - The first 1 fC run of each search and each replay 0.2 fC below Qcrit
       would end in an error.
     - high
     - Each deck measures the extreme of the output after t0 and compares it
       with half the trial's supply.
     - ``tests/test_ngspice.py``, where a 1 fC strike on inv_chain ends as
       "no flip" without an error.
   * - R4
     - The exported deck has neither the end load nor the input slew that STA
       assumes.
     - For inv_chain at typ, report_dcalc sees 10.69 fF on the output net and
       the raw deck only 0.69 fF. The last stage is then about 50% off and the
       path 13%.
     - high
     - The deck builder places the end load in each deck it builds, the SDC
       sets an input transition on the Liberty index, and delays are taken
       from the built deck.
     - ``tests/test_deck.py`` checks that the output node of a built deck
       carries the SPEF capacitance plus the 10 fF end load.
   * - R5
     - Tables made with straight ramps miss the stages that are driven by
       gates.
     - In inv_chain at typ, stage 2 takes 75.5 ps in the path and 65.6 ps under
       a ramp of the same slew. That is 9.9 ps against a 3.8 ps bound, and the
       path comes out 12.8% short.
     - high
     - Cells are characterized with a gate-shaped edge, which the library
       carries as ``normalized_driver_waveform``, and the delay deck drives the
       path input with the same edge.
     - The stage-delay run of all three paths at all three corners in
       ``make test`` (``python -m tripscreen.timing.delays``, reports/delays.md), and
       ``tests/test_delays.py::test_ramp_made_table_misses_stage_2_of_inv_chain``
       on ``tests/cases/delays``, whose tables our characterizer made under a
       straight ramp (``make_ramp_case.py``): stage 2 of inv_chain at typ
       misses by −5.9% (rise) and −9.0% (fall), where our library's fall
       stage is within its bound.
   * - R6
     - The median against the kit's Liberty on path stages passed only because
       of the ramp-driven first stages.
     - Gate-driven stages are 15% to 55% off the kit's ramp tables, which
       gives a median of 27% to 31% per corner.
     - medium
     - Path stages are judged against our Liberty only. The kit median is
       judged by signoff's table-against-table check, and the kit's stage
       errors are reported without a limit.
     - reports/delays.md gives the kit's errors of the ramp-driven first
       stages and of the gate-driven stages apart at every corner (at typ
       −7.5% and −15.8% worst), and ``tests/test_delays.py::test_kit_and_open_figures_are_not_judged``
       holds that they are reported and never judged.
   * - R7
     - A single dcalc record was meant to serve two libraries.
     - The time step ran before characterize, so the comparison with our
       Liberty had no report_dcalc input.
     - medium
     - report_dcalc runs twice and writes ``dcalc_kit.txt`` and
       ``dcalc_own.txt``, and the delays step depends on both.
     - ``tests/test_stages.py::test_missing_own_record_fails``. The make rule
       that writes stages.csv from both records lists our library of the
       corner. ``python -m tripscreen.timing.delays`` reads both records and fails
       without one (``tests/test_delays.py::test_command_without_records_fails``).
   * - R8
     - The sixteenth contrast has no two-factor alias.
     - The effects step would report an empty or mislabelled sixteenth chain.
     - medium
     - Effects are reported as 15 two-factor chains of 7 pairs, and the fold
       contrast is reported as carrying three-factor terms only.
     - ``tests/test_design_matrix.py`` finds 15 chains of 7 pairs, each of the
       105 pairs once, and a fold contrast orthogonal to every main-effect and
       two-factor column. ``tests/test_effects.py`` checks a known fold term
       against a hand calculation.
   * - R9
     - The next run in a worker overwrote the log of a failed trial.
     - Worker 1 fails trial 5 and then runs trial 6 in the same folder, and the
       report points at the files of trial 6.
     - medium
     - The deck and log of a failed run are copied to a ``failed`` folder
       before the worker runs again (``build/qcrit/CORNER/failed/`` for the
       nominal searches, ``build/screen/CORNER/PATH/failed/TRIAL/`` for the
       screen), and the error names that copy.
     - ``tests/test_ngspice.py`` fails trial k (a missing netlist, and a charge
       check), runs trial k+1 in the same worker, and checks that the kept deck
       and log are trial k's and that the error points at them.
   * - S1
     - Nothing shows that the factor levels of a trial reach the devices.
     - Column F uses ``alter`` on a hierarchical device name, so a wrong name
       leaves delvto at 0 after an error that ngspice runs past, and a PMOS vth
       reported as negative can lower the magnitude of Vth instead of raising
       it. All 32 trials would still give a Qcrit that replays, with F ranked
       near the empty column O.
     - high
     - For each column at both levels, the applied value is read back from
       ngspice and compared with the intended one (for F, the magnitude of vth
       for both device types). Any ``alter`` error fails the run.
     - Every strike run prints, for each path device, l, w, as, ad, ps, pd and
       delvto, the width of each fanout device, every wire capacitor, every
       supply source, the end load, the input level, the circuit temperature
       and the strike's peak current, and the run fails when one differs from
       the value its column set (``tests/test_checks.py``, scripted, and
       ``tests/test_factor_runs.py``, where every column high and every column
       low pass and column A set on a netlist it was never applied to fails).
       PSP reports vth as a magnitude for both types, and a positive delvto
       raises it by its own value for both (``tests/test_factor_runs.py``).
       A run whose log holds an ``alter`` error fails (``tests/test_alter.py``).
   * - S2
     - Stage and path delays were judged at typ only, although three libraries
       ship.
     - A driver-waveform shape that is good enough at typ could miss at 1.08 V
       and 125 °C without any check failing.
     - high
     - The second timing pass and the delay decks run at all three corners,
       and the stage and path limits apply at each of them.
     - ``make test`` runs the second timing pass and ``python -m
       tripscreen.timing.delays`` at typ, slow and fast, with the whole-path gate and
       the stage rows at each.
   * - S3
     - Leakage and internal energy go into the Liberty with no check of their
       values.
     - An output rising into 10 fF at 1.2 V draws 14.4 fJ from the supply that
       must be kept out of the internal energy. Rise and fall energies that
       were swapped would also pass every other check.
     - medium
     - For one cell, leakage in each state and rise and fall energy at two
       loads are compared with a hand calculation or a separate simulation,
       with a tolerance tight enough to catch a factor of 2.
     - Not built yet, pending key ``brief:liberty:typ``, whose row carries
       this rule.
   * - M1
     - Two lines of the first slice had no test that fails when they change.
     - A draw of 24 one-token mutations of ``tripscreen/*.py`` (seed 26121901),
       reported with the request for these repairs and not run again here,
       left two alive with every test passing. In ``deck.path_subckt`` the
       node-name collision check could read each gate's cell name in place of
       its pins. In ``stages`` a ``Library:`` line could leave the previous
       ``Cell:`` line counted as seen. That report names the other survivors
       as equivalent changes or changes inside text.
     - medium
     - Each line now has a case that fails when it changes: two load outputs
       seen only on their gate lines that become one node once '/' is
       replaced, and an arc after a second ``Library:`` line with no ``Cell:``
       line.
     - ``tests/test_deck.py::test_gate_pins_that_collide_after_renaming_fail``
       and ``tests/test_stages.py::test_arc_after_a_second_library_line_needs_its_cell``.
       ``tests/test_mutants.py`` applies each mutant, kept as a patch in
       ``tests/faults/``, to a copy of the project and checks that its test
       fails there.
   * - L1
     - Yosys cannot map with the four path cells alone.
     - A library of inv_1, nand2_1, nor2_1 and xor2_1 makes yosys-abc crash
       after it finds no buffer.
     - high
     - buf_1 is characterized with the path cells. Yosys maps with our
       Liberty alone, and only Yosys's own warnings are counted, not ABC's
       echoed "The network is combinational".
     - ``tripscreen.timing.mapping`` in ``make test`` maps design/screen_top.v and
       tests/cases/mix_top.v with our typ library, proves equivalence with
       Yosys and times the result in OpenSTA; ``tests/test_mapping.py``.
   * - L2
     - Pin capacitance as charge over a full swing makes gate-driven stages
       slow in report_dcalc.
     - inv_1 A draws 3.75 fF over a full swing, while the lumped value with
       the same 50% delay from an inv_1 is about 2.7 fF.
     - high
     - rise_capacitance and fall_capacitance are the delay-equivalent values,
       with the pin's cell loaded by four inv_1. signoff's charge comparison
       is set aside by ``[models] differs`` with the measured figures, and our
       one-stage measurement stands in.
     - ``tripscreen.timing.onestage`` in ``make test`` at every corner (inv_1 into
       four inv_1 that each drive four inv_1, report_dcalc with our Liberty
       against ngspice). The delay is held to the stage bound, and a miss
       needs its row on signoff/pending (``tests/test_liberty.py``). In the
       CI run of cb4e9fa the delays are −0.5% to −0.85% off and the slews
       4.6% to 11.4% short at the three corners (reports/liberty_typ.md and
       reports/liberty_corners.md).
   * - L3
     - Judging tables only at interval middles, with three passes, misses the
       worst point and runs out of passes.
     - inv_1 cell_rise at 2.507 ns is worse at 2.4 fF than at the middle of
       1 fF to 6.6 fF.
     - medium
     - Ten first loads, judgement at the quarter, middle and three-quarter
       points of every interval in both axes, refinement along the axis with
       the larger one-axis error, at most five passes, fresh points each pass.
     - ``tests/test_nldm.py`` on scripted tables; build/lib/typ/unseen.csv and
       the accuracy gate (``python -m tripscreen.charlib --gate``) in
       ``make test``.
   * - L4
     - Conditional xor2_1 arcs without sdf_cond make the SDF silently wrong.
     - OpenSTA writes three unconditional IOPATH entries, and read_sdf keeps
       the last one.
     - medium
     - Every conditional arc carries an sdf_cond built from its ``when``.
       write_sdf fills the unconditional IOPATH from the last arc of the
       default non_unate set that ends on each edge. Our Liberty already
       lists that default arc after the conditional ones, and the entry for
       A to X rise at xor_path stage 2 at typ still carried 176.26 ps, from
       the A falling arc at its own input slew, where the slower side state
       gives 191.86 ps. ``tripscreen.timing.sdf.slower_defaults`` therefore gives each
       unconditional entry beside COND entries the slowest max and fastest
       min of them before the read-back, so a reader without COND support
       gets the slower side state.
     - ``tests/test_libwrite.py`` writes SDF through OpenSTA and finds the COND
       entry. ``tests/test_sdf.py`` holds every unconditional entry to the
       larger of its side states' report_dcalc values (both orders), fails an
       entry equal to the smaller one, and checks the rewrite on write_sdf's
       own output. ``python -m tripscreen.timing.sdf`` in ``make test`` writes the SDF of
       the mapped screen_top at each corner, reads it back, and holds every
       IOPATH of the path cells, COND entries included, against report_dcalc.
       ``tests/test_sdf.py`` has the garbled SDF, the swapped rise and fall and
       the swapped COND pair, which must fail.
   * - L5
     - ngspice takes two cores, and the Liberty budget counted one pass.
     - With OMP_NUM_THREADS=1 and the kit's .spiceinit, ngspice ran at 198% CPU.
     - medium
     - ``set num_threads=1`` goes beside the kit's .spiceinit in every run
       folder, and the README gives the time of each CI part.
     - ``tripscreen.ngspice.prepare`` writes it for every run;
       ``tests/test_ngspice.py`` runs in such folders.
   * - F2
     - The 'tool:' row for screen_paths was not a fault of signoff.
     - signoff takes one configuration for each design or library. With the
       replay bench's screen_paths cell in the same file as our Liberty,
       signoff asked for screen_paths in the Liberty of every corner, and the
       run could only end in SIGNOFF OPEN.
     - medium
     - Two configurations. ``signoff/trip-screen.toml`` judges the screen
       paths (``[models] no_liberty``, the corners without lib, the
       screen_paths cell, the replay bench and the faults of the Qcrit
       method). ``signoff/trip-screen-lib.toml`` judges our Liberty (the
       corners with their lib, the cells, ``[models] differs`` and the
       Liberty faults), with its own locked limits file. The 'tool:' row is
       gone from signoff/pending.
     - ``make test`` runs ``signoff run`` on both files, whole, and fails when
       either fails. Both verdict lines of the last CI run are quoted in the
       README.
   * - F4
     - After the split, a dropped cell's pending row would fail both
       configurations, and a locked file missing from the project fails every
       lock check.
     - sg13g2_nor2_1 left out at typ under ``trip-screen:liberty:...``: the
       Liberty file fails "not in the lib of corner typ" and the paths file
       fails because nothing fails under the row.
     - high
     - ``tripscreen.charlib.liberty.pending_key`` gives a dropped cell the key
       ``trip-screen-lib:liberty:CELL/CORNER/present``, and the accuracy gate
       takes only that key. ``signoff/trip-screen-lib.limits.toml`` was copied
       from the lock with ``rsync -rl --exclude pending``.
     - ``tests/test_liberty.py::test_left_out_cell_is_listed_under_the_library_configuration``
       (a row under the old key leaves the gate failing) and the gate tests
       beside it; the lock check of both ``signoff run`` calls in CI.

   * - G1
     - Our SPEF was only partly annotated, so report_dcalc dropped every wire
       capacitance that the decks carry.
     - The SPEF had *CAP and no *RES. report_parasitic_annotation gives 43
       partially unannotated drivers for it (``make flows`` at fast), and
       report_dcalc loaded each path net without its 0.69 fF of wire while
       write_path_spice exported it into the deck.
     - high
     - ``tripscreen.spef`` writes every net as a star, a resistor from the
       driver (or input port) to each load pin of 0.135 Ω per square over
       62.5 squares of Metal1 (8.4375 Ω from the technology LEF's RPERSQ and
       WIDTH and our 10 µm route), with the capacitance at the driver.
       flow/paths.tcl, the only flow script that reads a SPEF, runs
       report_parasitic_annotation after it and stops on any unannotated or
       partially unannotated driver. stages.csv records the pi model's Ceff,
       and the exported 8.44 Ω branches stay resistors in every deck.
     - ``tests/test_spef.py`` (the resistance against the LEF's numbers for
       the kit and a made-up layer, a LEF without RPERSQ, the star on every
       net and none on an open output) and ``tests/test_paths_flow.py`` (the
       committed SPEF without its *RES sections fails with the annotation
       message, and loads.csv counts each load net's wire exactly once).
   * - G2
     - OpenSTA 3.1.0 ignores case analysis in delay calculation, so held side
       inputs and disabled xor2_1 arcs set the slews.
     - At fast report_slews gave 0.04:0.08 ns at xor_stage1/X falling with our
       Liberty, from the B pin's arcs and the ``when B`` arc, where the
       enabled arc gives 0.04.
     - high
     - ``disable_held_arcs`` in flow/held_arcs.tcl, called after the case
       file in the kit's timing pass and in ours, puts set_disable_timing on
       each edge from a held pin, each edge whose ``when`` is false at the
       held levels and the default edge beside an enabled conditional one, one
       edge at a time, because ``-from -to`` on an instance disables every arc
       set between the pins. Thirteen edges go on the committed design.
     - ``tests/test_held_arcs.py`` (report_slews at xor_stage1/X gives the
       enabled arc's slew, nand2_1 loses only its side arc, a case pin that is
       not an input of a path cell, a garbled level and a ``when`` that cannot
       be evaluated fail). At fast the flow with both faults gave a worst
       path of −8.1% and a worst stage of +23.1%, and the mended flow −5.9%
       and −12.4% (reports/delays.md).
   * - H1
     - Nothing checked that mapping kept the fanout loads.
     - Yosys removes every load gate whose outputs reach no port, and the
       cell-sequence check still passes.
     - medium
     - flow/screen_paths.csv gives each path's load gates per net and gates
       per load, and flow/paths.tcl counts both on the mapped netlist and
       stops on a difference.
     - ``tests/test_paths_flow.py::test_netlist_with_a_load_removed_fails`` and
       ``::test_netlist_with_a_second_level_gate_removed_fails``.
   * - H2
     - Stage misses on signoff/pending read as accuracy figures on the list.
     - With both faults mended every corner still kept stage rows.
     - medium
     - Not taken as proposed (a 10% class bound for stages), because under one
       pin capacitance for every receiver a stage bound could only be met by
       tuning that capacitance on the gate's own paths. The accuracy gates
       stay the kit median, the unseen points of signoff's arcs check and whole
       timed paths. A stage beyond 5% or 2 ps is a listed comparison with its
       figure and cause.
     - The rows ``brief:delays:PATH/CORNER/EDGE/STAGE`` and their figures in
       reports/delays.md; ``tests/test_delays.py`` (a miss without its row
       and a row without its miss fail).
   * - H3
     - A step count that follows the output edge can break the CI budget.
     - Ten inv_1 points at fast, 2157 ps and 12.2 fF, took 0.48 s at 250 steps,
       0.84 s at 1000 and 2.82 s at 4000 in one process.
     - high
     - The new stepping is timed on the CI sample before it is adopted, with a
       cap on the steps of a point.
     - Built. A point's largest step is a hundredth of its window, and
       breakpoints sit on the output edge that the last grid of its table
       predicts (a point outside every grid is first run to find it), with a
       cap of 500 time points. Timed with ``make library JOBS=2`` on two cores
       by taskset, beside the 250-step code on two other cores of the same
       machine: the characterization of the three corners took 998 s against
       821 s. The two points of the row came within 0.03% in delay and 0.10%
       in slew of 4000 uniform steps, and the worst of 200 points of the
       largest-slew sweep at typ within 0.14%
       (``python -m tripscreen.charlib --corner typ --step-check``,
       reports/liberty_typ.md). The stage figures of signoff/pending moved by
       up to 0.4 points with it, and two stages crossed their bound
       (inv_chain typ fall 3 and xor_path fast fall 3, both −5.1%). Tests:
       ``tests/test_liberty.py::test_points_of_the_step_row_within_the_limit_of_a_uniform_run``
       and the stepping tests beside it.
   * - H4
     - report_dcalc prints disabled arcs unmarked, and the unconditional xor2_1
       SDF entry was rewritten on a misreading of write_sdf.
     - report_dcalc prints every arc set between two pins, disabled ones
       included and without their ``when``, so a stage picked by its edges
       alone can take the default non_unate arc.
     - medium
     - The stage gate picks each stage's arc by the sense that the held levels
       enable (xor2_1 with its side input at 0 is positive_unate), and a stage
       whose enabled arc is missing is an error. The SDF check holds the
       unconditional entry to the slower side state's report_dcalc delay and
       says so in its report and in sdf_check.csv.
     - ``tests/test_delays.py::test_enabled_arc_is_picked_by_sense_not_by_edges_alone``
       and ``::test_only_the_disabled_sense_printed_fails``. ``tripscreen.timing.sdf.compare``
       holds each unconditional entry beside COND entries to the report_dcalc
       delay of its slower side state, names that state in the ``held_to``
       column of sdf_check.csv, and says so in the command's report.
       ``tests/cases/sdf/grid_cell_case.py`` cuts xor2_1 from our fast Liberty
       and times it at 96.6 ps into 16.1 fF and 22.2 fF, each side of the
       crossing at 20.0 fF in the grid cell from 12.2 fF to 24.3 fF. There
       write_sdf writes 116.6 ps and 129.2 ps for A to X falling, where the
       slower states give 114.75 ps (!B) and 127.42 ps (B) (the case cut from
       the fast library characterized with the stepping of row H3).
       ``tests/test_sdf.py::test_rewrite_and_check_agree_where_the_slower_state_changes_inside_a_cell``
       holds the rewrite and the check to the same value there, and
       ``::test_write_sdf_own_entry_fails_where_the_slower_state_changes_inside_a_cell``
       and ``::test_grid_cell_entry_at_the_faster_state_fails`` must fail.
   * - H5
     - The three wings need imports between them as first laid out.
     - ``python -m tripscreen.liberty`` kept in the base would import the
       characterizer, and the one-stage measurement placed in the
       characterizer needs the report_dcalc reader and the stage gate.
     - medium
     - Characterization runs as ``python -m tripscreen.charlib``, the Liberty
       reader becomes tripscreen/libfile.py in the base, and the one-stage
       measurement moves to timing.
     - Built in a commit of its own, with no change of behaviour: the unit
       tests passed before and after it. Four pieces that two wings need moved
       into the base: the Liberty reader and the driver edge of a library
       (``edge_source``, from the second calculation) into libfile.py, the
       kit's cell netlist and the CSV row writer into kit.py, and the header
       of a report_dcalc record, which the Qcrit study reads for the path's
       arrival, into records.py. ``tests/test_layout.py`` holds that no wing
       imports another and that the base imports no wing.
   * - M2
     - Four lines had no unit test that fails when they change, and six more
       mutants ran only in the later parts of ``make test``.
     - A draw of 24 one-token mutations of ``tripscreen/*.py`` (seed
       26122001), reported with the request for these repairs and not run
       again here, left four alive under the unit tests: the refinement loop
       counting its passes from 2, ``_worst`` taking the higher slew on equal
       errors, the leakage after the output crossing subtracted, and the
       Liberty reader taking any named group as a template.
     - medium
     - A test for each of the four: a scripted table that passes on exactly
       the fifth pass and one that needs a sixth, equal errors in both orders,
       unequal leakage before and after the edge in both orders (the
       arithmetic is now ``liberty.window_leakage``), and a library whose
       driver waveform carries the name of its own template. A library with a
       cell group before its templates, which the request named, is not a
       valid Liberty for OpenSTA (Warning 1253 for every table) and reads
       right under the mutant, so it cannot catch it. The later mutants were
       each run once, in a copy of the project holding a ``make study``
       build, through the part of ``make test`` that reaches them:

       * replay.py ``charge / 1e-15``: killed by the replay of the sample
         (every replay deck makes ngspice exit 1).
       * secondcalc.py ``* 2000.0`` at either of its two ``* 1e3``: killed by
         the second calculation in ``make library`` (energies and delays miss
         by a factor of 2).
       * liberty.py ``waveform[2][-1]``: killed, the characterization stops
         with an IndexError. ``waveform[1][-2]``: survived the
         characterization and the accuracy gate at typ (all five cells
         written, 115 ngspice processes), so it now has a test.
       * mapping.py ``match.group(2)`` at each of the seven ``match.group(1)``
         and ``FLOW * "map_own.tcl"``: killed by the mapping run.
       * kit.py ``cells * "spice"``: killed in the sample, where OpenSTA found
         no cell definitions (Error 1605). The recipe had hidden the Python
         error and let awk write an empty build/paths/kit_cells.sp, so it now
         stops at that error.
     - ``tests/test_nldm.py::test_loop_passes_on_the_fifth_pass``,
       ``::test_loop_that_needs_a_sixth_pass_stops_after_five``,
       ``::test_worst_takes_the_lower_slew_on_equal_errors``,
       ``tests/test_liberty.py::test_window_leakage_splits_at_the_output_crossing``,
       ``::test_table_window_covers_the_whole_input_edge`` and
       ``tests/test_libwrite.py::test_reader_takes_each_index_from_its_template``.
       ``tests/test_mutants.py`` applies each of the five surviving mutants,
       kept as patches in ``tests/faults/``, to a copy of the project and
       checks that its test fails there.
   * - M3
     - Five lines had no unit test that fails when they change.
     - A draw of 24 one-token mutations of ``tripscreen/*.py`` (seed
       26122003), reported with the request for these repairs and not run
       again here, killed 17 of 24 under the unit tests and left seven alive.
       Five change behaviour: the rows of the written driver waveform divided
       by their slew instead of scaled by it, the waveform's extrapolated end
       divided by the last time step, ``--path`` of the ``effects`` subcommand
       made optional, the level held on the other input of a NAND in the
       second calculation's delay deck set to 2, and signoff's header refusing
       a new supply and temperature only when both are given.
     - medium
     - A test for each of the five: the driver waveform written by
       ``liberty.write_library`` spans each row's own slew from 20% to 80%
       within 0.5% at both rows, the end of a four-point edge against a hand
       extrapolation, the ``effects`` subcommand without ``--path`` exits with
       argparse's message, the side levels of a NAND and a NOR output function
       against a table written for the test, and a strike deck with the supply alone
       and one with the temperature alone carry the new value, while under
       signoff's header each is refused. The other two need no unit test:

       * effects.py ``frozen=False`` on ``Margins``: equivalent in behaviour,
         because no code assigns to or hashes a ``Margins``.
       * onestage.py ``kit.ROOT * "flow"`` in the path of flow/one_stage.tcl:
         killed by ``python -m tripscreen.timing.onestage``, the one-stage measurement
         in ``make test``, which stops with a TypeError before OpenSTA runs.
         It was run once here, in a copy of the project with the typ library
         of build/lib, where the unmutated copy passed.
     - ``tests/test_liberty.py::test_written_driver_waveform_spans_each_row_slew``,
       ``::test_waveform_end_against_a_hand_extrapolation``,
       ``tests/test_commands.py::test_effects_without_a_path_exits_with_a_message``,
       ``tests/test_secondcalc.py::test_delay_holds_the_other_input_at_its_non_controlling_level``
       and ``tests/test_deck.py::test_supply_or_temperature_alone_reaches_the_deck``.
       ``tests/test_mutants.py`` applies each of the five mutants, kept as
       patches in ``tests/faults/``, to a copy of the project and checks that
       its test fails there.
   * - M4
     - Six lines had no unit test that fails when they change, and three more
       mutants failed only in the library part of ``make test``.
     - A draw of 24 one-token mutations of ``tripscreen/*.py`` (seed
       26122101), run under ``make unit`` alone, reported with the request
       for these repairs and not run again here, killed 9 of 24. That report
       names six as equivalent, which no test can see:

       * two dataclasses made unfrozen: an instance behaves the same unless
         it is assigned to or hashed.
       * the Liberty writer's count of significant digits: the tests compare
         written values with tolerances that a digit more or fewer does not
         cross.
       * another non-zero exit code of a failing command: make and CI treat
         every non-zero code alike.
       * the offset of a label in a plot: only the drawing changes, and the
         tests check that a PNG is written, not what it shows.
       * the real pin's delay of the pin-capacitance sweep read from its
         second row: every row holds the same real pin, and only the lumped
         capacitor beside it changes.

       Three crash in the library part, where no unit test reached them: the
       second calculation's default ``--lib`` built with ``and`` in place of
       ``or`` (a Path of None), the characterizer's task label reading
       ``task[3]``, which a logic task does not have, and the delay proof's
       default results folder built with ``*`` in place of ``/``. Six change
       behaviour: ``liberty.reference_points`` reporting the output's 50%
       crossing as the transition, and dividing the delay by 1e9 where it
       should scale it to ns, the xor2_1 default arc taking the second side
       state's fall tables for its rise, the Liberty report joined with
       ``-`` in place of newlines, the path of the pad report's replay tables
       built with ``*``, and an ``==`` turned into ``!=``. The request named
       the place of the last one "the one-stage bound filter" of
       ``report.py``, which has no function of that name. Every ``==`` there
       that filters rows by pin direction, stage, bound or verdict is
       therefore a candidate:

       * the output pin of the table of cells and arcs in
         ``report.liberty_report``.
       * the ratio rows of the SER-ratio table of the Qcrit bounds in the
         screen report, beside the ``!=`` that keeps the two bounds.
       * the listed stages beyond the stage bound that
         ``report.waveform_figures`` counts.
       * the whole path that ``report.delays_corner_lines`` calls
         "no, failed" where a stage is "no, listed".
       * the whole-path rows from which the table of timing flows in
         ``report.delays_report`` takes each flow's worst path.
       * the sweep points that ``report.step_lines`` counts.
       * the items of signoff's arcs check that ``report.arcs_check``
         counts as passed.
       * the waveforms whose arcs check passed, among which
         ``report.waveform_report`` picks the library's waveform.

       The ``==`` that pick rows by a replay miss or a search result
       already failed a unit test when turned into ``!=`` in a copy of the
       project, and so did the one that leaves the arc column of a whole
       path empty in the delays report.
     - medium
     - A test for each of the nine and for each candidate place of the
       ``==``, none of which runs ngspice:

       * a scripted table process whose 41.5 ps delay and 23 ps transition
         come back from the reference run as 0.0415 ns and 0.023 ns.
       * made-up xor2_1 tables in which every fall is slower than either
         rise, with the default arc checked point by point against a hand
         calculation of the slower side state.
       * the Liberty report and the pad report on small runs written for
         these tests (``tests/cases/report/``), down to a charge-to-delay
         ratio of 1.39 and three replay misses over three corners.
       * a bounds table whose bounds are 10 fC apart, so that its SER ratios
         are exp(10 fC / Qs), and each row must land in its own table.
       * a two-stage delays table in which stage 1 is within, stage 2 is
         15 ps off against its 3 ps bound and the path fails. The delays
         report reads it, with the same rows given to each timing flow, and
         so does the waveform comparison at each corner, which counts one
         stage beyond the bound.
       * two waveform runs with every delay within, in which the arcs check
         passes for the fanout4x4 run and passes two items of three for the
         other, so the report keeps fanout4x4.
       * the second calculation at slow without ``--lib``, which reads the
         library under build/lib/slow and misses 52.6 ps but not 52.4 ps
         against 50 ps.
       * the labels of a unit, a pin and a logic task.
       * ``--check`` of the delay proof without ``--out``, which judges the
         results under the build folder with a stage listed at −5.4%.

       The two bounds tables of the screen report moved from
       ``report.screen_section`` into ``report.bound_lines``, with the same
       output, so that they can be tested without a whole screen folder. The
       test of the time-step section now also checks its count of sweep
       points, because no test read the ``==`` that counts them in
       ``report.step_lines`` either.
     - ``tests/test_liberty.py::test_reference_points_in_ns_from_one_uniform_run``,
       ``::test_default_xor_arc_takes_each_edge_from_its_own_tables``,
       ``::test_task_labels_name_the_cell_pin_and_edge``,
       ``tests/test_report.py::test_liberty_report_of_a_small_characterized_folder``,
       ``::test_pads_report_counts_the_replay_misses_of_every_corner``,
       ``::test_bound_lines_keep_the_qcrit_bounds_apart_from_the_ser_ratios``,
       ``::test_delays_corner_marks_a_listed_stage_and_a_failed_path``,
       ``::test_flow_table_takes_the_worst_path_from_the_path_rows``,
       ``::test_waveform_figures_count_the_stages_beyond_the_bound``,
       ``::test_arcs_check_counts_the_items_that_pass``,
       ``::test_waveform_report_keeps_the_waveform_that_passes_the_arcs_check``,
       ``tests/test_liberty.py::test_step_section_of_the_report``,
       ``tests/test_secondcalc.py::test_command_reads_the_library_of_its_corner_by_default``
       and ``tests/test_delays.py::test_check_without_folders_judges_the_results_under_build``.
       ``tests/test_mutants.py`` applies 17 patches kept in ``tests/faults/``
       (eight mutants of the draw, the eight candidate places of the ``==``
       and the ``!=`` beside the ratio filter), each to a copy of the
       project, and checks that its test fails there.
   * - N1
     - One trial carried the whole nand_nor screen.
     - Trial t28 (an NMOS strike with the square-root pulse, at 1.08 V, with
       A, C, F, G, I, J and K high) had a Qcrit of 1985.28 fC against a path
       median of 72.96 fC in ``make study`` at b31cd7c, with the load gates'
       outputs open. Every Qcrit effect of nand_nor was then 78 fC to 252 fC
       in size and the empty column O got −91.6 fC, so the ranking measured
       t28. With the second level of fanout (``make study`` at 80466e2) t28
       stands at 1399.92 fC, 21.9 times the median of 63.94 fC, and the
       effects are 53 fC to 181 fC with O at −66.8 fC.
     - high
     - The probe of t28 at typ (80466e2) shows why. At the median charge the
       struck node already falls to −0.91 V and stays past half the supply
       for 248 ps, but stage 3 (nand2_1) only falls to 0.73 V and the output
       moves 7 mV. Beyond that the node is held near −1 V, so 21.9 times the
       charge deepens it only to −1.24 V and lengthens the upset only to
       346 ps, which is what the weakened nand2_1 and inv_1 need. The screen
       report now gives Lenth's pseudo standard error and margins, the
       effects of ln(Qcrit) beside those of Qcrit, and every trial more than
       five times from the median with its levels and its probe. No Qcrit
       effect of nand_nor stands out of its margin (PSE 121.6 fC), while on
       ln(Qcrit) column N does.
     - ``python -m tripscreen.qcrit.probe --path nand_nor --corner typ
       --outliers`` in ``make study`` at 80466e2, which made
       reports/screen_typ.md; ``tests/test_effects.py`` holds Lenth's
       margins, the ln(Qcrit) effects and the outlier rule against hand
       calculations on ``tests/cases/screen_trials_outlier.csv``;
       ``tests/test_probe.py`` holds the time past half against a closed
       form.
   * - F1
     - Receivers with open outputs break the stage-delay gate.
     - The first build of the proof had 47 of 48 gate-driven stages 6% to 26%
       fast against ngspice, because report_dcalc's slew into receivers with
       open outputs was 26% to 31% short.
     - high
     - Every load gate of a path net drives four inv_1 of its own
       (design/screen_top.v), and flow/paths.tcl lists them in loads.csv.
       OpenSTA reads no receiver model, so the delay decks carry the real
       second level. On the branch fanout the driver waveform is taken from
       an inv_1 into four inv_1 that each drive four inv_1, but the library
       made with it missed signoff's arcs check at two xor2_1 slew points
       (B to X at typ and fast, +6.4% and +5.9%, in the CI run of 9ec649c),
       so main keeps the waveform of an inv_1 into four inv_1.
     - The one-stage measurement in ``make test`` (delay within 0.85% at every
       corner, slew 4.6% to 11.4% short, in the CI run of cb4e9fa). The stage
       and path gate in ``make test`` runs the delay decks with the real second
       level at every corner (whole paths −3.4%, −2.8% and −5.9% worst at typ,
       slow and fast), and the open-output decks beside them, reported
       outside the gate under ``brief:delays:open_output`` (worst stage
       −20.7%, −18.2%, −24.1%, worst path −11.3%, −10.7%, −13.9%).
   * - F3
     - Real second-level gates in every deck would push CI past 60 minutes.
     - The four nominal inv_chain searches at typ took 346 s on one core with
       real second-level gates, against 109 s with one capacitor per load.
     - high
     - The strike, replay and signoff bench decks get a capacitor of each
       load output's total load as OpenSTA reports it with the kit's Liberty
       (``deck.path_subckt`` with the second level lumped), and only the delay
       decks carry the real gates.
     - The comparison in reports/qcrit_typ.md (``make study``). The four pairs
       differ by +0.19 fC to +0.25 fC in ``make study`` at 982fd52 (+0.31 fC
       to +0.44 fC before the wires had resistance), beyond one bracket of
       0.1 fC, so the lumped load is a listed miss (``brief:second_level:inv_chain/typ``),
       and ``tests/test_report.py`` holds the pairing and that row.
   * - F5
     - Most output-pad strikes cannot move the pad across half of IOVDD.
     - With both drivers of sg13g2_IOPadOut4mA on the pad settles below half
       of IOVDD, and the level-up latch recovers after every strike.
     - high
     - A strike map at 4096 fC before any Qcrit, at every corner; only the
       nodes and states that upset are searched, and the others end as "no
       upset" with their extreme.
     - ``python -m tripscreen.qcrit.pads map`` in ``make test`` and
       reports/qcrit_pads.md (``make pads-report`` at a25b8fb): every
       sg13g2_IOPadIn node upsets, and neither output-pad node does (the pad
       falls to 1.95 V at typ against 1.65 V with ngate pulled up);
       ``tests/test_pads.py::test_node_and_state_that_cannot_upset_end_as_no_upset``.
   * - F6
     - The kit's pad netlists stall ngspice 45.
     - The dantenna diode enters its breakdown branch at about 78 mV of
       reverse bias in ngspice 45, and a junction crossing it stalls or
       stops the run; with the kit's netlist most pad edges and every
       output-pad strike time out or stop in the probe.
     - high
     - The run-time copy leaves out four dantenna instances (XDN of the
       secondary protection, XDGATE of the NMOS clamp, both diodes of
       sg13g2_DCNDiode), each with its reason beside it, and the probe runs
       both versions.
     - ``python -m tripscreen.qcrit.pads probe`` and doc/pads.rst; where the
       kit runs, the input pad's strike reaches the same extreme with both
       versions at every corner (reports/qcrit_pads.md).
   * - F7
     - A CML tail transistor passes the model card's vce_max from 2.5 V.
     - The tail collector sits one VBE below the high input, which is the
       supply.
     - high
     - The chain runs from 2.0 V (1.8 V at slow, 2.2 V at fast), and every
       strike deck reads back every VCE and fails above 1.6 V.
     - ``tripscreen.qcrit.hbt.check_operating_point`` before every strike,
       ``tests/test_hbt.py::test_vce_just_inside_and_past_its_limits`` and
       the hbt_vce row of signoff/trip-screen-hbt.toml; the largest VCE at
       rest is 1.30 V, a tail at fast (doc/cml_chain.rst).
   * - F8
     - Slow edges into switching receivers miss the stage bound even with
       realistic fanout.
     - xor_path's second xor2_1 gives a 150.9 ps edge into its real receivers
       and 116.6 ps into the lumped load of the same delay.
     - high
     - Whole paths stay an accuracy gate at 10%, and a stage beyond 5% or
       2 ps is a listed miss with its figure and the driver's edge into real
       and lumped loads.
     - ``python -m tripscreen.timing.delays`` in ``make test``. In the CI run of
       cb4e9fa 17 of 66 stages of our Liberty lie beyond their bound (6 at
       typ, 2 at slow, 9 at fast, worst −12.4% at fast), each listed as
       ``brief:delays:PATH/CORNER/EDGE/STAGE`` with its figure and cause, and
       every whole path is within 10%. Each listed stage driven by its own
       input into one capacitor of report_dcalc's load keeps its delay within
       1.7 ps, while its input edge in the deck is 2.6 ps to 41.7 ps longer
       than report_dcalc's. At typ the nand2_1 of nand_nor stage 3 gives a
       123.4 ps edge into its real receivers and 107.8 ps into the lumped
       11.23 fF (reports/delays.md).
