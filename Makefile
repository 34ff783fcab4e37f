PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG = signoff/channel.toml
LAYOUT_CONFIG = signoff/rx_channel_layout.toml
CELLS = $(basename $(notdir $(wildcard lay/*.tcl)))
SCHEMATICS = $(basename $(notdir $(wildcard sch/*.sch)))

.PHONY: views fresh-views layout schematics check-layout lvs drc pex signoff test

views:
	$(PYTHON) -m reversebiascells views
	$(PYTHON) -m channel views

# a fresh copy for the [[rebuilt]] comparison with the committed views
fresh-views:
	rm -rf build/views
	$(PYTHON) -m reversebiascells views --root build/views
	$(PYTHON) -m channel views --root build/views

layout: $(CELLS:%=build/gds/%.gds)

# Magic would load an older .mag of the cell with its instances, so every build starts from an empty folder
build/gds/%.gds: lay/%.tcl
	rm -rf build/mag/$*
	mkdir -p build/mag/$* build/gds
	cd build/mag/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	! grep -A3 "Error parsing" build/mag/$*/magic.log
	mv build/mag/$*/$*.gds $@

schematics: $(SCHEMATICS:%=build/xschem/%.spice)

# xschem writes its settings under HOME, so it gets a private one that holds no user settings
build/xschem/%.spice: sch/%.sch sch/%.sym
	mkdir -p build/xschem/home
	rm -f $@
	HOME=$(CURDIR)/build/xschem/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set lvs_netlist 0; set top_is_subckt 1' -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 \
	  || { tail -20 build/xschem/$*.log; exit 1; }
	if grep -n 'IS MISSING' $@; then echo "$@: xschem did not find a symbol"; rm $@; exit 1; fi
	grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; rm $@; exit 1; }

# centroids, dummies and guard rings of every drawn cell of the library and of the channel, read from its layout
check-layout: layout
	$(PYTHON) -m reversebiascells check
	$(PYTHON) -m channel check

lvs drc pex: layout schematics
	signoff run $(CONFIG) --only $@
	signoff run $(LAYOUT_CONFIG) --only $@

signoff: layout schematics
	signoff run $(CONFIG)

test: fresh-views layout schematics
	$(PYTHON) -m pytest -q
	$(MAKE) check-layout
	signoff run $(LAYOUT_CONFIG) --only drc,lvs,pex
	signoff run $(CONFIG)
	@echo "open items in signoff/pending:"
	@grep -v '^#' signoff/pending
