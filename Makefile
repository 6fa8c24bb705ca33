# Lucimo build and checks

PYTHON ?= python3
BUILD := build
SETUP := $(BUILD)/.python-setup

.PHONY: all rtl setup test signoff check modulator loop layout pex clean

all: rtl

rtl: $(BUILD)/rtl/lucimo_clkgen.vvp

$(BUILD)/rtl/lucimo_clkgen.vvp: rtl/lucimo_clkgen.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Python packages of the measurement code and its tests
setup: $(SETUP)

$(SETUP): requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# The three configurations run one after another, each on every core, so that
# no simulation waits for a core and eats into its time limit. Every
# configuration is run even when one fails, and then the target fails.
CORES := $(shell nproc)
CONFIGS := lucimo crossings integrator1
signoff: rtl setup layout pex
	cat signoff/pending
	mkdir -p $(BUILD)/logs
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run -j $(CORES) signoff/$$config.toml > $(BUILD)/logs/$$config.log 2>&1 || status=1; \
	  cat $(BUILD)/logs/$$config.log; \
	done; exit $$status

check: test signoff

# The whole modulator at the typical corner, one input. signoff sim exits
# non-zero while model_agreement has no figure (pending), so the run counts as
# working when its own figures are in the table that it leaves.
MODULATOR_OUT := $(BUILD)/signoff/lucimo.sim.modulator_dc
modulator: rtl setup layout pex
	signoff sim signoff/lucimo.toml modulator_dc --corner tt --at xin=0.5 --samples 0 || true
	grep -q '^ones_density_tt,' $(MODULATOR_OUT)/spec/values.csv
	grep -q '^power,' $(MODULATOR_OUT)/spec/values.csv

# the loop study and the DC record study, which rewrite their generated tables
loop: setup
	$(PYTHON) scripts/loop_design.py > doc/loop_design.txt
	$(PYTHON) scripts/dc_record.py > doc/dc_record.txt

# Integrator 1 drawn in Magic. Magic writes rppd without its EXTBlock layer,
# which extblock.py adds to the GDS.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

LVS_CELLS := integrator1 ota1 lpsc_dac trim_bank pilot_bridge

layout: $(BUILD)/gds/integrator1.gds $(LVS_CELLS:%=$(BUILD)/lvs/%.sp)

# The schematics less their estimated wire loads, which the drawn block
# replaces with extracted ones and which LVS cannot match.
$(BUILD)/lvs/%.sp: circuits/%.sp
	mkdir -p $(dir $@)
	grep -v ' cparasitic ' $< > $@

$(BUILD)/gds/integrator1.gds: layout/integrator1.tcl layout/extblock.py
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integrator1.tcl < /dev/null > $(BUILD)/gds/integrator1.log 2>&1
	grep -q '^integrator1 ' $(BUILD)/gds/integrator1.log
	$(PYTHON_KLAYOUT) layout/extblock.py $@

# The simulated netlist of the drawn block: Magic's extraction (-D pex= takes
# the project's netlist out of the configuration) with parallel transistors and
# series resistor segments merged and weak couplings grounded, so that a
# whole-modulator run costs about what it does on the schematic.
pex: $(BUILD)/pex/integrator1.spice

$(BUILD)/pex/integrator1.spice: $(BUILD)/gds/integrator1.gds $(LVS_CELLS:%=$(BUILD)/lvs/%.sp) layout/reduce_pex.py
	mkdir -p $(dir $@)
	signoff extract signoff/integrator1.toml integrator1 -D pex= --out $(BUILD)/extract --to $(BUILD)/extracted
	$(PYTHON) layout/reduce_pex.py $(BUILD)/extracted/integrator1.spice $@

clean:
	rm -rf $(BUILD)
