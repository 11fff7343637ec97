PYTHON ?= python3
ROW_CELLS := apvet_tap apvet_latchp_1 apvet_clkgate_1 apvet_clkmux2_1
BLOCKS := apvet_cmlbias apvet_cmllatch
CELLS := $(ROW_CELLS) $(BLOCKS)
# abutted blocks, drawn from the blocks' own GDS
ARRAYS := apvet_cmlrow
TIMED := apvet_latchp_1 apvet_clkgate_1 apvet_clkmux2_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
CONFIG := signoff/apvet.toml
KIT_REFERENCES := sg13g2_dlhq_1 sg13g2_lgcp_1 sg13g2_mux2_1
# the PDK's latch and clock-gate cells, which the hardening deck reports on
KIT_SEQUENTIAL := sg13g2_dlhq_1 sg13g2_dllr_1 sg13g2_dlhr_1 sg13g2_lgcp_1 sg13g2_slgcp_1
KIT_LIBRARY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

TCL := $(CELLS:%=build/tcl/%.tcl)
GDS := $(CELLS:%=build/gds/%.gds)
ARRAY_GDS := $(ARRAYS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
SPICE := $(CELLS:%=build/extracted/%.spice)
RESULTS := $(foreach corner,$(CORNERS),$(TIMED:%=build/characterise/$(corner)/%.json))
LIB := $(CORNERS:%=build/lib/apvet_%.lib)
SLICE := build/slice/slice.gds
SCHEMATICS := $(wildcard cells/*/*.cdl)
results = $(TIMED:%=build/characterise/$(1)/%.json)
DATASHEETS := $(TIMED:%=build/datasheets/%.png) $(TIMED:%=build/datasheets/%.rst)
VERILOG := $(ROW_CELLS:%=build/verilog/%.v)
CML := build/cml/ucox.toml build/cml/fingers.toml build/cml/cml_sizes.sp
LAYOUT := apvet/cli.py apvet/magic.py apvet/row.py apvet/template.py apvet/views/lef.py template/slice.toml
CHARACTERISER := apvet/characterise.py apvet/ngspice.py apvet/measure.py signoff/apvet.limits.toml
BLOCK_SOURCES := $(wildcard block/*) $(GDS) $(CELLS:%=lef/%.lef) $(CORNERS:%=lib/apvet_%.lib) \
  apvet/template.py template/slice.toml
BLOCK_RESULTS := build/block/results/ihp-sg13g2/slice_column/base

.PHONY: all cml layout draw slice extract lib verilog block views setup signoff test setup-slew \
  kit-check datasheets harden harden-kit harden-time clean
.DELETE_ON_ERROR:
.PRECIOUS: build/extracted/%.stamp
.SECONDEXPANSION:

all: cml layout draw slice extract lib verilog block datasheets

cml: $(CML)

layout: $(TCL)
draw: $(GDS) $(LEF) $(ARRAY_GDS)
slice: $(SLICE)
extract: $(SPICE)
lib: $(LIB)
verilog: $(VERILOG)
block: build/block/6_final.odb build/block/6_final.gds

# uCox of the PDK's models at each corner; the sizes read the committed copy, so a change
# of models shows as a rebuilt difference before it moves any layout
build/cml/ucox.toml: benches/ucox.sp build/extracted/apvet_cmlbias.spice apvet/cml.py apvet/ngspice.py \
  signoff/apvet.limits.toml
	$(PYTHON) -m apvet.cml ucox --out $@ --run-dir build/cml/ucox

# the least pair that steers the steer row's share with vo across it at the slow corner, one
# ngspice run a finger count
build/cml/fingers.toml: benches/steer.sp benches/ucox.toml build/extracted/apvet_cmlbias.spice \
  apvet/cml.py apvet/ngspice.py signoff/apvet.limits.toml
	$(PYTHON) -m apvet.cml fingers --out $@ --run-dir build/cml/fingers

build/cml/cml_sizes.sp: benches/ucox.toml benches/fingers.toml apvet/cml.py
	$(PYTHON) -m apvet.cml params --out $@

build/tcl/%.tcl: cells/$$*/layout.py $(LAYOUT)
	$(PYTHON) -m apvet.cli layout $*

# only the blocks take their sizes from apvet.cml
$(BLOCKS:%=build/tcl/%.tcl): apvet/cml.py apvet/blocks.py benches/ucox.toml benches/fingers.toml

build/gds/%.gds build/lef/%.lef: build/tcl/%.tcl $(LAYOUT)
	$(PYTHON) -m apvet.cli draw $*

build/gds/apvet_cmlrow.gds: cells/apvet_cmlrow/layout.py build/gds/apvet_cmlbias.gds \
  build/gds/apvet_cmllatch.gds apvet/cli.py apvet/template.py template/slice.toml
	$(PYTHON) -m apvet.cli array apvet_cmlrow

$(SLICE): $(GDS) apvet/slice.py apvet/template.py template/slice.toml
	$(PYTHON) -m apvet.slice --gds-dir build/gds --out $@

# an unchanged netlist keeps its old time, so the characterisation after it is not redone;
# the stamp records the extraction, because the netlist itself may stay older than its GDS
build/extracted/%.stamp: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG)
	rm -f build/extracted/$*.spice.before
	if [ -f build/extracted/$*.spice ]; then \
	  cp -p build/extracted/$*.spice build/extracted/$*.spice.before; fi
	signoff extract $(CONFIG) $*
	if [ -f build/extracted/$*.spice.before ] && \
	  cmp -s build/extracted/$*.spice build/extracted/$*.spice.before; then \
	  touch -r build/extracted/$*.spice.before build/extracted/$*.spice; fi
	rm -f build/extracted/$*.spice.before
	touch $@

build/extracted/%.spice: build/extracted/%.stamp ;

# one worker and run folder a cell and corner
build/characterise/%.json: build/extracted/$$(notdir $$*).spice $(CHARACTERISER) template/slice.toml
	$(PYTHON) -m apvet.characterise run $(notdir $*) --corner $(patsubst %/,%,$(dir $*))

build/lib/apvet_%.lib: $$(call results,$$*) $(CHARACTERISER)
	$(PYTHON) -m apvet.characterise liberty --corner $* $(TIMED)

build/verilog/%.v: build/lib/apvet_typ_1p20V_25C.lib cells/$$*/$$*.cdl apvet/views/verilog.py apvet/liberty.py apvet/ngspice.py
	$(PYTHON) -m apvet.views.verilog --liberty build/lib/apvet_typ_1p20V_25C.lib --out-dir build/verilog $*

# slice_column through OpenROAD-flow-scripts, on the committed LEF and Liberty and the GDS just
# drawn; the flow starts afresh each time, so no step of an earlier run is kept, and runs one
# step at a time, because its own Makefile fails under -j
build/block/6_final.odb build/block/6_final.gds &: $(BLOCK_SOURCES)
	rm -rf build/block
	mkdir -p build/block
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath block/config.mk) \
	  WORK_HOME=$(abspath build/block) finish > build/block/flow.log 2>&1 \
	  || { tail -40 build/block/flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

# committed views are copied from build/, never written by the build
views: cml layout draw lib verilog
	for cell in $(CELLS); do \
	  cp build/tcl/$$cell.tcl cells/$$cell/$$cell.tcl; \
	  cp build/lef/$$cell.lef lef/$$cell.lef; \
	done
	for cell in $(ROW_CELLS); do cp build/verilog/$$cell.v verilog/$$cell.v; done
	cp $(CML) benches/
	mkdir -p lib
	cp $(LIB) lib/
	$(PYTHON) -m apvet.template rst -o doc/slice_template.rst
	$(MAKE) datasheets
	cp $(DATASHEETS) doc/datasheets/

# one install a build tree, so CI's test stage does not repeat the setup stage
setup: build/setup.stamp
build/setup.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build
	touch $@

signoff: setup all
	signoff run $(CONFIG)

# the kit-check tests simulate the PDK's reference cells from their extracted netlists
test: setup $(KIT_REFERENCES:%=build/extracted/%.spice)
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

# the PDK's own latch at one table point, against which its Liberty is checked
kit-check: build/extracted/sg13g2_dlhq_1.spice benches/kit_dlhq.sp
	mkdir -p build/kit_check
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/kit_check/
	echo "set num_threads=1" >> build/kit_check/.spiceinit
	cp benches/kit_dlhq.sp build/kit_check/
	cd build/kit_check && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b kit_dlhq.sp > kit_dlhq.log
	sed -n '/^point_slew/,/^d_q_rise/p' build/kit_check/kit_dlhq.log | tee build/kit_check/kit_dlhq.out

# the pattern rule above wants a GDS of our own, and a PDK cell has none
build/extracted/sg13g2_%.spice: $(CONFIG)
	signoff extract $(CONFIG) sg13g2_$* --out build/kit_check/extract

# HARD.SN on the merged slice, which fails on any finding
harden: $(SLICE)
	$(PYTHON) -m apvet.harden $(SLICE) --out build/harden/slice --schematic $(SCHEMATICS)

# the PDK's cells, read in place; their findings are reported and do not fail the target
harden-kit:
	$(PYTHON) -m apvet.harden $(KIT_LIBRARY)/gds/sg13g2_stdcell.gds --cells $(KIT_SEQUENTIAL) \
	  --schematic $(KIT_LIBRARY)/cdl/sg13g2_stdcell.cdl --out build/harden/kit || [ $$? = 1 ]

# wall time of the deck against the PDK's DRC on the same slice, both in one process
harden-time: $(SLICE)
	rm -rf build/harden/time
	mkdir -p build/harden/time
	start=$$(date +%s.%N); \
	$(PYTHON) -m apvet.harden $(SLICE) --out build/harden/time/deck --schematic $(SCHEMATICS) \
	  > build/harden/time/deck.txt || [ $$? = 1 ]; \
	deck=$$(date +%s.%N); \
	$(PYTHON) $(KIT_DRC) --path=$(SLICE) --topcell=apvet_slice --run_dir=build/harden/time/drc \
	  --mp=1 --no_density > build/harden/time/drc.txt; \
	drc=$$(date +%s.%N); \
	echo "$$start $$deck $$drc" | awk '{ printf "apvet.harden %.2f s, run_drc.py %.2f s, ratio %.4f\n", \
	  $$2 - $$1, $$3 - $$2, ($$2 - $$1) / ($$3 - $$2) }'

# each timed cell's picture from its GDS, and its page beside it from the Liberty in lib/
datasheets: $(DATASHEETS)

build/datasheets/%.png: build/gds/%.gds apvet/views/picture.py
	$(PYTHON) -m apvet.views.picture $< $@

build/datasheets/%.rst: build/datasheets/%.png $(CORNERS:%=lib/apvet_%.lib) lef/%.lef \
  apvet/views/datasheet.py apvet/views/verilog.py apvet/liberty.py
	$(PYTHON) -m apvet.views.datasheet $* --out $@
