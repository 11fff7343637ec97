PYTHON ?= python3
CELLS := apvet_tap apvet_latchp_1
CONFIG := signoff/apvet.toml

TCL := $(CELLS:%=build/tcl/%.tcl)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
SPICE := $(CELLS:%=build/extracted/%.spice)
PACKAGE := $(wildcard apvet/*.py apvet/views/*.py) template/slice.toml

.PHONY: all layout draw extract views setup signoff test setup-slew clean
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

# one install a build tree, so CI's test stage does not repeat the setup stage
setup: build/setup.stamp
build/setup.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build
	touch $@

signoff: setup all
	signoff run $(CONFIG)

test: setup
	$(PYTHON) -m pytest -q

# setup against a slow data ramp, one ngspice process on one thread
setup-slew: build/extracted/apvet_latchp_1.spice benches/setup_slew.sp
	mkdir -p build/setup_slew
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/setup_slew/
	echo "set num_threads=1" >> build/setup_slew/.spiceinit
	cp benches/setup_slew.sp build/setup_slew/
	cd build/setup_slew && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b setup_slew.sp \
	  | grep '^ramp=' > setup_slew.out
	cat build/setup_slew/setup_slew.out

clean:
	rm -rf build
