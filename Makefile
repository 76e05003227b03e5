# Ninta build, simulation and sign-off

PYTHON ?= python3
IVERILOG ?= /usr/local/bin/iverilog
YOSYS ?= yosys
CONFIG ?= signoff/ninta.toml
CORNER ?= tt
BENCH ?= search

CELLS_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
CELLS_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
FAST_LIB := $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

.PHONY: build sim test signoff plots clean

build: build/sim/ninta_drive.vvp build/patterns/search.txt build/seq/ninta_seq.spice

# Sequencer and pattern driver for d_cosim
build/sim/ninta_drive.vvp: bench/ninta_drive.sv rtl/ninta_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s ninta_drive $^ $(CELLS_V)/sg13g2_udp.v $(CELLS_V)/sg13g2_stdcell.v 2>&1 | grep -v "sorry: ifnone" || true
	test -s $@

# Bench patterns and .ic contents
build/patterns/search.txt: measure/patterns.py measure/reference.py
	$(PYTHON) -m measure.patterns build/patterns

# Sequencer gate netlist, its cell counts and its transistor netlist
build/seq/cells.json build/seq/ninta_seq.json &: rtl/ninta_seq.sv flow/synth_seq.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -c flow/synth_seq.tcl -l build/seq/yosys.log

build/seq/ninta_seq.spice: build/seq/ninta_seq.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< --library $(CELLS_SPICE) --top ninta_seq --output $@

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# Redraw the datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/ninta

clean:
	rm -rf build
