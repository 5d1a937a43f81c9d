# trip-screen: Qcrit screening of timed paths in IHP SG13G2

PYTHON   ?= .venv/bin/python
CORNER   ?= typ
# nproc honours OMP_NUM_THREADS, which this file exports as 1
JOBS     ?= $(shell env -u OMP_NUM_THREADS nproc)
STA      ?= sta
# what the inv_1 that gives the library's driver waveform drives (tripscreen.charlib.liberty.WAVEFORMS)
WAVEFORM ?= fanout4
YOSYS    ?= yosys

CORNERS  = typ slow fast
SYNTH = build/synth

export PDK = ihp-sg13g2
export OMP_NUM_THREADS = 1
# Yosys's abc hangs on a long TMPDIR
export TMPDIR = /tmp

SCREENS  ?= $(shell tail -n +2 flow/screen_paths.csv | cut -d, -f1)
SIGNOFF_CONFIGS = signoff/trip-screen.toml signoff/trip-screen-lib.toml signoff/trip-screen-io.toml \
	signoff/trip-screen-hbt.toml

.PHONY: study test unit sample library signoff synth paths qcrit replay corners matrix screen \
	pads pads-sample pads-report hbt hbt-sample hbt-report node-screens node-screens-sample \
	node-screens-report \
	screen-cold liberty-report delays-report search-report report pending clean flows

study: report

# keep every intermediate file of the pattern rules
.SECONDARY:

# environment

$(PYTHON):
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'

# map and parasitics

$(SYNTH)/screen_top.v: design/screen_top.v flow/synth.tcl | $(PYTHON)
	mkdir -p $(SYNTH)
	LIBERTY=$$($(PYTHON) -m tripscreen.kit liberty typ) DESIGN=$< NETLIST=$@ \
	  CELLS=$(SYNTH)/cells.txt $(YOSYS) -q -l $(SYNTH)/yosys.log -c flow/synth.tcl

$(SYNTH)/screen_top.spef: $(SYNTH)/screen_top.v tripscreen/spef.py
	lef=$$($(PYTHON) -m tripscreen.kit lef) && $(PYTHON) -m tripscreen.spef --netlist $< --out $@ \
	  --tech-lef $$lef/sg13g2_tech.lef --cell-lef $$lef/sg13g2_stdcell.lef

synth: $(SYNTH)/screen_top.spef

# time and export

build/paths/kit_cells.sp: flow/kit_cells.awk | $(PYTHON)
	mkdir -p build/paths
	spice=$$($(PYTHON) -m tripscreen.kit cell-spice) && awk -f $< "$$spice" > $@

# The export pass writes the decks and the loads; the kit's record is then taken again
# with the side inputs held as the decks tie them.
build/paths/%/screen_paths.sp: $(SYNTH)/screen_top.spef flow/paths.tcl flow/screen_paths.tcl \
		flow/held_arcs.tcl flow/screen_top.sdc flow/screen_paths.csv build/paths/kit_cells.sp \
		tripscreen/deck.py
	mkdir -p $(@D)
	$(PYTHON) -m tripscreen.kit lib-line $* > $(@D)/model.sp
	CORNER=$* LIBERTY=$$($(PYTHON) -m tripscreen.kit liberty $*) \
	  NETLIST=$(SYNTH)/screen_top.v SPEF=$(SYNTH)/screen_top.spef SDC=flow/screen_top.sdc \
	  CELL_SPICE=build/paths/kit_cells.sp MODEL_FILE=$(abspath $(@D))/model.sp \
	  OUT_DIR=$(@D) DCALC_NAME=dcalc_export.txt EXPORT=1 \
	  $(STA) -no_init -no_splash -exit flow/paths.tcl | tee $(@D)/sta.log
	! grep -E '^(Warning|Error)' $(@D)/sta.log
	$(PYTHON) -m tripscreen.deck --paths $(@D) --case --out $(@D)/case.tcl
	CORNER=$* LIBERTY=$$($(PYTHON) -m tripscreen.kit liberty $*) \
	  NETLIST=$(SYNTH)/screen_top.v SPEF=$(SYNTH)/screen_top.spef SDC=flow/screen_top.sdc \
	  OUT_DIR=$(@D) DCALC_NAME=dcalc_kit.txt EXPORT=0 CASE_FILE=$(@D)/case.tcl \
	  $(STA) -no_init -no_splash -exit flow/paths.tcl | tee $(@D)/sta_kit.log
	! grep -E '^(Warning|Error)' $(@D)/sta_kit.log
	$(PYTHON) -m tripscreen.deck --paths $(@D) --out $@

