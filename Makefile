# cohard cell library

SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := cohard_inv_1 cohard_tap_1 cohard_fill_1
UNRINGED := $(CELLS:%=%_nr)
GENERATOR := layout/generate.tcl layout/geometry.tcl layout/template.tcl \
	layout/describe.tcl layout/rules.tcl layout/lef.tcl rules/cohard.rules

.PHONY: all setup views lef signoff signoff-nr test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup views signoff

setup:
	@scripts/setup.sh

views: $(CELLS:%=build/gds/%.gds) $(UNRINGED:%=build/gds/%.gds) \
	build/lef/cohard.lef build/lef/cohard_nr.lef doc/template.md

# Unringed variants, from the same description
build/gds/%_nr.gds: cells/$$*/$$*.tcl cells/$$*/$$*.cdl $(GENERATOR)
	@mkdir -p build/cells/$*_nr
	cd build/cells/$*_nr && COHARD_DESCRIPTION=$(CURDIR)/$< COHARD_VARIANT=unringed \
		COHARD_OUT=$(CURDIR)/build $(MAGIC) $(CURDIR)/layout/generate.tcl > magic.log 2>&1 \
		|| { tail -n 5 magic.log; exit 1; }
	@grep "^generate:" build/cells/$*_nr/magic.log

# Ringed cells, each in its own folder
build/gds/%.gds: cells/$$*/$$*.tcl cells/$$*/$$*.cdl $(GENERATOR)
	@mkdir -p build/cells/$*
	cd build/cells/$* && COHARD_DESCRIPTION=$(CURDIR)/$< COHARD_VARIANT=ringed \
		COHARD_OUT=$(CURDIR)/build $(MAGIC) $(CURDIR)/layout/generate.tcl > magic.log 2>&1 \
		|| { tail -n 5 magic.log; exit 1; }
	@grep "^generate:" build/cells/$*/magic.log

build/lef/cohard.lef: $(CELLS:%=build/gds/%.gds) layout/library_lef.tcl
	tclsh layout/library_lef.tcl $@ $(CELLS:%=build/lef/%.lef)

build/lef/cohard_nr.lef: $(UNRINGED:%=build/gds/%.gds) layout/library_lef.tcl
	tclsh layout/library_lef.tcl $@ $(UNRINGED:%=build/lef/%.lef)

doc/template.md: layout/template.tcl layout/rules.tcl rules/cohard.rules
	tclsh layout/template.tcl

# Copy the rebuilt LEF over the committed one
lef: build/lef/cohard.lef
	cp build/lef/cohard.lef lef/cohard.lef

signoff: views
	signoff run signoff/cohard.toml

signoff-nr: views
	signoff run signoff/cohard_nr.toml

test: setup
	tclsh tests/run.tcl

clean:
	rm -rf build
