# regsyn build and checks

# Export the kit for every tool: xschem silently loses every kit symbol without PDK.
export PDK := sky130A
export PDK_ROOT ?= /opt/pdk

PYTHON ?= python3
BUILD := build
INSTALLED := $(BUILD)/.installed

BENCH ?= mirror
CORNER ?= tt

.PHONY: all install layout lef comparator-views synapse-views neuron-views benches verilog verilog-test va \
	model-parameters char extract check-layout test signoff-neuron datasheet datasheet-current check \
	crossings crossings-report

all: layout lef benches verilog va

# Install the package and its Python dependencies when they are missing
$(INSTALLED): pyproject.toml
	@mkdir -p $(BUILD)
	@$(PYTHON) -c "import importlib.metadata as m; m.version('regsyn'); import numpy, scipy, pandas, jinja2, matplotlib, klayout.db, pytest" 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet -e .
	@touch $@

install: $(INSTALLED)

layout: $(INSTALLED)
	$(PYTHON) -m regsyn.build layout

lef: layout
	$(PYTHON) -m regsyn.build lef

# Remake the comparator's GDS, schematic netlist and LEF alone, for its faults
comparator-views: $(INSTALLED)
	$(PYTHON) -m regsyn.build layout --cell comparator
	$(PYTHON) -m regsyn.build lef --cell comparator

# Remake the synapse's GDS, schematic netlist and LEF alone, for its faults
synapse-views: $(INSTALLED)
	$(PYTHON) -m regsyn.build layout --cell synapse
	$(PYTHON) -m regsyn.build lef --cell synapse

# Remake the neuron's views and those of the blocks it holds, for the faults that the neuron's benches catch
NEURON_CELLS := --cell comparator --cell synapse --cell refractory --cell neuron
neuron-views: $(INSTALLED)
	$(PYTHON) -m regsyn.build layout $(NEURON_CELLS)
	$(PYTHON) -m regsyn.build lef $(NEURON_CELLS)

# Netlist every bench schematic once; the engine renders these for each run.
benches: $(INSTALLED)
	$(PYTHON) -m regsyn.char --netlist

# Build each Verilog module into a shared library for ngspice's d_cosim with Verilator, through ngspice's vlnggen.
# d_cosim opens every library with RTLD_GLOBAL, so the second of two Verilator models binds to the first one's
# code of the same names and crashes. Link each library again with -Bsymbolic so that it calls its own code.
VERILOG_MODULES := weight_register spike_counter
VERILOG_BUILD := $(BUILD)/verilog
NGSPICE ?= ngspice
VLNGGEN = $(firstword $(wildcard $(dir $(shell command -v $(NGSPICE) 2>/dev/null))../share/ngspice/scripts/vlnggen))

verilog: $(VERILOG_MODULES:%=$(VERILOG_BUILD)/%.so)

# Delete a library whose recipe failed, so that the next make builds it again
.DELETE_ON_ERROR:

$(VERILOG_BUILD)/%.so: verilog/%.v
	@command -v verilator >/dev/null 2>&1 || { echo "make: verilator is not on PATH; d_cosim libraries need Verilator"; exit 1; }
	@test -n "$(VLNGGEN)" || { echo "make: ngspice's vlnggen script is missing beside $(NGSPICE); d_cosim libraries need it"; exit 1; }
	@mkdir -p $(VERILOG_BUILD)
	@rm -rf $(VERILOG_BUILD)/$*_obj_dir $@
	@echo "make: building $@ with vlnggen"
	cd $(VERILOG_BUILD) && $(NGSPICE) -b $(VLNGGEN) $(abspath $<) > $*.build.log 2>&1 \
	  || { echo "make: vlnggen failed on $<; see $(VERILOG_BUILD)/$*.build.log"; exit 1; }
	@test -f $@ || { echo "make: vlnggen wrote no $@; see $(VERILOG_BUILD)/$*.build.log"; exit 1; }
	@! grep -q -- '-march=native' $(VERILOG_BUILD)/$*.build.log || { echo "make: $* was compiled with -march=native"; exit 1; }
	cd $(VERILOG_BUILD)/$*_obj_dir && g++ --shared -Wl,-Bsymbolic verilator_shim.o verilated.o verilated_threads.o \
	  Vlng__ALL.a -pthread -lpthread -o ../$*.so

# Run each module's Icarus testbench
verilog-test:
	@command -v iverilog >/dev/null 2>&1 || { echo "make: iverilog is not on PATH; the Verilog tests need Icarus"; exit 1; }
	@mkdir -p $(VERILOG_BUILD)
	@status=0; for module in $(VERILOG_MODULES); do \
	  echo "make: testing $$module with Icarus"; \
	  iverilog -g2005 -Wall -o $(VERILOG_BUILD)/$${module}_tb verilog/$$module.v verilog/$${module}_tb.v \
	    && vvp -n $(VERILOG_BUILD)/$${module}_tb || status=1; \
	done; exit $$status

