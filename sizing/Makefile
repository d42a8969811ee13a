B          := ../build/sizing
EXTRACTED  := ../build/extracted/gc2t_tile.spice
DESIGN     := ../designs/gc2t.tcl
TCLSH      ?= tclsh
XSCHEM     ?= xschem
CORNERS    := tt ss ff sf fs
COMBINED    = $(PDK_ROOT)/sky130A/libs.tech/combined
CONTINUOUS  = $(COMBINED)/continuous
WIRE       := $(B)/wire.spice

RUN  := $(TCLSH) run.tcl
CALC := $(TCLSH) calc.tcl

TARGETS := libcheck csn cgd mwcap leak leakmc anom write vneg edge hold ion \
	   retention t90 step crbl read readmc separation window mrss inv sense senseload sensemc alt

.PHONY: all check clean FORCE $(TARGETS)

all: check $(TARGETS)

# $(call deck,TARGET,RUN,DECK,MODELS,OPTIONS)
# Every run takes the drawn diffusion and the wiring from wire.spice, and
# reads the figures of each run named in an option name=@RUN:FIGURE.
define deck
$(1)_FIGURES += $(B)/$(1)/$(2)/figures.txt
$(B)/$(1)/$(2)/figures.txt: $(3) Makefile cell.spice column.spice run.tcl figures.tcl $(DESIGN) $(B)/models/$(4).spice $(WIRE) \
    $(foreach ref,$(filter @%,$(subst =, ,$(5))),$(B)/$(firstword $(subst :, ,$(ref:@%=%)))/figures.txt)
	@$(RUN) $(3) $$(@D) -models $(4) $(5) >/dev/null
endef

# $(call calc,TARGET,RUN,MODE,ROLES)
define calc
$(1)_FIGURES += $(B)/$(1)/$(2)/figures.txt
$(B)/$(1)/$(2)/figures.txt: Makefile calc.tcl figures.tcl $(DESIGN) $(if $(filter step,$(3)),$(WIRE)) \
    $(foreach role,$(4),$(B)/$(lastword $(subst =, ,$(role)))/figures.txt)
	@$(CALC) $(3) $$(@D) $(4) >/dev/null
endef

# MODEL INCLUDES
# The FET part of the combined models loads in a fraction of a second, against
# about 10 s for a section of sky130.lib.spice. libcheck holds the two equal.
define models
	@mkdir -p $(@D)
	@test -r $(CONTINUOUS)/parameters_fet_$(1).spice || { echo "sizing: no corner $(1) under $(CONTINUOUS)" >&2; exit 1; }
	@printf '%s\n' \
	    '* corner $(1), FET models of the combined library, written by sizing/Makefile' \
	    '.param MC_MM_SWITCH=$(2) MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1' \
	    '.include $(CONTINUOUS)/parameters_fet_$(1).spice' \
	    '.include $(CONTINUOUS)/parameters_res_nom.spice' \
	    '.include $(CONTINUOUS)/parameters_cap_nom.spice' \
	    '.include $(CONTINUOUS)/models_global.spice' \
	    '.include $(CONTINUOUS)/models_fet.spice' > $@
endef

$(B)/models/full_%.spice:
	@mkdir -p $(@D)
	@test -r $(COMBINED)/sky130.lib.spice || { echo "sizing: no $(COMBINED)/sky130.lib.spice" >&2; exit 1; }
	@echo '.lib $(COMBINED)/sky130.lib.spice $*' > $@

$(B)/models/%_mm.spice:
	$(call models,$*,1)

$(B)/models/%.spice:
	$(call models,$*,0)

# WIRING ON SN
$(WIRE): $(if $(wildcard $(EXTRACTED)),$(EXTRACTED),FORCE) wire.tcl
	@$(TCLSH) wire.tcl $(EXTRACTED) $@

# MODEL CHECK
$(eval $(call deck,libcheck,tt,libcheck.sp,tt))
$(eval $(call deck,libcheck,full_tt,libcheck.sp,full_tt))
$(eval $(call calc,libcheck,same,same,first=libcheck/tt second=libcheck/full_tt))

