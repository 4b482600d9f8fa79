# bexlay: build the tool and the cells into build/, check, refresh views.
#   make                   the tool and the core cells (GDS, LEF, schematic netlists)
#   make check CELLS=core  unit tests, own checks, signoff, then signoff/pending
#   make views             copy built views onto the committed ones (lef/, lib/, rules/)
#   make bench-synth       time of bexlay synth for each built cell
#   make crosscheck        plain-ngspice cross-checks of docs/bias.md, docs/corners_case.md
#   make crosscheck-test   tests of the cross-check's comparison (tests/cli/test_crosscheck.sh)
#   make probe             the rule probe of rules/sg13g2.json against the kit's DRC (docs/probe.md)
#   make ring              the guard-ring check of every built cell (docs/ring.md)
#   make schematic-logic CELL_TOML=F  signoff's logic on the schematic of a cell held apart in F, before its layout
#   make synth-drc         the kit's DRC on synth's test cases (SYNTH_CASES: tests/cases/synth_ok/npn_pair_nx*.sp, cmim_l12.sp, ...)
#   make synth-lvs         the kit's KLayout LVS on the same cases, each against its own netlist
#   make characterise      timing, power and pin capacitance in ngspice: lib/char/CELL.json (docs/liberty.md)
#   make block             the routed block blocks/strips (build/block/strips.*) and its figures (build/block/figures.json, docs/block.md)
#   make block-test        tests of the block's placement script and figures (tests/cli/test_block_place.sh, test_block_figures.sh)
#   make block-picture     docs/block.png, the picture of the routed block (scripts/block/picture.py)
#   make select-load       each strip cell's load on the select tracks S0, S0_N and the strip's limit: lib/char/select_load.json
# The normal build writes to build/ only and never overwrites a committed file.

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
KLAYOUT ?= klayout
JOBS ?= $(shell nproc)

CELLS ?= core
CELLS_core := bias ringend selbuf cmux2_x1 trid_x1 busload
cell_list = $(if $(CELLS_$(CELLS)),$(CELLS_$(CELLS)),$(CELLS))
CELL_NAMES := $(call cell_list)

B := build
BEXLAY := $(B)/cmake/bexlay
UNIT := $(B)/cmake/unit_tests
FRAME := frames/tall.json
RULES := rules/sg13g2.json

GDS := $(CELL_NAMES:%=$(B)/gds/%.gds)
LEF := $(CELL_NAMES:%=$(B)/lef/%.lef) $(B)/lef/bexlay_tall_site.lef
SCH := $(CELL_NAMES:%=$(B)/xschem/%.spice)

.PHONY: block block-test block-picture select-load
.PHONY: all tool cells pcells views characterise characterise-test char-crosscheck check unit cli own signoff pending bench-synth crosscheck crosscheck-test headroom probe ring synth-drc synth-lvs schematic-logic clean
.DELETE_ON_ERROR:

all: tool cells

$(B)/cmake/Makefile: CMakeLists.txt
	cmake -S . -B $(B)/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null

# A copy of the project (signoff's faults copy it, build/ included) holds a
# CMake cache that names the original folder; cmake --build there would
# build the original's sources. Such a cache is dropped and made again.
# TOOL_TARGET=bexlay builds the binary alone (not the unit tests), as the
# ring_gap fault's build does in its copy.
tool: $(B)/cmake/Makefile
	@if ! grep -qxF 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(B)/cmake/CMakeCache.txt; then \
	  echo "tool: $(B)/cmake was configured for another folder; configuring it for $(CURDIR)"; \
	  rm -rf $(B)/cmake && cmake -S . -B $(B)/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null; \
	fi
	cmake --build $(B)/cmake -j $(JOBS) $(if $(TOOL_TARGET),--target $(TOOL_TARGET))

$(BEXLAY) $(UNIT): tool

cells: $(GDS) $(LEF) $(SCH) $(B)/rules/sg13g2.json $(B)/lib/.stamp

# The rule table as the kit gives it now; signoff's [[rebuilt]] compares it
# with the committed rules/sg13g2.json, which synth reads.
$(B)/rules/sg13g2.json: $(BEXLAY)
	@mkdir -p $(@D)
	$(BEXLAY) rules --from $(KIT) --out $@