# the same paths with each load gate's own gates in place of its lumped load
build/paths/%/screen_paths_real.sp: build/paths/%/screen_paths.sp
	$(PYTHON) -m tripscreen.deck --paths $(@D) --second-level real --out $@

paths: build/paths/$(CORNER)/screen_paths.sp

# strike, search and replay

# the base and the qcrit wing
QCRIT_SOURCES = tripscreen/*.py tripscreen/qcrit/*.py

build/qcrit/%.csv: build/paths/%/screen_paths.sp $(QCRIT_SOURCES) templates/*.sp
	$(PYTHON) -m tripscreen qcrit --corner $* --jobs $(JOBS)

# the nominal searches at slow and fast start from the typ value of each search
build/qcrit/slow.csv build/qcrit/fast.csv: build/qcrit/typ.csv

build/replay/%.csv: build/qcrit/%.csv
	$(PYTHON) -m tripscreen replay --corner $*

# nominal Qcrit of inv_chain with real second-level gates, against the lumped load
build/qcrit/%_real.csv: build/paths/%/screen_paths_real.sp build/qcrit/%.csv
	$(PYTHON) -m tripscreen qcrit --corner $* --path inv_chain --second-level real --jobs $(JOBS)

qcrit: build/qcrit/$(CORNER).csv
replay: build/replay/$(CORNER).csv
corners: $(CORNERS:%=build/replay/%.csv)

# pad nodes: the run-time copy of the kit's pad netlist, probe, strike map, Qcrit and replay

PAD_SOURCES = tripscreen/qcrit/pads.py tripscreen/qcrit/data/pad_nodes.csv templates/pad_*.sp
# which pad nodes and shapes are searched: all of them, or the CI sample
PAD_SELECTION ?= all
PAD_ARGS_all =
PAD_ARGS_sample = --node sg13g2_IOPadIn/padres_n/0 --node sg13g2_IOPadIn/padres_n/1 \
	--node sg13g2_IOPadOut4mA/ngate/1 --shape double

build/pads/pad_cells.sp: $(PAD_SOURCES) | $(PYTHON)
	$(PYTHON) -m tripscreen.qcrit.pads cells

build/pads/selection-$(PAD_SELECTION):
	mkdir -p $(@D)
	rm -f build/pads/selection-*
	touch $@

build/pads/%/probe.csv: build/pads/pad_cells.sp
	$(PYTHON) -m tripscreen.qcrit.pads probe --corner $* --jobs $(JOBS)

build/pads/%/map.csv: build/pads/pad_cells.sp build/pads/selection-$(PAD_SELECTION)
	$(PYTHON) -m tripscreen.qcrit.pads map --corner $* --jobs $(JOBS) $(PAD_ARGS_$(PAD_SELECTION))

build/pads/%/qcrit.csv: build/pads/%/map.csv build/pads/selection-$(PAD_SELECTION)
	$(PYTHON) -m tripscreen.qcrit.pads qcrit --corner $* --jobs $(JOBS) $(PAD_ARGS_$(PAD_SELECTION))

build/pads/%/replay.csv: build/pads/%/qcrit.csv
	$(PYTHON) -m tripscreen.qcrit.pads replay --corner $* --jobs $(JOBS)

pads: $(CORNERS:%=build/pads/%/replay.csv)

pads-sample:
	$(MAKE) --no-print-directory pads PAD_SELECTION=sample

# HBT nodes: operating point, Qcrit and replay of the CML chain's first-stage collectors

HBT_SOURCES = tripscreen/qcrit/hbt.py design/cml_chain.sp templates/hbt_*.sp
HBT_SELECTION ?= all
HBT_ARGS_all =
HBT_ARGS_sample = --collector q_inp

build/hbt/selection-$(HBT_SELECTION):
	mkdir -p $(@D)
	rm -f build/hbt/selection-*
	touch $@

build/hbt/%/op.csv: $(HBT_SOURCES) | $(PYTHON)
	$(PYTHON) -m tripscreen.qcrit.hbt op --corner $*

build/hbt/%/qcrit.csv: $(HBT_SOURCES) build/hbt/selection-$(HBT_SELECTION) | $(PYTHON)
	$(PYTHON) -m tripscreen.qcrit.hbt qcrit --corner $* --jobs $(JOBS) $(HBT_ARGS_$(HBT_SELECTION))

build/hbt/%/replay.csv: build/hbt/%/qcrit.csv
	$(PYTHON) -m tripscreen.qcrit.hbt replay --corner $* --jobs $(JOBS)

hbt: $(CORNERS:%=build/hbt/%/replay.csv)

hbt-sample:
	$(MAKE) --no-print-directory hbt HBT_SELECTION=sample

# screens of the pad node and the HBT node at typ: one fixed trial of each with its replay in
# CI, all 32 trials with their effects and outlier probe in make study

NODESCREEN_SOURCES = tripscreen/qcrit/nodescreen.py tripscreen/qcrit/data/screen_columns_*.csv \
	$(PAD_SOURCES) $(HBT_SOURCES) templates/vth_hv.sp templates/rppd_r.sp
NODES = pad hbt

build/nodescreen/%/probe_done.json: $(NODESCREEN_SOURCES) signoff/pending | $(PYTHON)
	$(PYTHON) -m tripscreen.qcrit.nodescreen run --node $* --jobs $(JOBS)
	$(PYTHON) -m tripscreen.qcrit.nodescreen probe --node $*

build/nodescreen-sample/%/summary.json: $(NODESCREEN_SOURCES) | $(PYTHON)
	$(PYTHON) -m tripscreen.qcrit.nodescreen run --node $* --trial t01 --jobs $(JOBS)

node-screens: $(NODES:%=build/nodescreen/%/probe_done.json)
node-screens-sample: $(NODES:%=build/nodescreen-sample/%/summary.json)

node-screens-report: node-screens
	$(PYTHON) -m tripscreen.report nodes --command "$(MADE_BY)" --out reports/screen_pads_hbt.md

# design matrix and screens

matrix: | $(PYTHON)
	$(PYTHON) -m tripscreen matrix

SCREEN_INPUTS = build/qcrit/$(CORNER).csv $(QCRIT_SOURCES) templates/*.sp

build/screen/$(CORNER)/%/summary.json: $(SCREEN_INPUTS)
	$(PYTHON) -m tripscreen screen --path $* --corner $(CORNER) --jobs $(JOBS)

build/screen-cold/$(CORNER)/%/summary.json: $(SCREEN_INPUTS)
	$(PYTHON) -m tripscreen screen --path $* --corner $(CORNER) --jobs $(JOBS) --start cold

screen: $(SCREENS:%=build/screen/$(CORNER)/%/summary.json)
screen-cold: $(SCREENS:%=build/screen-cold/$(CORNER)/%/summary.json)

# our Liberty at each corner, its accuracy gate, the second timing pass, the SDF round trip
# and the one-stage measurement; at typ also the second calculation and the mapping

LIB_SOURCES = tripscreen/charlib/liberty.py tripscreen/charlib/libwrite.py tripscreen/charlib/nldm.py \
	tripscreen/libfile.py tripscreen/kit.py templates/lib_*.sp

# the library file has the corner in its name twice, so the rule names its pickle
build/lib/%/characterized.pickle: $(LIB_SOURCES) | $(PYTHON)
	$(PYTHON) -m tripscreen.charlib --corner $* --jobs $(JOBS) --waveform $(WAVEFORM)

# the stepping of a table point against 4000 uniform steps: the points of the old row and the
# largest input slew over every arc edge at typ
build/lib/steps.csv: $(LIB_SOURCES) | $(PYTHON)
	$(PYTHON) -m tripscreen.charlib --corner typ --step-check --jobs $(JOBS)

# second timing pass, with our Liberty and the side inputs held as the decks tie them
build/paths/%/stages.done: build/paths/%/screen_paths.sp build/lib/%/characterized.pickle \
		tripscreen/timing/stages.py
	CORNER=$* LIBERTY=$(abspath build/lib/$*/trip_screen_$*.lib) \
	  NETLIST=$(SYNTH)/screen_top.v SPEF=$(SYNTH)/screen_top.spef SDC=flow/screen_top.sdc \
	  OUT_DIR=$(@D) DCALC_NAME=dcalc_own.txt EXPORT=0 CASE_FILE=$(@D)/case.tcl \
	  $(STA) -no_init -no_splash -exit flow/paths.tcl | tee $(@D)/sta_own.log
	! grep -E '^(Warning|Error)' $(@D)/sta_own.log
	for path in $(SCREENS); do \
	  $(PYTHON) -m tripscreen.timing.stages --kit $(@D)/$$path/dcalc_kit.txt \
	    --own $(@D)/$$path/dcalc_own.txt --out $(@D)/$$path/stages.csv || exit 1; \
	done
	touch $@

