# ----------------------------------------------------------------------------
# Makefile  Luatic tables, benches, tests and sign-off
# ----------------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -eo pipefail -c

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG ?= signoff/luatic.toml
BENCH  ?= osc
CORNER ?= tt
SAMPLES ?= 0

.PHONY: all venv tables plots sim osc test signoff pending check clean

all: tables

# project environment
# signoff runs the post scripts as python3 from PATH, so the environment's
# bin folder goes first for every recipe
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# sizing tables
tables: build/sizing/summary.txt

build/sizing/summary.txt: sizing/sweep.py $(VENV)/installed
	$(PYTHON) sizing/sweep.py --out build/sizing

plots: tables venv
	$(PYTHON) sizing/plot.py --tables build/sizing --out doc/plots

# one bench at one corner
# mismatch samples are left out unless SAMPLES is given
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

osc: venv
	signoff sim $(CONFIG) osc --corner tt --samples 0

# tests and sign-off
test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	mkdir -p build
	start=$$(date +%s); status=0; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log || status=$$?; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s" | tee -a build/signoff-run.log; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: tables test
	status=0; $(MAKE) signoff || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
