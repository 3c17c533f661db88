SHELL := /bin/bash
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/%.spice,$(CELLS))
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl "set top_is_subckt 1; set undo_type memory"

.PHONY: all netlist rtl read test signoff clean

all: netlist rtl

netlist: $(NETLISTS)

# XSCHEM NETLISTS
$(BUILD)/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p $(BUILD) $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
