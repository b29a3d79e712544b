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

# Capacitance-only extraction of the drawn cells with parallel fingers merged,
# the netlists every bench of signoff/sar_adc.toml simulates
.PHONY: merged
merged: layout
	mkdir -p build/merged
	signoff extract signoff/sar_adc_drawn.toml $(DRAWN) > build/merged/extract.log
	@for cell in $(DRAWN); do \
	  tclsh scripts/merge_fingers.tcl build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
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
conversion: logic merged
	signoff sim $(SIGNOFF_CONFIG) dc_set --corner $(CORNER)

# Block benches at the supply and process crossings, outside CI
crossings: logic merged
	tclsh scripts/crossings.tcl

# Runs outside CI
# Each target keeps the bench output of every corner in its log under
# build/outside_ci. The overload limit is bisected in each range at the
# corner whose pin-limit cases put the most voltage on a thin-oxide device.
OUTSIDE_CONFIG := sweeps/outside_ci.toml
OUTSIDE_LOGS   := build/outside_ci

.PHONY: overrange supply_order

overrange: logic merged
	mkdir -p $(OUTSIDE_LOGS)
	@log=$(OUTSIDE_LOGS)/overrange.log; : > $$log; \
	for corner in $(CORNERS); do \
	  out=build/work/overrange_$$corner; \
	  signoff sim $(OUTSIDE_CONFIG) overrange --corner $$corner --out $$out >> $$log 2>&1; status=$$?; \
	  cp $$out/spec/overrange/$$corner/command.log $(OUTSIDE_LOGS)/overrange_$$corner.log; \
	  cat $(OUTSIDE_LOGS)/overrange_$$corner.log >> $$log; \
	  if [ $$status -ne 0 ]; then cat $$log; exit 1; fi; \
	done; \
	for range in a b; do \
	  corner=$$(tclsh scripts/pick_corner.tcl pin_lv_max_$${range}_v \
	    $(foreach corner,$(CORNERS),$(corner)=$(OUTSIDE_LOGS)/overrange_$(corner).log)) || exit 1; \
	  echo "range $$range: overload limit at $$corner" >> $$log; \
	  out=build/work/overrange_limit_$$range; \
	  signoff sim -D limit_ranges=$$(echo $$range | tr a-z A-Z) $(OUTSIDE_CONFIG) overrange \
	    --corner $$corner --out $$out >> $$log 2>&1; status=$$?; \
	  cp $$out/spec/overrange/$$corner/command.log $(OUTSIDE_LOGS)/overrange_limit_$$range.log; \
	  cat $(OUTSIDE_LOGS)/overrange_limit_$$range.log >> $$log; \
	  if [ $$status -ne 0 ]; then cat $$log; exit 1; fi; \
	done; \
	cat $$log

supply_order: logic merged
	mkdir -p $(OUTSIDE_LOGS)
	@log=$(OUTSIDE_LOGS)/supply_order.log; : > $$log; \
	for corner in typical fast_hot; do \
	  out=build/work/supply_order_$$corner; \
	  signoff sim $(OUTSIDE_CONFIG) supply_order --corner $$corner --out $$out >> $$log 2>&1; status=$$?; \
	  cp $$out/spec/supply_order/$$corner/command.log $(OUTSIDE_LOGS)/supply_order_$$corner.log; \
	  cat $(OUTSIDE_LOGS)/supply_order_$$corner.log >> $$log; \
	  if [ $$status -ne 0 ]; then cat $$log; exit 1; fi; \
	done; \
	cat $$log

# Checks
test:
	tclsh tests/all.tcl

signoff: logic merged
	@for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff rules pending

clean:
	rm -rf build
