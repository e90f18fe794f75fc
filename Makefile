# ============================================================================
# Makefile  main job, tests, sign-off and sizing tables
# ============================================================================
CONFIG  := signoff/ocosh.toml
CONFIGS := signoff/ocosh.toml signoff/ota.toml
PYTHON  := python3
MAINOUT := build/main
# One ngspice run a core. The benches before the 0.2 ns step bench took
# 6207 s in a CI run with 16 jobs and 4900 s with 8 jobs on 8 cores.
JOBS    ?= $(shell nproc)
LOGIC   := build/logic

.PHONY: deps main test pytest signoff-run char layout crossings logic-bench flow ctrl-spice \
        characteristics plots

# ---- Python packages ----
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# ---- whole circuit at typical ----
main: layout
	signoff sim $(CONFIG) step --corner tt --out $(MAINOUT)/step -j 2
	signoff sim $(CONFIG) sfdr --corner tt --out $(MAINOUT)/sfdr -j 2

# ---- tests, then the whole sign-off ----
test: pytest signoff-run

# pytest exits 5 when it collects nothing, and make stops on it like any failure
pytest: deps
	$(PYTHON) -m pytest -q tests

# Both configurations simulate the drawn ota, so its GDS is built first.
# signoff compares netlist/ctrl.spice with the flow's own before any bench
# runs, so the flow's copy is built first too.
signoff-run: layout build/flow/ctrl.spice
	status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "==== signoff/pending ===="; cat signoff/pending; exit $$status

# ---- crossings, run once outside CI ----
crossings:
	$(PYTHON) tools/crossings.py

# ---- datasheet ----
# characteristics reads the sign-off run in RUN, named RUN_NAME in the table;
# plots runs its own benches.
RUN      ?= build/signoff/ocosh
RUN_NAME ?= sign-off run

characteristics:
	$(PYTHON) tools/characteristics.py $(RUN) --name "$(RUN_NAME)" --out doc/characteristics.inc

# HELD=path/held.txt draws the spectrum from another sfdr run, such as a
# sign-off run's, instead of simulating sfdr again (about 23 CPU minutes).
plots: layout
	$(PYTHON) tools/plots.py --out build/plots -j 3 $(if $(HELD),--held $(HELD))

# ---- gm/ID, inverter and switch tables ----
char:
	$(PYTHON) char/run.py

# ---- ota layout ----
# Both configurations simulate OTA_MERGED, so its source is extracted with
# ota_netlist emptied: signoff extract refuses a named netlist that does not
# exist yet, and writes a named one in place of Magic's. Both outputs are
# removed first, so no step that fails leaves a stale ota to simulate.
# A layout that does not match its schematic stops the extraction but not
# make, because the sign-off's lvs must still judge its GDS (the planted
# layout fault); the sign-off then finds no merged netlist to simulate.
OTA_EXTRACTED := build/extracted/ota.spice
OTA_MERGED    := build/extracted/ota_merged.spice

layout: deps
	$(PYTHON) layout/ota.py build/gds/ota.gds
	rm -f $(OTA_EXTRACTED) $(OTA_MERGED)
	-signoff extract -D ota_netlist= --out build/extract signoff/ota.toml ota
	if [ -f $(OTA_EXTRACTED) ]; then \
	  $(PYTHON) tools/merge_fingers.py $(OTA_EXTRACTED) $(OTA_MERGED); \
	fi

# ---- power-up sequencer ----
# The figures are printed whatever they are, so a failing bench still exits 0;
# a missing simulator, a compile error or a missing figure stops make.
logic-bench:
	@command -v iverilog > /dev/null && command -v vvp > /dev/null \
	  || { echo "logic-bench: iverilog or vvp not found" >&2; exit 1; }
	@mkdir -p $(LOGIC)
	@iverilog -g2012 -Wall -o $(LOGIC)/ctrl_tb.vvp rtl/ctrl.sv benches/ctrl_tb.sv
	@iverilog -g2012 -Wall -o $(LOGIC)/ctrl_reset_tb.vvp rtl/ctrl.sv benches/ctrl_reset_tb.sv
	@vvp -n $(LOGIC)/ctrl_tb.vvp > $(LOGIC)/ctrl_tb.log
	@vvp -n $(LOGIC)/ctrl_reset_tb.vvp > $(LOGIC)/ctrl_reset_tb.log
	@for figure in failures checks; do \
	  grep -E "^$$figure = [0-9]+$$" $(LOGIC)/ctrl_tb.log \
	    || { echo "logic-bench: no $$figure in $(LOGIC)/ctrl_tb.log" >&2; exit 1; }; \
	done
	@grep -E "^reset_unknowns = [0-9]+$$" $(LOGIC)/ctrl_reset_tb.log \
	  || { echo "logic-bench: no reset_unknowns in $(LOGIC)/ctrl_reset_tb.log" >&2; exit 1; }

flow:
	flow/run.sh

# The gate netlist is the flow's own synthesis, typed out by flow/run.sh.
FLOW_SPICE := build/flow/ctrl.spice

ctrl-spice: $(FLOW_SPICE)
	cp $(FLOW_SPICE) netlist/ctrl.spice

$(FLOW_SPICE): rtl/ctrl.sv flow/config.mk flow/ctrl.sdc flow/run.sh tools/ctrl_spice.py
	flow/run.sh
