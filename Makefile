# wisp-rail: make builds every view that exists so far, make check judges them
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/wisp_rail.toml
TIMING := lib/wisp_rail__tt_025C_1v80.lib

.PHONY: all install layout lef extract liberty verilog datasheet block check test signoff switchlevel writability copies hold-study dl-speed comparison power hold-figures views clean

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

check: test switchlevel writability hold-study signoff comparison power hold-figures

# every node of every schematic driven or held, in every reachable state
switchlevel: install
	$(PYTHON) -m wisp_rail.studies.switchlevel

# set and reset networks against the hold devices, on the extracted netlists; a miss is reported, not fatal
writability: extract
	$(PYTHON) -m wisp_rail.studies.writability --netlists build/extracted/{cell}.spice

# copies of the sources with one planted bug each, drawn and extracted; the bug's name, then its cell
COPIES := build/copies
define copy
	rm -rf $(COPIES)/$(1)
	mkdir -p $(COPIES)/$(1)/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(COPIES)/$(1)
	ln -s $(CURDIR)/$(VENV) $(COPIES)/$(1)/build/venv
	cd $(COPIES)/$(1) && patch -p1 --batch --forward --quiet -i tests/faults/$(1).patch
	cd $(COPIES)/$(1) && PYTHONPATH=. build/venv/bin/python -m wisp_rail layout --to build/gds > layout.txt
	cd $(COPIES)/$(1) && signoff extract signoff/wisp_rail.toml $(2) > extract.txt
endef

copies: install
	$(call copy,dl_and2_hold_high_missing,dl_and2_x1)
	$(call copy,c2_feedback_cut,c2_x1)

# the hold bench at sf and fs, 1.6 V, 100 C on the drawn cells and the S1 copy, and the drift of the cut copy's node
hold-study: extract copies
	$(PYTHON) -m wisp_rail.studies.holdstudy --netlists build/extracted/{cell}.spice \
		--planted dl_and2_hold_high_missing=dl_and2_x1=$(COPIES)/dl_and2_hold_high_missing/build/extracted/dl_and2_x1.spice \
		--drift c2_feedback_cut=c2_x1=$(COPIES)/c2_feedback_cut/build/extracted/c2_x1.spice

# every Direct-logic variant on schematics with junction areas, and the drawn gates extracted;
# about 40 minutes of ngspice, so it stays out of check and its page is committed
dl-speed: extract
	$(PYTHON) -m wisp_rail.studies.dlspeed --report build/doc/dl_speed.rst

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

# hold figures of the state-holding cells from the same run, which their datasheets read from doc/hold.csv
hold-figures: install
	$(PYTHON) -m wisp_rail.views.hold --to build/doc

# copy the views just built over the committed ones, after a change to a cell or the library
views: lef liberty
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PYTHON) -m wisp_rail verilog --to verilog --timing $(TIMING)
	$(PYTHON) -m wisp_rail datasheet --to doc/cells

clean:
	rm -rf build
