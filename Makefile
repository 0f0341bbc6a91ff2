# camdelta build and checks

LOGIC_SOURCES := rtl/sequencer.sv rtl/predictor.sv rtl/pwm.sv rtl/camdelta_logic.sv
LOGIC := build/logic/camdelta_logic
CONFIG := signoff/camdelta.toml
CORE_CONFIG := signoff/camdelta_core.toml
TRANSFER_RUNS := build/signoff/camdelta.sim.transfer/spec/transfer

# The post logs under a run folder, sorted, with /dev/null so that grep never waits on standard input
post_logs = $$(find $(1) -name post.log | sort) /dev/null

.PHONY: all python logic flow conversion check test lint signoff ideal-loop acquisition transfer-schematic crossed comparator-offset input-offset layout netlists layout-png model-sweep step plots clean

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

# Route the logic on the kit's stock OpenROAD flow
FLOW_RESULT := build/flow/results/ihp-sg13g2/camdelta_logic/base/6_final.odb

flow: $(FLOW_RESULT)

$(FLOW_RESULT): $(LOGIC_SOURCES) flow/run.sh flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl
	flow/run.sh

# Convert +55 nA and -30 nA once at the typical corner
conversion: python logic netlists flow
	signoff sim $(CONFIG) transfer --corner tt
	@grep -h -e "^codes:" -e "^error_pct" -e "^iin_na" $(call post_logs,$(TRANSFER_RUNS))

check: python logic flow netlists lint test signoff

lint:
	verilator --lint-only -Wall --top-module camdelta_logic $(LOGIC_SOURCES)

test: python
	python3 -m pytest -q tests

# Sign off the core first, then the channel, and fail if either fails
signoff: python logic flow netlists
	signoff run $(CORE_CONFIG); core=$$?; signoff run $(CONFIG); channel=$$?; test $$core -eq 0 -a $$channel -eq 0

ideal-loop: python
	python3 -m model.ideal_loop

# Acquisition from reset: the ideal loop's table, then +-100 nA on transistors at ss for 80 cycles.
# signoff reports the transfer rows missed at +-100 nA, since they hold at +55 and -30 nA only, so its exit
# status is ignored here and each run must still print its late window.
ACQUISITION_LOGS = $(call post_logs,build/acquisition)

acquisition: python logic netlists
	python3 -m model.ideal_loop --acquisition
	-signoff sim $(CONFIG) transfer --corner ss --at iin=100n,-100n --at cycles=80 --out build/acquisition
	@grep -h -e "^codes:" -e "error_pct" -e "^iin_na" -e "late_" $(ACQUISITION_LOGS)
	@test "$$(cat $(ACQUISITION_LOGS) | grep -c '^late_error_pct')" -eq 2

# The transfer rows, and the rows of the short benches and the start-up, on the schematics, for comparison with the
# drawn modulator
transfer-schematic: python logic layout
	signoff sim $(CONFIG) transfer --corner tt,ss,ff --schematic --out build/transfer_schematic
	@grep -h -e "^iin_na" -e "^error_pct" $(call post_logs,build/transfer_schematic)
	signoff sim $(CONFIG) noise input_cm_loop ota_cmfb_loop integrator_loop boost_loop startup --corner tt,ss,ff \
		--schematic --out build/schematic_rows

# Block benches at the crossed corners, judged against the rows of those benches
crossed: python logic netlists
	python3 benches/targets.py crossed

# Spreads over 40 fixed-seed mismatch samples
comparator-offset: python netlists
	python3 benches/targets.py comparator_offset

input-offset: python netlists
	python3 benches/targets.py input_offset

# Model sweeps into build/model-sweep, with typical parameters unless PARAMETERS names a JSON file of them
model-sweep: python
	python3 -m model.sweep $(if $(PARAMETERS),--parameters $(PARAMETERS))

# Datasheet plots from the recorded runs into doc/plots, leaving out the plots that SKIP names (SKIP=step)
plots: python
	python3 doc/plots.py $(foreach plot,$(SKIP),--skip $(plot)) $(if $(PARAMETERS),--parameters $(PARAMETERS))

# Step settling and overload recovery: the model's cases into build/step/model, then three of them on
# transistors at tt, and a table of both
step: python logic netlists
	python3 -m model.step $(if $(PARAMETERS),--parameters $(PARAMETERS))
	python3 benches/targets.py step

# Draw the core's leaf cells into build/layout. The kit's PCell library writes and deletes a preprocessed module
# under the temporary folder, so each copy of the project gets a folder of its own there: two copies drawing at
# once (signoff's faults) removed each other's file.
PYTHON_EXE ?= python3
LAYOUT_TMP := $(abspath build/layout/tmp)

layout:
	mkdir -p $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) $(PYTHON_EXE) layout/core.py

# Extract each drawn cell and merge its parallel fingers into the netlist that the benches simulate
CELLS := integrator_ota integrator_cint integrator_reset idac cmloop_core bias comparator

netlists: python layout
	signoff extract $(CORE_CONFIG) $(CELLS)
	for cell in $(CELLS); do python3 layout/netlist.py build/extracted/$$cell.spice build/simulated/$$cell.spice || exit 1; done

# Write a picture of each drawn cell into doc/layout
layout-png: layout
	TMPDIR=$(LAYOUT_TMP) $(PYTHON_EXE) layout/snapshot.py

clean:
	rm -rf build
