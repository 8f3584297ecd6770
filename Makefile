# cohard cell library

SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := $(or $(PYTHON_EXE),python3)

CELLS := cohard_inv_1 cohard_xor2_1 cohard_ao21_1 cohard_fa_1 cohard_tap_1 cohard_fill_1
LOGIC := cohard_inv_1 cohard_xor2_1 cohard_ao21_1 cohard_fa_1
UNRINGED := $(CELLS:%=%_nr)
CORNERS := typ_1p20V_25C slow_1p08V_125C
CHARACTERISER := char/liberty.tcl char/cells.tcl signoff/cohard.limits.toml
GENERATOR := layout/generate.tcl layout/geometry.tcl layout/template.tcl \
	layout/describe.tcl layout/rules.tcl layout/lef.tcl build/limits.txt

.PHONY: all setup views extract liberty floorplan views-commit signoff signoff-nr reports reports-commit second-opinion hazard-check carry-check test clean power-check power-check-fa carry-ratio block block-kit block-report block-check block-commit FORCE
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup views floorplan liberty power-check block block-check signoff second-opinion carry-check hazard-check reports signoff-nr \
	power-check-fa carry-ratio

setup:
	@scripts/setup.sh

views: $(CELLS:%=build/gds/%.gds) $(UNRINGED:%=build/gds/%.gds) \
	$(UNRINGED:%=build/cdl/%.cdl) build/verilog/cohard_nr.v build/lef/cohard.lef build/lef/cohard_nr.lef \
	build/doc/template.md

# Unringed variants, from the same description
build/gds/%_nr.gds: cells/$$*/$$*.tcl cells/$$*/$$*.cdl $(GENERATOR)
	@mkdir -p build/cells/$*_nr
	cd build/cells/$*_nr && COHARD_DESCRIPTION=$(CURDIR)/$< COHARD_VARIANT=unringed \
		COHARD_OUT=$(CURDIR)/build $(MAGIC) $(CURDIR)/layout/generate.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -n 5 magic.log; exit 1; }
	@sed -n "s/^generate: //p" build/cells/$*_nr/magic.log

# Ringed cells, each in its own folder
build/gds/%.gds: cells/$$*/$$*.tcl cells/$$*/$$*.cdl $(GENERATOR)
	@mkdir -p build/cells/$*
	cd build/cells/$* && COHARD_DESCRIPTION=$(CURDIR)/$< COHARD_VARIANT=ringed \
		COHARD_OUT=$(CURDIR)/build $(MAGIC) $(CURDIR)/layout/generate.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -n 5 magic.log; exit 1; }
	@sed -n "s/^generate: //p" build/cells/$*/magic.log

build/lef/cohard.lef: $(CELLS:%=build/gds/%.gds) layout/library_lef.tcl
	tclsh layout/library_lef.tcl ringed $@ $(CELLS:%=build/lef/%.lef)

build/lef/cohard_nr.lef: $(UNRINGED:%=build/gds/%.gds) layout/library_lef.tcl
	tclsh layout/library_lef.tcl unringed $@ $(UNRINGED:%=build/lef/%.lef)

# Extracted netlists, the only ones that are characterised
extract: $(LOGIC:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/cohard.toml $* --out build/extract/$* > /dev/null

# One ngspice run for each logic cell and corner, each in its own folder,
# the longest first so that make -j starts them early
liberty: $(foreach cell,cohard_fa_1 cohard_ao21_1 cohard_xor2_1 cohard_inv_1,\
		$(CORNERS:%=build/char/%/$(cell)/$(cell).figures)) \
	$(CORNERS:%=build/lib/cohard_%.lib) build/verilog/cohard.v

define characterise
build/char/$(1)/$(2)/$(2).figures: build/extracted/$(2).spice $(CHARACTERISER)
	tclsh char/liberty.tcl cell $(2) $(1) $$< build/char/$(1)/$(2)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(LOGIC),$(eval $(call characterise,$(corner),$(cell)))))

