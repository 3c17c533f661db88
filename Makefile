SHELL := /bin/bash
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/%.spice,$(CELLS))
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl "set top_is_subckt 1; set undo_type memory"

VENV := $(BUILD)/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlist rtl read test signoff longwait references mismatch crossings plots density clean

all: netlist rtl

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# MAIN READ
# the whole channel reads the ramp at the typical corner
read: setup all
	signoff sim signoff/channel.toml ramp --corner typ

test: setup all
	python3 -m pytest -q tests

signoff: setup all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# LONG RUNS
# Too long for CI. The configuration under signoff/long/ adds its bench to the channel's.
JOBS ?= 2

# last column of a 32-channel bus after the full wait against its first column, a dark pixel at
# every corner and a bright one at the corner with the most leakage, with the array on the
# references
longwait: setup all
	signoff sim signoff/long/longwait.toml longwait --corner typ,slow_cold,slow_hot,fast_hot --at units=0 -j $(JOBS) --out $(BUILD)/signoff/longwait_dark
	signoff sim signoff/long/longwait.toml longwait --corner fast_hot --at units=5 -j 1 --out $(BUILD)/signoff/longwait_bright

# the offset bench with the other 255 channels of the array on VCM and VREF
references: setup all
	signoff sim signoff/long/references.toml references --corner typ,slow_cold,slow_hot,fast_hot -j $(JOBS) --out $(BUILD)/signoff/references

# offset over 200 fixed seeds at typ and at fast_hot
mismatch: setup all
	signoff sim signoff/channel.toml offset --corner typ,fast_hot --samples 200 -j $(JOBS) --out $(BUILD)/signoff/mismatch

# each block's shortest bench at the crossings of the ranges, logs in build/crossings
CROSSINGS := slow_cold fast_hot_low slow_bcs fast_wcs fast_wcs_hot fast_wcs_hot_low
CROSSING_BENCHES := colbias loop psrr noise settle
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(bench).$(corner).log))
# The ramp's unit photocharge is keyed on VDD, so fast transistors at low VDD take the slow
# corners' charge; the inl bench there shows whether the reads still span the bus range.
CROSSING_RUNS += $(BUILD)/crossings/inl.fast_hot_low.log

crossings: setup all
	$(MAKE) $(CROSSING_RUNS)

$(BUILD)/crossings/%.log:
	@mkdir -p $(BUILD)/crossings
	signoff sim signoff/long/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) -j 1 --out $(BUILD)/crossings/$* > $@ 2>&1; echo "signoff sim exit $$?" >> $@

# DATASHEET PLOTS
# Drawn from the run folders that a whole sign-off run of channel.toml leaves (make signoff),
# each at the corner where its figure is worst. The caption names the run given in PLOT_LABEL.
PLOT_RUN ?= $(BUILD)/signoff/channel/spec
PLOT_LABEL ?= sign-off run of channel.toml, extracted core
PLOTS := transfer settling loop noise

plots: setup
	for plot in $(PLOTS); do python3 -m measure.plots $$plot --run $(PLOT_RUN) --label "$(PLOT_LABEL)" --out doc/$$plot.png || exit 1; done

# NOISE DENSITY
# The noise bench's bus density in the transfer state, in total and by group, beside the
# closed-loop charge-to-bus response, at the corner with the most noise. The schematic
# netlist names the extracted devices.
DENSITY_RUN ?= $(PLOT_RUN)
DENSITY_LABEL ?= $(PLOT_LABEL)

density: setup $(BUILD)/dts_core.spice
	python3 -m measure.plots density --run $(DENSITY_RUN) --label "$(DENSITY_LABEL)" --schematic $(BUILD)/dts_core.spice --out doc/noise_density.png

netlist: $(NETLISTS)

# XSCHEM NETLISTS
$(BUILD)/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p $(BUILD) $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# RTL
RTL := rtl/sequencer.sv rtl/seq_cosim.sv

rtl: $(BUILD)/seq2.vvp $(BUILD)/seq32.vvp $(BUILD)/settle2.vvp

# The vvp runs inside ngspice through d_cosim (ivlng), which loads it by path.
$(BUILD)/seq%.vvp: $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s seq_cosim -P seq_cosim.COLUMNS=$* -o $@ $(RTL)

# The settling read runs a 150 ns D1 slot so that the bus has a final value to settle to.
$(BUILD)/settle2.vvp: $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s seq_cosim -P seq_cosim.COLUMNS=2 -P seq_cosim.D1_TICKS=15 -o $@ $(RTL)

# DRAWN CORE
# The schematic of the drawn core is its leaves under the two upper levels. It has no
# wire estimates: every bench simulates the extracted core, which carries its own wiring.
CORE_PARTS := $(BUILD)/dtsnet.spice $(BUILD)/foldcascode.spice $(BUILD)/classab.spice $(BUILD)/ampbias.spice spice/dts_amp.spice spice/dts_core.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

netlist: $(BUILD)/dts_core.spice

$(BUILD)/dts_core.spice: $(CORE_PARTS)
	cat $^ > $@

all: layout

.PHONY: layout
layout: $(BUILD)/dts_core.spice
	rm -f $(BUILD)/dts_core.gds
	cd $(BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dts_core.tcl < /dev/null > magic.log 2>&1
	@test -s $(BUILD)/dts_core.gds || { grep -i error $(BUILD)/magic.log; exit 1; }
	$(or $(PYTHON_EXE),python3) layout/picture.py $(BUILD)/dts_core.gds doc/dts_core_layout.png

# IDLE BUS WIRING
# BUS of the drawn core in Magic's extraction, times the 31 idle channels, written into the
# committed spice/busload_wire.spice. tests/test_bus_wiring.py fails when the two drift apart.
.PHONY: buswire
buswire: setup layout
	python3 -m measure.bus_wiring --gds $(BUILD)/dts_core.gds --folder $(BUILD)/bus_wiring --out spice/busload_wire.spice

# LOGIC
# the sequencer's self-checking and reset testbenches in Icarus, built under the run folder
.PHONY: logic
logic:
	signoff sim signoff/channel.toml logic --corner typ

# SEQUENCER FLOW
# the sequencer through the kit's stock OpenROAD flow and OpenSTA at slow and fast, in build/flow
.PHONY: flow
flow: setup
	flow/run.sh $(BUILD)/flow

# MODEL
# The model bench at every corner leaves its measured parameters under build/model, and
# the records too long for CI are drawn from them: the model's transfer over the whole
# output range and the FPN map of 256 columns. The bench's exit status is kept in its log,
# because a missed agreement row still leaves parameters to draw from.
MODEL_CORNERS := typ slow_cold slow_hot fast_hot
MODEL_PARAMETERS = $(foreach corner,$(MODEL_CORNERS),$(corner):$(BUILD)/model/$(corner)/spec/model/$(corner)/measured.toml)

.PHONY: model-corners linearity fpn
model-corners: setup all
	$(MAKE) -j $(JOBS) $(patsubst %,$(BUILD)/model/%.log,$(MODEL_CORNERS))

$(BUILD)/model/%.log:
	@mkdir -p $(BUILD)/model
	signoff sim signoff/channel.toml model --corner $* -j 1 --out $(BUILD)/model/$* > $@ 2>&1; echo "signoff sim exit $$?" >> $@

linearity: model-corners
	python3 -m model.records linearity $(MODEL_PARAMETERS) --picture doc/model_linearity.png

fpn: model-corners
	python3 -m model.records fpn $(MODEL_PARAMETERS) --picture doc/model_fpn.png --picture-corner typ
