# cohard cell library

SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := $(or $(PYTHON_EXE),python3)

CELLS := cohard_inv_1 cohard_xor2_1 cohard_ao21_1 cohard_fa_1 cohard_tap_1 cohard_fill_1
UNRINGED := $(CELLS:%=%_nr)
GENERATOR := layout/generate.tcl layout/geometry.tcl layout/template.tcl \
	layout/describe.tcl layout/rules.tcl layout/lef.tcl build/limits.txt

.PHONY: all setup views floorplan views-commit signoff signoff-nr reports second-opinion test clean FORCE
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup views floorplan signoff second-opinion reports signoff-nr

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

# Unringed schematics, the ringed CDL under the variant's name
build/cdl/%_nr.cdl: cells/$$*/$$*.cdl
	@mkdir -p build/cdl
	sed -e 's/\<$*\>/$*_nr/g' $< > $@.tmp && mv $@.tmp $@

# Unringed functional models, the ringed ones under the variants' names
build/verilog/cohard_nr.v: verilog/cohard.v
	@mkdir -p build/verilog
	sed -E 's/^module (cohard_[a-z0-9_]+)/module \1_nr/' $< > $@.tmp && mv $@.tmp $@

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
views-commit: build/lef/cohard.lef build/doc/template.md build/reports/floorplan.md
	cp build/lef/cohard.lef lef/cohard.lef
	cp build/doc/template.md doc/template.md
	cp build/reports/floorplan.md reports/floorplan.md

signoff: views
	signoff run signoff/cohard.toml

signoff-nr: views
	signoff run signoff/cohard_nr.toml

# Critical-charge report and strike check, from the bench runs of the last signoff run
reports:
	tclsh char/qcrit_report.tcl report reports/qcrit.md

second-opinion:
	tclsh char/second_opinion.tcl build/signoff/cohard/spec/qcrit_inv_1/typ_1p20V_25C build/second_opinion

test: setup
	tclsh tests/run.tcl

clean:
	rm -rf build
