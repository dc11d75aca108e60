# furlong-tune build

PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SCHEMATICS = $(wildcard xschem/*.sch xschem/*.sym)
# The signed-off block and its two body variants from the same sizing
CELLS = vco vco_conventional vco_dtmos

.PHONY: all fit npn size emit netlist layout extract wiring signoff test benchmark clean

all: netlist layout extract

# Sweep and fit the whole device grid, which CI leaves to its slice
fit:
	$(PYTHON) -m furlong fit

# Sweep the kit's vertical NPN and fit its collector current
npn:
	$(PYTHON) -m furlong npn

# Size the block for its target
size:
	$(PYTHON) -m furlong size design/vco/target.toml

# Write schematics, symbols and layout parameters from the sizing, for the block and each body variant
emit:
	$(PYTHON) -m furlong emit
	$(PYTHON) -m furlong emit --body conventional
	$(PYTHON) -m furlong emit --body dtmos

netlist: $(CELLS:%=build/%.spice)

# xschem wants a ~/.xschem folder, so it gets a home of its own under build/
build/%.spice: $(SCHEMATICS) xschem/xschemrc
	mkdir -p build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
		-o build -N $*.spice xschem/$*.sch
	grep -q '^\.subckt $* ' $@

layout: $(CELLS:%=build/gds/%.gds)

# Magic keeps a zero exit status when the script stops on an error, so the rule checks that the GDS was written
build/gds/%.gds: layout/vco.tcl layout/%_params.tcl
	rm -f $@
	VCO_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl < /dev/null
	test -s $@

# Magic's netlist comes from signoff extract, with the merged netlists left out of the configuration for that call
extract: $(CELLS:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/gds/%.gds build/%.spice furlong/merge.py
	signoff extract signoff/vco.toml $* -D extracted= -D conventional_extracted= -D dtmos_extracted=
	$(PYTHON) -m furlong.merge build/extracted/$*.spice $@

# Sum the wiring of each ring node, bias net and OUT from Magic's netlist
wiring: extract
	$(PYTHON) -m furlong wiring build/extracted/vco.spice

signoff: all
	signoff run signoff/vco.toml

# One worker for each core, unless JOBS says otherwise. Tests that share a module's fixture stay on one worker.
JOBS ?= auto

test:
	$(PYTHON) -m pytest -n $(JOBS) --dist loadgroup --no-loadscope-reorder --durations=5

# Time one sizing against one extracted tuning run, which is not a test
benchmark: extract
	$(PYTHON) design/vco/benchmark.py

clean:
	rm -rf build
