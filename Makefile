# sylvan-tick build and checks
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist layout layout-png loop loop-full blocks logic flow crossings tuning pump-ratio plots test signoff clean

CORNER ?= tt

all: netlist

# XSCHEM NETLISTS
# xschem comments out the top cell's .subckt and .ends, so they are restored here.
netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist/$* $(HOME)/.xschem
	cd build/netlist/$* && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist/$* $(CURDIR)/$< >xschem.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/netlist/$*/$*.spice > $@

# LAYOUT
# Magic draws each cell from its script in batch and writes the GDS into the working folder.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/extract.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS) $(LAYOUTS:.gds=.spice) $(LAYOUTS:.gds=.pex.spice)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# Simulation netlist of a drawn cell: Magic's capacitance-only extraction, fingers merged by layout/netlist.py
build/layout/%.pex.spice: build/layout/%.gds build/layout/%.spice layout/extract.tcl layout/netlist.py
	@mkdir -p build/layout/$*.ext
	cd build/layout && CELL=$* FOLDER=$*.ext magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl \
	  </dev/null >$*.ext.log 2>&1
	$(PYTHON) layout/netlist.py build/layout/$*.ext/$*.spice build/layout/$*.spice $* -o $@

# The LVS reference of a drawn cell is its schematic netlist less the estimated wire loads
# (cap_cpara), which the drawn wires replace.
build/layout/%.spice: build/netlist/%.spice
	@mkdir -p build/layout
	sed '/ cparasitic /d' $< > $@

# Pictures of the drawn cells, committed in doc/ (KLayout's Python module)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: $(LAYOUTS)
	for gds in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/plot.py $$gds -o doc/$$(basename $$gds .gds).png; done

# BENCHES AND TESTS
loop: netlist layout
	signoff sim signoff/sylvan_tick.toml loop --corner tt

# Whole transistor loop from reset release, about 75 CPU-minutes a corner, so it stays out of CI
loop-full: netlist layout
	$(PYTHON) benches/pll_bench.py loop-full --corner $(CORNER) --minutes 240

blocks: netlist layout
	signoff sim signoff/sylvan_tick.toml blocks --corner tt

logic:
	$(PYTHON) benches/logic_bench.py

# The control logic through the stock OpenROAD flow into build/flow, timed at the slow and fast Liberty corners
export FLOW_HOME ?= /opt/orfs/flow
flow:
	$(PYTHON) benches/flow_bench.py

# The main pump's N-select at tt: I_pump(8) / I_pump(12) = 1.5 within 5% on every band (about 2 CPU-minutes)
pump-ratio: netlist layout
	$(PYTHON) benches/pll_bench.py pump-ratio --corner tt

# Each block's shortest bench at the crossings of the corners' ranges, recorded in doc/crossings.md
crossings: netlist layout
	$(PYTHON) benches/crossings.py

# Every band at ten or more control voltages at each corner, for doc/tuning.png
tuning: netlist layout
	$(PYTHON) benches/tuning.py

# Plots committed in doc/: the lock transient of make loop-full at CORNER, and the phase noise by source from the
# noise sources that the blocks bench writes at ss (NOISE names that file)
NOISE ?= build/blocks/ss/noise_sources.json
plots:
	$(PYTHON) benches/plots.py --corner $(CORNER)
	$(PYTHON) model/plot_noise.py $(NOISE) -o doc/phase_noise.png

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/sylvan_tick.toml

clean:
	rm -rf build
