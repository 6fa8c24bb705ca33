# Lucimo build and checks

PYTHON ?= python3
BUILD := build

.PHONY: all rtl test signoff check modulator loop clean

all: rtl

rtl: $(BUILD)/rtl/lucimo_clkgen.vvp

$(BUILD)/rtl/lucimo_clkgen.vvp: rtl/lucimo_clkgen.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	cat signoff/pending
	signoff run signoff/lucimo.toml

check: rtl test signoff

# the whole modulator at the typical corner, one input
modulator: rtl
	signoff sim signoff/lucimo.toml modulator_dc --corner tt --at xin=0.5 --samples 0

# the loop study, which rewrites its generated table
loop:
	$(PYTHON) scripts/loop_design.py > doc/loop_design.txt

clean:
	rm -rf $(BUILD)