# PCell variants that the cell netlists use, one GDS each. KLayout runs
# through scripts/klayout_run.sh, with its own TMPDIR in build/pcells.
$(B)/pcells/.stamp: $(wildcard cells/*.sp) scripts/export_pcells.py scripts/klayout_run.sh
	@mkdir -p $(@D)
	KLAYOUT=$(KLAYOUT) bash scripts/klayout_run.sh $(B)/pcells -zz -r scripts/export_pcells.py -rd out=$(B)/pcells -rd netlists="$(wildcard cells/*.sp)" >$(B)/pcells/export.log 2>&1 || { cat $(B)/pcells/export.log; exit 1; }
	@touch $@
pcells: $(B)/pcells/.stamp

$(B)/gds/%.gds: cells/%.sp $(RULES) $(FRAME) $(B)/pcells/.stamp $(BEXLAY)
	@mkdir -p $(@D)
	$(BEXLAY) synth $< --rules $(RULES) --frame $(FRAME) --pcells $(B)/pcells --out $@

$(B)/lef/%.lef: $(B)/gds/%.gds cells/%.sp $(FRAME) $(BEXLAY)
	@mkdir -p $(@D)
	$(BEXLAY) abstract $< --frame $(FRAME) --netlist cells/$*.sp --lef $@

$(B)/lef/bexlay_tall_site.lef: $(FRAME) $(BEXLAY)
	@mkdir -p $(@D)
	$(BEXLAY) site --frame $(FRAME) --lef $@

# The LVS reference: the netlist of the hand-drawn xschem schematic; its
# ports must equal those of .subckt % in cells/%.sp (scripts/xschem_netlist.sh).
$(B)/xschem/%.spice: xschem/%.sch xschem/%.sym cells/%.sp scripts/xschem_netlist.sh
	@mkdir -p $(@D)
	bash scripts/xschem_netlist.sh $* $(B)/xschem

# Wiring capacitance per pin from signoff's own extraction, for the Liberty.
$(B)/extracted/.stamp: $(GDS) $(LEF) $(SCH) signoff/bexlay.toml
	@mkdir -p $(@D)
	signoff extract signoff/bexlay.toml $(CELL_NAMES)
	@touch $@

# Liberty, one file per signoff corner (docs/liberty.md): functions, pins and
# area for every cell; timing, power and the inputs' capacitance from the
# committed data file lib/char/CELL.json where one exists (make characterise).
$(B)/lib/.stamp: $(B)/extracted/.stamp scripts/function_lib.py $(wildcard cells/*.sp) $(wildcard verilog/*.v) $(wildcard lib/char/*.json)
	python3 scripts/function_lib.py --config signoff/bexlay.toml --out-dir $(B)/lib
	@touch $@

# Timing, power, leakage and pin capacitance measured in ngspice on signoff's
# extraction (scripts/characterise.py, docs/liberty.md "Measured tables"), at
# every corner of signoff/bexlay.toml: rewrites the committed lib/char/CELL.json.
# Not part of check (about 2 minutes on 3 cores, 6 corners): signoff's arcs
# re-simulates a grid point of each table, so CI still compares the tables
# with ngspice. One ngspice thread per worker, CHAR_JOBS workers.
CHAR_CELLS ?= cmux2_x1
CHAR_JOBS ?= 2
characterise: $(B)/extracted/.stamp
	@for c in $(CHAR_CELLS); do \
	  echo "python3 scripts/characterise.py --config signoff/bexlay.toml --cell $$c --out lib/char/$$c.json -j $(CHAR_JOBS)"; \
	  PDK=ihp-sg13g2 python3 scripts/characterise.py --config signoff/bexlay.toml --cell $$c --out lib/char/$$c.json -j $(CHAR_JOBS) || exit 1; \
	done

characterise-test:
	bash tests/cli/test_characterise.sh

# Each strip cell's load on the select tracks S0 and S0_N in fF, measured in
# ngspice on signoff's extraction at every corner (scripts/select_load.py),
# and each line's limit: the sum over SELECT_STRIP, the strip that
# benches/strip_lib.sp simulates. Rewrites the committed lib/char/select_load.json; the
# block's placement refuses a strip over the limit. Not part of check (about
# 20 s on 4 workers); make block checks the file's hashes against the
# extraction. One ngspice thread per worker, JOBS workers.
SELECT_LOAD := lib/char/select_load.json
SELECT_STRIP := ringend bias selbuf cmux2_x1 cmux2_x1 cmux2_x1 cmux2_x1 ringend
select-load: $(B)/extracted/.stamp
	PDK=ihp-sg13g2 python3 scripts/select_load.py --config signoff/bexlay.toml --extracted $(B)/extracted --out $(SELECT_LOAD) \
	  --limit-strip "$(SELECT_STRIP)" --run $(B)/select_load -j $(JOBS)

# One delay of lib/char/cmux2_x1.json (tt, A -> Y rise with B=1 S0=0, 50 ps,
# 10 fF) recomputed apart from characterise.py: its own deck, one ngspice run
# (a few seconds), numpy on the raw waveform and ngspice's meas, each within
# 0.1 ps of the data file. Part of check (through own).
char-crosscheck: $(B)/extracted/.stamp
	PDK=ihp-sg13g2 python3 scripts/char_crosscheck.py --run $(B)/char_crosscheck

views: cells
	cp $(B)/rules/sg13g2.json $(RULES)
	cp $(B)/lef/*.lef lef/
	cp $(B)/lib/*.lib lib/

unit: tool
	ctest --test-dir $(B)/cmake --output-on-failure -j $(JOBS)

cli: tool cells
	BEXLAY=$(BEXLAY) bash tests/cli/test_bad_netlists.sh
	BEXLAY=$(BEXLAY) bash tests/cli/test_synth.sh
	bash tests/cli/test_klayout_parallel.sh
	bash tests/cli/test_function_lib.sh
	bash tests/cli/test_characterise.sh
	bash tests/cli/test_xschem_netlist.sh
	bash tests/cli/test_schematic_config.sh
	bash tests/cli/test_layers.sh
	BEXLAY=$(BEXLAY) bash tests/cli/test_refusals.sh
	bash tests/cli/test_hand_pincap.sh
	python3 scripts/hand_pincap.py --lef $(B)/lef/ringend.lef --lib $(B)/lib/bexlay_tt.lib
	bash tests/cli/test_crosscheck.sh
	bash tests/cli/test_headroom_post.sh
	bash tests/cli/test_strip_post.sh
	bash tests/cli/test_bus_post.sh
	bash tests/cli/test_gen_quiet.sh
	bash tests/cli/test_quiet_check.sh
	bash tests/cli/test_hand_vbe.sh
	bash tests/cli/test_run_headroom_decks.sh
	bash tests/cli/test_rule_probe.sh
	BEXLAY=$(BEXLAY) bash tests/cli/test_ring.sh
	BEXLAY=$(BEXLAY) bash tests/cli/test_synth_drc.sh
	BEXLAY=$(BEXLAY) bash tests/cli/test_synth_lvs.sh
	bash tests/cli/test_spice_statements.sh
	bash tests/cli/test_block_place.sh
	bash tests/cli/test_select_load.sh
	bash tests/cli/test_block_figures.sh
	bash tests/cli/test_block_picture.sh

# The project's own checks: the plain-ngspice cross-checks of the docs'
# figures, the headroom study's figures, the rule probe, the guard-ring
# check, the kit's DRC and KLayout LVS on synth's test cases and the
# cross-check of one measured delay.
own: cells crosscheck headroom probe ring synth-drc synth-lvs char-crosscheck

signoff: cells block
	signoff run signoff/bexlay.toml

pending:
	@echo "signoff/pending (open items):"; awk '!/^[[:space:]]*(#|$$)/' signoff/pending

check: unit cli own
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

bench-synth: $(GDS)
	@for c in $(CELL_NAMES); do \
	  TIMEFORMAT="synth $$c %3R s (budget 10 s)"; \
	  time $(BEXLAY) synth cells/$$c.sp --rules $(RULES) --frame $(FRAME) --pcells $(B)/pcells --out $(B)/bench/$$c.gds || exit 1; \
	done

# Re-make the figures that docs/bias.md and docs/corners_case.md compare, by
# plain ngspice (benches/crosscheck/figures.txt lists each with its tolerance).
# Runs the decks one at a time in $(B)/crosscheck with the kit's .spiceinit;
# fails on a figure out of tolerance, a missing or garbled output line or an
# ngspice error. Part of check (through own).
crosscheck: $(B)/xschem/bias.spice
	PDK=ihp-sg13g2 python3 benches/crosscheck/crosscheck.py --run $(B)/crosscheck

crosscheck-test:
	bash tests/cli/test_crosscheck.sh

# The headroom study (docs/headroom.md): the VBE and tail-edge decks with the
# hand calculation of VBE (scripts/run_headroom_decks.sh), then every figure
# of the page re-made and compared (benches/headroom_figures.txt). One deck
# at a time, one thread each. Part of check (through own).
headroom: $(B)/xschem/bias.spice
	bash scripts/run_headroom_decks.sh $(B)/headroom/decks
	PDK=ihp-sg13g2 python3 benches/crosscheck/crosscheck.py --figures benches/headroom_figures.txt --run $(B)/headroom/figures

# The rule probe (docs/probe.md): for each drawable entry of the rule table,
# one cell at the table's value and one a grid step past it, in one generated
# GDS (build/probe/probe.gds, not committed), judged by one run of the kit's
# run_drc.py (no density, flat, one process, 2 KLayout threads, its own
# TMPDIR in build/probe). Writes build/probe/probe_report.txt and prints the
# run time. Each miss is a row probe:KEY of signoff/pending; a miss without
# its row, a row without its miss, a crash, a missing report or a marker that
# cannot be parsed fails. Part of check (through own).
probe:
	python3 scripts/rule_probe.py run --rules $(RULES) --out $(B)/probe --pending signoff/pending

# The guard-ring check (docs/ring.md): bexlay ring on every built cell, each
# against its netlist and the frame. Every cell is judged; any FAIL, or a
# cell that cannot be judged, fails the target. Part of check (through own).
ring: $(GDS) $(BEXLAY)
	@status=0; for c in $(CELL_NAMES); do \
	  $(BEXLAY) ring $(B)/gds/$$c.gds --frame $(FRAME) --netlist cells/$$c.sp || status=1; \
	done; exit $$status

# signoff's logic on the schematic of a cell that has no layout yet:
# scripts/schematic_config.py writes a scratch configuration of kind models
# (which simulates schematics) from signoff/bexlay.toml and the held-apart
# [[cell]] entries of CELL_TOML (a file like the block of cmux2_x1 in
# signoff/bexlay.toml), function_lib.py its Liberty (no area or pin
# capacitance, as there is no layout), and signoff runs logic at all six
# corners. cmux2_x1 was tried so before its layout (docs/cells/cmux2_x1.md).
# Not part of check: the verdict is PARTIAL, a scratch run.
SCHLOGIC := $(B)/schematic_logic
schematic-logic: $(B)/xschem/bias.spice
	@test -n "$(CELL_TOML)" || { echo "schematic-logic: set CELL_TOML=FILE (the [[cell]] entries held apart)"; exit 1; }
	python3 scripts/schematic_config.py --config signoff/bexlay.toml --cells $(CELL_TOML) --lib-dir $(SCHLOGIC)/lib --out $(SCHLOGIC)/bexlay_schematic.toml
	python3 scripts/function_lib.py --config $(SCHLOGIC)/bexlay_schematic.toml --out-dir $(SCHLOGIC)/lib --no-layout $$(sed -n 's/^name = "\(.*\)"/\1/p' $(CELL_TOML))
	signoff run $(SCHLOGIC)/bexlay_schematic.toml --only logic -j 2 -v --out $(SCHLOGIC)/signoff

# synth's test cases that the kit's decks judge (not cells of the library,
# so not signoff's): the CML pairs at Nx=1 and Nx=2, the tallest cap_cmim,
# an npn13G2 collector or base on VCC (a clamp, two emitter followers, a
# diode) and lengths just on the 5 nm grid.
SYNTH_CASES := $(wildcard tests/cases/synth_ok/npn_pair_nx*.sp) tests/cases/synth_ok/cmim_l12.sp \
  tests/cases/synth_ok/clamp_vcc.sp tests/cases/synth_ok/follower_vcc.sp tests/cases/synth_ok/diode_vcc.sp \
  tests/cases/synth_ok/on_grid.sp

# The kit's DRC on SYNTH_CASES: one export of their PCell variants into
# $(B)/synth_drc/pcells, then for each netlist bexlay synth and one run of
# the kit's run_drc.py (no density, flat, one process, 2 KLayout threads,
# its own TMPDIR). Prints the markers per rule and the run time of each
# deck run; fails on any marker, a failed synth, a deck that crashed or did
# not reach its end, or a missing or garbled report. Part of check (through
# own).
synth-drc: tool
	python3 scripts/synth_drc.py --bexlay $(BEXLAY) --out $(B)/synth_drc $(SYNTH_CASES)

# The kit's KLayout LVS on SYNTH_CASES, each against its own netlist
# (scripts/synth_lvs.py): export and synth as synth-drc does, then one run
# of the kit's run_lvs.py each (flat, its own TMPDIR; about 8 s each), with
# the netlist written in the deck's element form and the pin labels copied
# onto the text purpose that the deck reads. Prints the verdict and run time
# of each; fails on a mismatch, a failed synth, a deck that gave no verdict,
# or a missing or garbled report. Part of check (through own).
synth-lvs: tool
	python3 scripts/synth_lvs.py --bexlay $(BEXLAY) --out $(B)/synth_lvs $(SYNTH_CASES)

# The routed block (architecture section 7, "Routed block"; docs/block.md):
# blocks/strips/strips.v placed from the strip file blocks/strips/strips.txt
# by scripts/block/place.tcl, its supplies, pins and routes by OpenROAD
# (scripts/block/flow.tcl, Metal2 to Metal5, one thread), streamed with the
# cells' GDS by KLayout (scripts/block/stream.py). Reads the committed LEFs,
# as signoff does. `make block` then prints the block's figures
# (scripts/block/figures.py: wirelength per layer and each pair's length
# mismatch, read from the database and again from the DEF) and fails on
# any violation the detailed router left (route_drc.rpt). Before placement
# the select load file is checked against the extraction (select_load.py
# check); the placement refuses a strip whose load on S0 or S0_N is over
# the file's limit. The file targets alone (build/block/strips.gds) are
# what signoff's strip_flip fault builds. About 15 s on one core.
BLOCK := strips
BLOCK_DIR := $(B)/block
TECH_LEF := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
STREAM_MAP := $(KIT)/libs.tech/klayout/tech/sg13g2.map
BLOCK_LEFS := lef/bexlay_tall_site.lef $(CELLS_core:%=lef/%.lef)
BLOCK_GDS := $(CELLS_core:%=$(B)/gds/%.gds)

$(BLOCK_DIR)/$(BLOCK).odb: blocks/$(BLOCK)/$(BLOCK).v blocks/$(BLOCK)/$(BLOCK).txt scripts/block/flow.tcl scripts/block/place.tcl $(BLOCK_LEFS) \
  $(wildcard $(SELECT_LOAD)) scripts/select_load.py $(B)/extracted/.stamp
	@mkdir -p $(@D)
	python3 scripts/select_load.py check --config signoff/bexlay.toml --data $(SELECT_LOAD) --extracted $(B)/extracted
	BLOCK_TECH_LEF=$(TECH_LEF) BLOCK_LEFS="$(BLOCK_LEFS)" BLOCK_NETLIST=blocks/$(BLOCK)/$(BLOCK).v BLOCK_TOP=$(BLOCK) \
	  BLOCK_STRIPS=blocks/$(BLOCK)/$(BLOCK).txt BLOCK_SELECT_LOAD=$(SELECT_LOAD) BLOCK_OUT=$(@D) BLOCK_THREADS=1 \
	  openroad -exit -no_init scripts/block/flow.tcl >$(@D)/flow.log 2>&1 || { tail -20 $(@D)/flow.log; exit 1; }
	@grep '^flow.tcl:\|^place.tcl:' $(@D)/flow.log

$(BLOCK_DIR)/$(BLOCK).gds: $(BLOCK_DIR)/$(BLOCK).odb scripts/block/stream.py $(BLOCK_GDS)
	python3 scripts/block/stream.py --def $(BLOCK_DIR)/$(BLOCK).def --tech-lef $(TECH_LEF) --lef $(BLOCK_LEFS) \
	  --gds $(BLOCK_GDS) --map $(STREAM_MAP) --top $(BLOCK) --out $@

block: $(BLOCK_DIR)/$(BLOCK).gds
	@test -f $(BLOCK_DIR)/route_drc.rpt || { echo "block: no router report $(BLOCK_DIR)/route_drc.rpt"; exit 1; }
	@n=$$(grep -c '^violation type' $(BLOCK_DIR)/route_drc.rpt); \
	  if [ "$$n" != 0 ]; then echo "block: the detailed router left $$n violations ($(BLOCK_DIR)/route_drc.rpt)"; exit 1; fi; \
	  echo "block: the detailed router left 0 violations"
	python3 scripts/block/figures.py --odb $(BLOCK_DIR)/$(BLOCK).odb --def $(BLOCK_DIR)/$(BLOCK).def \
	  --tech-lef $(TECH_LEF) --lef $(BLOCK_LEFS) --netlist blocks/$(BLOCK)/$(BLOCK).v \
	  --times $(BLOCK_DIR)/times.txt --drc $(BLOCK_DIR)/route_drc.rpt --json $(BLOCK_DIR)/figures.json

# Tests of scripts/block/figures.py on hand-written DEFs
# (tests/cli/test_block_figures.sh; part of cli). About 25 s.
block-test:
	bash tests/cli/test_block_place.sh
	bash tests/cli/test_block_figures.sh

# docs/block.png, the picture of the routed block (docs/block.md, "Picture"):
# build/block/strips.gds drawn by KLayout's layout view with the kit's
# sg13g2.lyp (scripts/block/picture.py; 1600 x 800 px, about 1 s). The PNG
# is a generated file, committed with its generator; not part of check.
block-picture: block
	python3 scripts/block/picture.py --gds $(BLOCK_DIR)/$(BLOCK).gds --out docs/block.png --width 1600 --height 800

clean:
	rm -rf $(B)