# The timing flow before every net had a *RES section and before the held edges were
# disabled, at fast, and each fault alone, so that the delays report shows each share.
$(SYNTH)/screen_top_partial.spef: $(SYNTH)/screen_top.spef
	awk '/^\*RES$$/ { skip = 1; next } /^\*END$$/ { skip = 0 } !skip' $< > $@

FLOWS = as_on_main partial_held full_unheld
build/flows/fast/as_on_main.done: FLOW_ENV = SPEF=$(SYNTH)/screen_top_partial.spef ANNOTATION=partial HOLD=0
build/flows/fast/partial_held.done: FLOW_ENV = SPEF=$(SYNTH)/screen_top_partial.spef ANNOTATION=partial HOLD=1
build/flows/fast/full_unheld.done: FLOW_ENV = SPEF=$(SYNTH)/screen_top.spef ANNOTATION=full HOLD=0

build/flows/fast/%.done: build/paths/fast/stages.done $(SYNTH)/screen_top_partial.spef
	mkdir -p $(@D)/$*
	CORNER=fast LIBERTY=$(abspath build/lib/fast/trip_screen_fast.lib) \
	  NETLIST=$(SYNTH)/screen_top.v SDC=flow/screen_top.sdc OUT_DIR=$(@D)/$* \
	  DCALC_NAME=dcalc_own.txt EXPORT=0 CASE_FILE=build/paths/fast/case.tcl $(FLOW_ENV) \
	  $(STA) -no_init -no_splash -exit flow/paths.tcl | tee $(@D)/$*.log
	! grep -E '^(Warning|Error)' $(@D)/$*.log
	touch $@

