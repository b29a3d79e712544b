#-------------------------------------------------------------------------------
# Makefile   sar_adc builds, typical conversion and checks
#-------------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/sar_adc.toml
CONFIGS        := $(filter-out %.limits.toml %.cells.toml %.rows.toml %.converter.toml,$(wildcard signoff/*.toml))
CORNERS        := typical slow_cold fast_hot
CORNER         ?= typical
JOBS           ?= 8
export TMPDIR  ?= /tmp

.PHONY: all logic conversion check test signoff pending netlists crossings flow clean

all: conversion

# Logic
build/logic/sar_cosim.vvp: logic/sar_cosim.sv logic/sar_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -s sar_cosim -o $@ logic/sar_cosim.sv logic/sar_ctrl.sv

build/logic/sar_ctrl_syn.spice: logic/sar_ctrl.sv logic/synth.tcl logic/to_spice.tcl
	mkdir -p build/logic
	yosys -q -c logic/synth.tcl > build/logic/synth.log

logic: build/logic/sar_cosim.vvp build/logic/sar_ctrl_syn.spice

# Stock OpenROAD flow of sar_ctrl, timed at the slow and fast Liberty corners
flow:
	tclsh benches/flow.tcl

# Drawn cells
# The drawn cells are the [[cell]] entries of the cells file with a layout.
# One Magic script per family (sw_in for sw_in_1, sw_in_4 and sw_in_16)
# writes their GDS in build/layout and leaves a stamp, so that make merged
# draws and extracts again only after a script has changed. make layout
# always draws every family.
CELLS_FILE := signoff/sar_adc.cells.toml
DRAWN      := $(shell tclsh scripts/cells.tcl drawn $(CELLS_FILE))
ifeq ($(strip $(DRAWN)),)
$(error no drawn cell read from $(CELLS_FILE))
endif
family      = $(shell echo $(1) | sed -E 's/_[0-9]+$$//')
STAMPS     := $(sort $(foreach cell,$(DRAWN),build/layout/$(call family,$(cell)).stamp))
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/%.stamp: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@if grep -q '^Error' build/layout/$*.log; then cat build/layout/$*.log; exit 1; fi
	touch $@

.PHONY: layout
layout:
	rm -f $(STAMPS)
	$(MAKE) --no-print-directory $(STAMPS)

# Capacitance-only extraction of each drawn cell with its parallel fingers
# merged, the netlists every bench of signoff/sar_adc.toml simulates
define merged_rule
build/merged/$(1).spice: build/layout/$(call family,$(1)).stamp scripts/merge_fingers.tcl
	mkdir -p build/merged
	signoff extract signoff/sar_adc_drawn.toml $(1) > build/merged/$(1).log
	tclsh scripts/merge_fingers.tcl build/extracted/$(1).spice $$@
endef
$(foreach cell,$(DRAWN),$(eval $(call merged_rule,$(cell))))

.PHONY: merged
merged: $(DRAWN:%=build/merged/%.spice)

# LU.b and wide-metal spacing of the drawn cells, measured by the project
PYTHON_EXE ?= python3

.PHONY: rules
rules: $(STAMPS)
	$(PYTHON_EXE) scripts/rules.py $(DRAWN:%=build/layout/%.gds)

# Whole-converter bench entries, typed out with the cells file's leaf blocks
CONVERTER_BENCHES := signoff/sar_adc.converter.toml sweeps/outside_ci.converter.toml \
                     sweeps/crossings.converter.toml

$(CONVERTER_BENCHES) &: $(CELLS_FILE) scripts/gen_converter_benches.tcl scripts/cells.tcl
	tclsh scripts/gen_converter_benches.tcl $(CELLS_FILE)

.PHONY: benches
benches: $(CONVERTER_BENCHES)

# Generated netlists, rewritten from their scripts
netlists:
	tclsh scripts/gen_cdac.tcl spice/cdac.spice
	tclsh scripts/gen_core.tcl spice/sar_core.spice

# One typical conversion run: the DC set at the chosen corner
conversion: logic merged benches
	signoff sim $(SIGNOFF_CONFIG) dc_set --corner $(CORNER)

# Block benches at the supply and process crossings, outside CI
crossings: logic merged
	tclsh benches/crossings.tcl

# Runs outside CI
# Each corner's bench output is kept in its own log under build/outside_ci,
# and the corners run side by side under make -j. The overload limit is
# bisected in each range at the corner whose pin-limit cases put the most
# voltage on a thin-oxide device.
OUTSIDE_CONFIG := sweeps/outside_ci.toml
OUTSIDE_LOGS   := build/outside_ci

# One bench at one corner: $(call outside_run,BENCH,CORNER,RUN NAME,EXTRA)
define outside_run
	mkdir -p $(OUTSIDE_LOGS)
	signoff sim $(4) $(OUTSIDE_CONFIG) $(1) --corner $(2) --out build/work/$(3) > $(OUTSIDE_LOGS)/$(3).sim 2>&1 \
	  || { cat $(OUTSIDE_LOGS)/$(3).sim; exit 1; }
	cp build/work/$(3)/spec/$(1)/*/command.log $(OUTSIDE_LOGS)/$(3).log
endef

.PHONY: overrange overrange_levels supply_order package rerun
rerun:

$(OUTSIDE_LOGS)/overrange_%.log: rerun | logic merged
	$(call outside_run,overrange,$*,overrange_$*)

$(OUTSIDE_LOGS)/overrange_limit_a.log $(OUTSIDE_LOGS)/overrange_limit_b.log: \
    $(OUTSIDE_LOGS)/overrange_limit_%.log: $(CORNERS:%=$(OUTSIDE_LOGS)/overrange_%.log)
	$(call outside_run,overrange,$$(tclsh scripts/pick_corner.tcl pin_lv_max_$*_v \
	  $(foreach corner,$(CORNERS),$(corner)=$(OUTSIDE_LOGS)/overrange_$(corner).log)),overrange_limit_$*,-D limit_ranges=$(if $(filter a,$*),A,B))

overrange: $(OUTSIDE_LOGS)/overrange_limit_a.log $(OUTSIDE_LOGS)/overrange_limit_b.log
	cat $(CORNERS:%=$(OUTSIDE_LOGS)/overrange_%.log) $^ > $(OUTSIDE_LOGS)/overrange.log
	cat $(OUTSIDE_LOGS)/overrange.log

# Single overload levels on each input at fast_hot, the corner of the bisection
OVERRANGE_LEVELS ?= A=1.75 B=2.1

overrange_levels: | logic merged
	$(call outside_run,overrange,fast_hot,overrange_levels,-D limit_ranges="$(OVERRANGE_LEVELS)")
	cat $(OUTSIDE_LOGS)/overrange_levels.log

$(OUTSIDE_LOGS)/supply_order_%.log: rerun | logic merged
	$(call outside_run,supply_order,$*,supply_order_$*)

supply_order: $(OUTSIDE_LOGS)/supply_order_typical.log $(OUTSIDE_LOGS)/supply_order_fast_hot.log
	cat $^ > $(OUTSIDE_LOGS)/supply_order.log
	cat $(OUTSIDE_LOGS)/supply_order.log

# sg13_hv terminal-voltage measures of the switch_drive bench, typed out
# from its circuit and the block netlists
HV_BLOCKS := $(addprefix spice/,supply_guard.spice phase_drive.spice bbm.spice ls_hv.spice \
               sw_in.spice sw_cm.spice sw_ref.spice sw_top.spice vcm_buffer.spice)

benches/hv_stress_measures.inc: benches/switch_drive.inc scripts/gen_hv_stress.tcl scripts/stress.tcl $(HV_BLOCKS)
	tclsh scripts/gen_hv_stress.tcl benches/switch_drive.inc $@ $(HV_BLOCKS)

# The DC set at every corner with the package inductance, outside CI
$(OUTSIDE_LOGS)/package_%.log: rerun | logic merged benches
	$(call outside_run,dc_set,$*,package_$*,-D package=package)

.PHONY: package
package: $(CORNERS:%=$(OUTSIDE_LOGS)/package_%.log)
	cat $^ > $(OUTSIDE_LOGS)/package.log
	cat $(OUTSIDE_LOGS)/package.log

# Datasheet plots, outside CI
# The model and vcm benches run at every corner, and the spectra and linearity
# are drawn at fast_hot, the corner of the lowest model SNDR.
PLOT_WORK := build/work/plots

.PHONY: plots
plots: logic merged
	mkdir -p $(PLOT_WORK)
	@for corner in $(CORNERS); do \
	  for bench in model vcm; do \
	    signoff sim $(SIGNOFF_CONFIG) $$bench --corner $$corner --out $(PLOT_WORK)/$${bench}_$$corner > $(PLOT_WORK).$${bench}_$$corner.log 2>&1 \
	      || { cat $(PLOT_WORK).$${bench}_$$corner.log; exit 1; }; \
	  done; \
	done
	python3 scripts/datasheet_plots.py --spectrum fast_hot \
	  $(foreach corner,$(CORNERS),model:$(corner)=$(PLOT_WORK)/model_$(corner)/spec/model/$(corner) \
	    vcm:$(corner)=$(PLOT_WORK)/vcm_$(corner)/spec/vcm/$(corner))
	$(PYTHON_EXE) scripts/layout_png.py build/layout doc/drawn_cells.png

# Checks
test:
	tclsh tests/all.tcl

signoff: logic merged benches
	@for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff rules pending

clean:
	rm -rf build
