BLOCKS    := gc2t
TCLSH     ?= tclsh
XSCHEM    ?= xschem
BUILD     := build
NETLISTS  := $(BUILD)/netlist/gc2t_array.spice $(BUILD)/netlist/gc2t_tile.spice $(BUILD)/netlist/gc2t.spice
BENCHES   := $(patsubst benches/%.sch,$(BUILD)/benches/%.spice,$(wildcard benches/*.sch))
XSCHEM_HOME := $(CURDIR)/$(BUILD)/home
XSCHEM_RUN  = HOME=$(XSCHEM_HOME) $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc

# xschem writes a '?' where a tcleval fails and still exits 0, so the design
# file is loaded first and the netlist is searched for the mark.
LOAD_DESIGN = echo 'lappend auto_path tcl; package require bugram; \
	if {[catch {::bugram::design::load gc2t} message]} {puts stderr "design: $$message"; exit 1}' | $(TCLSH)
NO_MARK = ! grep -n '__?\|=?\|^\.param.*?' $@

.PHONY: all layout netlist benches unit signoff coupling sizing crosscheck report grid size sizefault test pending clean cace extracted bench benchmark benchcheck

all: layout netlist benches

# LAYOUT
layout:
	bin/bugram layout gc2t

# NETLISTS
# xschem in batch needs a .xschem folder in HOME, so it gets one of its own here.
netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/gc2t.sch designs/gc2t.tcl tcl/bugram/design.tcl
	$(LOAD_DESIGN)
	mkdir -p $(BUILD)/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM_RUN) --tcl 'set lvs_netlist 1; set undo_type memory' -o $(BUILD)/netlist $< </dev/null
	test -s $@ && grep -q '^\.subckt $*' $@
	$(NO_MARK)

$(BUILD)/netlist/gc2t_array.spice: xschem/gc2t_tile.sch xschem/gc2t_tile.sym

# BENCHES
# Each bench netlist is a signoff deck. Design values come in through tcleval,
# so every bench depends on the design file.
benches: $(BENCHES)

PERIPHERY := xschem/rbl_precharge.sch xschem/rbl_precharge.sym xschem/sense_inv.sch xschem/sense_inv.sym

$(BUILD)/benches/%.spice: benches/%.sch xschem/gc2t_tile.sym xschem/gc2t_array.sym xschem/gc2t.sch $(PERIPHERY) designs/gc2t.tcl tcl/bugram/design.tcl
	$(LOAD_DESIGN)
	mkdir -p $(BUILD)/benches $(XSCHEM_HOME)/.xschem
	$(XSCHEM_RUN) --tcl 'set undo_type memory' -o $(BUILD)/benches $< </dev/null
	test -s $@ && grep -q '^\.end' $@
	$(NO_MARK)

# CACE
# CACE comes from PyPI into a venv of its own under build.
CACE_VENV := $(BUILD)/cace-venv

cace: $(CACE_VENV)/bin/cace

$(CACE_VENV)/bin/cace:
	rm -rf $(CACE_VENV)
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install -q cace==2.13.0
	test -x $@

# EXTRACTED CELLS
# The tile and array as signoff extracts them, for bench and the unit tests.
extracted: layout
	signoff extract signoff/gc2t.toml gc2t_tile gc2t_array --out $(BUILD)/signoff/gc2t.bench

# BENCH THROUGH CACE OR PLAIN NGSPICE
# bench is the short call that CI runs, and benchmark the user's full call,
# which writes the committed reports/gc2t/bench.md and takes many minutes.
# benchcheck needs a sign-off run.
bench: cace
	tests/bench_call.sh

benchmark: cace
	bin/bugram bench gc2t -corners {tt ss ff sf fs} -mc 40 -seed 11

benchcheck: cace
	$(TCLSH) tests/bench_check.tcl

# TESTS
STEP = sh -c 'start=$$(date +%s); echo "== $$0"; "$$@"; status=$$?; \
	echo "== $$0 took $$(( $$(date +%s) - start )) s"; exit $$status'

# The tile tests read the built GDS and LEF, so the layout comes first.
unit: layout benches extracted
	$(TCLSH) tests/all.tcl

signoff: layout netlist benches
	signoff run signoff/gc2t.toml

# COUPLING OF THE STORAGE NODE
# The partner transient fails when a rewritten partner moves SN by more than 20 mV.
coupling: layout netlist
	signoff extract signoff/gc2t.toml gc2t_tile
	$(MAKE) --no-print-directory -C sizing -f coupling.mk -j2 coupling partner

# HAND-SIZING DECKS
# Every figure of the sizing notes in doc/gc2t.md, one ngspice thread a run.
sizing: layout netlist
	signoff extract signoff/gc2t.toml gc2t_tile
	$(MAKE) --no-print-directory -C sizing -j3 all

# BENCH FIGURES AGAINST HAND FIGURES
# Nominal retention at fs and write at ss of a sign-off run against operating points of the same
# extracted tile. The read column at fs nominal compares the design's t_sense_ns with the time for
# RBL1 to fall to its level at the sense time, from C_RBL and the current of a column built from
# the same extracted arrays, whose row 0 floats from its levels before the read. Every comparison
# runs when one fails.
CROSSCHECK_RETENTION ?= $(BUILD)/signoff/gc2t/spec/retention/fs
CROSSCHECK_WRITE     ?= $(BUILD)/signoff/gc2t/spec/write/ss
CROSSCHECK_READ      ?= $(BUILD)/signoff/gc2t/spec/read/fs

crosscheck:
	@status=0; \
	$(TCLSH) sizing/crosscheck.tcl retention $(CROSSCHECK_RETENTION) || status=1; \
	$(TCLSH) sizing/crosscheck.tcl write $(CROSSCHECK_WRITE) || status=1; \
	$(TCLSH) sizing/crosscheck.tcl read $(CROSSCHECK_READ) || status=1; \
	exit $$status

# BENCH REPORT
# reports/gc2t/signoff.md from the last sign-off run in build/signoff/gc2t.
report:
	$(TCLSH) benches/report.tcl

# SIZING FROM THE DEVICE TABLES
# The user's size call, which makes build/tables on first use, must write designs/gc2t.tcl as
# committed; the calls it must refuse are refused.
size:
	tests/size_call.sh

# LAYOUT AT THE CORNERS OF THE SIZE GRID
grid:
	tests/grid_layout.sh

# SIZE FAULTS
# size's predictions of the committed sizes beside committed bench results;
# a retention line flagged by compare fails.
sizefault:
	$(TCLSH) tests/size_fault.tcl

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending

test:
	@$(STEP) layout bin/bugram layout gc2t
	@$(STEP) netlist $(MAKE) --no-print-directory netlist benches extracted
	@$(STEP) cace $(MAKE) --no-print-directory cace
	@$(STEP) size tests/size_call.sh
	@$(STEP) unit $(TCLSH) tests/all.tcl
	@$(STEP) bench tests/bench_call.sh
	@$(STEP) signoff-gc2t signoff run signoff/gc2t.toml
	@$(STEP) benchcheck $(TCLSH) tests/bench_check.tcl
	@$(STEP) crosscheck $(MAKE) --no-print-directory crosscheck
	@$(STEP) coupling $(MAKE) --no-print-directory coupling
	@$(STEP) sizecheck $(MAKE) --no-print-directory -C sizing sizecheck
	@$(STEP) releasecheck $(MAKE) --no-print-directory -C sizing releasecheck
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
