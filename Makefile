PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := pump_core clock_driver comparator divider park_switch
CONFIG := signoff/medboost.toml

.PHONY: all netlist synth python check test wakeup settled clean

all: netlist synth

# leaf schematics
netlist: $(CELLS:%=build/spice/%.spice)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/spice $*.sch > /dev/null
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# python packages of the measurement package, its tests and the plots
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# controller
KIT_CELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

synth: build/spice/medboost_ctrl.spice

build/synth/medboost_ctrl.json: rtl/medboost_ctrl.sv scripts/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

build/spice/medboost_ctrl.spice: build/synth/medboost_ctrl.json scripts/cells_to_spice.py
	@mkdir -p build/spice
	$(PYTHON) scripts/cells_to_spice.py $< medboost_ctrl $(KIT_CELLS) $@

# tests and sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: python
	$(PYTHON) -m pytest -q tests

check: all python test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	$(PYTHON) scripts/cpu_times.py build/signoff

# settled state for the short whole-macro benches (committed; rerun after any block change)
settled: all
	signoff sim $(CONFIG) settle --corner tt
	$(PYTHON) scripts/settled_ic.py build/signoff/medboost.sim.settle/spec/settle/tt/settle.txt bench/settled.ic

# the main job: tt wake-up, its figures and a plot
WAKE_RUN := build/signoff/medboost.sim.wakeup/spec/wakeup/tt

wakeup: all python
	signoff sim $(CONFIG) wakeup --corner tt
	$(PYTHON) scripts/plot_wakeup.py $(WAKE_RUN)/wakeup.txt build/wakeup_tt.png
	@echo "plot: build/wakeup_tt.png"
