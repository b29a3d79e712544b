#-------------------------------------------------------------------------------
# Makefile   sar_adc builds, typical conversion and checks
#-------------------------------------------------------------------------------

SIGNOFF_CONFIG := signoff/sar_adc.toml
CONFIGS        := $(filter-out %.limits.toml %.cells.toml %.rows.toml,$(wildcard signoff/*.toml))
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
	tclsh scripts/flow.tcl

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

.PHONY: overrange overrange_levels supply_order rerun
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

# Gate stress of the sg13_hv devices at every corner, and the switch gate
# level that the on-resistance rows need, outside CI
HV_CONFIG := sweeps/hv_ratings.toml

HV_BLOCKS := $(addprefix spice/,supply_guard.spice phase_drive.spice bbm.spice ls_hv.spice \
               sw_in.spice sw_cm.spice sw_ref.spice sw_top.spice)

benches/hv_stress_measures.inc: benches/switch_drive.inc scripts/gen_hv_stress.tcl $(HV_BLOCKS)
	tclsh scripts/gen_hv_stress.tcl benches/switch_drive.inc $@ $(HV_BLOCKS)

.PHONY: hv_ratings
hv_ratings: benches/hv_stress_measures.inc logic merged
	mkdir -p $(OUTSIDE_LOGS)
	@for corner in $(CORNERS); do \
	  signoff sim $(HV_CONFIG) hv_stress --corner $$corner --out build/work/hv_stress_$$corner \
	    > $(OUTSIDE_LOGS)/hv_stress_$$corner.log 2>&1 || { cat $(OUTSIDE_LOGS)/hv_stress_$$corner.log; exit 1; }; \
	  signoff sim $(HV_CONFIG) sw_gate_level --corner $$corner --schematic --out build/work/sw_gate_level_$$corner \
	    > $(OUTSIDE_LOGS)/sw_gate_level_$$corner.log 2>&1 || { cat $(OUTSIDE_LOGS)/sw_gate_level_$$corner.log; exit 1; }; \
	done
	cat $(CORNERS:%=$(OUTSIDE_LOGS)/hv_stress_%.log) $(CORNERS:%=$(OUTSIDE_LOGS)/sw_gate_level_%.log)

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