# STORAGE NODE
$(foreach c,$(CORNERS),$(eval $(call deck,csn,$(c),csn.sp,$(c))))
$(foreach c,$(CORNERS),$(eval $(call deck,cgd,$(c),cgd.sp,$(c))))
$(foreach c,$(CORNERS),$(eval $(call deck,mwcap,$(c),mwcap.sp,$(c))))

# MW LEAKAGE
# WBL at VSS disturbs a 1 and WBL at VDD a 0.
$(foreach c,$(CORNERS),$(eval $(call deck,leak,$(c)_wbl_vss,leak.sp,$(c),wbl=0)))
$(foreach c,$(CORNERS),$(eval $(call deck,leak,$(c)_wbl_vdd,leak.sp,$(c),wbl=vdd)))
$(foreach l,0.15 0.18,$(eval $(call deck,leak,fs_wbl_vdd_l$(l),leak.sp,fs,wbl=vdd mw_l=$(l))))
$(eval $(call deck,leak,fs_wbl_vss_l0.18,leak.sp,fs,wbl=0 mw_l=0.18))

$(foreach c,$(CORNERS),$(eval $(call deck,leakmc,$(c)_wbl_vss,leakmc.sp,$(c)_mm,-seed 11 wbl=0)))
$(foreach c,$(CORNERS),$(eval $(call deck,leakmc,$(c)_wbl_vdd,leakmc.sp,$(c)_mm,-seed 11 wbl=vdd)))
$(foreach l,0.15 0.18 0.25,$(foreach s,11 12 13 14 15, \
    $(eval $(call deck,leakmc,fs_l$(l)_seed$(s),leakmc.sp,fs_mm,-seed $(s) wbl=vdd mw_l=$(l)))))

# ngspice refuses the ss bin of MW at L = 0.5 um in its model check, so that
# run skips the check to show what the bin does.
$(eval $(call deck,anom,tt,anom.sp,tt))
$(eval $(call deck,anom,ss,anom.sp,ss,-nomodcheck))

# WRITE, STEP AT RELEASE, HOLD
$(foreach c,$(CORNERS),$(eval $(call deck,write,$(c)_d0,write.sp,$(c),data=0 first=1 edge=0.2n)))
$(foreach c,$(CORNERS),$(eval $(call deck,write,$(c)_d1,write.sp,$(c),data=1 first=0 edge=0.2n)))
$(foreach c,ss sf,$(foreach v,-0.70 -0.75 -0.80 -0.85 -0.90, \
    $(eval $(call deck,vneg,$(c)_vneg$(v),write.sp,$(c),data=0 first=1 edge=0.2n vneg=$(v)))))
$(foreach e,50p 0.2n 0.5n 1n,$(foreach d,0 1, \
    $(eval $(call deck,edge,tt_d$(d)_$(e),write.sp,tt,data=$(d) first=$(if $(filter 0,$(d)),1,0) edge=$(e)))))
$(foreach c,$(CORNERS),$(eval $(call deck,edge,$(c)_d1_over_1_20p,write.sp,$(c),data=1 first=1 edge=20p)))

$(foreach c,$(CORNERS),$(eval $(call deck,hold,$(c)_d0,hold.sp,$(c),data=0 span=300m vstart=@write/$(c)_d0:vrel_v)))
$(foreach c,$(CORNERS),$(eval $(call deck,hold,$(c)_d1,hold.sp,$(c),data=1 span=20m vstart=@write/$(c)_d1:vrel_v)))

$(foreach c,$(CORNERS),$(eval $(call deck,ion,$(c),ion.sp,$(c))))

# HAND CALCULATIONS FROM THE TABLES
$(foreach c,$(CORNERS),$(eval $(call calc,retention,$(c),retention,csn=csn/$(c) \
    zero=leak/$(c)_wbl_vdd one=leak/$(c)_wbl_vss zero_mc=leakmc/$(c)_wbl_vdd one_mc=leakmc/$(c)_wbl_vss \
    write0=write/$(c)_d0 write1=write/$(c)_d1)))