flows: $(FLOWS:%=build/flows/fast/%.done)

build/map/typ/checked: build/lib/typ/characterized.pickle tripscreen/timing/mapping.py flow/map_own.tcl \
		flow/time_own.tcl
	$(PYTHON) -m tripscreen.timing.mapping --lib build/lib/typ/trip_screen_typ.lib --out build/map/typ
	touch $@

build/lib/%/checked: build/lib/%/characterized.pickle build/paths/%/stages.done \
		build/map/typ/checked tripscreen/timing/onestage.py tripscreen/charlib/secondcalc.py tripscreen/timing/sdf.py \
		flow/one_stage.tcl flow/one_stage.v flow/sdf_write.tcl flow/sdf_read.tcl flow/screen_paths.tcl
	$(PYTHON) -m tripscreen.charlib --corner $* --gate
	$(PYTHON) -m tripscreen.timing.sdf --corner $*
	$(PYTHON) -m tripscreen.timing.onestage --corner $*
	if [ $* = typ ]; then $(PYTHON) -m tripscreen.charlib.secondcalc --corner typ; fi
	touch $@

# the stage-delay proof: the whole-path gate, and the stages against their bound or their row
build/delays/%.done: build/paths/%/stages.done build/lib/%/characterized.pickle \
		tripscreen/timing/delays.py templates/delay.sp signoff/pending
	$(PYTHON) -m tripscreen.timing.delays --corner $* --jobs $(JOBS)
	touch $@

library: $(CORNERS:%=build/lib/%/checked) $(CORNERS:%=build/delays/%.done)
	$(PYTHON) -m pytest -q -m library tests

# committed reports

# each report names the make goal that wrote it
MADE_BY = make $(or $(MAKECMDGOALS),study)

liberty-report: library build/lib/steps.csv
	signoff run signoff/trip-screen-lib.toml --only reference
	$(PYTHON) -m tripscreen.report liberty --corner typ --command "$(MADE_BY)" \
	  --out reports/liberty_typ.md
	$(PYTHON) -m tripscreen.report liberty-corners --command "$(MADE_BY)" \
	  --out reports/liberty_corners.md
	$(PYTHON) -m tripscreen.charlib --corner typ --write-only --sample sg13g2_inv_1 \
	  --sample-out doc/sample_inv_1_typ.lib

