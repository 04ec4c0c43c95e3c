# ------------------------------------------------------------------
# Makefile  build, main run and tests of ashslope
# ------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

# The main run outside sign-off takes the ramp core and its children as schematics.
LEAVES   = bias miller lshift_up lshift_dn colload ramp_core vtoi mirror ota
MODELS   = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3

MODEL_SOURCES = model/ashslope_params.sv model/ashslope_model.sv model/model_tb.sv rtl/ashslope_ctrl.sv
PLOT_RUN ?= build/signoff/ashslope
PLOT_COMMIT ?= $(shell git rev-parse --short HEAD)

FLOW_GDS = build/flow/results/ihp-sg13g2/ashslope_ctrl/base/6_final.gds

.PHONY: all top nodesets cosim model logic flow layout snapshot linecap test signoff crossings top-mismatch plots clean

all: top

# Control logic for ngspice
# vlnggen names its library after the first .v file, so with .sv sources alone it writes '.so'.
cosim: build/cosim/ashslope_cosim.so

build/cosim/ashslope_cosim.so: bench/ashslope_cosim.sv rtl/ashslope_ctrl.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# Real-number model driven by the control logic
model: build/model/Vmodel

build/model/Vmodel: $(MODEL_SOURCES)
	rm -rf build/model/obj && mkdir -p build/model
	verilator --binary --timing -j 0 -Wno-fatal --timescale 1ns/1ps --top-module model_tb --Mdir build/model/obj \
	  -o Vmodel $^ > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/Vmodel $@

# Logic bench outside sign-off
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) bench/logic.py

# Control logic through the stock OpenROAD flow, and its picture for the documents
flow:
	bash flow/run.sh
	klayout -zz -r layout/snapshot.py -rd source=$(FLOW_GDS) -rd target=doc/ctrl_layout.png -rd height=420

# Drawn ramp core and comparator
# Magic reads each script on standard input and writes the GDS that extblock.py completes.
layout: build/gds/ramp_core.gds build/gds/comparator.gds build/gds/comparator_row.gds

build/gds/ramp_core.gds: layout/ramp_core.tcl layout/extblock.py
	rm -f build/gds/ramp_core_magic.gds $@ && mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) < layout/ramp_core.tcl > build/gds/magic.log 2>&1 || { tail -5 build/gds/magic.log; exit 1; }
	klayout -b -r layout/extblock.py -rd source=build/gds/ramp_core_magic.gds -rd target=$@

# The comparator, then the row of three abutted at its pitch, each from a Magic run of its own
build/gds/comparator.gds build/gds/comparator_row.gds &: layout/comparator.tcl layout/extblock.py
	rm -f build/gds/comparator_magic.gds build/gds/comparator_row_magic.gds build/gds/comparator.gds build/gds/comparator_row.gds
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) < layout/comparator.tcl > build/gds/comparator_magic.log 2>&1 || { tail -5 build/gds/comparator_magic.log; exit 1; }
	COMPARATOR_ROW=1 magic -dnull -noconsole -rcfile $(MAGICRC) < layout/comparator.tcl > build/gds/comparator_row_magic.log 2>&1 || { tail -5 build/gds/comparator_row_magic.log; exit 1; }
	klayout -b -r layout/extblock.py -rd source=build/gds/comparator_magic.gds -rd target=build/gds/comparator.gds
	klayout -b -r layout/extblock.py -rd source=build/gds/comparator_row_magic.gds -rd target=build/gds/comparator_row.gds

# Pictures of the drawn core and comparator, committed for the documents
snapshot: build/gds/ramp_core.gds build/gds/comparator.gds build/gds/comparator_row.gds
	klayout -zz -r layout/snapshot.py -rd source=build/gds/ramp_core.gds -rd target=doc/ramp_core_layout.png -rd height=1000
	klayout -zz -r layout/snapshot.py -rd source=build/gds/comparator.gds -rd target=doc/comparator_layout.png -rd height=700
	klayout -zz -r layout/snapshot.py -rd source=build/gds/comparator_row.gds -rd target=doc/comparator_row_layout.png -rd height=700

# Whole circuit at the typical corner outside the sign-off tool, calibrating from power-up
build/tt/header.spice:
	mkdir -p build/tt
	printf '%s\n' '.lib $(MODELS)/cornerMOSlv.lib mos_tt' '.lib $(MODELS)/cornerMOShv.lib mos_tt' \
	  '.lib $(MODELS)/cornerRES.lib res_typ' '.lib $(MODELS)/cornerCAP.lib cap_typ' \
	  '.lib $(MODELS)/cornerHBT.lib hbt_typ' '.lib $(MODELS)/cornerDIO.lib dio_tt' \
	  '.temp 27' '.param vdd=3.3 vddl=1.2' > $@

build/tt/cells.spice: $(addprefix cells/,$(addsuffix .spice,$(LEAVES)))
	mkdir -p build/tt
	cat $^ > $@

top: cosim build/tt/header.spice build/tt/cells.spice
	mkdir -p build/tt/top
	SPICE_USERINIT_DIR=$(CURDIR)/bench SIGNOFF_HEADER=build/tt/header.spice SIGNOFF_NETLIST=build/tt/cells.spice \
	  SIGNOFF_DIR=build/tt/top $(PYTHON) bench/top.py --calibrate

# Nodeset files of the noise bench, from the first op of its sign-off runs at each corner
NODESET_RUN = build/nodesets
nodesets: layout
	signoff sim signoff/ashslope.toml noise --corner tt,slow,fast -j 3 --out $(NODESET_RUN)
	for corner in tt slow fast; do \
	  $(PYTHON) bench/nodesets.py $(NODESET_RUN)/spec/noise/$$corner/op_all.txt \
	    bench/noise_nodesets_$$corner.sp --deck noise.sp || exit 1; \
	done

# Ramp line capacitance at the typical corner, a budget check outside sign-off
linecap: layout
	mkdir -p build/linecap
	signoff extract signoff/comparator.toml comparator --to build/linecap > build/linecap/extract.log
	sed 's/^\.subckt comparator /.subckt comparator_drawn /' build/linecap/comparator.spice > build/linecap/comparator_drawn.spice
	cd bench && ngspice -b linecap.sp
	$(PYTHON) bench/linecap_split.py build/linecap/comparator.spice
	@echo "colload, per column:" && grep '^\.param line_' cells/colload.spice

# Datasheet plots from the last sign-off run, titled with the commit that made it
plots:
	$(PYTHON) doc/plots.py --run $(PLOT_RUN) --commit $(PLOT_COMMIT) --out doc

# Tests and sign-off
test: cosim model
	$(PYTHON) -m pytest -q -n auto --dist worksteal tests

# Crossings and mismatch margins outside sign-off, several hours of one core
crossings: cosim model layout
	$(PYTHON) bench/crossings.py

# Whole circuit at tt in 10 fixed-seed mismatch samples, a part of make crossings, several hours of one core
top-mismatch: cosim layout
	signoff sim bench/crossings.toml top --corner tt -j 3 --out build/crossings/top-mismatch

signoff: cosim model layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
