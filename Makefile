PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl test signoff check tune clean

all: netlists rtl

netlists: $(NETLISTS)

# Each run gets its own undo store, because parallel runs started in the
# same second can otherwise cut a netlist short.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: $(BUILD)/rtl/tune_sar.vvp

$(BUILD)/rtl/tune_sar.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# Calibration at typical: prints the code and the cutoff.
tune: all
	signoff sim signoff/filter.toml tune --corner typ

clean:
	rm -rf $(BUILD)
