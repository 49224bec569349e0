# wisp-rail: make builds every view that exists so far, make check judges them
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/wisp_rail.toml
TIMING := lib/wisp_rail__tt_025C_1v80.lib

.PHONY: all install layout lef extract liberty verilog datasheet block check test signoff writability comparison power views clean

all: install layout lef extract liberty verilog datasheet block

$(PYTHON):
	python3 -m venv $(VENV)

install: $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

layout: install
	$(PYTHON) -m wisp_rail layout --to build/gds

lef: layout
	$(PYTHON) -m wisp_rail lef --to build/lef

extract: layout lef
	signoff extract $(CONFIG)

# ngspice sessions on the extracted netlists, one per cell and corner, one per core
liberty: extract
	$(PYTHON) -m wisp_rail liberty --to build/lib

# specify delays come from the committed Liberty, which rebuilt holds to build/lib
verilog: install
	$(PYTHON) -m wisp_rail verilog --to build/verilog --timing $(TIMING)

datasheet: install
	$(PYTHON) -m wisp_rail datasheet --to build/doc/cells

# the routed block, from scratch so that it holds the cells as now drawn
BLOCK := build/block
block: layout
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/core/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK) > $(BLOCK)/flow.txt 2>&1 || { tail -40 $(BLOCK)/flow.txt; exit 1; }
	tail -25 $(BLOCK)/flow.txt

check: test writability signoff comparison power

# set and reset networks against the hold devices, on the extracted netlists; a miss is reported, not fatal
writability: extract
	$(PYTHON) -m wisp_rail.characterise.writability --netlists build/extracted/{cell}.spice

test: install
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

# transistor counts and dualrail figures of the run just made, beside the reference counts and the kit pair
comparison: install
	$(PYTHON) -m wisp_rail.views.comparison --to build/doc/comparison.rst

# iso_spc_x1 beside the kit's isolation cells, from the powerdown bench of the same run
power: install
	$(PYTHON) -m wisp_rail.views.power --to build/doc

# copy the views just built over the committed ones, after a change to a cell or the library
views: lef liberty
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PYTHON) -m wisp_rail verilog --to verilog --timing $(TIMING)
	$(PYTHON) -m wisp_rail datasheet --to doc/cells

clean:
	rm -rf build
