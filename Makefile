PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG = signoff/channel.toml
CELLS = $(basename $(notdir $(wildcard lay/*.tcl)))

.PHONY: views fresh-views layout schematics lvs drc pex signoff test

views:
	$(PYTHON) -m reversebiascells views

# a fresh copy for the [[rebuilt]] comparison with the committed views
fresh-views:
	rm -rf build/views
	$(PYTHON) -m reversebiascells views --root build/views

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: lay/%.tcl
	mkdir -p build/mag/$* build/gds
	cd build/mag/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	! grep -A3 "Error parsing" build/mag/$*/magic.log
	mv build/mag/$*/$*.gds $@

schematics: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: sch/%.sch sch/%.sym
	mkdir -p build/xschem
	HOME=$${HOME:-/tmp} xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { tail -20 build/xschem/$*.log; exit 1; }
	test -s $@

lvs drc pex: layout schematics
	signoff run $(CONFIG) --only $@

signoff: layout schematics
	signoff run $(CONFIG)

test: fresh-views layout schematics
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)
	@echo "open items in signoff/pending:"
	@grep -v '^#' signoff/pending
