# sastune build and run targets
PYTHON3 ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/sastune.toml
CORNER  ?= tt

LEAVES   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

# xschem wants its own folder under HOME, and many parallel starts need undo in memory.
# xschem writes no parameters on a top-level .subckt line, so a cell whose K block has a
# template (weight=1) gets them appended here.
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc \
          --tcl 'set lvs_netlist 1; set undo_type memory'

# The project's own Python environment, kept through make clean. Signoff starts the
# benches as python3, so every signoff command gets the environment first on PATH.
VENV     := .venv
PYTHON   := $(VENV)/bin/python3
WITH_ENV := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: all netlist venv lane wireloads cal drift logic flow flow-image test clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/symbols/*.sym) xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@params="$$(sed -n 's/^K {.*template="\([^"]*\)".*/\1/p' $<)"; \
	  [ -z "$$params" ] || sed -i "s/^\.subckt $* .*/& $$params/" $@

venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	@rm -rf $(VENV)
	@$(PYTHON3) -m venv $(VENV) || { rm -rf $(VENV); \
	  echo "$(PYTHON3) cannot make a virtual environment (on Debian: apt-get install python3-venv)"; exit 1; }
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	cp requirements.txt $@

# Lane at one corner on transistors, on the codes that the logic found on the model fitted
# at that corner: errors, eye, energy, the model's eye against the transistors' and an eye
# plot. The eye plot is copied before signoff's exit status is passed on.
lane: netlist venv
	$(WITH_ENV) $(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER); status=$$?; \
	  eye=build/signoff/sastune.sim.lane/spec/lane/$(CORNER)/eye.png; \
	  if [ -f $$eye ]; then cp $$eye build/lane_eye_$(CORNER).png; \
	    echo "eye plot: build/lane_eye_$(CORNER).png"; fi; \
	  exit $$status

# Lane and the driver's timing margins at one corner with the wires of the driver, its
# pre-drivers, the final mux and the code registers doubled, on the codes found at normal loads
wireloads: netlist venv
	$(WITH_ENV) $(SIGNOFF) sim $(CONFIG) wireloads --corner $(CORNER)

# calibration at one corner and both temperature ends: comparator offsets, then the
# replica search and the driver and termination at the found codes, 10 mismatch seeds
cal: netlist venv
	$(WITH_ENV) $(SIGNOFF) sim $(CONFIG) cal_offset cal --corner $(CORNER)

# Logic: Yosys synthesis of sastune_logic, which fails on a latch and on any warning that
# rtl/yosys_waivers.txt does not list, then the reset test in Icarus.
RTL := rtl/sastune_pkg.sv $(filter-out rtl/sastune_pkg.sv,$(wildcard rtl/*.sv))
LOGIC_DIR := build/logic

logic: $(RTL) rtl/yosys_waivers.txt tb/reset_tb.sv
	@mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/yosys.log -p "read_slang $(RTL) --top sastune_logic; \
	  synth -top sastune_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; \
	  tee -o $(LOGIC_DIR)/stat.txt stat" >/dev/null
	@grep -v '^#' rtl/yosys_waivers.txt | sed -n 's/ | .*//p' > $(LOGIC_DIR)/waived.txt
	@if grep -v '^#' rtl/yosys_waivers.txt | grep -v ' | ..*' | grep -q .; then \
	  echo "rtl/yosys_waivers.txt: a waiver without its reason"; exit 1; fi
	@grep -i 'warning' $(LOGIC_DIR)/yosys.log | grep -v 'Build succeeded: 0 errors, 0 warnings' \
	  | grep -v -F -f $(LOGIC_DIR)/waived.txt > $(LOGIC_DIR)/warnings.txt || true
	@if [ -s $(LOGIC_DIR)/warnings.txt ]; then echo "Yosys warnings not waived:"; \
	  cat $(LOGIC_DIR)/warnings.txt; exit 1; fi
	@awk '$$2 == "cells" { print "logic_cells = " $$1; exit }' $(LOGIC_DIR)/stat.txt
	iverilog -g2012 -o $(LOGIC_DIR)/reset_tb.vvp -s reset_tb $(RTL) tb/reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset_tb.vvp | tee $(LOGIC_DIR)/reset.txt
	@grep -q '^reset_unknowns = 0$$' $(LOGIC_DIR)/reset.txt

# Model bench at one corner: block runs, fit, calibration, training and the 500 us drift run
# of the logic on the model, and a plot of impedance, codes and sampling phase through it
drift: netlist venv
	$(WITH_ENV) $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER); status=$$?; \
	  trace=build/signoff/sastune.sim.model/spec/model/$(CORNER)/drift_trace.txt; \
	  if [ -f $$trace ]; then $(PYTHON) benches/plot_drift.py $$trace build/drift_$(CORNER).png \
	    "drift run on the model fitted at $(CORNER)" && echo "drift plot: build/drift_$(CORNER).png"; fi; \
	  exit $$status

# Logic layout: the stock ORFS flow for asap7 from the first stage whose inputs changed, its
# violations, the slow and fast slacks on the extracted routing, and its cost
# The flow is not yet in the signoff configuration (see signoff/pending), so make runs its bench
# script directly, with its timing runs in build/flow_bench.
flow: venv
	$(WITH_ENV) $(PYTHON) benches/flow.py build/flow_bench

# picture of the routed logic from the flow's final GDS, drawn by KLayout
FLOW_GDS := build/flow/results/asap7/sastune/base/6_final.gds
flow-image: $(FLOW_GDS)
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_GDS) doc/flow_layout.png

test: venv netlist
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
