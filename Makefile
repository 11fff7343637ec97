PYTHON ?= python3
CELLS := apvet_tap apvet_latchp_1
CONFIG := signoff/apvet.toml

TCL := $(CELLS:%=build/tcl/%.tcl)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
SPICE := $(CELLS:%=build/extracted/%.spice)
PACKAGE := $(wildcard apvet/*.py apvet/views/*.py) template/slice.toml

.PHONY: all layout draw extract views setup signoff test doc clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: layout draw extract

layout: $(TCL)
draw: $(GDS) $(LEF)
extract: $(SPICE)

build/tcl/%.tcl: cells/$$*/layout.py $(PACKAGE)
	$(PYTHON) -m apvet.cli layout $*

build/gds/%.gds build/lef/%.lef: build/tcl/%.tcl $(PACKAGE)
	$(PYTHON) -m apvet.cli draw $*

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

# committed views are copied from build/, never written by the build
views: layout draw
	for cell in $(CELLS); do \
	  cp build/tcl/$$cell.tcl cells/$$cell/$$cell.tcl; \
	  cp build/lef/$$cell.lef lef/$$cell.lef; \
	done
	$(PYTHON) -m apvet.template rst -o doc/slice_template.rst

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

signoff: setup all
	signoff run $(CONFIG)

test: setup
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
