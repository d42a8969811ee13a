BLOCKS    := gc2t
TCLSH     ?= tclsh
XSCHEM    ?= xschem
BUILD     := build
NETLISTS  := $(BUILD)/netlist/gc2t_tile.spice $(BUILD)/netlist/gc2t.spice
XSCHEM_HOME := $(CURDIR)/$(BUILD)/home

.PHONY: all layout netlist unit signoff test pending clean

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

# TESTS
unit:
	$(TCLSH) tests/all.tcl

signoff: layout netlist
	signoff run signoff/gc2t.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf $(BUILD)
