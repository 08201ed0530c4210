PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := pump_core clock_driver comparator divider park_switch
CONFIG := signoff/medboost.toml

.PHONY: all netlist fixture synth layout layout_plot schematic_plots python check test isolation_ties wakeup settled crossings sweeps mismatch_corners datasheet_plots flow logic model records clean

all: netlist fixture synth layout

# leaf schematics
netlist: $(CELLS:%=build/spice/%.spice)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/spice $*.sch > /dev/null
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# the clock driver's sub-schematics are netlisted into its file
build/spice/clock_driver.spice: $(wildcard xschem/clock_*.sch xschem/clock_*.sym)

# The pump bench's clock driver and comparator as real subcircuits. xschem comments out a top
# cell's own .subckt and .ends lines, and the pump core's configuration lists neither block.
FIXTURES := clock_driver comparator

fixture: $(FIXTURES:%=build/fixture/%.spice)

build/fixture/%.spice: build/spice/%.spice
	@mkdir -p build/fixture
	sed -e 's/^\*\*\.subckt $* /.subckt $* /' -e 's/^\*\*\.ends$$/.ends/' $< > $@
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends$$' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# python packages of the measurement package, its tests and the plots
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# drawn pump core (Magic in batch; the generated device cells are written beside it)
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/pump_core.mag build/lvs/pump_core.spice build/extracted/pump_core_merged.spice isolation_ties

# Each deep n-well must reach its stage output through its n-tap (stage outputs from the bottom up).
# LVS can't see a floating one, because Magic's SG13G2 rules extract no isolbox.
isolation_ties: build/layout/pump_core.mag
	$(PYTHON) scripts/isolation_ties.py build/layout/pump_core.gds v1 v2 vout

# Magic's extraction with each device's fingers merged back into one instance, for the whole-macro runs
build/extracted/pump_core_merged.spice: build/layout/pump_core.mag build/lvs/pump_core.spice scripts/merge_fingers.py
	signoff extract -D merged= signoff/pump_core.toml pump_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/pump_core.spice $@

# the estimated wire loads (cparasitic) come off the drawn core, whose extraction gives the real ones
build/lvs/pump_core.spice: build/spice/pump_core.spice
	@mkdir -p build/lvs
	grep -v ' cparasitic ' $< > $@

build/layout/pump_core.mag: layout/pump_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/pump_core.tcl > magic.log 2>&1
	@! grep -iE 'error|must be at least|not found' build/layout/magic.log || { echo "magic: see build/layout/magic.log"; rm -f $@; exit 1; }
	@test -f $@

# pictures of the pump core and comparator schematics (committed); needs xvfb-run
schematic_plots: python
	$(PYTHON) scripts/schematic_png.py pump_core comparator clock_driver

# picture of the drawn core (committed)
layout_plot: build/layout/pump_core.mag
	klayout -zz -r layout/render.py -rd gds=build/layout/pump_core.gds -rd png=doc/pump_core_layout.png

# controller
KIT_CELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

synth: build/spice/medboost_ctrl.spice build/cosim/medboost_ctrl_registers.vvp

build/synth/medboost_ctrl.json: rtl/medboost_ctrl.sv scripts/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

# the registers and their next-state logic run in Icarus inside ngspice (d_cosim); the clock gate and
# the gates that drive en and hold stay kit-cell transistors
build/spice/medboost_ctrl.spice build/cosim/medboost_ctrl_registers.v &: build/synth/medboost_ctrl.json scripts/cells_to_spice.py
	@mkdir -p build/spice build/cosim
	$(PYTHON) scripts/cells_to_spice.py $< medboost_ctrl $(KIT_CELLS) build/spice/medboost_ctrl.spice build/cosim/medboost_ctrl_registers.v

build/cosim/medboost_ctrl_registers.vvp: build/cosim/medboost_ctrl_registers.v scripts/cosim_build.py
	$(PYTHON) scripts/cosim_build.py $< $@

# controller through the stock OpenROAD flow at its slow and fast corners (its make lvs fails as installed and is not run)
flow:
	flow/run.sh
	$(PYTHON) scripts/flow_figures.py build/flow

# reset test and testbench of the controller, in Icarus
logic: synth python
	$(PYTHON) scripts/logic_run.py --out build/logic

# tests and sign-off
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

test: python
	$(PYTHON) -m pytest -q tests

# The configurations run one after another in the order of their names, each on every core. signoff
# stops a run after its bench's minutes of wall time, which runs that share the cores would overrun.
check: all python test
	@mkdir -p build/check; status=0; \
	for config in $(CONFIGS); do \
	  log=build/check/$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 || status=1; \
	  echo "== signoff run $$config"; cat $$log; \
	done; \
	$(PYTHON) scripts/cpu_times.py build/signoff $(CONFIGS) || status=1; \
	exit $$status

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

# the datasheet's curves from the last signoff run of signoff/medboost.toml and the sweeps (committed PNGs)
datasheet_plots: python
	$(PYTHON) scripts/datasheet_plots.py build/signoff/medboost/spec build/sweeps

# longer transistor sweeps for the datasheet, outside CI; writes doc/sweeps.rst (committed)
sweeps: all python
	$(PYTHON) scripts/sweeps.py 6

# the mismatch row's samples at slow_cold and fast_hot, outside CI; writes doc/mismatch_corners.rst
# (committed) and fails when a sample gave no figure
mismatch_corners: all python
	$(PYTHON) scripts/mismatch_corners.py $$(nproc)

# block benches at the crossings of the ranges, outside CI; writes doc/crossings.rst (committed)
crossings: all python
	$(PYTHON) scripts/crossings.py 6

# tt parameters of the real-number model from its own bench (committed in model/params)
MODEL_RUN := build/signoff/medboost.sim.model/spec/model/tt

model: all python
	signoff sim $(CONFIG) model --corner tt
	cp $(MODEL_RUN)/medboost_params.svh model/params/medboost_params.svh

# long runs of the model with the committed tt parameters; writes doc/model_*.csv and plots (committed)
records: python
	$(PYTHON) -m model.records
