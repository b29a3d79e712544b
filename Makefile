#-------------------------------------------------------------------------------
# Makefile   sar_adc builds, typical conversion and checks
#-------------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/sar_adc.toml
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS        := typical slow_cold fast_hot
CORNER         ?= typical
JOBS           ?= 8
export TMPDIR  ?= /tmp

.PHONY: all logic conversion check test signoff pending netlists crossings clean

all: conversion

# Logic
build/logic/sar_cosim.vvp: logic/sar_cosim.sv logic/sar_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -s sar_cosim -o $@ logic/sar_cosim.sv logic/sar_ctrl.sv

build/logic/sar_ctrl_syn.spice: logic/sar_ctrl.sv logic/synth.tcl logic/to_spice.tcl
	mkdir -p build/logic
	yosys -q -c logic/synth.tcl > build/logic/synth.log

logic: build/logic/sar_cosim.vvp build/logic/sar_ctrl_syn.spice

# Drawn cells, one Magic script per family, GDS in build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout:
	mkdir -p build/layout
	@for script in layout/sw_in.tcl layout/sw_cm.tcl layout/sw_top.tcl layout/ls_hv.tcl; do \
	  log=build/layout/$$(basename $$script .tcl).log; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$script < /dev/null > $$log 2>&1; \
	  if grep -q '^Error' $$log; then cat $$log; exit 1; fi; \
	done

# LU.b and wide-metal spacing of the drawn cells, measured by the project
PYTHON_EXE ?= python3
DRAWN      := sw_in_1 sw_in_4 sw_in_16 sw_cm_1 sw_cm_4 sw_cm_16 sw_top ls_hv

.PHONY: rules
rules: layout
	$(PYTHON_EXE) scripts/rules.py $(DRAWN:%=build/layout/%.gds)

# Generated netlists, rewritten from their scripts
netlists:
	tclsh scripts/gen_cdac.tcl spice/cdac.spice
	tclsh scripts/gen_core.tcl spice/sar_core.spice

# One typical conversion run: the DC set at the chosen corner
conversion: logic
	signoff sim $(SIGNOFF_CONFIG) dc_set --corner $(CORNER)

# Block benches at the supply and process crossings, outside CI
crossings: logic layout
	tclsh scripts/crossings.tcl

# Checks
test:
	tclsh tests/all.tcl

signoff: logic layout
	@for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff rules pending

clean:
	rm -rf build
