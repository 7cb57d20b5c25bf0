# regsyn build and checks

# Export the kit for every tool: xschem silently loses every kit symbol without PDK.
export PDK := sky130A
export PDK_ROOT ?= /opt/pdk

PYTHON ?= python3
BUILD := build
INSTALLED := $(BUILD)/.installed

BENCH ?= mirror
CORNER ?= tt

.PHONY: all install layout lef comparator-views synapse-views neuron-views benches char extract check-layout test check

all: layout lef benches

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

# Run pytest and both sign-off runs whole, even when one fails, and fail when any does.
check: all
	@status=0; \
	start=$$(date +%s); $(PYTHON) -m pytest tests || status=1; \
	echo "check: pytest took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); signoff run signoff/primitives.toml || status=1; \
	echo "check: signoff primitives took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); signoff run signoff/neuron.toml || status=1; \
	echo "check: signoff neuron took $$(( $$(date +%s) - start )) s"; \
	exit $$status
