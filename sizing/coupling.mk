# COUPLING TABLE AND PARTNER STEP
# Each stamp runs its five corners one after another, so even make -j starts
# at most two ngspice runs from here.
TCLSH ?= tclsh

COUPLING_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COUPLING_NETLIST := $(COUPLING_ROOT)/build/extracted/gc2t_tile.spice
COUPLING_RUNS    := $(COUPLING_ROOT)/build/sizing/coupling
COUPLING_PARTNER := $(COUPLING_ROOT)/build/sizing/partner
COUPLING_SOURCES := $(COUPLING_ROOT)/sizing/coupling.tcl $(COUPLING_ROOT)/designs/gc2t.tcl

.PHONY: coupling partner

coupling: $(COUPLING_RUNS)/runs.stamp $(COUPLING_PARTNER)/runs.stamp
	@cd $(COUPLING_ROOT) && $(TCLSH) sizing/coupling.tcl table

partner: $(COUPLING_RUNS)/runs.stamp $(COUPLING_PARTNER)/runs.stamp
	@cd $(COUPLING_ROOT) && $(TCLSH) sizing/partner.tcl report

$(COUPLING_RUNS)/runs.stamp: $(COUPLING_NETLIST) $(COUPLING_SOURCES) $(COUPLING_ROOT)/sizing/coupling_csn.spice
	rm -f $@
	cd $(COUPLING_ROOT) && $(TCLSH) sizing/coupling.tcl run
	touch $@

$(COUPLING_PARTNER)/runs.stamp: $(COUPLING_NETLIST) $(COUPLING_SOURCES) $(COUPLING_ROOT)/sizing/partner.tcl $(COUPLING_ROOT)/sizing/partner.spice
	rm -f $@
	cd $(COUPLING_ROOT) && $(TCLSH) sizing/partner.tcl run
	touch $@