$(foreach c,$(CORNERS),$(eval $(call calc,t90,$(c),t90,csn=csn/$(c) ion=ion/$(c) write=write/$(c)_d0)))
$(foreach c,$(CORNERS),$(eval $(call calc,step,$(c),step,cgd=cgd/$(c) csn=csn/$(c) \
    write0=write/$(c)_d0 write1=write/$(c)_d1)))

# READ
$(foreach c,$(CORNERS),$(eval $(call deck,crbl,$(c),crbl.sp,$(c),v1_fresh=@write/$(c)_d1:vrel_v)))
$(foreach c,$(CORNERS),$(eval $(call deck,read,$(c)_d1,read.sp,$(c), \
    v1_fresh=@write/$(c)_d1:vrel_v c_load=0 vsel=v1_min span=45n tstep=0.1n trip=0)))
$(foreach c,$(CORNERS),$(eval $(call deck,read,$(c)_d0,read.sp,$(c), \
    v1_fresh=@write/$(c)_d1:vrel_v c_load=0 vsel=v0_max span=45n tstep=0.1n trip=0)))
$(foreach c,$(CORNERS),$(eval $(call deck,readmc,$(c)_d1,readmc.sp,$(c)_mm, \
    -seed 21 v1_fresh=@write/$(c)_d1:vrel_v c_load=0 vsel=v1_min span=12.5n)))
$(foreach c,$(CORNERS),$(eval $(call deck,readmc,$(c)_d0,readmc.sp,$(c)_mm, \
    -seed 22 v1_fresh=@write/$(c)_d1:vrel_v c_load=0 vsel=v0_max span=12.5n)))
$(foreach c,$(CORNERS),$(eval $(call calc,separation,$(c),separation,one=read/$(c)_d1 zero=read/$(c)_d0)))
$(foreach c,$(CORNERS),$(eval $(call calc,separation,$(c)_mc,separation,one=readmc/$(c)_d1 zero=readmc/$(c)_d0)))

# A 0 at V0_max held under RWL low for 2 us, against the trip of the sense inverter
$(foreach c,$(CORNERS),$(eval $(call deck,window,$(c),read.sp,$(c), \
    v1_fresh=@write/$(c)_d1:vrel_v c_load=0 vsel=v0_max span=2u tstep=2n trip=@inv/$(c):trip_v)))

$(foreach c,$(CORNERS),$(eval $(call deck,mrss,$(c),mrss.sp,$(c))))
$(foreach c,$(CORNERS),$(eval $(call deck,inv,$(c),inv.sp,$(c))))

# Trip of the design's sense inverter, the one in the read column bench
$(foreach c,$(CORNERS),$(eval $(call deck,sense,$(c),sense.sp,$(c))))

# Load of the precharge device and the sense inverter on RBL, for bugram size
$(foreach c,$(CORNERS),$(eval $(call deck,senseload,$(c),senseload.sp,$(c))))

# The read figures of bugram size at fs against read.sp with the same inputs
# (needs the device tables and the extracted tile)
.PHONY: sizecheck
sizecheck:
	@$(TCLSH) sizecheck.tcl $(B)/sizecheck/fs

# The levels after release that bugram size predicts at fs against the
# retention run of the last sign-off
.PHONY: releasecheck
releasecheck:
	@$(TCLSH) releasecheck.tcl ../build/signoff/gc2t/spec/retention/fs fs

# Trip of 1000 mismatch instances of the cell sense_inv, netlisted from its
# schematic. A failed post step removes the figures, so that make reruns it.
$(B)/sensemc/sense_inv.spice: ../xschem/sense_inv.sch ../xschem/sense_inv.sym $(DESIGN) ../tcl/bugram/design.tcl
	@mkdir -p $(@D)/xschem/home/.xschem
	@HOME=$(abspath $(@D)/xschem/home) $(XSCHEM) -n -s -q -x --rcfile ../xschem/xschemrc \
	    --tcl 'set undo_type memory' -o $(@D)/xschem ../xschem/sense_inv.sch </dev/null >/dev/null
	@! grep -n '__?\|=?\|^\.param.*?' $(@D)/xschem/sense_inv.spice >&2
	@sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/xschem/sense_inv.spice > $@
	@grep -q '^\.subckt sense_inv ' $@ && grep -q '^\.ends' $@ || { echo "sizing: no subckt sense_inv in $@" >&2; rm -f $@; exit 1; }

