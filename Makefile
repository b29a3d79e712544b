#-------------------------------------------------------------------------------
# Makefile   sar_adc builds, typical conversion and checks
#-------------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/sar_adc.toml
CORNER         ?= typical
export TMPDIR  ?= /tmp

.PHONY: all logic conversion check test signoff netlists ron clean

all: conversion

# Logic
build/logic/sar_cosim.vvp: logic/sar_cosim.sv logic/sar_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -s sar_cosim -o $@ logic/sar_cosim.sv logic/sar_ctrl.sv

build/logic/sar_ctrl_syn.spice: logic/sar_ctrl.sv logic/synth.tcl logic/to_spice.tcl
	mkdir -p build/logic
	yosys -q -c logic/synth.tcl > build/logic/synth.log

logic: build/logic/sar_cosim.vvp build/logic/sar_ctrl_syn.spice

# Generated netlists, rewritten from their scripts
netlists:
	tclsh scripts/gen_cdac.tcl spice/cdac.spice
	tclsh scripts/gen_core.tcl spice/sar_core.spice

# One typical conversion run: the DC set at the chosen corner
conversion: logic
	signoff sim $(SIGNOFF_CONFIG) dc_set --corner $(CORNER)

# Checks
test:
	tclsh tests/all.tcl

signoff: logic
	signoff run $(SIGNOFF_CONFIG)

check: test signoff

# Runs kept outside CI
ron:
	for corner in typical slow_cold fast_hot; do \
	  signoff sim $(SIGNOFF_CONFIG) sw_in_ron --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
