SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := tia_pair gain_stage bias offset_dac strongarm
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PY := build/venv/bin/python
PYTHON_SYS ?= /usr/bin/python3
BENCHES := ac ac_rload psrr noise tia_loop dac sat bias bias_loop comparator pulse model model_cal model_sweep cal pdn wake powerup
COSIM := build/cosim/sar_cal_cosim.so
RTL := rtl/sar_cal.sv rtl/sar_cal_cosim.sv

.PHONY: all netlists cosim model venv typical test logic plots clean
all: netlists cosim venv typical

netlists: $(NETLISTS)

# leaf netlists, one .subckt each
# xschem writes a device whose symbol it cannot find as IS MISSING, so that text fails the build
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/nmos_lv.sym xschem/pmos_lv.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/netlist -N $*.spice $< >/dev/null
	@test -s $@ || { echo "no netlist for $*"; exit 1; }
	@! grep -n "IS MISSING" $@ || { rm -f $@; exit 1; }

# sar_cal for d_cosim, through Verilator
# vlnggen names the library after the first .v file it is given, hence the link
cosim: $(COSIM)
$(COSIM): $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/sar_cal_cosim.sv build/cosim/sar_cal_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module sar_cal_cosim sar_cal_cosim.v ../../rtl/sar_cal.sv > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -s $@ || { tail -20 build/cosim/vlnggen.log; echo "no $@"; exit 1; }

# Verilog-A model of the channel
model: build/model/rx_channel.osdi
build/model/rx_channel.osdi: model/rx_channel.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Python for the measurements and tests
venv: $(PY)
$(PY): requirements.txt
	$(PYTHON_SYS) -m venv build/venv
	$(PY) -m pip install -q -r requirements.txt
	@touch $@

# every bench once at tt, without mismatch
typical: netlists cosim model venv layout
	@for b in $(BENCHES); do signoff sim signoff/rx.toml $$b --corner tt --samples 0 | grep -E "^$$b tt[ :]" || exit 1; done
	@$(MAKE) -s logic

# reset test of the logic in Icarus
logic:
	@mkdir -p build/logic
	@iverilog -g2012 -Wall -o build/logic/sar_cal_tb -s sar_cal_tb -s sar_cal_known benches/logic/sar_cal_tb.sv benches/logic/sar_cal_known.sv rtl/sar_cal.sv
	@vvp -n build/logic/sar_cal_tb | grep -v '\$$finish'

# the channel first (its benches are the longest), then each drawn leaf alone
CONFIGS := rx gain_stage tia_pair offset_dac strongarm bias

test: netlists cosim model venv layout
	$(PY) -m pytest -q tests
	worst=0; for c in $(CONFIGS); do \
	  signoff run signoff/$$c.toml; r=$$?; [ $$r -gt $$worst ] && worst=$$r; \
	done; \
	  echo "---- signoff/pending: what is not met or not built yet ----"; cat signoff/pending; \
	  exit $$worst

clean:
	rm -rf build

# datasheet curves from nominal runs
PLOT_RUNS := build/plots
plots: netlists cosim model venv layout
	signoff sim signoff/rx.toml ac psrr noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 4 --out $(PLOT_RUNS)/corners
	signoff sim signoff/rx.toml ac_rload tia_loop cal pulse --corner tt --samples 0 -j 4 --out $(PLOT_RUNS)/tt
	$(PY) doc/plots.py $(PLOT_RUNS)/corners $(PLOT_RUNS)/tt --name "make plots, $$(date +%F), at $$(git describe --always --dirty)"

# logic through the OpenROAD flow, then the reset test on its routed netlist
# each bench runs the whole flow afresh on one core
.PHONY: flow
flow: venv
	$(PY) benches/flow.py
	$(PY) benches/logic_gates.py

# calibration over a dense grid of offsets on the model, five corners, outside CI
.PHONY: model-sweep
model-sweep: netlists cosim model venv layout
	@mkdir -p build/model_sweep
	$(PY) -c "print('\\n'.join(f'{x / 10:.1f}' for x in range(-165, 166)))" > build/model_sweep/offsets.txt
	MODEL_SWEEP_CASES=$(CURDIR)/build/model_sweep/offsets.txt signoff sim signoff/rx.toml model_sweep \
	  --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 5 --out build/model_sweep/run
	$(PY) benches/model_sweep_record.py build/model_sweep/run "make model-sweep, $$(date +%F), at $$(git describe --always --dirty)"

# shortest bench of each block at the crossing corners, outside CI
.PHONY: crossings
crossings: netlists venv
	$(PY) benches/crossings.py -j 4

# drawn blocks and their pictures
# Magic leaves EXTBlock off its rppd cells, so finish.py adds it over each
LAYOUT_PY := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=doc/%_layout.png)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/finish.py
	@mkdir -p build/layout && rm -f build/layout/$*_magic.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/$*.tcl > build/layout/$*.log 2>&1
	@! grep -n "^Error" build/layout/$*.log
	@test -s build/layout/$*_magic.gds || { tail -20 build/layout/$*.log; exit 1; }
	$(LAYOUT_PY) layout/finish.py build/layout/$*_magic.gds $@

doc/%_layout.png: build/layout/%.gds layout/picture.py
	$(LAYOUT_PY) layout/picture.py $< $@ $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# wake time at the three corners CI does not run
.PHONY: wake-corners
wake-corners: netlists cosim venv layout
	$(PY) benches/wake_corners.py

# every bench of signoff/rx.toml with every leaf on its schematic, at the rows' corners and
# samples: the schematic column of the README and the datasheet (not a sign-off)
.PHONY: schematic-run
schematic-run: netlists cosim model venv layout
	signoff sim signoff/rx.toml $$($(PY) -c 'import tomllib; print(*(b["name"] for b in tomllib.load(open("signoff/rx.toml", "rb"))["bench"]))') \
	  --schematic --out build/signoff/rx_schematic

# comparator offset at the five corners, 10 samples each
.PHONY: comparator-corners
comparator-corners: netlists cosim venv layout
	$(PY) benches/comparator_corners.py
