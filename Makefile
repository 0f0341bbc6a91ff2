# camdelta build and checks

LOGIC_SOURCES := rtl/sequencer.sv rtl/predictor.sv rtl/pwm.sv rtl/camdelta_logic.sv
LOGIC := build/logic/camdelta_logic
CONFIG := signoff/camdelta.toml
TRANSFER_RUNS := build/signoff/camdelta.sim.transfer/spec/transfer

.PHONY: all logic conversion check test lint signoff ideal-loop layout layout-png clean

all: conversion

logic: $(LOGIC)

$(LOGIC): $(LOGIC_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(LOGIC_SOURCES)

# Convert +55 nA and -30 nA once at the typical corner
conversion: logic
	signoff sim $(CONFIG) transfer --corner tt
	@grep -h -e "^codes:" -e "^error_pct" -e "^iin_na" $$(find $(TRANSFER_RUNS) -name post.log | sort)

check: logic lint test signoff

lint:
	verilator --lint-only -Wall --top-module camdelta_logic $(LOGIC_SOURCES)

test:
	python3 -m pytest -q tests

signoff: logic
	signoff run $(CONFIG)

ideal-loop:
	python3 -m model.ideal_loop

# Draw the core's leaf cells into build/layout
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/core.py

# Write a picture of each drawn cell into doc/layout
layout-png: layout
	$(PYTHON_EXE) layout/snapshot.py

clean:
	rm -rf build
