# sylvan-tick build and checks
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist loop loop-corners blocks plots test signoff clean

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

# BENCHES AND TESTS
loop: netlist
	signoff sim signoff/sylvan_tick.toml loop --corner tt

loop-corners: netlist
	for corner in ss ff; do $(PYTHON) benches/pll_bench.py loop --corner $$corner --any-corner; done

blocks: netlist
	signoff sim signoff/sylvan_tick.toml blocks --corner tt

# Plots from the last blocks and loop runs at tt, committed in doc/
plots:
	$(PYTHON) benches/plots.py

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/sylvan_tick.toml

clean:
	rm -rf build