build/lib/cohard_%.lib: $$(foreach cell,$(LOGIC),build/char/$$*/$$(cell)/$$(cell).figures) build/lef/cohard.lef $(CHARACTERISER)
	tclsh char/liberty.tcl library $* build/char/$* build/lef/cohard.lef $@ $(CELLS)

build/verilog/cohard.v: build/lib/cohard_typ_1p20V_25C.lib char/verilog.tcl
	tclsh char/verilog.tcl $< $@

# Unringed schematics, the ringed CDL under the variant's name
build/cdl/%_nr.cdl: cells/$$*/$$*.cdl
	@mkdir -p build/cdl
	sed -e 's/\<$*\>/$*_nr/g' $< > $@.tmp && mv $@.tmp $@

# Unringed functional models, the ringed ones under the variants' names and
# without their specify blocks, since no Liberty describes the variants
build/verilog/cohard_nr.v: verilog/cohard.v
	@mkdir -p build/verilog
	sed -E -e 's/^module (cohard_[a-z0-9_]+)/module \1_nr/' -e '/^\tspecify$$/,/^\tendspecify$$/d' $< > $@.tmp && mv $@.tmp $@

build/doc/template.md: layout/template.tcl layout/rules.tcl rules/cohard.rules
	@mkdir -p build/doc
	tclsh layout/template.tcl "" $@

# Library limits, resolved on every make because the kit's rule file lies
# outside the project; the file is replaced only when a value changes
build/limits.txt: FORCE
	@mkdir -p build
	@tclsh layout/rules.tcl > $@.tmp
	@if cmp -s $@.tmp $@; then rm $@.tmp; else mv $@.tmp $@; echo "rules: wrote $@"; fi

# Floorplan check of every ringed cell, which fails the build on any invariant
floorplan: build/reports/floorplan.md

build/reports/floorplan.md: $(CELLS:%=build/gds/%.gds) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).tcl) \
		check/floorplan.py build/limits.txt
	@mkdir -p build/reports
	$(PYTHON) check/floorplan.py --limits build/limits.txt --report $@ $(CELLS)

# Copy the rebuilt views over the committed ones
views-commit: build/lef/cohard.lef build/doc/template.md build/reports/floorplan.md liberty
	cp build/lef/cohard.lef lef/cohard.lef
	cp $(CORNERS:%=build/lib/cohard_%.lib) lib/
	cp build/verilog/cohard.v verilog/cohard.v
	cp build/doc/template.md doc/template.md
	cp build/reports/floorplan.md reports/floorplan.md

signoff: views block
	signoff run signoff/cohard.toml

signoff-nr: views
	signoff run signoff/cohard_nr.toml

# Routed adder4 block, through the flow with a platform written over the kit's
FLOW := $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/adder4/config.mk \
	WORK_HOME=$(CURDIR)/build/block/cohard COHARD_ROOT=$(CURDIR) NUM_CORES=$(shell nproc)
BLOCK_RESULTS := build/block/cohard/results/ihp-sg13g2/adder4/base

block: $(BLOCK_RESULTS)/6_final.gds

