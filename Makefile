PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl layout picture test signoff check tune clean records plots kick mismatch

all: netlists rtl layout

netlists: $(NETLISTS)

# Each run gets its own undo store, because parallel runs started in the
# same second can otherwise cut a netlist short.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Magic writes rppd without EXTBlock, which the kit's decks need to see a
# resistor, so it is added to the GDS afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# DRAWN CELLS
# Each cell is drawn by its Magic script layout/CELL.tcl, which uses the
# procedures of layout/draw.tcl (and the bias and ramp the rows of
# layout/rows.tcl) and writes build/layout/CELL.magic.gds.
DRAWN := $(filter-out extract draw rows,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell).gds $(BUILD)/layout/$(cell).spice $(BUILD)/extracted/$(cell)_merged.spice)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl layout/extblock.py
	@mkdir -p $(@D) && rm -f $(@D)/$*.magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl
	$(PYTHON_EXE) layout/extblock.py $(@D)/$*.magic.gds $@

# Simulation netlist: Magic's capacitance-only extraction, with each device's
# fingers merged, and in the integrator each folded resistor too.
MERGE_CHAINS := integrator
$(BUILD)/extracted/%_merged.spice: $(BUILD)/layout/%.gds $(BUILD)/layout/%.spice layout/extract.tcl layout/merge_devices.py
	@mkdir -p $(@D) && rm -f $(@D)/$*_magic.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > $(BUILD)/extracted/$*_magic.log
	python3 layout/merge_devices.py $(BUILD)/extracted/$*_magic.spice $(BUILD)/layout/$*.spice $* $@ \
	  $(if $(filter $*,$(MERGE_CHAINS)),--merge-chains)

# LVS schematic of a drawn leaf cell: its xschem netlist.
$(BUILD)/layout/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(@D)
	cp $< $@

# LVS schematic of the ladder array: its netlist, written by lpf/ladder.py,
# which the layout script also reads for its segments' lengths.
$(BUILD)/layout/ladder.spice: spice/ladder.spice
	@mkdir -p $(@D)
	cp $< $@

$(BUILD)/layout/ladder.gds: spice/ladder.spice

# LVS schematic of the integrator: it with the leaf cells it instantiates.
$(BUILD)/layout/integrator.spice: spice/integrator.spice $(BUILD)/xschem/ota.spice $(BUILD)/xschem/bank.spice
	@mkdir -p $(@D)
	cat $^ > $@

# The layout picture in doc/ is made here from the built GDS.
picture: $(DRAWN:%=$(BUILD)/layout/%.gds)
	@$(foreach cell,$(DRAWN),$(PYTHON_EXE) layout/picture.py $(BUILD)/layout/$(cell).gds doc/$(cell)_layout.png &&) true

rtl: $(BUILD)/rtl/tune_sar.vvp

$(BUILD)/rtl/tune_sar.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test:
	python3 -m pytest -q tests

# SIGN-OFF
# Every configuration runs at once, each with its own log, because the drawn
# cells' DRC and LVS run on one thread and the filter's faults use two cores
# each. The filter takes every core, the cells two each. Logs are printed whole
# in a fixed order once all have finished.
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
SIGNOFF_LOGS := $(BUILD)/signoff-logs

signoff: all
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  cores=$$([ $$config = filter ] && nproc || echo 2); \
	  { signoff run signoff/$$config.toml -j $$cores > $(SIGNOFF_LOGS)/$$config.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$config.exit; } & \
	done; wait
	@failed=""; for config in $(CONFIGS); do \
	  echo "=== signoff run signoff/$$config.toml"; cat $(SIGNOFF_LOGS)/$$config.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$config.exit 2>/dev/null)" = 0 ] || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

check: test signoff

# Calibration at typical: prints the code and the cutoff.
tune: all
	signoff sim signoff/filter.toml tune --corner typ

# MODEL RECORDS AND DATASHEET CURVES
# Outside CI: the model over temperature and supply and its Monte Carlo, written
# to doc/model_records.rst, and the datasheet's plots from the last signoff run.
RECORD_JOBS ?= 2
records: all
	python3 -m lpf.records -j $(RECORD_JOBS)

plots:
	python3 -m lpf.plots $(BUILD)/signoff/filter

# The calibration at the slow and fast corners in 16 fixed-seed mismatch
# samples each, with every drawn cell extracted, written to doc/mismatch.rst.
mismatch: all
	python3 -m lpf.mismatch -j $(RECORD_JOBS)

# CROSSINGS
# Run once before the corners close, outside CI, with the tune bench's mismatch
# samples where the code once landed 1 LSB high. Each log ends with its run's
# exit status, and the target fails if any run failed.
CROSSINGS := slow_cold,fast_hot_low,slow_low_rc_hot,slow_low_rc_cold,fast_high_rc_cold
CROSSING_BENCHES := ota ramp startup comparator tune loop
CROSSING_JOBS ?= 2
crossing_run = { signoff sim crossings/crossings.toml $(1) --corner $(2) --samples $(3) -j $(CROSSING_JOBS) \
  --out $(BUILD)/crossings/$(4) 2>&1; echo "exit $$?"; } | tee $(BUILD)/crossings/$(4).log

.PHONY: crossings
crossings: all
	@rm -rf $(BUILD)/crossings
	@mkdir -p $(BUILD)/crossings
	@$(foreach bench,$(CROSSING_BENCHES),$(call crossing_run,$(bench),$(CROSSINGS),0,$(bench));)
	@$(call crossing_run,tune,fast_high_rc_cold,5,tune_mismatch)
	@! grep -L -x 'exit 0' $(BUILD)/crossings/*.log | grep .

clean:
	rm -rf $(BUILD)

# KICKBACK
# The comparator's kickback on the held ramp at codes 0, 16 and 31, from a 10 ohm
# and a 1 kOhm reference source, on the extracted cells. Its configuration sits
# outside signoff/, so CI never runs it.
KICK_JOBS ?= 2

kick: all
	signoff sim records/kick.toml kick --corner typ,slow,fast --at code=0,16,31 \
	  --at reference_ohms=10,1000 -j $(KICK_JOBS) --out $(BUILD)/kick
