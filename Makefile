PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
GENERATORS := $(wildcard xschem/gen/lsp_*.py)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# the ring core's own configuration simulates it with its leaf cells
RING_LEAVES := lsp_cinv lsp_cinv_gated lsp_regen lsp_delay lsp_loop

.PHONY: all schematics netlist macro long test pytest signoff clean

all: netlist

schematics:
	@for generator in $(GENERATORS); do $(PYTHON) $$generator xschem || exit 1; done

# xschem needs its own folder in HOME and memory undo, or parallel runs exit 1 with no netlist.
# The project's own symbols are found through the library path.
netlist: schematics
	@mkdir -p build/spice $(HOME)/.xschem
	@for schematic in xschem/*.sch; do \
	  cell=$$(basename $$schematic .sch); \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	    -o build/spice -N $$cell.spice $$schematic > build/spice/$$cell.log 2>&1 || { cat build/spice/$$cell.log; exit 1; }; \
	  grep -q "^.subckt $$cell " build/spice/$$cell.spice || { echo "no subcircuit in $$cell.spice"; exit 1; }; \
	done
	@cat $(foreach cell,$(RING_LEAVES),build/spice/$(cell).spice) spice/lsp_cell.spice spice/lsp_ring.spice \
	  > build/spice/lsp_ring_netlist.spice

macro: netlist
	signoff sim signoff/lsp.toml macro --corner tt
	cp build/signoff/lsp.sim.macro/spec/macro/tt/macro_phases.png build/macro_phases.png
	@echo "phases plotted in build/macro_phases.png"

# benches that one CI run cannot afford, one corner after another (they share a run folder)
long: netlist
	@status=0; for corner in tt ss ff; do \
	  LSP_LONG_RUNS=1 signoff sim signoff/lsp.toml sweep --corner $$corner || status=1; done; \
	LSP_LONG_RUNS=1 signoff sim signoff/lsp.toml ten_khz --corner tt || status=1; exit $$status

pytest: netlist
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed in order once both end
signoff: netlist
	@status=0; pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff
	@git diff --exit-code --stat -- xschem benches/lsp_dac_open.spice benches/blocks/lsp_dac_off.spice || { echo "committed schematics differ from their generators"; exit 1; }

clean:
	rm -rf build