define sensemc
sensemc_FIGURES += $(B)/sensemc/$(1)/figures.txt
$(B)/sensemc/$(1)/figures.txt: sensemc.sp sensemc.tcl Makefile run.tcl figures.tcl $(DESIGN) $(B)/models/$(1)_mm.spice \
    $(B)/sensemc/sense_inv.spice $(WIRE)
	@$(RUN) sensemc.sp $$(@D) -models $(1)_mm -seed 31 >/dev/null
	@$(TCLSH) sensemc.tcl $$(@D) >/dev/null || { rm -f $$@; exit 1; }
endef
$(foreach c,$(CORNERS),$(eval $(call sensemc,$(c))))

# ALTERNATIVES AND THE BIT-LINE LOAD
# V1_min of 0.80 V at fs, read up to 20 ns
$(eval $(call deck,alt,fs_d1_v1_0.80,readmc.sp,fs_mm, \
    -seed 21 v1_fresh=@write/fs_d1:vrel_v c_load=0 vsel=0.80 span=23n))
$(eval $(call deck,alt,fs_d0_23ns,readmc.sp,fs_mm, \
    -seed 22 v1_fresh=@write/fs_d1:vrel_v c_load=0 vsel=v0_max span=23n))
$(eval $(call calc,alt,fs_v1_0.80_mc,separation,one=alt/fs_d1_v1_0.80 zero=alt/fs_d0_23ns))

# MW 0.84/0.25 um, V1_min 0.80 V
$(eval $(call deck,alt,csn_tt_mw0.84,csn.sp,tt,mw_w=0.84))
$(foreach c,tt sf,$(eval $(call deck,alt,write_$(c)_d1_mw0.84,write.sp,$(c),data=1 first=0 edge=0.2n mw_w=0.84)))
$(eval $(call deck,alt,read_sf_d1_mw0.84,read.sp,sf, \
    v1_fresh=@alt/write_sf_d1_mw0.84:vrel_v c_load=0 vsel=0.80 span=45n tstep=0.1n trip=0 mw_w=0.84))
$(eval $(call deck,alt,read_sf_d0_mw0.84,read.sp,sf, \
    v1_fresh=@alt/write_sf_d1_mw0.84:vrel_v c_load=0 vsel=v0_max span=45n tstep=0.1n trip=0 mw_w=0.84))
$(eval $(call deck,alt,readmc_sf_d1_mw0.84,readmc.sp,sf_mm, \
    -seed 21 v1_fresh=@alt/write_sf_d1_mw0.84:vrel_v c_load=0 vsel=0.80 span=12.5n mw_w=0.84))
$(eval $(call deck,alt,readmc_sf_d0_mw0.84,readmc.sp,sf_mm, \
    -seed 22 v1_fresh=@alt/write_sf_d1_mw0.84:vrel_v c_load=0 vsel=v0_max span=12.5n mw_w=0.84))
$(eval $(call calc,alt,sf_mw0.84,separation,one=alt/read_sf_d1_mw0.84 zero=alt/read_sf_d0_mw0.84))
$(eval $(call calc,alt,sf_mw0.84_mc,separation,one=alt/readmc_sf_d1_mw0.84 zero=alt/readmc_sf_d0_mw0.84))

# MR 0.84/0.25 um against 0.42/0.25 um, a 1 at 0.9 V at fs
$(eval $(call deck,alt,write_fs_d1_mr0.84,write.sp,fs,data=1 first=0 edge=0.2n mr_w=0.84))
$(eval $(call deck,alt,read_fs_d1_0.9_mr0.84,read.sp,fs, \
    v1_fresh=@alt/write_fs_d1_mr0.84:vrel_v c_load=0 vsel=0.9 span=45n tstep=0.1n trip=0 mr_w=0.84))
