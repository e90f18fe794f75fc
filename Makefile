# ============================================================================
# Makefile  main job, tests, sign-off and sizing tables
# ============================================================================
CONFIG  := signoff/ocosh.toml
PYTHON  := python3
MAINOUT := build/main
JOBS    ?= 8

.PHONY: deps main test pytest signoff-run char layout

# ---- Python packages ----
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# ---- whole circuit at typical ----
main: deps
	signoff sim $(CONFIG) step --corner tt --out $(MAINOUT)/step -j 2
	signoff sim $(CONFIG) sfdr --corner tt --out $(MAINOUT)/sfdr -j 2

# ---- tests, then the whole sign-off ----
test: pytest signoff-run

# pytest exits 5 when it collects nothing, and make stops on it like any failure
pytest: deps
	$(PYTHON) -m pytest -q tests

signoff-run:
	status=0; signoff run -j $(JOBS) $(CONFIG) || status=$$?; \
	echo "==== signoff/pending ===="; cat signoff/pending; exit $$status

# ---- gm/ID, inverter and switch tables ----
char:
	$(PYTHON) char/run.py

# ---- ota layout ----
layout: deps
	$(PYTHON) layout/ota.py build/gds/ota.gds
