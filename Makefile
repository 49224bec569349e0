# wisp-rail: make builds every view that exists so far, make check judges them
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/wisp_rail.toml

.PHONY: all install layout lef verilog extract check test signoff views clean

all: install layout lef verilog extract

$(PYTHON):
	python3 -m venv $(VENV)

install: $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

layout: install
	$(PYTHON) -m wisp_rail layout --to build/gds

lef: layout
	$(PYTHON) -m wisp_rail lef --to build/lef

verilog: install
	$(PYTHON) -m wisp_rail verilog --to build/verilog

extract: layout lef
	signoff extract $(CONFIG)

check: test signoff

test: install
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

# copy the views just built over the committed ones, after a change to a cell or the library
views: lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

clean:
	rm -rf build