$(eval $(call deck,alt,read_fs_d1_0.9,read.sp,fs, \
    v1_fresh=@write/fs_d1:vrel_v c_load=0 vsel=0.9 span=45n tstep=0.1n trip=0))

# Metal capacitor on SN at sf, V1_min 0.80 V
$(foreach m,1f 2f,$(eval $(call deck,alt,write_sf_d1_metal$(m),write.sp,sf,data=1 first=0 edge=0.2n c_metal=$(m))))
$(foreach m,1f 2f,$(eval $(call deck,alt,read_sf_d1_metal$(m),read.sp,sf, \
    v1_fresh=@alt/write_sf_d1_metal$(m):vrel_v c_load=0 vsel=0.80 span=45n tstep=0.1n trip=0 c_metal=$(m))))

# 3 fF of sense inverter and precharge drain on RBL at fs
$(foreach d,0 1,$(eval $(call deck,alt,read_fs_d$(d)_load3f,read.sp,fs, \
    v1_fresh=@write/fs_d1:vrel_v c_load=3f vsel=$(if $(filter 0,$(d)),v0_max,v1_min) span=45n tstep=0.1n trip=0)))
$(foreach d,0 1,$(eval $(call deck,alt,readmc_fs_d$(d)_load3f,readmc.sp,fs_mm, \
    -seed $(if $(filter 0,$(d)),22,21) v1_fresh=@write/fs_d1:vrel_v c_load=3f vsel=$(if $(filter 0,$(d)),v0_max,v1_min) span=23n)))
$(eval $(call calc,alt,fs_load3f,separation,one=alt/read_fs_d1_load3f zero=alt/read_fs_d0_load3f))
$(eval $(call calc,alt,fs_load3f_mc,separation,one=alt/readmc_fs_d1_load3f zero=alt/readmc_fs_d0_load3f))

# SUMMARIES
.SECONDEXPANSION:
$(addprefix $(B)/,$(addsuffix .txt,$(TARGETS))): $(B)/%.txt: $$($$*_FIGURES)
	@for file in $^; do \
	    run=$${file#$(B)/}; run=$${run%/figures.txt}; \
	    sed "s|^|$$(echo $$run | tr / .).|" $$file; \
	done > $@

$(TARGETS): %: $(B)/%.txt
	@cat $<

# WIRE.TCL ON BAD INPUT
# Each case must end with exit status 1 and one line on stderr.
check: wire.tcl
	@mkdir -p $(B)/check
	@printf '* no storage node\n.subckt gc2t_tile A B\nCw0 A B 1e-17\n.ends\n' > $(B)/check/nonode.spice
	@printf '%s\n' '.subckt gc2t_tile WWL0 WBL0 RBL0 RWL0 RWL1 VDD VSS' \
	    'X4 x00_sn WWL0 WBL0 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25' \
	    'X0 RBL0 x00_sn RWL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25' \
	    'X2 RWL1 x10_sn RBL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25' \
	    'Cw0 RBL0 VSS 1e-17' '.ends' > $(B)/check/nocap.spice
	@sed '1,/^Cw/s/^\(Cw[0-9]* [A-Za-z0-9_]* [A-Za-z0-9_]*\) .*/\1 1.2.3/' \
	    $(if $(wildcard $(EXTRACTED)),$(EXTRACTED),$(B)/check/nocap.spice) > $(B)/check/garbled.spice
	@for case in missing nonode nocap garbled; do \
	    if $(TCLSH) wire.tcl $(B)/check/$$case.spice $(B)/check/$$case.out 2> $(B)/check/$$case.err; then \
	        echo "check: wire.tcl accepted $$case.spice" >&2; exit 1; \
	    fi; \
	    test "$$(wc -l < $(B)/check/$$case.err)" -eq 1 || { echo "check: wire.tcl said more than one line on $$case.spice" >&2; exit 1; }; \
	    echo "check: $$case.spice rejected, $$(cat $(B)/check/$$case.err)"; \
	done

clean:
	rm -rf $(B)

FORCE:

-include coupling.mk