# the screen's searches three ways: from 1 fC, from the nominal brackets, and warm in sessions
BENCH_COMMAND = python -m tripscreen bench-search --path inv_chain --corner typ --jobs $(JOBS)

build/bench/search_typ_inv_chain.csv: build/qcrit/typ.csv $(QCRIT_SOURCES) templates/*.sp
	$(PYTHON) -m tripscreen bench-search --path inv_chain --corner typ --jobs $(JOBS)

search-report: build/bench/search_typ_inv_chain.csv
	$(PYTHON) -m tripscreen.report search --corner typ --path inv_chain \
	  --command "$(BENCH_COMMAND)" --out reports/search.md

pads-report: $(CORNERS:%=build/pads/%/probe.csv) pads
	$(PYTHON) -m tripscreen.report pads --command "$(MADE_BY)" --out reports/qcrit_pads.md

hbt-report: $(CORNERS:%=build/hbt/%/op.csv) hbt
	$(PYTHON) -m tripscreen.report hbt --command "$(MADE_BY)" --out reports/qcrit_hbt.md

delays-report: library flows
	$(PYTHON) -m tripscreen.report delays --command "$(MADE_BY)" --out reports/delays.md

report: corners screen screen-cold liberty-report delays-report search-report pads-report hbt-report \
		node-screens-report \
		build/qcrit/$(CORNER)_real.csv
	for path in $(SCREENS); do \
	  $(PYTHON) -m tripscreen.qcrit.probe --path $$path --corner $(CORNER) --outliers || exit 1; \
	done
	$(PYTHON) -m tripscreen.report qcrit --corner $(CORNER) --command "$(MADE_BY)" \
	  --second-level build/qcrit/$(CORNER)_real.csv --out reports/qcrit_$(CORNER).md
	$(PYTHON) -m tripscreen.report corners --command "$(MADE_BY)" \
	  --out reports/qcrit_corners.md
	$(PYTHON) -m tripscreen.report screen --corner $(CORNER) --command "$(MADE_BY)" \
	  $(SCREENS:%=--path %) --out reports/screen_$(CORNER).md

# tests

# pytest runs on one core, so the unit tests run as two halves side by side; the planted
# mutants alone took about as long as every other unit test (82 s against 85 s in one make unit
# on a machine of eight cores)
UNIT_FIRST = tests/test_mutants.py
UNIT_REST = $(filter-out $(UNIT_FIRST),$(sort $(wildcard tests/test_*.py)))
UNIT_PYTEST = $(PYTHON) -m pytest -q -m "not library" -p no:cacheprovider

# Each half has its own pytest folder outside the checkout. Run inside this checkout's work
# tree, git apply leaves a mutant copy's files unchanged and still exits 0, so its mutant
# test would see no mutant.
unit: | $(PYTHON)
	mkdir -p build/unit
	base=$$(mktemp -d); \
	$(UNIT_PYTEST) --basetemp=$$base/first $(UNIT_FIRST) > build/unit/first.out 2>&1 & \
	first=$$!; \
	$(UNIT_PYTEST) --basetemp=$$base/rest $(UNIT_REST); rest=$$?; \
	wait $$first; status=$$?; \
	echo "first half:"; cat build/unit/first.out; \
	rm -rf $$base; \
	[ $$rest -eq 0 ] && [ $$status -eq 0 ]

# fixed sample: nominal Qcrit of every path at every corner, the inv_chain screen at typ, and
# the pad sample (padres_n at both pad levels and the output pad's ngate, double-exponential),
# the CML chain's q_inp collector with both shapes, and trial t01 of the pad and HBT screens
sample: corners matrix build/screen/typ/inv_chain/summary.json pads-sample hbt-sample \
	node-screens-sample

# one configuration judges the screen paths, one our Liberty, one the pad nodes and one the
# CML chain; each runs whole
signoff: sample library
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# each part prints its wall time, which the README quotes from the last CI run
test: | $(PYTHON)
	@for part in unit sample library signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$part || exit 1; \
	  echo "make test: $$part took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
