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

.PHONY: all top cosim layout snapshot linecap test signoff crossings clean

all: top

# Control logic for ngspice
# vlnggen names its library after the first .v file, so with .sv sources alone it writes '.so'.
cosim: build/cosim/ashslope_cosim.so

build/cosim/ashslope_cosim.so: bench/ashslope_cosim.sv rtl/ashslope_ctrl.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# Drawn ramp core
# Magic reads the script on standard input and writes the GDS that extblock.py completes.
layout: build/gds/ramp_core.gds

build/gds/ramp_core.gds: layout/ramp_core.tcl layout/extblock.py
	rm -f build/gds/ramp_core_magic.gds $@ && mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) < layout/ramp_core.tcl > build/gds/magic.log 2>&1 || { tail -5 build/gds/magic.log; exit 1; }
	klayout -b -r layout/extblock.py -rd source=build/gds/ramp_core_magic.gds -rd target=$@

# Picture of the drawn core, committed for the documents
snapshot: build/gds/ramp_core.gds
	klayout -zz -r layout/snapshot.py -rd source=$< -rd target=doc/ramp_core_layout.png -rd height=1000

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

# Ramp line capacitance at the typical corner, a budget check outside sign-off
linecap:
	cd bench && ngspice -b linecap.sp

# Tests and sign-off
test: cosim
	$(PYTHON) -m pytest -q tests

# Crossings and mismatch margins outside sign-off, several hours of one core
crossings: cosim layout
	$(PYTHON) bench/crossings.py

signoff: cosim layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
