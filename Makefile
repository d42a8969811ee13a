BLOCKS    := gc2t
TCLSH     ?= tclsh
XSCHEM    ?= xschem
BUILD     := build
NETLISTS  := $(BUILD)/netlist/gc2t_array.spice $(BUILD)/netlist/gc2t_tile.spice $(BUILD)/netlist/gc2t.spice
XSCHEM_HOME := $(CURDIR)/$(BUILD)/home

.PHONY: all layout netlist unit signoff coupling sizing grid test pending clean

all: layout netlist

# LAYOUT
layout:
	bin/bugram layout gc2t

# NETLISTS
# xschem in batch needs a .xschem folder in HOME, so it gets one of its own here.
netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/gc2t.sch designs/gc2t.tcl tcl/bugram/design.tcl
	mkdir -p $(BUILD)/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set lvs_netlist 1; set undo_type memory' -o $(BUILD)/netlist $< </dev/null
	test -s $@ && grep -q '^\.subckt $*' $@

$(BUILD)/netlist/gc2t_array.spice: xschem/gc2t_tile.sch xschem/gc2t_tile.sym

# TESTS
STEP = sh -c 'start=$$(date +%s); echo "== $$0"; "$$@"; status=$$?; \
	echo "== $$0 took $$(( $$(date +%s) - start )) s"; exit $$status'

# The tile tests read the built GDS and LEF, so the layout comes first.
unit: layout
	$(TCLSH) tests/all.tcl

signoff: layout netlist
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

# LAYOUT AT THE CORNERS OF THE SIZE GRID
grid:
	tests/grid_layout.sh

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending

test:
	@$(STEP) layout bin/bugram layout gc2t
	@$(STEP) netlist $(MAKE) --no-print-directory netlist
	@$(STEP) unit $(TCLSH) tests/all.tcl
	@$(STEP) signoff-gc2t signoff run signoff/gc2t.toml
	@$(STEP) coupling $(MAKE) --no-print-directory coupling
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
