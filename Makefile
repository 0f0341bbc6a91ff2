# camdelta build and checks

LOGIC_SOURCES := rtl/sequencer.sv rtl/predictor.sv rtl/pwm.sv rtl/camdelta_logic.sv
LOGIC := build/logic/camdelta_logic
CONFIG := signoff/camdelta.toml
TRANSFER_RUNS := build/signoff/camdelta.sim.transfer/spec/transfer

.PHONY: all python logic conversion check test lint signoff ideal-loop clean

all: conversion

# Install the pinned Python packages once per change of requirements.txt
PYTHON_STAMP := build/python.stamp

python: $(PYTHON_STAMP)

$(PYTHON_STAMP): requirements.txt
	mkdir -p $(dir $@)
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

logic: $(LOGIC)

$(LOGIC): $(LOGIC_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(LOGIC_SOURCES)

# Convert +55 nA and -30 nA once at the typical corner
conversion: python logic
	signoff sim $(CONFIG) transfer --corner tt
	@grep -h -e "^codes:" -e "^error_pct" -e "^iin_na" $$(find $(TRANSFER_RUNS) -name post.log | sort)

check: python logic lint test signoff

lint:
	verilator --lint-only -Wall --top-module camdelta_logic $(LOGIC_SOURCES)

test: python
	python3 -m pytest -q tests

signoff: python logic
	signoff run $(CONFIG)

ideal-loop: python
	python3 -m model.ideal_loop

clean:
	rm -rf build