build/block/platform/config.mk: $(FLOW_HOME)/platforms/ihp-sg13g2/config.mk $(wildcard block/platform/*)
	rm -rf build/block/platform
	@mkdir -p build/block
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 build/block/platform.tmp
	cp block/platform/* build/block/platform.tmp/
	mv build/block/platform.tmp build/block/platform

build/block/adder4.v: block/adder4/adder4.v block/adder4/synth.ys lib/cohard_typ_1p20V_25C.lib
	@mkdir -p build/block
	yosys -q -s block/adder4/synth.ys -l build/block/yosys.log
	mv $@.tmp $@

$(BLOCK_RESULTS)/6_final.gds: build/block/platform/config.mk build/block/adder4.v block/adder4/config.mk \
		block/adder4/adder4.sdc build/lef/cohard.lef $(CELLS:%=build/gds/%.gds)
	rm -rf build/block/cohard
	$(FLOW) > build/block/flow.log 2>&1 || { tail -n 30 build/block/flow.log; exit 1; }
	tclsh block/check.tcl build/block/cohard/logs/ihp-sg13g2/adder4/base/5_1_grt.log build/block/check \
		$(BLOCK_RESULTS)/6_final.v verilog/cohard.v

# Behavioural adder4 on the kit's own platform, for the block report
KIT_RESULTS := build/block/kit/results/ihp-sg13g2/adder4/base

block-kit: $(KIT_RESULTS)/6_final.odb

$(KIT_RESULTS)/6_final.odb: block/adder4/kit.mk block/adder4/kit_pdn.tcl block/adder4/adder4_behavioural.v \
		block/adder4/adder4.sdc
	rm -rf build/block/kit
	@mkdir -p build/block
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/adder4/kit.mk \
		WORK_HOME=$(CURDIR)/build/block/kit COHARD_ROOT=$(CURDIR) NUM_CORES=$(shell nproc) \
		> build/block/kit_flow.log 2>&1 || { tail -n 30 build/block/kit_flow.log; exit 1; }

# Side-by-side report of both blocks, from OpenSTA in OpenROAD
block-report: block block-kit
	tclsh block/report.tcl build/reports/block.md

# Timing of the routed cohard block, and its second simulation in ngspice against OpenSTA
block-check: block-report
	tclsh block/check.tcl timing $(CORNERS:%=build/block/figures/cohard_%.figures)
	tclsh block/spice.tcl build/block/figures/cohard_typ_1p20V_25C.figures

# Copy the block reports over the committed ones
block-commit: block-check
	cp build/reports/block.md reports/block.md
	cp build/block/spice/second_opinion.txt reports/block_spice.txt

# Held-output and critical-charge reports and strike check, from the bench runs of the last signoff run.
# The held-output report goes first, because it records whether the working tree had changes, and the
# critical-charge report rewrites the committed reports/qcrit.md
reports:
	tclsh char/hazard_report.tcl build/reports/hazard.md
	tclsh char/qcrit_report.tcl report reports/qcrit.md

reports-commit:
	cp build/reports/hazard.md reports/hazard.md

second-opinion:
	tclsh char/second_opinion.tcl build/signoff/cohard/spec/qcrit_inv_1/typ_1p20V_25C build/second_opinion

# Carry-lead bench of the last signoff run against the committed Liberty
carry-check:
	$(foreach corner,$(CORNERS),tclsh char/carry_check.tcl lib/cohard_$(corner).lib \
		build/signoff/cohard/spec/carry_lead/$(corner)/command.log &&) true

# Held carry of the landed cohard_fa_1 against a hand-written deck, from the
# bench run that signoff keeps of the planted fault landed_carry
HAZARD_RUN := build/signoff/cohard/faults/landed_carry/run/spec/hazard_fa_1/typ_1p20V_25C

hazard-check:
	tclsh char/hazard_check.tcl $(HAZARD_RUN) build/hazard_check

test: setup
	tclsh tests/run.tcl

clean:
	rm -rf build

# Second opinion on the internal energy and leakage of cohard_ao21_1 in the
# Liberty files as they stand, at both corners
power-check:
	tclsh char/power_check.tcl build/lib/cohard_typ_1p20V_25C.lib typ_1p20V_25C build/power_check/typ_1p20V_25C
	tclsh char/power_check.tcl build/lib/cohard_slow_1p08V_125C.lib slow_1p08V_125C build/power_check/slow_1p08V_125C

# Second opinion on the S fall energy of cohard_fa_1 in the two states that
# hold CO high, with CO at 1 fF, on the Liberty files as they stand. Both
# corners run before the target fails, so that each prints its figures.
power-check-fa:
	@status=0; for corner in $(CORNERS); do \
		tclsh char/power_check_fa_1.tcl build/lib/cohard_$$corner.lib $$corner build/power_check_fa/$$corner \
			|| status=1; \
	done; exit $$status

# A and B to CO of cohard_fa_1 against CI to CO, in the committed Liberty
carry-ratio:
	@status=0; for corner in $(CORNERS); do \
		tclsh char/carry_ratio.tcl lib/cohard_$$corner.lib || status=1; \
	done; exit $$status
