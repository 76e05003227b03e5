# Ninta build, simulation and sign-off

PYTHON ?= python3
IVERILOG ?= /usr/local/bin/iverilog
CONFIG ?= signoff/ninta.toml
CORNER ?= tt
BENCH ?= search

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CELLS_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELLS_CDL := $(FLOW_HOME)/platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl

.PHONY: build sim test signoff plots layout clean

build: build/sim/ninta_drive.vvp build/patterns/search.txt build/patterns/row_search_host.sp build/seq/ninta_seq.spice build/seq/ninta_seq.v \
	build/seq/cells.json build/layout/ninta_row.gds

# Sequencer and host for d_cosim
build/sim/ninta_drive.vvp: bench/ninta_drive.sv rtl/ninta_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s ninta_drive $^

# Bench patterns, host clock and enable sources, and .ic contents
build/patterns/search.txt: measure/patterns.py measure/reference.py
	$(PYTHON) -m measure.patterns build/patterns

build/patterns/row_search_host.sp: measure/row_pattern.py measure/reference.py
	$(PYTHON) -m measure.row_pattern build/patterns

# Sequencer through the stock flow, run afresh on any change
FLOW_CORES ?= 2
FLOW_REPORTS := build/flow/signoff
FLOW_SOURCES := rtl/ninta_seq.sv flow/config.mk flow/ninta_seq.sdc flow/run.sh flow/tracks.tcl \
	flow/fastroute.tcl flow/windows.tcl flow/extract.tcl flow/sta.tcl measure/flow.py
FLOW_OUTPUTS := $(addprefix $(FLOW_REPORTS)/,ninta_seq.v ninta_seq_synth.v ninta_seq.cdl ninta_seq.spef cells.json)

$(FLOW_OUTPUTS) &: $(FLOW_SOURCES)
	rm -rf build/flow
	NUM_CORES=$(FLOW_CORES) flow/run.sh build/flow

# Routed gate netlist, placed cell counts, and transistor netlist with the extracted wire loads
build/seq/ninta_seq.v build/seq/cells.json: build/seq/%: $(FLOW_REPORTS)/%
	mkdir -p $(@D)
	cp $< $@

build/seq/ninta_seq.spice: $(FLOW_OUTPUTS) flow/netlist.py
	mkdir -p $(@D)
	$(PYTHON) flow/netlist.py $(FLOW_REPORTS)/ninta_seq.cdl --spef $(FLOW_REPORTS)/ninta_seq.spef \
	  --order $(FLOW_REPORTS)/ninta_seq_synth.v --cells $(FLOW_REPORTS)/cells.json \
	  --library $(CELLS_SPICE) --masters $(CELLS_CDL) --output $@

# Row layout, and its picture for the documents
LAYOUT_SOURCES := layout/row.py layout/draw.py layout/cell.py layout/periphery.py

build/layout/ninta_row.gds build/layout/ninta_array.gds &: $(LAYOUT_SOURCES)
	$(KLAYOUT_PYTHON) layout/row.py --out build/layout

layout: $(LAYOUT_SOURCES)
	$(KLAYOUT_PYTHON) layout/row.py --out build/layout --png doc/row_layout.png

# The kit's KLayout LVS of the row and the array, which the sign-off command does not run.
# Its schematic reader wants CDL, with every MOS as an M line. Each row of the array has its
# own VDD and VDDV, which the level above joins, so the array's run joins them by name.
KLAYOUT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
LVS_SCHEMATICS := $(addprefix spice/,ninta_cell.spice ninta_mlsa.spice ninta_header.spice \
	ninta_row.spice ninta_array.spice)

.PHONY: klayout-lvs
klayout-lvs: build/layout/ninta_row.gds build/layout/ninta_array.gds $(LVS_SCHEMATICS)
	rm -rf build/klayout-lvs
	mkdir -p build/klayout-lvs
	cat $(LVS_SCHEMATICS) | grep -v '^\.include' | sed -E 's/^X(M[^ ]*)/\1/' > build/klayout-lvs/ninta.cdl
	for cell in ninta_row ninta_array; do \
	  joined=$$([ $$cell = ninta_array ] && echo --implicit_nets=vdd,vddv); \
	  echo "klayout-lvs: $$cell"; \
	  $(KLAYOUT_PYTHON) $(KLAYOUT_LVS) --layout=build/layout/$$cell.gds --netlist=build/klayout-lvs/ninta.cdl \
	    --topcell=$$cell --run_dir=build/klayout-lvs/$$cell $$joined > build/klayout-lvs/$$cell.log 2>&1; \
	  grep -q "Congratulations! Netlists match." build/klayout-lvs/$$cell/$$cell.log \
	    || { echo "klayout-lvs: $$cell does not match, see build/klayout-lvs/$$cell"; exit 1; }; \
	  echo "klayout-lvs: $$cell matches"; \
	done

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Keep the test packages in a virtual environment, because the distribution's
# python3 is externally managed and refuses pip
VENV := build/venv
TEST_PACKAGES := pytest

.PHONY: venv
venv: $(VENV)/packages.txt

$(VENV)/packages.txt:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(TEST_PACKAGES)
	$(VENV)/bin/python -m pip freeze > $@

test: build venv
	$(VENV)/bin/python -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# Redraw the datasheet plots from the last sign-off run
PLOT_PACKAGES := matplotlib

plots: venv
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(PLOT_PACKAGES)
	$(VENV)/bin/python doc/plots.py build/signoff/ninta

# Run each block's shortest bench once at the corner crossings, outside CI
CROSSING_CONFIG := crossings/ninta_crossings.toml
CROSSING_CORNERS := tt,ss_hot,ff_low_hot,ff_cold,tt_wcs,tt_bcs
CROSSING_BENCHES := cell row keeper sldrv write power rail
CROSSING_CORES ?= 2

.PHONY: crossings
crossings: build
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSING_CORES) --out build/crossings
	@echo "figures in build/crossings/spec/values.csv, rows in build/crossings/spec/table.md"

clean:
	rm -rf build
