# ============================================================================
# Makefile  main job, tests, sign-off and sizing tables
# ============================================================================
CONFIG  := signoff/ocosh.toml
CONFIGS := signoff/ocosh.toml signoff/ota.toml
PYTHON  := python3
MAINOUT := build/main
JOBS    ?= 8

.PHONY: deps main test pytest signoff-run char layout crossings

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
signoff-run: layout
	status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "==== signoff/pending ===="; cat signoff/pending; exit $$status

# ---- crossings, run once outside CI ----
crossings:
	$(PYTHON) tools/crossings.py

# ---- gm/ID, inverter and switch tables ----
char:
	$(PYTHON) char/run.py

# ---- ota layout ----
layout: deps
	$(PYTHON) layout/ota.py build/gds/ota.gds
