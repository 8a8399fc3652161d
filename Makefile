# ----------------------------------------------------------------------------
# Makefile  Luatic tables, benches, tests and sign-off
# ----------------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -eo pipefail -c

PYTHON ?= python3
CONFIG ?= signoff/luatic.toml
BENCH  ?= osc
CORNER ?= tt
SAMPLES ?= 0

.PHONY: all tables plots layout sim osc test signoff pending check clean

all: tables

# sizing tables
tables: build/sizing/summary.txt

build/sizing/summary.txt: sizing/sweep.py
	$(PYTHON) sizing/sweep.py --out build/sizing

plots: tables
	$(PYTHON) sizing/plot.py --tables build/sizing --out doc/plots

# drawn core
layout: build/layout/luatic_core.gds

build/layout/luatic_core.gds: layout/luatic_core.py
	$(PYTHON) layout/luatic_core.py $@

# one bench at one corner
# mismatch samples are left out unless SAMPLES is given
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

osc:
	signoff sim $(CONFIG) osc --corner tt --samples 0

# tests and sign-off
test:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	start=$$(date +%s); status=0; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log || status=$$?; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s" | tee -a build/signoff-run.log; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: tables layout test
	status=0; $(MAKE) signoff || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
