# jinpeak-rx build: netlists of the xschem leaves, the cosim library, and the test run.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := tia_pair gain_stage bias offset_dac strongarm
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# xschem netlists one leaf as a .subckt whose ports follow the leaf's symbol.
# A device whose symbol is not found is written as 'IS MISSING': that fails the build.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/nmos_lv.sym xschem/pmos_lv.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/netlist -N $*.spice $< >/dev/null
	@test -s $@ || { echo "no netlist for $*"; exit 1; }
	@! grep -n "IS MISSING" $@ || { rm -f $@; exit 1; }