# Compile the Verilog-A neuron model for ngspice with OpenVAF
va: $(BUILD)/va/neuron.osdi

$(BUILD)/va/neuron.osdi: va/neuron.va
	@command -v openvaf >/dev/null 2>&1 || { echo "make: openvaf is not on PATH; the neuron model needs OpenVAF"; exit 1; }
	@mkdir -p $(dir $@)
	@echo "make: compiling $< with openvaf"
	openvaf $< -o $@ > $(BUILD)/va/neuron.build.log 2>&1 || { cat $(BUILD)/va/neuron.build.log; \
	  echo "make: openvaf failed on $<"; exit 1; }
	@test -f $@ || { echo "make: openvaf wrote no $@"; exit 1; }

# Write the model's parameters at each corner from the neuron's last sign-off run and its extracted netlist
model-parameters: extract
	$(PYTHON) va/parameters.py

# Run one bench standalone at one corner: make char BENCH=mirror CORNER=ss_cold
char: layout benches
	$(PYTHON) -m regsyn.char $(BENCH) --corner $(CORNER)

# Write build/extracted/CELL.spice with signoff's extraction, for standalone runs on it
extract: layout
	signoff extract signoff/neuron.toml mirror_ref comparator synapse refractory neuron

check-layout: $(INSTALLED)
	$(PYTHON) -m regsyn.checks.layout

test: layout benches
	$(PYTHON) -m pytest tests

# Run the neuron's sign-off and keep its output, with the commit and the start time, for the datasheet's run line.
# The record sits beside build/signoff/neuron/, which every sign-off run empties.
RUN_RECORD := $(BUILD)/signoff/neuron.run
signoff-neuron: all
	@mkdir -p $(BUILD)/signoff
	@rm -f $(RUN_RECORD) $(BUILD)/signoff/neuron.out
	@started=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	bash -o pipefail -c 'signoff run signoff/neuron.toml | tee $(BUILD)/signoff/neuron.out'; status=$$?; \
	{ echo "command = signoff run signoff/neuron.toml"; \
	  echo "commit = $$(git rev-parse HEAD 2>/dev/null || echo none)"; \
	  echo "changed files = $$(git status --porcelain --untracked-files=no 2>/dev/null | wc -l)"; \
	  echo "started = $$started"; \
	  echo "verdict = $$(tail -n 1 $(BUILD)/signoff/neuron.out)"; \
	  echo "report = $$(sha256sum $(BUILD)/signoff/neuron/report.json 2>/dev/null | cut -d ' ' -f 1)"; \
	} > $(RUN_RECORD); \
	echo "signoff-neuron: wrote $(RUN_RECORD)"; exit $$status

# Write the neuron's datasheet from the recorded sign-off run into build/datasheet, then copy it to doc/datasheet
DATASHEET := $(BUILD)/datasheet
datasheet: $(INSTALLED)
	$(PYTHON) -m regsyn.datasheet --out $(DATASHEET)
	@mkdir -p doc/datasheet
	rm -f doc/datasheet/*.png
	cp $(DATASHEET)/neuron.md $(DATASHEET)/*.png doc/datasheet/

# Write the datasheet into build/datasheet alone and fail when a number in its tables moved from the committed copy
datasheet-current: $(INSTALLED)
	$(PYTHON) -m regsyn.datasheet --out $(DATASHEET)
	$(PYTHON) -m regsyn.datasheet.compare $(DATASHEET)/neuron.md doc/datasheet/neuron.md

# Run every binding row's bench at the 45 points of the corner crossings, outside CI, and write doc/crossings.md.
# JOBS sets the ngspice runs at once; the default is every core of the affinity mask.
JOBS ?=
crossings: all extract
	$(PYTHON) -m regsyn.crossings run $(if $(JOBS),--jobs $(JOBS))

# Write doc/crossings.md and doc/crossings.csv again from the runs in build/crossings
crossings-report: $(INSTALLED)
	$(PYTHON) -m regsyn.crossings report

# Run pytest, both sign-off runs whole and the datasheet's comparison, even when one fails, and fail when any does.
check: all
	@status=0; \
	start=$$(date +%s); $(PYTHON) -m pytest tests || status=1; \
	echo "check: pytest took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); signoff run signoff/primitives.toml || status=1; \
	echo "check: signoff primitives took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(MAKE) --no-print-directory signoff-neuron || status=1; \
	echo "check: signoff neuron took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(MAKE) --no-print-directory datasheet-current || status=1; \
	echo "check: datasheet took $$(( $$(date +%s) - start )) s"; \
	exit $$status
