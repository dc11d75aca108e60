# furlong-tune build

PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SCHEMATICS = $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all emit netlist layout signoff test clean

all: netlist layout

# Write schematics, symbols and layout parameters from the sizing
emit:
	$(PYTHON) -m furlong emit

netlist: build/vco.spice

# xschem wants a ~/.xschem folder, so it gets a home of its own under build/
build/vco.spice: $(SCHEMATICS) xschem/xschemrc
	mkdir -p build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
		-o build -N vco.spice xschem/vco.sch
	grep -q '^\.subckt vco ' $@

layout: build/gds/vco.gds

build/gds/vco.gds: layout/vco.tcl layout/vco_params.tcl
	mkdir -p build/gds build/magic
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vco.tcl < /dev/null
	test -s $@

signoff: netlist layout
	signoff run signoff/vco.toml

test:
	$(PYTHON) -m pytest

clean:
	rm -rf build
